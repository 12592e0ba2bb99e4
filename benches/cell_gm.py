"""cell_gm: the gm cells' gm against the replica's, gm*Rout and the lag of gm at 30 Hz; saturation margins.

gm (R10) and gm*Rout (R3). gm_u is the product's reference: the servo replica's output current (its two
diode strings' drain currents, checked against M4b - M5b of the replica) over V(VREFP) - V(VREFN), in the
trimmed chip at 2 nA (the trim is the harness's: 27 C, 1.8 V, then the corner). The cells' gm (at 1 Hz) and
Re(Y_out) (at the scale's centre, 15 n Hz) are measured on copies side by side in a second circuit at the
corner and trimmed code, biased by their own biasgen and servo, each output held at VCM by a 0 V source and
the bias nodes AC-grounded by 1 F (bench only).
Prints trim_code, gm_err_pct (largest |gm / (k gm_u) - 1| of a ladder cell at 2 nA; row gm_ratio),
gmerr_<cell>_pct, gm_rout (row gm_rout) and gmr_<cell>, lag_deg (largest phase lag of a ladder cell's gm at
30 Hz over its gm at 1 Hz, 2 nA; row cgd_lag).

Saturation margins (R4), in place in the trimmed chip at 2 nA: V_SD of M2 and M3, V_DS of the mirror M6
and the sink M7, least over every cell side.

These were cell_loop's until the in-place loops alone filled most of its 10 minutes; apart, the planted
fault that cgd_lag guards runs this short bench and not the loops.
"""

import importlib.util

import numpy as np

from chola import spice
from chola.bench import ROOT, Chip, Corner, note, replica, say, sources, stopwatch

SCALES = (1, 2, 4, 8)


def table():
    spec = importlib.util.spec_from_file_location("gen_cells", ROOT / "tools" / "gen_cells.py")
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    return {name: (k, signal) for name, k, signal, *_ in gen.cells()}


def op_value(ng, name):
    return float(np.real(ng.vec(name))[0])


def in_chip(corner, netlist, cells, clock):
    """Trim, then gm_u, V_TUNE and the saturation margins at 2 nA in the chip."""
    chip = Chip(corner, "cell_gm: CHOLA after trim", sources())
    clock("chip loaded")
    code, _ = chip.trim()
    chip.restore()
    say("trim_code", code)
    clock(f"trim search ({len(chip.responses)} .ac)")
    diodes, m4b, m5b, rep_nodes = replica(netlist)
    paths = {name: f"xchip.xfilt.x{name}." for name in cells} | {"gm_rep": rep_nodes}

    # gm_u, V_TUNE and the margins at 2 nA
    chip.ng.cmd("alter iref dc=2e-9")
    chip.ng.cmd("op")
    clock("op at 2 nA")
    i_rep = sum(abs(op_value(chip.ng, dev)) for dev in diodes)
    i_cell = sum(abs(op_value(chip.ng, dev)) for dev in m4b) - sum(abs(op_value(chip.ng, dev)) for dev in m5b)
    # The servo balances the diode strings' channel current; the rep node's junctions leak the rest of what
    # the replica's output devices carry (0.12% at ff_hot, 70 C, in a hand run): a larger gap is a probe error.
    if not abs(i_cell / i_rep - 1) < 5e-3:
        raise SystemExit(f"replica current: diodes {i_rep:.5g} A, M4b - M5b {i_cell:.5g} A disagree")
    v_ref = op_value(chip.ng, "v(vrefp)") - op_value(chip.ng, "v(vrefn)")
    gm_u = i_rep / v_ref
    vtune = op_value(chip.ng, "v(vdd)") - op_value(chip.ng, "v(xchip.vtmon)")
    say("i_rep_pa", 1e12 * i_rep)
    say("gm_u_nav", 1e9 * gm_u, "nA/V")
    say("vtune_mv", 1e3 * vtune)
    note(f"replica current from its diodes {i_rep * 1e12:.4f} pA, from M4b - M5b {i_cell * 1e12:.4f} pA; V_REF {v_ref * 1e3:.4f} mV")
    margins = {"m2_vsd_mv": [], "m3_vsd_mv": [], "m6_vds_mv": [], "m7_vds_mv": []}
    for name, path in paths.items():
        v = lambda node: op_value(chip.ng, f"v({path}{node})")
        for side in "ab":
            # the replica's side-a drain is its port xa, the chip's vtmon
            x = op_value(chip.ng, "v(xchip.vtmon)") if (name, side) == ("gm_rep", "a") else v(f"x{side}")
            margins["m2_vsd_mv"].append(x - v(f"w{side}"))
            margins["m3_vsd_mv"].append(v(f"w{side}") - v(f"y{side}"))
            margins["m6_vds_mv"].append(v(f"p{side}"))
            margins["m7_vds_mv"].append(v(f"k{side}"))
    for key, values in margins.items():
        say(key, 1e3 * min(values))
    return code, gm_u, vtune


def side_by_side(corner, netlist, cells, code, gm_u, vtune_chip, clock):
    """gm, gm*Rout and the lag on copies of the cells side by side, at the corner and the trimmed code."""
    lines = [f"* cell_loop side by side at {corner.name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             ".option klu",
             "Vsup vdd 0 {vdd}", "Iref 0 iref dc 2e-9", "Rshunt iref 0 1T", "Vpd pd 0 0",
             "Xbias iref pd vb vcas vdd 0 biasgen", "Xvcm vcm vc vb vcas t0 t1 t2 t3 t4 pd vdd vdd 0 vcmgen",
             "Vrp vrp_s vcm 0.1", "Rrp vrp_s vrefp 10k", "Vrn vrn_s vcm -0.1", "Rrn vrn_s vrefn 10k",
             *[f"Vt{b} t{b} 0 {{vdd * {code >> b & 1}}}" for b in range(5)],
             "Xservo vrefp vrefn t0 t1 t2 t3 t4 pd vb vcas vc vtmon vdd 0 servo",
             *[f"Cac_{n} {n} 0 1" for n in ("vb", "vcas", "vc", "vcm")],
             "Vg sig vcm dc 0 ac 0"]
    for name, (k, signal) in cells.items():
        inp, inn = ("vcm", "sig") if signal == "n" else ("sig", "vcm")
        lines += [f"X{name} {inp} {inn} o_{name} vc vb vc vcas pd vdd 0 {name}",
                  f"Vo_{name} o_{name} vcm dc 0 ac 0"]
    ng = spice.Ngspice()
    ng.load("\n".join(lines + [".end"]))
    clock("side-by-side circuit loaded")

    def ac_with(drive):
        for name in cells:
            ng.cmd(f"alter @vo_{name}[acmag]={int(drive == 'out')}")
        ng.cmd(f"alter @vg[acmag]={int(drive == 'in')}")
        ng.cmd("ac dec 20 1 1meg")
        return {name: ng.vec(f"vo_{name}#branch") for name in cells}

    gm_rout, gmr_cell, gm2, lag = [], {}, {}, []
    for n in SCALES:
        ng.cmd(f"alter iref dc={n}e-9")
        io_in, io_out = ac_with("in"), ac_with("out")
        f = ng.vec("frequency").real
        one = np.argmin(abs(f - 1.0))
        at30 = np.argmin(abs(np.log(f / 30.0)))
        centre = np.argmin(abs(np.log(f / (15.0 * n))))
        for name, (k, signal) in cells.items():
            gm = io_in[name] * (-1 if signal == "n" else 1)
            # The node loss that Rout brings is its conductance, Re(Y_out), at the scale's centre 15 n Hz;
            # the loop's roll-off makes the rest of Y_out a capacitance, which the trim absorbs.
            gm_rout.append(abs(gm[centre]) / abs(io_out[name][centre].real))
            gmr_cell[name] = min(gmr_cell.get(name, np.inf), gm_rout[-1])
            if n == 2:
                gm2[name] = abs(gm[one])
                if name.startswith(("gm_a", "gm_d")):
                    lag.append(-np.degrees(np.angle(gm[at30] / gm[one])))
        clock(f"side by side at {n} nA (2 .ac)")
    say("gm_rout", min(gm_rout))
    for name, value in gmr_cell.items():
        say(f"gmr_{name.removeprefix('gm_')}", value)
    errors = {name: (gm2[name] / (k * gm_u) - 1) * 100 for name, (k, _) in cells.items()}
    for name, err in errors.items():
        say(f"gmerr_{name.removeprefix('gm_')}_pct", err)
    say("gm_err_pct", max(abs(e) for e in errors.values()))
    say("lag_deg", max(lag))
    ng.cmd("alter iref dc=2e-9")
    ng.cmd("op")
    vtune = op_value(ng, "v(vdd)") - op_value(ng, "v(vtmon)")
    clock("side-by-side op at 2 nA")
    note(f"V_TUNE at 2 nA: chip {vtune_chip * 1e3:.4f} mV, side-by-side copies {vtune * 1e3:.4f} mV")


def main():
    clock = stopwatch()
    corner = Corner()
    cells = table()
    netlist = open(corner.netlist).read()
    code, gm_u, vtune = in_chip(corner, netlist, cells, clock)
    side_by_side(corner, netlist, cells, code, gm_u, vtune, clock)


if __name__ == "__main__":
    main()
