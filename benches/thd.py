"""thd: THD at OUT for a sine at the centre frequency, after trim, at the corner: 100 mV peak differential, or
--amplitude's.

The trim is found at I_REF = 2 nA (27 C, 1.8 V) as in every whole-chip bench; the corner is restored, I_REF is set
to the scale's current (--iref NA, in nA; default 2, the 30 Hz scale), fc is measured there from an .ac, and the
sine runs at that fc: 100 mV peak differential (--amplitude MV: another peak, in mV; every THD row reads the
default) for PERIODS periods from the operating point, THD over the last MEASURED. The step is a period / 200
whatever the scale, so each scale's transient takes about as many points.

Also prints each state's DC, lowest and highest voltage over the sine (R8: headroom at the corner).

    benches/thd.py [--iref NA] [--amplitude MV]
"""

import argparse

from chola import measure
from chola.bench import Chip, Corner, say, sources

AMPLITUDE = 0.1          # V peak, differential (INP - INN), the rows'; the sensor's INP half is half of it
PERIODS, MEASURED = 12, 4
STATES = ["x1", "x2", "x3", "x4", "x5", "x6", "y"]


def arguments():
    parser = argparse.ArgumentParser(description="THD at OUT at fc after trim, at one I_REF scale")
    parser.add_argument("--iref", type=float, default=2.0, metavar="NA",
                        help="I_REF during the measurement, nA (the trim is found at 2 nA)")
    parser.add_argument("--amplitude", type=float, default=1e3 * AMPLITUDE, metavar="MV",
                        help="peak differential input (INP - INN), mV (default 100, the THD rows')")
    args = parser.parse_args()
    if not 0 < args.amplitude <= 1000:
        parser.error(f"--amplitude {args.amplitude:g}: the peak must be above 0 and at most 1000 mV")
    if not 0 < args.iref <= 100:
        parser.error(f"--iref {args.iref:g}: I_REF must be above 0 and at most 100 nA")
    return args


def main():
    args = arguments()
    amplitude = 1e-3 * args.amplitude
    corner = Corner()
    chip = Chip(corner, "thd: CHOLA after trim", sources(sensor=f"dc 0 ac 0.5 sin(0 {amplitude / 2:g} 30)"))
    code, _ = chip.trim()
    chip.restore()
    chip.alter(f"alter iref dc={args.iref:g}e-9")
    fc = chip.fc()
    chip.ng.cmd(f"alter @vsp[sin] = [ 0 {amplitude / 2:g} {fc:.6g} ]")
    step = 1 / fc / 200
    chip.ng.cmd("save v(out) v(inp) v(inn) " + " ".join(f"v(xchip.xfilt.{s})" if s != "y" else "v(xchip.y)" for s in STATES))
    chip.ng.cmd(f"tran {step:.4g} {PERIODS / fc:.6g} 0 {step:.4g}")
    t = chip.ng.vec("time").real
    say("trim_code", code)
    say("iref_na", args.iref)
    say("fc_hz", fc)
    say("thd_db", measure.thd_db(t, chip.ng.vec("v(out)").real, fc, MEASURED))
    say("thd_y_db", measure.thd_db(t, chip.ng.vec("v(xchip.y)").real, fc, MEASURED))
    last = t >= t[-1] - MEASURED / fc
    for s in STATES:
        v = chip.ng.vec(f"v(xchip.xfilt.{s})" if s != "y" else "v(xchip.y)").real[last]
        say(f"{s}_dc_v", v.mean())
        say(f"{s}_min_v", v.min())
        say(f"{s}_max_v", v.max())


if __name__ == "__main__":
    main()
