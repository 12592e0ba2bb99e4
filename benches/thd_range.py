"""thd_range: the input range for THD at most -40 dB at each scale, on transistors, a record outside CI
(make thd-range, docs/records.md).

One ngspice run (a run keeps its mismatch draw): the trim is found at I_REF = 2 nA, 27 C and 1.8 V as in every
whole-chip bench (Chip.trim), the corner's temperature and supply are restored and the code held; then for I_REF
1, 2, 4 and 8 nA in turn: fc from an .ac at that scale, and at that fc a ladder of sine amplitudes (LADDER, peak
differential INP - INN), each a transient of PERIODS periods from the operating point with THD at OUT over the
last MEASURED, as benches/thd.py measures it (the same periods, step and measure.thd_db). A scale's ladder stops
at the first amplitude whose THD is above LIMIT + MARGIN; then REFINE amplitudes more, each the geometric mean
(in whole mV) of the two run amplitudes that bracket LIMIT most closely (THD at 100 to 200 mV bends upward on
log amplitude, so a chord over a ladder step of 1.5 reads short). Prints:
  trim_code                 the code the trim search found
  fc{n}_hz                  fc at I_REF n nA (n = 1, 2, 4, 8)
  thd{n}_{a}_db             THD at OUT at I_REF n nA for a peak of a mV, each amplitude run, in rising order
  range{n}_mv               the input range at I_REF n nA: where THD first rises through LIMIT, interpolated in dB
                            on log amplitude between the two amplitudes around it (measure.thd_range)
Where a scale's THD stays at or below LIMIT over the whole ladder, or is above it at the first amplitude, there is
no range{n}_mv: a note says so, range{n}_beyond_mv or range{n}_below_mv prints the ladder's end, and the bench
exits non-zero after every scale has run. A later amplitude back at or below LIMIT is noted (thd{n}_dips = 1).
Writes thd_range.csv in the run's folder: one row an amplitude, with the swing (peak to peak) of each state.
Run through signoff/records/thd_range.toml, which includes signoff/chola.toml, so the netlists are signoff's own.

    benches/thd_range.py
"""

import sys
import time

import numpy as np

from chola import curves, measure
from chola.bench import Chip, Corner, note, say, sources

SCALES = (1, 2, 4, 8)                                  # I_REF, nA: the 15, 30, 60 and 120 Hz scales
LADDER = (50, 100, 150, 200, 250, 300, 400)            # mV peak, differential; rising
LIMIT, MARGIN = -40.0, 3.0                             # dB: the row's THD limit; the ladder stops beyond LIMIT + MARGIN
REFINE = 1                                             # amplitudes added inside the bracket around LIMIT
PERIODS, MEASURED = 12, 4                              # as benches/thd.py
STATES = ["x1", "x2", "x3", "x4", "x5", "x6", "y"]
NODE = {s: "xchip.y" if s == "y" else f"xchip.xfilt.{s}" for s in STATES}
# What every .ac of the harness reads (Chip.ac, Chip.ac_op) must stay saved along with the transient's nodes.
SAVED = ["out", "inp", "inn", "vdd", "vcm", "xchip.vtmon", *NODE.values()]


def sine(chip, iref, fc, amp):
    """One transient at this scale: a peak of amp mV at fc from the operating point. Returns (mV, THD at OUT,
    THD at y, {state: peak-to-peak V over the measured periods})."""
    start = time.time()
    step = 1 / fc / 200
    chip.ng.cmd(f"alter @vsp[sin] = [ 0 {amp / 2e3:g} {fc:.6g} ]")
    chip.ng.cmd(f"tran {step:.4g} {PERIODS / fc:.6g} 0 {step:.4g}")
    t = chip.ng.vec("time").real
    thd = measure.thd_db(t, chip.ng.vec("v(out)").real, fc, MEASURED)
    thd_y = measure.thd_db(t, chip.ng.vec("v(xchip.y)").real, fc, MEASURED)
    last = t >= t[-1] - MEASURED / fc
    swing = {s: float(np.ptp(chip.ng.vec(f"v({NODE[s]})").real[last])) for s in STATES}
    note(f"I_REF {iref:g} nA, {amp} mV: THD {thd:.2f} dB at OUT, {thd_y:.2f} dB at y, "
         f"y {1e3 * swing['y']:.0f} mV pp ({time.time() - start:.1f} s)")
    chip.ng.cmd("destroy")                              # the transient's plot, read and no longer needed
    return amp, thd, thd_y, swing


def ladder(chip, iref, fc):
    """The amplitudes run at this scale, in the order run: LADDER up to the first THD above LIMIT + MARGIN, then
    REFINE more, each at the geometric mean (whole mV) of the two amplitudes that bracket LIMIT most closely."""
    rows = []
    for amp in LADDER:
        rows.append(sine(chip, iref, fc, amp))
        if rows[-1][1] > LIMIT + MARGIN:
            break
    for _ in range(REFINE):
        done = sorted(rows)
        first = next((k for k, r in enumerate(done) if r[1] > LIMIT), None)
        if not first:                                   # never above LIMIT (None), or above it at once (0)
            break
        amp = int(round(np.sqrt(done[first - 1][0] * done[first][0])))
        if amp in (done[first - 1][0], done[first][0]):
            break
        rows.append(sine(chip, iref, fc, amp))
    return rows


def main():
    corner = Corner()
    chip = Chip(corner, "thd_range: CHOLA after trim, THD against amplitude at each scale",
                sources(sensor=f"dc 0 ac 0.5 sin(0 {LADDER[0] / 2e3:g} 30)"))
    code, _ = chip.trim()
    chip.restore()
    chip.ng.cmd("save " + " ".join(f"v({n})" for n in SAVED))
    say("trim_code", code)
    table = {name: [] for name in ("iref_na", "fc_hz", "amp_mv", "thd_db", "thd_y_db", *[f"{s}_pp_v" for s in STATES])}
    missing = []
    for iref in SCALES:
        chip.alter(f"alter iref dc={iref:g}e-9")
        fc = chip.fc()
        say(f"fc{iref}_hz", fc)
        rows = sorted(ladder(chip, iref, fc), key=lambda r: r[0])
        for amp, thd, thd_y, swing in rows:
            say(f"thd{iref}_{amp}_db", thd)
            for name, value in (("iref_na", iref), ("fc_hz", fc), ("amp_mv", amp), ("thd_db", thd), ("thd_y_db", thd_y),
                                *[(f"{s}_pp_v", swing[s]) for s in STATES]):
                table[name].append(value)
        amps, thds = [r[0] for r in rows], [r[1] for r in rows]
        try:
            got = measure.thd_range(amps, thds, LIMIT)
        except measure.NoCrossing as why:
            note(f"I_REF {iref:g} nA: no range: {why}")
            beyond = max(thds) <= LIMIT
            say(f"range{iref}_{'beyond' if beyond else 'below'}_mv", amps[-1] if beyond else amps[0])
            missing.append(iref)
            continue
        first = next(k for k, v in enumerate(thds) if v > LIMIT)
        dips = any(v <= LIMIT for v in thds[first:])
        if dips:
            note(f"I_REF {iref:g} nA: THD is back at or below {LIMIT:g} dB at a larger amplitude; the range ends "
                 f"at its first crossing")
        say(f"thd{iref}_dips", int(dips))
        say(f"range{iref}_mv", got)
    curves.write_csv(corner.folder / "thd_range.csv", list(table.items()))
    if missing:
        sys.exit(f"thd_range: no range at I_REF {', '.join(f'{i:g}' for i in missing)} nA within the ladder")


if __name__ == "__main__":
    main()
