"""The datasheet's curves, drawn from the files that the benches leave in their run folders.

    python3 tools/plots.py AC_RUN_DIR CHIP_RUN_DIR OUT_DIR

AC_RUN_DIR holds response.csv (benches/ac.py: f_hz, mag, phase_deg, mag_scaled_h); CHIP_RUN_DIR holds
impulse.csv (benches/chip.py: t_s, vin_v, out_v, ref_v). Writes OUT_DIR/response_tt.png and
OUT_DIR/impulse_tt.png (the PNGs under docs/img/ are this script's output). Needs matplotlib, which only
this script imports; CI does not run it.
"""

import sys
from pathlib import Path

import numpy as np


def read(path, columns):
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run the bench that writes it")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size < 10 or any(c not in data.dtype.names for c in columns):
        raise SystemExit(f"{path}: expected columns {', '.join(columns)} and at least 10 rows")
    return data


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    ac_dir, chip_dir, out = (Path(a) for a in sys.argv[1:])
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    r = read(ac_dir / "response.csv", ("f_hz", "mag", "mag_scaled_h"))
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.semilogx(r["f_hz"], 20 * np.log10(r["mag"]), label="CHOLA, schematic, tt, after trim")
    ax.semilogx(r["f_hz"], 20 * np.log10(r["mag_scaled_h"]), "--", label="scaled H(s)")
    ax.set(xlabel="frequency (Hz)", ylabel="|V(OUT) / V(INP-INN)| (dB)", ylim=(-60, 10))
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(loc="upper right")
    fig.tight_layout()
    fig.savefig(out / "response_tt.png")

    c = read(chip_dir / "impulse.csv", ("t_s", "out_v", "ref_v"))
    t, v, ref = c["t_s"], c["out_v"], c["ref_v"]
    pre = t < t[0] + 0.015                                   # the bench's window starts 15 ms before the pulse (benches/chip.py)
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(1e3 * t, 1e3 * (v - v[pre].mean()), label="V(OUT), whole chip with its logic, tt")
    ax.plot(1e3 * t, 1e3 * (ref - ref[pre].mean()), "--", label="scaled H(s), same pulse")
    ax.set(xlabel="time (ms)", ylabel="output change (mV)")
    ax.grid(True, alpha=0.3)
    ax.legend(loc="lower right")
    fig.tight_layout()
    fig.savefig(out / "impulse_tt.png")


if __name__ == "__main__":
    main()
