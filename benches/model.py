"""model: the real-number model (model/chola.sv) with its parameters measured at the corner, against the
transistors at the same corner and code (row model_fc).

One process, two circuits on the run's netlists (gm_in and the servo extracted, as everywhere), no mismatch
sample drawn:
1. The chip (cells/filter.spice with a 0 A probe source on each state node and on y: a bench instrument in a
   copy, in no product netlist). The trim code is found at 27 C and 1.8 V (the harness's search) and held,
   the corner restored, and then:
     .ac 1 Hz to 1 kHz        the transistors' V(OUT) / V(INP - INN): fc, shape against scaled H, gain at 30 Hz
     seven .ac at 30 Hz       a 1 A AC current into one node each: the columns of Z, and Y = Z^-1 of x1..x6, y
     one .ac at 30 Hz         the sensor alone: the input's current into each node, b = Y v / u
     the operating point     V(y), VDD, VCM, V_TUNE and V_REF
   From Y: C = Im Y / w (the nodes' capacitance matrix), each ladder cell's ratio r = -Re Y_dst,src / (s k gm_u),
   gm_in's from b, each node's own conductance from Re Y_ii (gm_d and gm_load, which feed their own node, take
   the other cells' mean ratio; the sum that Re Y_ii holds is kept whole).
2. The blocks beside each other, biased by their own bias generator and servo at the same code (as in
   cell_gm): a copy of gm_a1p, its output held at a copy of VCM by a 0 V source, and the output buffer, the monitor
   buffer and the mux into the bench's load.
     .dc of the copy's input, -0.5 to 0.5 V   the cells' large-signal law F (unit slope at 0; F(u/2) - F(-u/2)
                                               for gm_in, which the sensor drives differentially), see LAW_CELL
     op at I_REF 0.5 to 16 nA                  gm_u (the replica's current over V_REF), V_TUNE and VCM against
                                               gm_t = I_T / V_REF, I_T = I_REF x 5 (32 + code) / 720
     .dc and ops of the buffers' inputs        OUT against V(y) (SEL low), and against VDD - V_TUNE (SEL high)
Then the parameter file (chola.params in the run's folder, tools/chola/model.py's keys), the model's response
to a 20 mV, 0.2 ms pulse in Icarus (model/chola_fc_tb.sv, trapezoidal at 40 us) and its fc.

Prints trim_code, fc_tr_hz, fc_model_hz, fc_err_pct (|fc model - fc transistors| / fc transistors, row
model_fc), shape_tr_db and shape_model_db (largest |dB| from scaled H from 0.3 to 2 fc), gain30_tr_db and
gain30_model_db (gain at 30 Hz), gain_err30_model_db (|the model's gain at 30 Hz - scaled H's|, row model_gain), gm_u_nav and vtune_mv at the bench's I_REF, ratio_<cell> (the measured
ratios) and the largest coupling that the model leaves out (offladder_pct of gm_u). model_response.csv holds
both responses.
"""

import numpy as np

from chola import measure, model, spice
from chola.bench import REPLICA_X, ROOT, Chip, Corner, note, replica, say, sources, stopwatch
from gen_cells import cells

F_PROBE = 30.0
IREF = 2e-9
NODES = ["xchip.xfilt.x1", "xchip.xfilt.x2", "xchip.xfilt.x3", "xchip.xfilt.x4", "xchip.xfilt.x5",
         "xchip.xfilt.x6", "xchip.y"]
WIRING = model.WIRING
LAW_DC = np.linspace(-0.5, 0.5, 21)      # the copies' .dc points (V)
LAW_V = np.linspace(-0.5, 0.5, 101)      # the model's grid of the laws
SERVO_IREF = np.array([0.5, 1, 2, 4, 8, 16]) * 1e-9
# The cells' law: one copy of gm_a1p, its input on inp. Every cell has the same input pfets (W 0.42 um), V_TUNE
# and V_ov; the series length sets gm, not the law's shape (architecture: "coefficients are set by series
# length"). Each side of a cell is its own triode device and booster, and the side whose gate rises loses current
# (down to I_B), so a cell fed on its inn (the n cells, gm_d, gm_load: sign -1 in WIRING) has the same F as one fed
# on its inp; gm_in, whose two sides see +u/2 and -u/2 of the sensor's u, has F(u/2) - F(-u/2) (model.laws;
# docs/failures.md 38). The copy's output is held at a copy of VCM (Evcm), so that its current does not flow
# into the bias generator's VCM, which the copy's inn and the sweep are referred to.
LAW_CELL = "gm_a1p"
# The model's run: a 20 mV, 0.2 ms pulse, recorded to 0.2 s (settled below 1e-12 of its peak), at a 40 us step
# (the trapezoidal rule's warping at 30 Hz: 6e-5; each fixed-point pass shrinks the error 13-fold at y's pole)
STEP_NS, PULSE_STOP = 40000, 0.2
VTUNE_POINTS = np.array([0.02, 0.05, 0.1, 0.2])        # V_TUNE at which the monitor path's OUT is read (V)


def probed_filter():
    text = (ROOT / "cells" / "filter.spice").read_text()
    probes = [f"Ipr{i} 0 x{i} dc 0 ac 0" for i in range(1, 7)] + ["Ipr7 0 y dc 0 ac 0"]
    head, found, tail = text.rpartition("\n.ends")
    if not found:
        raise SystemExit("cells/filter.spice: no .ends")
    return (head + "\n" + "\n".join(probes) + found + tail).splitlines()


def in_chip(corner, clock):
    """Trim, the transistors' response, Y and b at 30 Hz and the operating point."""
    chip = Chip(corner, "model: CHOLA after trim", probed_filter() + sources(), parents=("chola_core",))
    code, seen = chip.trim()
    chip.restore()
    clock(f"trim search ({len(seen)} .ac): code {code}")
    if chip.at_trim_conditions() and list(seen)[-1] == code:
        f, h = chip.responses[code]           # the search's last .ac was this code at these conditions
    else:
        f, h = chip.ac()
    plot = chip.last_op_plot("AC Operating Point")
    opv = lambda node: float(chip.ng.vec(f"{plot}.v({node})").real[0])
    op = {"vdd": opv("vdd"), "vcm": opv("vcm"), "ydc": opv("xchip.y"), "vtmon": opv(REPLICA_X),
          "vref": opv("vrefp") - opv("vrefn")}
    chip.pin_op()
    chip.alter("alter @vsp[acmag]=0")
    columns = []
    for i in range(1, 8):
        chip.ng.cmd(f"alter @i.xchip.xfilt.ipr{i}[acmag]=1")
        chip.ng.cmd(f"ac lin 1 {F_PROBE:g} {F_PROBE:g}")
        columns.append([complex(chip.ng.vec(f"v({n})")[0]) for n in NODES])
        chip.ng.cmd(f"alter @i.xchip.xfilt.ipr{i}[acmag]=0")
    y = measure.node_admittance(np.array(columns).T)
    chip.alter("alter @vsp[acmag]=0.5")
    chip.ng.cmd(f"ac lin 1 {F_PROBE:g} {F_PROBE:g}")
    v = np.array([complex(chip.ng.vec(f"v({n})")[0]) for n in NODES])
    u = complex(chip.ng.vec("v(inp)")[0] - chip.ng.vec("v(inn)")[0])
    clock("Y and b at 30 Hz (8 .ac)")
    return code, (f, h), y, y @ v / u, op


def blocks(corner, netlist, code, op, clock):
    """The cells' law, the servo, the bias and the output path, beside each other at the corner and code."""
    lines = [f"* model: the blocks at {corner.name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             ".option klu",
             "Vsup vdd 0 {vdd}", f"Iref 0 iref dc {IREF:g}", "Rshunt iref 0 1T", "Vpd pd 0 0",
             "Xbias iref pd vb vcas vdd 0 biasgen", "Xvcm vcm vc vb vcas t0 t1 t2 t3 t4 pd vdd vdd 0 vcmgen",
             "Vrp vrp_s vcm 0.1", "Rrp vrp_s vrefp 10k", "Vrn vrn_s vcm -0.1", "Rrn vrn_s vrefn 10k",
             *[f"Vt{b} t{b} 0 {{vdd * {code >> b & 1}}}" for b in range(5)],
             "Xservo vrefp vrefn t0 t1 t2 t3 t4 pd vb vcas vc vtmon vdd 0 servo",
             "Vg sig vcm dc 0 ac 1",
             f"Xcell sig vcm o_cell vc vb vc vcas pd vdd 0 {LAW_CELL}", "Evcm vcm_copy 0 vcm 0 1",
             "Vo o_cell vcm_copy dc 0",
             f"Vyin yin 0 dc {op['ydc']:.6f}", f"Vvt vtin 0 dc {op['vtmon']:.6f}", "Vtest test 0 0", "Vsel sel 0 0",
             "Xobuf yin ybuf vb pd vdd 0 outbuf", "Xvtbuf vtin vtb vb test vdd 0 vtbuf",
             "Xmux ybuf vtb sel out vdd 0 testmux", "Cload out 0 10p", "Rload out 0 1G"]
    ng = spice.Ngspice()
    ng.load("\n".join(lines + [".end"]) + "\n")

    # The law: the copy's current into its output (the holding source's branch current) against its input,
    # over its gm at 1 Hz. ngspice's .dc takes an operating point of its own at every point here (~1.7 s each).
    ng.cmd("ac lin 1 1 1")
    slope = float(ng.vec("vo#branch")[0].real)
    if not slope > 0:
        raise SystemExit(f"{LAW_CELL}: its copy's gm {slope:.4g} A/V is not positive")
    step = LAW_DC[1] - LAW_DC[0]
    ng.cmd(f"dc vg {LAW_DC[0]:g} {LAW_DC[-1] + step / 2:g} {step:g}")
    sweep = ng.vec("v(sig)").real - ng.vec("v(vcm)").real
    if sweep.size != LAW_DC.size or np.max(np.abs(sweep - LAW_DC)) > 1e-6:
        raise SystemExit(f"the law's sweep has {sweep.size} points, not {LAW_DC.size}")
    i = ng.vec("vo#branch").real
    raw = (i - np.interp(0.0, LAW_DC, i)) / slope
    np.savetxt(corner.folder / "law.csv", np.column_stack([LAW_DC, raw]), delimiter=",", header="v,f", comments="")
    law_one, law_diff = model.laws(LAW_DC, raw, LAW_V)
    law = {name: law_diff if src == 0 else law_one for name, (src, _, _) in WIRING.items()}
    clock(f"the law of {LAW_CELL} (.dc of {LAW_DC.size} points)")

    # the servo and the bias against I_REF, at the code
    diodes, _, _, _ = replica(netlist, at="xservo.")
    servo = {key: [] for key in ("servo_gmt", "servo_gmu", "servo_vtune", "bias_iref", "bias_vcm")}
    value = lambda name: float(ng.vec(name).real[0])
    for iref in SERVO_IREF:
        ng.cmd(f"alter iref dc={iref:g}")
        ng.cmd("op")
        vref = value("v(vrefp)") - value("v(vrefn)")
        servo["servo_gmt"].append(model.i_t(iref, code) / vref)
        servo["servo_gmu"].append(sum(abs(value(d)) for d in diodes) / vref)
        servo["servo_vtune"].append(value("v(vdd)") - value("v(vtmon)"))
        servo["bias_iref"].append(iref)
        servo["bias_vcm"].append(value("v(vcm)"))
    clock(f"servo and bias ({SERVO_IREF.size} operating points of I_REF)")

    # the output path: OUT against V(y) with SEL low; against VDD - V_TUNE with SEL and TEST high
    ng.cmd(f"alter iref dc={IREF:g}")
    lo, hi = max(0.05, op["ydc"] - 0.6), min(op["vdd"] - 0.05, op["ydc"] + 0.6)
    ng.cmd(f"dc vyin {lo:.4f} {hi + 0.005:.4f} {(hi - lo) / 8:.5f}")
    path = {"ybuf_in": ng.vec("v(yin)").real, "ybuf_out": ng.vec("v(out)").real}
    ng.cmd("alter vsel dc={vdd}")
    ng.cmd("alter vtest dc={vdd}")
    vt_in, vt_out = [], []
    for vtune in VTUNE_POINTS[::-1]:                    # VDD - V_TUNE ascending
        ng.cmd(f"alter vvt dc={op['vdd'] - vtune:.6f}")
        ng.cmd("op")
        vt_in.append(value("v(vtin)"))
        vt_out.append(value("v(out)"))
    path |= {"vtbuf_in": np.array(vt_in), "vtbuf_out": np.array(vt_out)}
    clock("output path (9 + 4 operating points)")
    return law, slope, servo, path


def main():
    clock = stopwatch()
    corner = Corner()
    netlist = open(corner.netlist).read()
    code, (f, h), y, b, op = in_chip(corner, clock)
    law, slope, servo, path = blocks(corner, netlist, code, op, clock)
    servo = {key: np.array(value) for key, value in servo.items()}

    coef = {name: k for name, k, *_ in cells()}
    gm_t = model.i_t(IREF, code) / op["vref"]
    gm_u = float(np.interp(gm_t, servo["servo_gmt"], servo["servo_gmu"]))
    ratio = {}
    for name, (src, dst, sign) in WIRING.items():
        if src == 0:
            gm = b[dst - 1].real * sign                  # current into x6 per volt of INP - INN, signed as the cell's
        elif src == dst:
            gm = None                                    # in place it is inside Re Y_ii: below
        else:
            gm = -y[dst - 1, src - 1].real * sign
        ratio[name] = None if gm is None else gm / (coef[name] * gm_u)
    # gm_d and gm_load feed their own node, so Y gives their gm only together with the node's conductance: they
    # take the mean ratio of the ladder's other cells in place (the same V_TUNE and units); Re Y_ii, which the
    # model keeps whole as ratio x k x gm_u + cond, is exact at small signal whatever the split.
    mean = float(np.mean([r for r in ratio.values() if r is not None]))
    ratio = {name: mean if r is None else r for name, r in ratio.items()}
    cond = y.diagonal().real.copy()
    for name, (src, dst, sign) in WIRING.items():
        if src == dst:
            cond[dst - 1] += sign * coef[name] * ratio[name] * gm_u
    ladder = {(dst - 1, src - 1) for src, dst, _ in WIRING.values() if src}
    off = max(abs(y[i, j].real) for i in range(7) for j in range(7) if i != j and (i, j) not in ladder)
    params = {"corner": corner.name or "corner", "vdd_v": op["vdd"], "ydc_v": op["ydc"],
              "cap": y.imag / (2 * np.pi * F_PROBE), "cond": cond, "coef": coef, "ratio": ratio,
              "law_v": LAW_V, "law": law, **servo, **path}
    pfile = corner.folder / "chola.params"
    model.write_params(pfile, params, header=(
        f"Written by benches/model.py at corner {corner.name} (trim code {code}, I_REF {IREF:g} A); do not edit.",))
    clock("parameters written")

    hm, _ = model.pulse_response(pfile, corner.folder / "model_run", code, IREF, f, stop=PULSE_STOP, step_ns=STEP_NS)
    clock("the model in Icarus")
    fc_tr, fc_m = measure.fc_hz(f, h), measure.fc_hz(f, hm)
    say("trim_code", code)
    say("fc_tr_hz", fc_tr)
    say("fc_model_hz", fc_m)
    say("fc_err_pct", 100 * abs(fc_m - fc_tr) / fc_tr)
    say("shape_tr_db", measure.shape_err_db(f, h, fc_tr))
    say("shape_model_db", measure.shape_err_db(f, hm, fc_m))
    say("gain30_tr_db", 20 * np.log10(np.interp(np.log10(30.0), np.log10(f), abs(h))))
    say("gain30_model_db", 20 * np.log10(np.interp(np.log10(30.0), np.log10(f), abs(hm))))
    say("gain_err30_model_db", measure.gain_err_db(f, hm, 30.0))
    say("gm_u_nav", 1e9 * gm_u, "nA/V")
    say("vtune_mv", 1e3 * (op["vdd"] - op["vtmon"]))
    for name in WIRING:
        say(f"ratio_{name.removeprefix('gm_')}", ratio[name])
    say("offladder_pct", 100 * off / gm_u)
    np.savetxt(corner.folder / "model_response.csv",
               np.column_stack([f, abs(h), np.angle(h, deg=True), abs(hm), np.angle(hm, deg=True)]),
               delimiter=",", header="f_hz,mag_tr,phase_tr_deg,mag_model,phase_model_deg", comments="")


if __name__ == "__main__":
    main()
