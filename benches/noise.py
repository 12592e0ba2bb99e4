"""noise: input-referred noise of the chip from .noise after trim: the output noise at OUT integrated from
3 to 300 Hz, divided by |V(OUT)/V(INP-INN)| at fc (in_noise_mv). ngspice's own inoise_total over the same
band, referred to the differential input, is printed beside it (in_noise_ng_mv). .noise is linear: it is
the circuit's small-signal noise at the operating point, flicker and thermal of every device. The spectra go to
noise.csv in the run's folder (tools/plots.py draws it): f_hz, onoise_v_rthz (at OUT), mag (|V(OUT)/V(INP-INN)|
from the .ac, interpolated in dB on log f), in_v_rthz (onoise / mag: the density referred to the input pins at
each frequency) and in_ng_v_rthz (twice ngspice's inoise_spectrum, as in_noise_ng_mv).
"""

import numpy as np

from chola import curves, measure
from chola.bench import Chip, Corner, say, sources


def main():
    corner = Corner()
    chip = Chip(corner, "noise: CHOLA after trim", sources(), klu=False)
    code, _ = chip.trim()
    chip.restore()
    f, h = chip.ac(1.0, 1000.0)
    fc = measure.fc_hz(f, h)
    gain = float(np.interp(np.log10(fc), np.log10(f), abs(h)))
    chip.ng.cmd("noise v(out) vsp dec 100 3 300")
    # noise leaves two plots, told apart by their titles: integrated totals and spectral densities.
    listing = [line.removeprefix("Current").split(None, 1) for line in chip.ng.cmd("setplot")]
    totals = [w[0] for w in listing if len(w) == 2 and "Integrated Noise" in w[1]][0]
    spectra = [w[0] for w in listing if len(w) == 2 and "Noise Spectral Density" in w[1]][0]
    inoise_total = float(chip.ng.vec(f"{totals}.inoise_total").real[0])
    fn = chip.ng.vec(f"{spectra}.frequency").real
    onoise = chip.ng.vec(f"{spectra}.onoise_spectrum").real
    say("trim_code", code)
    say("fc_hz", fc)
    say("gain_fc", gain)
    say("out_noise_mv", 1e3 * measure.noise_rms(fn, onoise, 3.0, 300.0))
    say("in_noise_mv", 1e3 * measure.noise_rms(fn, onoise, 3.0, 300.0) / gain)
    # inoise refers to Vsp, half of the differential input: twice it is the differential figure.
    say("in_noise_ng_mv", 1e3 * 2 * inoise_total)
    mag = measure.mag_at(f, h, fn)
    curves.write_csv(corner.folder / "noise.csv", [
        ("f_hz", fn), ("onoise_v_rthz", onoise), ("mag", mag), ("in_v_rthz", onoise / mag),
        ("in_ng_v_rthz", 2 * chip.ng.vec(f"{spectra}.inoise_spectrum").real)])


if __name__ == "__main__":
    main()
