"""The datasheet's table of characteristics, from one signoff run's folders (each run's command.log, the
"name = value" lines the benches print). docs/datasheet.md's table between the markers is this script's output:

    python3 tools/datasheet_table.py build/signoff/chola/spec > table.md

A figure the table needs and the run folder lacks stops the script: no cell is left blank or guessed.
"""

import re
import statistics
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_TEMP = {"tt": 27, "ss_cold": 0, "ff_hot": 70}
LINE = re.compile(r"^(\w+) = (\S+)")


def figures(path):
    """{name: value} of one run's command.log."""
    if not path.is_file():
        raise SystemExit(f"{path}: no such run")
    out = {}
    for line in path.read_text().splitlines():
        m = LINE.match(line)
        if m:
            try:
                out[m[1]] = float(m[2])
            except ValueError:
                raise SystemExit(f"{path}: garbled figure: {line}")
    return out


class Run:
    def __init__(self, spec):
        self.spec = Path(spec)

    def folder(self, bench, run):
        """A run's folder; a corner's own run is filed under its temperature where a row also runs the bench at
        that temperature (ac: ss_cold_temp_0 is ss_cold at its own 0 C, ff_hot_temp_70 ff_hot at its 70 C)."""
        folder = self.spec / bench / run
        if not folder.is_dir() and run in CORNER_TEMP:
            alias = self.spec / bench / f"{run}_temp_{CORNER_TEMP[run]}"
            if alias.is_dir():
                return alias
        return folder

    def at_temp(self, bench, corner, temp, name):
        """A figure of the corner's run at temp ({corner}_temp_{temp}), or of its own run where no row ran the
        bench at that temperature apart."""
        run = f"{corner}_temp_{temp}"
        return self.get(bench, run if (self.spec / bench / run).is_dir() else corner, name)

    def get(self, bench, run, name):
        values = figures(self.folder(bench, run) / "command.log")
        if name not in values:
            raise SystemExit(f"{bench}/{run}: no figure {name}")
        return values[name]

    def samples(self, bench, corner, name):
        folders = sorted(self.spec.glob(f"{bench}/{corner}_sample_*/command.log"))
        if not folders:
            raise SystemExit(f"{bench}: no mismatch sample at {corner}")
        return [figures(f)[name] for f in folders]


def fmt(x, digits):
    return f"{x:.{digits}f}"


# What each figure comes from: the transistors (every block's schematic netlist, gm_in and the servo extracted
# from their layouts), the real-number model (its parameters measured on those transistors at the corner), the
# sequencer's RTL in Icarus, or its layout after the stock flow.
TRANSISTORS, MODEL, RTL, FLOW = "extracted gm_in, servo; schematic rest", "model", "RTL, Icarus", "layout, OpenROAD"


# The power bench's ammeters (one a chola_core instance with a VDD pin), in the datasheet's words
POWER_BLOCKS = {"filt": "ladder", "vcml": "vcml reference", "vcmp": "VCM pin reference", "servo": "servo",
                "vcb": "vc start-up", "bias": "bias", "obuf": "output buffer", "vtbuf": "test buffer", "mux": "mux"}


def table(run):
    rows = []
    source = TRANSISTORS

    def per_corner(label, bench, name, digits, limit, scale=1.0, corners=CORNERS):
        cells = [fmt(scale * run.get(bench, c, name), digits) if c in corners else "" for c in CORNERS]
        rows.append([label, *cells, limit, source])

    per_corner("trim code found", "ac", "trim_code", 0, "")
    temps = [f"{run.at_temp('ac', c, 0, 'fc_hz'):.2f} / {run.at_temp('ac', c, 70, 'fc_hz'):.2f}" for c in CORNERS]
    rows.append(["centre frequency at 0 C / 70 C (Hz)", *temps, "27.6 to 32.4", source])
    cells = []
    for c in CORNERS:
        fc, codes = run.samples("ac", c, "fc_hz"), run.samples("ac", c, "trim_code")
        cells.append(f"{min(fc):.2f} to {max(fc):.2f} (codes {min(codes):.0f} to {max(codes):.0f})")
    rows.append(["centre frequency, 20 mismatch samples (Hz)", *cells, "27.6 to 32.4", source])
    per_corner("magnitude error against scaled H, 0.3 to 2 fc (dB)", "ac", "shape_err_db", 2, "1 (tt)", corners=("tt",))
    cells = []
    for c in CORNERS:
        s = run.samples("ac", c, "shape_err_db")
        cells.append(f"{min(s):.2f} to {max(s):.2f}, median {statistics.median(s):.2f}")
    rows.append(["the same over the 20 mismatch samples (dB)", *cells, "not a row: the shape row is judged at tt alone", source])
    cells = []
    for c in CORNERS:
        s = run.samples("ac", c, "phase_err_fc_deg")
        cells.append(f"{min(s):.1f} to {max(s):.1f}")
    rows.append(["phase of OUT against scaled H at fc, mismatch samples (deg)", *cells, "", source])
    def scales(label, names, digits, limit, bench=lambda n: "scales"):
        cells = [", ".join(fmt(run.get(bench(n), c, name), digits) for n, name in names) for c in CORNERS]
        rows.append([label, *cells, limit, source])

    scales("scales at I_REF 1, 2, 4, 8 nA (Hz)", [(n, f"fc{n}_hz") for n in (1, 2, 4, 8)], 2,
           "each within 8% (tt; own: every corner)")
    scales("largest departure from H scaled to each scale, 0.3 to 2 of its fc, 1, 2, 4, 8 nA (dB)",
           [(n, f"shape{n}_db") for n in (1, 2, 4, 8)], 2, "1 (own)")
    scales("V_TUNE over the four scales, least and most (mV)", [(0, "vtune_min_mv"), (0, "vtune_max_mv")], 1,
           "20 to 200 (tt)")
    per_corner("THD, 100 mV peak differential at fc (dB)", "thd", "thd_db", 2, "-40 (stretch -46)")
    hot = [run.get("thd", f"ss_cold_temp_70_vdd_{v}", "thd_db") for v in ("1.62", "1.98")]
    rows.append(["THD, 100 mV at fc, slow transistors (resistors, capacitors high) at 70 C, 1.62 / 1.98 V (dB)", "",
                 f"{fmt(hot[0], 2)} / {fmt(hot[1], 2)}", "", "-40 (own; the locked row's worst corner)", source])
    scales("THD at each scale's fc, 100 mV peak, 1, 2, 4, 8 nA (dB)", [(n, "thd_db") for n in (1, 2, 4, 8)], 1,
           "-40 (own at 1, 4, 8 nA)", bench=lambda n: "thd" if n == 2 else f"thd{n}")
    scales("supply to OUT against the VCM pin over the signal, worst of 0.5 to 2 fc, 1, 2, 8 nA (dB)",
           [(n, f"psr{'' if n == 2 else n}_db") for n in (1, 2, 8)], 1, "-20 (own)", bench=lambda n: "rejection")
    per_corner("the same, OUT against VSS, 2 nA (dB)", "rejection", "psr_vss_db", 1, "")
    scales("common mode to OUT over the signal, worst of 0.5 to 2 fc, 1, 2, 8 nA (dB)",
           [(n, f"cmrr{'' if n == 2 else n}_db") for n in (1, 2, 8)], 1, "-40 (own)", bench=lambda n: "rejection")
    per_corner("input-referred noise, 3 to 300 Hz (mV rms)", "noise", "in_noise_mv", 2, "2")
    per_corner("supply power at 2 nA (nW)", "power", "power_nw", 1, "250 (tt; stretch 120)", corners=("tt",))
    rows.append(["supply current by block at 2 nA (nA): " + ", ".join(POWER_BLOCKS.values()),
                 ", ".join(fmt(run.get("power", "tt", f"i_{name}_na"), 2) for name in POWER_BLOCKS), "", "", "", source])
    per_corner("servo phase margin, worst of 1 to 8 nA (deg)", "servo_loop", "pm_deg", 1, "45")
    per_corner("cells' loop phase margin in place, worst of 1 to 8 nA (deg)", "cell_loop", "pm_deg", 1, "45")
    per_corner("start-up from 0 V, V_TUNE within 1% and OUT within 5 mV (ms)", "startup", "ramp_settle_ms", 1, "100")
    per_corner("the same after 100 ms of power-down (ms)", "startup", "pd_settle_ms", 1, "100")
    rows.append(["the same two at the 1 nA scale: power-up; after power-down (ms)",
                 *[f"{run.get('startup1', c, 'ramp_settle_ms'):.1f}; {run.get('startup1', c, 'pd_settle_ms'):.1f}"
                   for c in CORNERS], "100 (own)", source])
    per_corner("IREF pin in power-down (uV)", "startup", "iref_pd_v", 0, "200 000 (own, R6)", scale=1e6)
    per_corner("whole chip: correlation of the pulse response with scaled H", "chip", "wavelet_corr", 3, "0.95 (tt)", corners=("tt",))
    per_corner("whole chip: gain error at 30 Hz (dB)", "chip", "gain_err_db", 3, "1")
    per_corner("test mode: OUT's change over V_TUNE's change", "chip", "vtune_track", 3, "0.9 to 1.1 (own)")
    per_corner("ladder cell's gm lag at 30 Hz (deg)", "cell_gm", "lag_deg", 2, "1 (own)")
    per_corner("cells' gm against the servo's replica (%)", "cell_gm", "gm_err_pct", 2, "0.5 (own)")
    per_corner("least gm / Re(Y_out), 1 to 8 nA", "cell_gm", "gm_rout", 0, "1000 (own)")
    per_corner("state nodes' capacitance against their mean, corner, 0 and 70 C (%)", "nodes", "c_err_pct", 2, "0.5 (own)")
    cells = [" / ".join(fmt(y, 0) for y in (run.at_temp("ac", c, 0, "y_pole_hz"), run.get("ac", c, "y_pole_hz"),
                                             run.at_temp("ac", c, 70, "y_pole_hz"))) for c in CORNERS]
    rows.append(["output node y's pole at 0 C / the corner / 70 C (Hz)", *cells, "600 (own)", source])
    per_corner("fc of the transistors in the model bench, after trim (Hz)", "model", "fc_tr_hz", 2, "")
    source = MODEL
    per_corner("fc of the real-number model, same corner and code (Hz)", "model", "fc_model_hz", 2, "")
    per_corner("\\|fc of the model - fc of the transistors\\| (%)", "model", "fc_err_pct", 2, "3")
    per_corner("the model's magnitude error against scaled H, 0.3 to 2 fc (dB)", "model", "shape_model_db", 2, "")
    per_corner("the model's gain error at 30 Hz against scaled H (dB)", "model", "gain_err30_model_db", 2, "1 (own)")
    source = RTL
    logic = [run.get("logic", "tt", n) for n in ("failures", "checks", "reset_unknowns")]
    rows.append(["sequencer's bench around the model: failed checks of all; unknown bits after reset",
                 f"{logic[0]:.0f} of {logic[1]:.0f}; {logic[2]:.0f}", "", "", "0; 0", source])
    source = FLOW
    flow = [run.get("flow", "tt", n) for n in ("route_violations", "slack_slow_ns", "slack_fast_ns")]
    rows.append(["sequencer after the stock flow: routing violations; worst slack slow / fast, 5% derate (ns)",
                 f"{flow[0]:.0f}; {flow[1]:.3f} / {flow[2]:.3f}", "", "", "0; at least 0", source])
    lines = ["| quantity | tt | ss_cold | ff_hot | limit | from |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: datasheet_table.py SPEC_RUN_DIR")
    print(table(Run(sys.argv[1])))
