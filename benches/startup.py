"""startup: the chip's power-up and power-down release, the trim code (found first at 27 C, 1.8 V) held.
The digital pins follow the supply as a tester's would: PD is high from the start, the TRIM bits that are
set ramp with VDD, TEST stays low.

Two transients at every corner, each in a process of its own (each one ngspice run, one thread) beside the
trim search, so that the bench fits its 10 minutes at ff_hot (R18):
  ramp   from every node at 0 V: the supply ramps to VDD in 1 ms with PD high; PD is released at 2 ms; the
         run ends at 110 ms (a window longer than the row's 100 ms: a case not settled reads above it)
  pd     from the operating point, a powered and settled chip: PD raised at 1 ms and held for 100 ms (R15);
         iref_pd_v, the IREF pin voltage, is read over its last 10 ms (R6: below 0.2 V, never floating); PD
         released at 101 ms; the run ends at 211 ms
and, with the argument --slow-ramp (`make slow-ramp`: a record outside CI, run once at tt), a second
transient from 0 V with a 10 ms supply ramp, PD released at 11 ms (R15: a slow ramp, once).

With --iref NA (in nA; default 2, the 30 Hz scale) every transient runs with I_REF at NA nA from its start (the
bench entry startup1: the 15 Hz scale); the trim search stays at 2 nA, 27 C and 1.8 V, as in every bench.

    benches/startup.py [--iref NA] [--slow-ramp]

Each case's settling time: from the start of the ramp (power-up) or from the release (power-down), until
V_TUNE stays within 1% of its final value and OUT within 5 mV of its own, the finals being the last values
of that case's window; each final must also lie within that band of the chip's operating point at the same
conditions and code (the power-down case's first point: op_vtune_mv, op_out_v), else the case has not settled
and reads as its whole window (at 1 nA OUT's power-up ended 380 mV from it while moving under 5 mV in the
window's last 19 ms, and read as settled at 91 ms: docs/failures.md 39). settle_ms is the worst case; each case is printed apart (ramp_settle_ms,
pd_settle_ms, slow_settle_ms), with V_TUNE's and OUT's times and the finals.

Each case's waveforms, as the transient saved them, go to the run's folder (tools/plots.py draws them):
startup.csv (ramp), startup_pd.csv (pd) and, with --slow-ramp, startup_slow.csv; columns t_s, vdd_v, vtune_v,
out_v, pd_v (the PD pin) and iref_v (the IREF pin).
"""

import argparse
import multiprocessing
import os
from pathlib import Path

import numpy as np

from chola import curves, measure
from chola.bench import BITS, REPLICA_X, Chip, Corner, note, say, sources

RAMP, RELEASE, RAMP_END = 1e-3, 2e-3, 0.11
PD_ON, PD_OFF, PD_END = 1e-3, 0.101, 0.211      # each window longer than the row's 100 ms, so a case that
                                                # has not settled reads above it
SLOW_RAMP, SLOW_END = 10e-3, 0.13
EDGE = 1e-5        # the PD pin's edges
# Gear integration: a 30 ms scratch run of this power-up at tt took 3271 time points with it against 4969 with
# the trapezoidal default. vntol 100 uV (0.2% of V_TUNE, 2% of OUT's 5 mV band): at ff_hot the bench took 505 s
# against 635 s at 10 uV, settle_ms 81.02 against 81.09 ms, V_TUNE's and OUT's finals and iref_pd_v the same to
# their printed digits (hand runs, 2026-12-23; docs/tolerance.md). vntol 1 mV (below reltol x V on every node
# above 1 V, V_TUNE's monitor among them; it loosens only the inner nodes near 0 V that pass fA, R18): at tt the
# bench took 316 s against 397 s at 100 uV beside it, ramp_settle_ms 79.345 against 79.375, pd_settle_ms 54.66
# against 54.75, at ff_hot 80.438 and 48.658 against 80.374 and 48.678 (CI run of c94d3c7); V_TUNE's and OUT's
# finals and iref_pd_v the same to their printed digits (hand runs on c94d3c7, 2026-12-24; docs/tolerance.md).
OPTIONS = ".option method=gear vntol=1e-3"
RAMP_LINES = dict(supply="dc {vdd} pwl(0 0 1m {vdd})", pd="dc 0 pwl(0 0 1m 0)", trim="dc 0 pwl(0 0 1m 0)")


def arguments():
    parser = argparse.ArgumentParser(description="power-up and power-down release, the trim code held")
    parser.add_argument("--iref", type=float, default=2.0, metavar="NA",
                        help="I_REF during the transients, nA (the trim is found at 2 nA)")
    parser.add_argument("--slow-ramp", action="store_true", help="add the 10 ms supply ramp (a record, once at tt)")
    args = parser.parse_args()
    if not 0 < args.iref <= 100:
        parser.error(f"--iref {args.iref:g}: I_REF must be above 0 and at most 100 nA")
    return args


def iref_source(iref_na):
    """The I_REF source's value for the transients."""
    return f"dc {iref_na:g}e-9"


def pwl(points):
    return "[ " + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + " ]"


def settle(t, vtune, out, t0, t1, start, op):
    """(settle time from `start`, V_TUNE's, OUT's, final V_TUNE, final OUT) over the window t0..t1.
    A case that has not settled by the window's end reads as the whole window, and says so. So does a signal
    whose final lies outside its band about the chip's operating point at the same conditions and code
    (op: V_TUNE and OUT there): a slow tail that moves less than the band in the window's last stretch would
    otherwise read as settled on a value the chip has not reached."""
    w = (t >= t0) & (t <= t1)
    final_vt, final_out = vtune[w][-1], out[w][-1]
    times = []
    for name, v, tol, final, target in (("V_TUNE", vtune[w], 0.01 * abs(final_vt), final_vt, op[0]),
                                        ("OUT", out[w], 5e-3, final_out, op[1])):
        try:
            if abs(final - target) > tol:
                raise ValueError(f"{name} ends at {final:.6g} V, {1e3 * abs(final - target):.3g} mV from its "
                                 f"operating point {target:.6g} V")
            times.append(measure.settle_time(t[w], v, tol, final) - start)
        except ValueError as why:
            note(f"not settled within the window {t0 * 1e3:g} to {t1 * 1e3:g} ms: {why}")
            times.append(t1 - start)
    return max(times), times[0], times[1], final_vt, final_out


def power_up(chip, vdd, ramp, release):
    """Sets the supply, PD and the TRIM bits that are high to ramp together from 0 V; PD falls at release."""
    chip.ng.cmd(f"alter @vsup[pwl] = {pwl([(0, 0), (ramp, vdd)])}")
    pd = [(0, 0), (ramp, vdd), (release, vdd), (release + EDGE, 0)]
    chip.ng.cmd(f"alter @vpd[pwl] = {pwl(pd)}")
    for bit in range(BITS):
        chip.ng.cmd(f"alter @vtrim{bit}[pwl] = {pwl([(0, 0), (ramp, vdd if chip.code >> bit & 1 else 0)])}")


def run(chip, end, uic=True):
    """The transient to `end`: {t_s, vdd_v, vtune_v, out_v, pd_v, iref_v}, the curve file's columns."""
    chip.ng.cmd(f"save v(vdd) v(out) v(iref) v(pd) v({REPLICA_X})")
    # steps of at most 0.5 ms: 200 a 100 ms window, 0.5% of the row
    chip.ng.cmd(f"tran 0.1m {end:g} 0 0.5m" + " uic" * uic)
    vdd = chip.ng.vec("v(vdd)").real
    return {"t_s": chip.ng.vec("time").real, "vdd_v": vdd, "vtune_v": vdd - chip.ng.vec(f"v({REPLICA_X})").real,
            "out_v": chip.ng.vec("v(out)").real, "pd_v": chip.ng.vec("v(pd)").real, "iref_v": chip.ng.vec("v(iref)").real}


def settle_of(w, t0, t1, start, op):
    """settle() of one case's transient w (run's dict)."""
    return settle(w["t_s"], w["vtune_v"], w["out_v"], t0, t1, start, op)


def pd_case(code, iref_na):
    """The power-down case, in a process of its own (its ngspice log in the run folder's pd/): the chip at
    its operating point with the code held and I_REF at iref_na nA, PD high from PD_ON to PD_OFF. Returns
    run's dict."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / "pd"
    folder.mkdir(exist_ok=True)
    os.environ["SIGNOFF_DIR"] = str(folder)
    corner = Corner()
    chip = Chip(corner, "startup: CHOLA settled, then power-down",
                [OPTIONS] + sources(iref=iref_source(iref_na), pd="dc 0 pwl(0 0 1m 0)"))
    chip.set_code(code)
    vdd = corner.vdd
    chip.ng.cmd(f"alter @vpd[pwl] = {pwl([(0, 0), (PD_ON, 0), (PD_ON + EDGE, vdd), (PD_OFF, vdd), (PD_OFF + EDGE, 0)])}")
    return run(chip, PD_END, uic=False)


def ramp_case(code, iref_na):
    """The power-up from 0 V at a code and I_REF at iref_na nA, in a process of its own (its ngspice log in the
    run folder's ramp/), begun before the trim search ends: the code is the search's start, the process corner's
    typical one (Corner.trim_start). Returns run's dict; where the search finds another code, main runs the case
    again itself at that code."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / "ramp"
    folder.mkdir(exist_ok=True)
    os.environ["SIGNOFF_DIR"] = str(folder)
    corner = Corner()
    chip = Chip(corner, "startup: CHOLA from 0 V", [OPTIONS] + sources(iref=iref_source(iref_na), **RAMP_LINES))
    chip.at(corner.temp, corner.vdd)
    chip.set_code(code)
    power_up(chip, corner.vdd, RAMP, RELEASE)
    return run(chip, RAMP_END)


def main():
    args = arguments()
    corner = Corner()
    # the trim search's own chip: I_REF at 2 nA until the search ends (sources' default)
    chip = Chip(corner, "startup: CHOLA from 0 V", [OPTIONS] + sources(**RAMP_LINES))
    guess = corner.trim_start
    # The power-up from 0 V, the longest transient, starts at once in its own process at the code the search
    # starts from, and runs while the search and the power-down case run (R18): the whole bench then takes the
    # power-up's time, not the search's added to it. Where the search finds another code it is run again here.
    with multiprocessing.get_context("spawn").Pool(2) as pool:
        ramp_run = pool.apply_async(ramp_case, (guess, args.iref))
        code, _ = chip.trim()
        chip.restore()
        chip.alter(f"alter iref dc={args.iref:g}e-9")
        say("trim_code", code)
        say("iref_na", args.iref)
        pd_run = pool.apply_async(pd_case, (code, args.iref))
        if code == guess:
            waves = {"ramp": ramp_run.get()}
        else:
            note(f"the trim found code {code}, not the start {guess}: the power-up runs again at {code}")
            power_up(chip, corner.vdd, RAMP, RELEASE)
            waves = {"ramp": run(chip, RAMP_END)}
        waves["pd"] = pd_run.get()
    # The power-down case starts from the operating point at the same conditions and code, PD low until PD_ON:
    # its first point is where every case must end
    op = (waves["pd"]["vtune_v"][0], waves["pd"]["out_v"][0])
    cases = {"ramp": settle_of(waves["ramp"], 0, RAMP_END, 0, op),
             "pd": settle_of(waves["pd"], PD_OFF, PD_END, PD_OFF, op)}
    tp = waves["pd"]["t_s"]
    held = (tp > PD_OFF - 0.01) & (tp < PD_OFF)
    iref_pd = float(np.max(np.abs(waves["pd"]["iref_v"][held])))

    if args.slow_ramp:
        power_up(chip, corner.vdd, SLOW_RAMP, SLOW_RAMP + RAMP)
        waves["slow"] = run(chip, SLOW_END)
        cases["slow"] = settle_of(waves["slow"], 0, SLOW_END, 0, op)
    else:
        note("the 10 ms supply ramp is a record outside CI (make slow-ramp)")

    for name, (worst, t_vt, t_out, final_vt, final_out) in cases.items():
        say(f"{name}_settle_ms", 1e3 * worst)
        say(f"{name}_vtune_settle_ms", 1e3 * t_vt)
        say(f"{name}_out_settle_ms", 1e3 * t_out)
        say(f"{name}_vtune_final_mv", 1e3 * final_vt)
        say(f"{name}_out_final_v", final_out)
    say("op_vtune_mv", 1e3 * op[0])
    say("op_out_v", op[1])
    say("settle_ms", 1e3 * max(case[0] for case in cases.values()))
    say("vtune_final_mv", 1e3 * cases["ramp"][3])
    say("iref_pd_v", iref_pd)
    for name, w in waves.items():
        curves.write_csv(corner.folder / {"ramp": "startup.csv", "pd": "startup_pd.csv", "slow": "startup_slow.csv"}[name],
                         list(w.items()))


if __name__ == "__main__":
    main()
