"""rejection: the supply's and the common mode's gain to OUT against the signal's, after trim, at the corner.

The trim is found at 27 C and 1.8 V and the corner restored, as in every whole-chip bench; then three .ac runs
from 1 Hz to 1 kHz, 100 points a decade, at one operating point (the first .ac's, pinned for the other two,
Chip.pin_op), each with one AC source on and the others at AC 0:
  signal   the sensor's differential drive, as the ac bench: h_sig = V(OUT) / V(INP - INN)
  supply   1 V AC on the supply source Vsup, no signal: h_psr = (V(OUT) - V(VCM)) / V(VDD), OUT read against
           the VCM pin, the reference a reader of OUT takes; h_psr_vss = V(OUT) / V(VDD), against VSS
  common   INP and INN driven alike about the VCM pin by the common-mode source Vscm, through the sensor's own
           20 kOhm and 100 pF a side: h_cm = V(OUT) / V(Vscm)
fc is the signal's (measure.fc_hz). Prints
  psr_db       measure.rejection_db of h_psr against h_sig from 0.5 fc to 2 fc: the supply's gain over the
               signal's at its worst in the band (-20 dB: 1 mV of ripple reads as at most 0.1 mV of input)
  psr_vss_db   the same with OUT against VSS (for the datasheet)
  cmrr_db      rejection_db of h_cm against h_sig over 0.5 to 2 fc
  psr_fc_db, psr_vss_fc_db, cmrr_fc_db   the same ratios at fc (dB interpolated on log f)
and, I_REF altered after the trim to 1 and to 8 nA (the 15 and 120 Hz scales), the same three runs at each:
fc1_hz, psr1_db, cmrr1_db, fc8_hz, psr8_db, cmrr8_db (0.5 to 2 times that scale's fc). The three responses at
2 nA go to rejection.csv in the run's folder (f_hz, mag_sig, mag_psr, mag_psr_vss, mag_cm).
"""

import numpy as np

from chola import curves, measure
from chola.bench import Chip, Corner, say, sources

START, STOP, PER_DECADE = 1.0, 1000.0, 100
BAND = (0.5, 2.0)          # the band of the figures, times fc
SCALES = (1, 8)            # nA: the other scales measured, after the 2 nA one


def drive(chip, signal=0.0, supply=0.0, common=0.0):
    """One AC source on (the sensor's INP half carries half the differential signal), the others at AC 0."""
    chip.alter(f"alter @vsp[acmag]={signal:g}")
    chip.alter(f"alter @vsup[acmag]={supply:g}")
    chip.alter(f"alter @vscm[acmag]={common:g}")


def ac(chip):
    chip.ng.cmd(f"ac dec {PER_DECADE} {START:g} {STOP:g}")
    return chip.ng.vec("frequency").real, (lambda node: chip.ng.vec(f"v({node})"))


def responses(chip):
    """(f, {h_sig, h_psr, h_psr_vss, h_cm}) at the present conditions: three .ac, the first one's operating
    point pinned for the other two."""
    drive(chip, signal=0.5)
    f, v = ac(chip)
    h = {"sig": v("out") / (v("inp") - v("inn"))}
    chip.pin_op()
    drive(chip, supply=1.0)
    f_psr, v = ac(chip)
    h["psr"] = (v("out") - v("vcm")) / v("vdd")
    h["psr_vss"] = v("out") / v("vdd")
    drive(chip, common=1.0)
    f_cm, v = ac(chip)
    h["cm"] = v("out") / (v("scm") - v("vcm"))
    if f_psr.shape != f.shape or f_cm.shape != f.shape or (f_psr != f).any() or (f_cm != f).any():
        raise SystemExit("rejection: the three .ac runs are on different frequency grids")
    return f, h


def at(f, h, f0):
    """20log10 |h| at f0, interpolated in dB on log f."""
    return float(20 * np.log10(measure.mag_at(f, h, f0)[0]))


def figures(f, h, suffix="", full=False):
    """Prints fc, psr and cmrr of one scale; returns fc."""
    fc = measure.fc_hz(f, h["sig"])
    lo, hi = BAND[0] * fc, BAND[1] * fc
    say(f"fc{suffix}_hz", fc)
    say(f"psr{suffix}_db", measure.rejection_db(f, h["sig"], h["psr"], lo, hi))
    if full:
        say("psr_vss_db", measure.rejection_db(f, h["sig"], h["psr_vss"], lo, hi))
    say(f"cmrr{suffix}_db", measure.rejection_db(f, h["sig"], h["cm"], lo, hi))
    if full:
        sig = at(f, h["sig"], fc)
        say("psr_fc_db", at(f, h["psr"], fc) - sig)
        say("psr_vss_fc_db", at(f, h["psr_vss"], fc) - sig)
        say("cmrr_fc_db", at(f, h["cm"], fc) - sig)
    return fc


def main():
    corner = Corner()
    # Vsup and Vscm carry an AC value so that alter can turn them on; at AC 0 the bench is every other bench's
    chip = Chip(corner, "rejection: CHOLA after trim", sources(supply="dc {vdd} ac 0", common="dc 0 ac 0"))
    code, _ = chip.trim()
    chip.restore()
    say("trim_code", code)
    f, h = responses(chip)
    figures(f, h, full=True)
    curves.write_csv(corner.folder / "rejection.csv", [("f_hz", f)] + [(f"mag_{k}", abs(v)) for k, v in h.items()])
    for n in SCALES:
        chip.alter(f"alter iref dc={n}e-9")
        figures(*responses(chip), suffix=str(n))


if __name__ == "__main__":
    main()
