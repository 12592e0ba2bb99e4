"""startup: the chip's power-up and power-down release, the trim code (found first at 27 C, 1.8 V) held.
The digital pins follow the supply as a tester's would: PD is high from the start, the TRIM bits that are
set ramp with VDD, TEST stays low.

One transient from every node at 0 V, at every corner:
  0 - 1 ms          the supply ramps to VDD with PD high; PD is released at 2 ms
  130 ms            PD raised on the settled chip and held for 100 ms (R15); iref_pd_v, the IREF pin
                    voltage, is read over its last 10 ms (R6: below 0.2 V, never floating)
  230 ms            PD released; the run ends at 330 ms
and, with the argument --slow-ramp (`make slow-ramp`: a record outside CI, run once at tt), a second
transient from 0 V with a 10 ms supply ramp, PD released at 11 ms (R15: a slow ramp, once).

Each case's settling time: from the start of the ramp (power-up) or from the release (power-down), until
V_TUNE stays within 1% of its final value and OUT within 5 mV of its own, the finals being the last values
of that case's window. settle_ms is the worst case; each case is printed apart (ramp_settle_ms,
pd_settle_ms, slow_settle_ms), with V_TUNE's and OUT's times and the finals.
"""

import sys

import numpy as np

from chola import measure
from chola.bench import BITS, REPLICA_X, Chip, Corner, note, say, sources

RAMP, RELEASE = 1e-3, 2e-3
PD_ON, PD_OFF, END = 0.13, 0.23, 0.33
SLOW_RAMP, SLOW_END = 10e-3, 0.13
EDGE = 1e-5        # the PD pin's edges


def pwl(points):
    return "[ " + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + " ]"


def settle(t, vtune, out, t0, t1, start):
    """(settle time from `start`, V_TUNE's, OUT's, final V_TUNE, final OUT) over the window t0..t1.
    A case that has not settled by the window's end reads as the whole window, and says so."""
    w = (t >= t0) & (t <= t1)
    final_vt, final_out = vtune[w][-1], out[w][-1]
    times = []
    for v, tol, final in ((vtune[w], 0.01 * abs(final_vt), final_vt), (out[w], 5e-3, final_out)):
        try:
            times.append(measure.settle_time(t[w], v, tol, final) - start)
        except ValueError:
            note(f"not settled within the window {t0 * 1e3:g} to {t1 * 1e3:g} ms")
            times.append(t1 - start)
    return max(times), times[0], times[1], final_vt, final_out


def power_up(chip, vdd, ramp, release, events=()):
    """Sets the supply, PD and the TRIM bits that are high to ramp together from 0 V; events: later
    (time, PD level) steps."""
    chip.ng.cmd(f"alter @vsup[pwl] = {pwl([(0, 0), (ramp, vdd)])}")
    pd = [(0, 0), (ramp, vdd), (release, vdd), (release + EDGE, 0)]
    for when, level in events:
        pd += [(when, vdd - level), (when + EDGE, level)]
    chip.ng.cmd(f"alter @vpd[pwl] = {pwl(pd)}")
    for bit in range(BITS):
        chip.ng.cmd(f"alter @vtrim{bit}[pwl] = {pwl([(0, 0), (ramp, vdd if chip.code >> bit & 1 else 0)])}")


def run(chip, end):
    chip.ng.cmd(f"save v(vdd) v(out) v(iref) v({REPLICA_X})")
    chip.ng.cmd(f"tran 0.1m {end:g} 0 0.2m uic")         # steps of at most 0.2 ms: 500 a 100 ms window
    t = chip.ng.vec("time").real
    vtune = chip.ng.vec("v(vdd)").real - chip.ng.vec(f"v({REPLICA_X})").real
    return t, vtune, chip.ng.vec("v(out)").real, chip.ng.vec("v(iref)").real


def main():
    corner = Corner()
    # The transient sources are set after the trim search (power_up); their dc values serve the search.
    lines = sources(supply="dc {vdd} pwl(0 0 1m {vdd})", pd="dc 0 pwl(0 0 1m 0)", trim="dc 0 pwl(0 0 1m 0)")
    # Gear integration: a 30 ms scratch run of this power-up at tt took 3271 time points with it against
    # 4969 with the trapezoidal default.
    chip = Chip(corner, "startup: CHOLA from 0 V", [".option method=gear"] + lines)
    code, _ = chip.trim()
    chip.restore()
    say("trim_code", code)

    power_up(chip, corner.vdd, RAMP, RELEASE, events=((PD_ON, corner.vdd), (PD_OFF, 0)))
    t, vtune, out, iref = run(chip, END)
    cases = {"ramp": settle(t, vtune, out, 0, PD_ON, 0), "pd": settle(t, vtune, out, PD_OFF, END, PD_OFF)}
    held = (t > PD_OFF - 0.01) & (t < PD_OFF)
    iref_pd = float(np.max(np.abs(iref[held])))

    if "--slow-ramp" in sys.argv[1:]:
        power_up(chip, corner.vdd, SLOW_RAMP, SLOW_RAMP + RAMP)
        t2, vtune2, out2, _ = run(chip, SLOW_END)
        cases["slow"] = settle(t2, vtune2, out2, 0, SLOW_END, 0)
    else:
        note("the 10 ms supply ramp is a record outside CI (make slow-ramp)")

    for name, (worst, t_vt, t_out, final_vt, final_out) in cases.items():
        say(f"{name}_settle_ms", 1e3 * worst)
        say(f"{name}_vtune_settle_ms", 1e3 * t_vt)
        say(f"{name}_out_settle_ms", 1e3 * t_out)
        say(f"{name}_vtune_final_mv", 1e3 * final_vt)
        say(f"{name}_out_final_v", final_out)
    say("settle_ms", 1e3 * max(case[0] for case in cases.values()))
    say("vtune_final_mv", 1e3 * cases["ramp"][3])
    say("iref_pd_v", iref_pd)


if __name__ == "__main__":
    main()
