"""chip: the whole CHOLA with its logic. The sequencer (rtl/chola_seq.sv, Icarus through ngspice's d_cosim,
built by `make cosim`) drives SEL through the kit's buf_2, as its synthesised netlist would.

One process, two circuits, no mismatch sample drawn:
1. The chip with SEL held at 0 by the bench through 1 kOhm: what the sequencer gives with TEST low (its
   reset and TEST-low output, which it holds without a clock), so the rows main_typical and main_corners
   are read with SEL from a bench source, not from the running sequencer. The trim code is found at 27 C
   and 1.8 V by .ac, the corner restored, and a transient runs from the chip's operating point (powered,
   PD low: the power-up itself is the startup bench's):
     20 ms         a 4 ms, 100 mV differential pulse. wavelet_corr: the normalised correlation of OUT's
                   response (to 150 ms) with scaled H's response to the same pulse (main_typical).
                   gain_err_db: |gain at 30 Hz - |H(30 Hz)|| in dB, the gain from the Fourier integrals of
                   the pulse and of OUT's response (main_corners).
2. The chip with its sequencer (d_cosim can start Icarus once a process, and only in the analysis that
   comes first, hence a circuit of its own), the code set, from its operating point (powered, RST_N high,
   TEST low); CLK (1 kHz, 10 ns edges, 1 kOhm) runs from the start:
     5 ms          TEST high: the sequencer alternates y and vtune_mon every 16 ms.
     45 ms         V_REF steps from 200 to 220 mV (VCM +-110 mV): the servo lowers V_TUNE by ~10% while the
                   buffers' bias stays. vtune_track: the change of OUT in the vtune_mon phases across the
                   step over minus the change of V_TUNE (second review, case 2); sel_edges counts SEL's edges.
The first circuit's response and its reference go to impulse.csv in the run's folder (tools/plots.py draws it).
XSPICE devices make ngspice cut trtol to 1, which triples the time steps: the power-up and the pulse, where
the logic is still, run in the first circuit.
"""

import os
import re
from pathlib import Path

import numpy as np

from chola import measure
from chola.bench import REPLICA_X, ROOT, Chip, Corner, deck, say, sources

T_IMP, W_IMP, T_IMP_END = 0.020, 0.004, 0.150
T_TEST, T_STEP, T_END = 0.005, 0.045, 0.075
AMP = 0.1          # V differential: the pulse's height


def kit_cell(name):
    text = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    match = re.search(rf"(?ims)^\.subckt {name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise SystemExit(f"the kit has no {name}")
    return match[0].splitlines()


def logic(corner):
    """The sequencer: bridges, d_cosim and the output cell. The .vvp is linked into the run's folder
    under a lower-case relative path, since ngspice lowers the case of sim_args."""
    vvp = ROOT / "build" / "cosim" / "chola_seq.vvp"
    if not vvp.is_file():
        raise SystemExit(f"{vvp} is missing: run make cosim")
    link = corner.folder / "chola_seq.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    path = os.path.relpath(link, os.getcwd())
    if path != path.lower():
        raise SystemExit(f"the run folder's path {path} has capitals, which d_cosim would lose")
    return [
        ".model rx adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)",
        ".model tx dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p)",
        f'.model seqm d_cosim simulation="ivlng" sim_args=["{path}"] delay=300p irreversible=1',
        "Arx [CLK RST_N TEST PD] [clk_d rst_d test_d pd_d] rx",
        "Aseq [clk_d rst_d test_d pd_d] [sel_d] seqm",
        "Atx [sel_d] [sel_q] tx",
        "Xob sel_q 0 0 VDD VDD SEL sky130_fd_sc_hd__buf_2",
        *kit_cell("sky130_fd_sc_hd__buf_2"),
    ]


def t(seconds):
    """A PWL time point, printed to the nanosecond (g-format would merge 0.65 and 0.65000001)."""
    return f"{seconds:.9f}"


def main():
    corner = Corner()
    v = "{vdd}"
    pulse = f"dc 0 ac 0.5 pwl(0 0 {t(T_IMP)} 0 {t(T_IMP + 1e-5)} {AMP / 2:g} {t(T_IMP + W_IMP)} {AMP / 2:g} {t(T_IMP + W_IMP + 1e-5)} 0)"
    first = sources(sensor=pulse)
    # Gear integration, as in the startup bench.
    chip = Chip(corner, "chip: CHOLA, SEL held low", [".option method=gear"] + first)
    code, _ = chip.trim()
    chip.restore()
    chip.ng.cmd("save v(out) v(inp) v(inn)")
    chip.ng.cmd(f"tran 0.05m {T_IMP_END:g} 0 0.2m")
    time = chip.ng.vec("time").real
    out = chip.ng.vec("v(out)").real
    vin = chip.ng.vec("v(inp)").real - chip.ng.vec("v(inn)").real
    say("trim_code", code)
    w = time >= T_IMP - 0.015
    ref = measure.impulse_ref(time[w], T_IMP, W_IMP, AMP * W_IMP)
    say("wavelet_corr", measure.wavelet_corr(time[w], out[w], ref, T_IMP))
    np.savetxt(corner.folder / "impulse.csv", np.column_stack([time[w], vin[w], out[w], ref]),
               delimiter=",", header="t_s,vin_v,out_v,ref_v", comments="")
    gain = measure.gain_at(time[w], vin[w], out[w], 30.0, T_IMP, T_IMP_END)
    href = abs(measure.scaled_h(np.array([30.0]))[0])
    say("gain30_db", 20 * np.log10(gain))
    say("gain_err_db", abs(20 * np.log10(gain / href)))

    second = sources(
        vrefp=f"dc 0.1 pwl(0 0.1 {t(T_STEP)} 0.1 {t(T_STEP + 1e-4)} 0.11)",
        vrefn=f"dc -0.1 pwl(0 -0.1 {t(T_STEP)} -0.1 {t(T_STEP + 1e-4)} -0.11)",
        test=f"dc 0 pwl(0 0 {t(T_TEST)} 0 {t(T_TEST + 1e-5)} {v})")
    second = [line for line in second if not line.startswith(("Vsel", "Rsel"))]
    second += [f"Vclk clk_s 0 dc 0 pulse(0 {v} 0.5m 10n 10n 0.49999m 1m)", "Rclk clk_s CLK 1k",
               f"Vrst rst_s 0 dc {v}", "Rrst rst_s RST_N 1k", *logic(corner)]
    chip.ng.load(deck(corner, "chip: CHOLA with its sequencer", [".option method=gear"] + second))
    chip.code = None
    chip.restore()
    chip.set_code(code)
    chip.ng.cmd(f"save v(out) v(sel) v(vdd) v({REPLICA_X})")
    chip.ng.cmd(f"tran 0.05m {T_END:g} 0 0.2m")
    time = chip.ng.vec("time").real
    out = chip.ng.vec("v(out)").real
    sel = chip.ng.vec("v(sel)").real
    vt = chip.ng.vec("v(vdd)").real - chip.ng.vec(f"v({REPLICA_X})").real
    high = sel > corner.vdd / 2
    say("sel_edges", int(np.count_nonzero(np.diff(high.astype(int)))))
    before = (time > T_TEST + 0.024) & (time < T_TEST + 0.032) & high       # second half of the first vtune_mon phase
    after = (time > T_TEST + 0.056) & (time < T_TEST + 0.064) & high        # second half of the second one
    if before.sum() < 10 or after.sum() < 10:
        raise SystemExit("the sequencer did not select vtune_mon when expected")
    d_out = out[after].mean() - out[before].mean()
    d_vt = vt[after].mean() - vt[before].mean()
    say("dvtune_mv", 1e3 * d_vt)
    say("vtune_track", -d_out / d_vt)


if __name__ == "__main__":
    main()
