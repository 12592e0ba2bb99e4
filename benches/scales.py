"""scales: the four dyadic scales. The trim is found at I_REF = 2 nA (27 C, 1.8 V) and held; I_REF is then
1, 2, 4 and 8 nA at the corner. Prints fc at each (fc1_hz .. fc8_hz); the shape at each (shape1_db ..
shape8_db): the largest |magnitude - H scaled to that scale| from 0.3 to 2 times that scale's measured fc, H scaled
to scale n being H(s/(ws n/2)) (ws = 149.98 rad/s at 2 nA: centres 15, 30, 60 and 120 Hz), as the shape row holds
the 30 Hz scale (measure.shape_err_db, no re-centring); V_TUNE at each (VDD minus the replica's drain), their least
and greatest, and from one transient in which I_REF steps 1 -> 2 -> 4 -> 8 nA,
the time V_TUNE takes to settle within 1% after each step (vtune_settle2_ms ..). The responses of the four .ac
runs go to scales.csv in the run's folder (f_hz, mag_1na .. mag_8na: |V(OUT)/V(INP-INN)|; tools/plots.py draws it).
"""

from chola import curves, measure
from chola.bench import REPLICA_X, Chip, Corner, say, sources

SCALES = (1, 2, 4, 8)
DWELL = 0.08           # s per scale in the transient


def main():
    corner = Corner()
    steps = " ".join(f"{k * DWELL + 1e-4:g} {n}e-9 {(k + 1) * DWELL:g} {n}e-9" for k, n in enumerate(SCALES[1:], start=1))
    chip = Chip(corner, "scales: CHOLA after trim", sources(iref=f"dc 2e-9 pwl(0 1e-9 {DWELL:g} 1e-9 {steps})"))
    code, _ = chip.trim()
    chip.restore()
    say("trim_code", code)
    vtunes, grids, mags = [], [], []
    for n in SCALES:
        chip.ng.cmd(f"alter iref dc={n}e-9")
        f, h = chip.ac()
        fc = measure.fc_hz(f, h)
        say(f"fc{n}_hz", fc)
        # the .ac's 1 Hz to 1 kHz covers 0.3 fc1 (~4.5 Hz) to 2 fc8 (~240 Hz); shape_err_db refuses less
        say(f"shape{n}_db", measure.shape_err_db(f, h, fc, measure.WS * n / 2))
        grids.append(f)
        mags.append((f"mag_{n}na", abs(h)))
        vtunes.append(chip.vtune_mv()[0])
        say(f"vtune{n}_mv", vtunes[-1])
    if any(grid.shape != f.shape or (grid != f).any() for grid in grids):
        raise SystemExit("scales: the four .ac runs are on different frequency grids")
    curves.write_csv(corner.folder / "scales.csv", [("f_hz", f)] + mags)
    say("vtune_min_mv", min(vtunes))
    say("vtune_max_mv", max(vtunes))
    # The transient follows Iref's PWL: it starts settled at 1 nA, then steps to 2, 4 and 8 nA.
    chip.ng.cmd(f"save v(vdd) v({REPLICA_X})")
    chip.ng.cmd(f"tran 0.1m {len(SCALES) * DWELL:g} 0 0.1m")
    t = chip.ng.vec("time").real
    vt = chip.ng.vec("v(vdd)").real - chip.ng.vec(f"v({REPLICA_X})").real
    for k, n in enumerate(SCALES[1:], start=1):
        part = (t >= k * DWELL) & (t <= (k + 1) * DWELL)
        final = vt[part][-1]
        settle = measure.settle_time(t[part], vt[part], 0.01 * abs(final), final) - k * DWELL
        say(f"vtune_settle{n}_ms", 1e3 * settle)


if __name__ == "__main__":
    main()
