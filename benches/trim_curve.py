"""trim_curve: fc against the trim code on transistors, a record outside CI (make trim-curve, docs/records.md).

The chip at 27 C and 1.8 V (the trim's conditions), I_REF 2 nA, one .ac at each of the 32 codes in turn through
the harness (Chip, set_code, fc), in one ngspice run. Writes trim_curve.csv in the run's folder (code, fc_hz, and
V_TUNE and VCM from each .ac's own operating point; tools/plots.py draws it) and prints:
  monotonic                    1 if fc rises strictly with code, else 0
  fc0_hz, fc16_hz, fc31_hz     fc at code 0, at the mid code 16 and at code 31
  range_lo_pct, range_hi_pct   fc at codes 0 and 31 against fc at code 16, in %
  step_max_pct, step_min_pct   the largest and smallest step fc(c + 1) / fc(c) - 1 (an LSB), in %, with the
                               lower code of each (step_max_code, step_min_code)
  code_nearest                 the code whose fc is nearest 30 Hz: the one the benches' trim search finds
(chola.curves.trim_figures). Run through signoff/records/trim_curve.toml, which includes signoff/chola.toml, so
the netlists are signoff's own, as every bench's; CI runs signoff/*.toml only and never this bench.
"""

import time

from chola import curves, measure
from chola.bench import BITS, TARGET_HZ, TRIM_TEMP, TRIM_VDD, Chip, Corner, note, say, sources


def main():
    corner = Corner()
    chip = Chip(corner, "trim_curve: CHOLA at every trim code", sources())
    chip.at(TRIM_TEMP, TRIM_VDD)
    codes, fcs, vtunes, vcms = [], [], [], []
    for code in range(2 ** BITS):
        start = time.time()
        chip.set_code(code)
        f, h = chip.ac()
        codes.append(code)
        fcs.append(measure.fc_hz(f, h))
        vtunes.append(chip.last_op["vtune_mv"])
        vcms.append(chip.last_op["vcm_v"])
        note(f"code {code}: fc {fcs[-1]:.4f} Hz, V_TUNE {vtunes[-1]:.3f} mV ({time.time() - start:.1f} s)")
    curves.write_csv(corner.folder / "trim_curve.csv",
                     [("code", codes), ("fc_hz", fcs), ("vtune_mv", vtunes), ("vcm_v", vcms)])
    got = curves.trim_figures(codes, fcs, BITS)
    say("monotonic", got["monotonic"])
    say("fc0_hz", got["fc_first_hz"])
    say(f"fc{2 ** (BITS - 1)}_hz", got["fc_mid_hz"])
    say(f"fc{2 ** BITS - 1}_hz", got["fc_last_hz"])
    say("range_lo_pct", got["range_lo_pct"])
    say("range_hi_pct", got["range_hi_pct"])
    say("step_max_pct", got["step_max_pct"])
    say("step_max_code", got["step_max_code"])
    say("step_min_pct", got["step_min_pct"])
    say("step_min_code", got["step_min_code"])
    say("code_nearest", min(codes, key=lambda c: (abs(fcs[c] - TARGET_HZ), c)))


if __name__ == "__main__":
    main()
