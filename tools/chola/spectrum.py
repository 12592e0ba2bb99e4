"""Noise records and spectra for the model's records (make records): a seeded input noise record shaped to a
density, the averaged periodogram of a long record, averages over bands, and the figures of a THD sweep.
numpy only. Frequencies in Hz, densities one-sided: V/sqrt(Hz) for a density, V^2/Hz for a power spectrum.

Every function checks its input and raises ValueError on data that is missing, garbled or too short for the
answer it must give.
"""

import numpy as np


def _finite(name, x, n_min=1):
    a = np.asarray(x)
    if a.ndim != 1 or a.size < n_min:
        raise ValueError(f"{name}: need a 1-D array of at least {n_min} values, got shape {a.shape}")
    if np.iscomplexobj(a):
        raise ValueError(f"{name}: must be real")
    a = a.astype(float)
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: holds nan or inf")
    return a


def _positive(name, value):
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name}: must be a positive number, got {value!r}")
    return float(value)


def shaped_noise(f, density, fs, n, seed):
    """n samples at the rate fs of Gaussian noise whose one-sided density is `density` (V/sqrt(Hz)) at the
    frequencies f, and 0 outside f[0] to f[-1]: white Gaussian noise of unit variance from numpy's default
    generator seeded with `seed`, its FFT scaled bin by bin by sqrt(S(f_k) fs / 2), S the density squared
    interpolated linearly in log S on log f, and transformed back. The record's mean square is then the sum
    of S over the FFT's bins times fs / n, the integral of S over f[0] to f[-1] to the bins' resolution.
    f must rise strictly, lie above 0 and below fs / 2, and fs / n (the record's resolution) must be finer
    than f[0]."""
    f = _finite("f", f, 2)
    s = _finite("density", density, 2)
    fs = _positive("fs", fs)
    if s.size != f.size:
        raise ValueError(f"shaped_noise: f has {f.size} points, density {s.size}")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("shaped_noise: f must be positive and rise strictly")
    if np.any(s <= 0):
        raise ValueError("shaped_noise: the density must be positive (it is interpolated in log)")
    if int(n) != n or n < 16:
        raise ValueError(f"shaped_noise: n must be a whole number of at least 16, got {n!r}")
    n = int(n)
    if f[-1] >= fs / 2:
        raise ValueError(f"shaped_noise: f reaches {f[-1]:g} Hz, at or above fs / 2 = {fs / 2:g} Hz")
    if fs / n >= f[0]:
        raise ValueError(f"shaped_noise: the record's resolution fs / n = {fs / n:g} Hz is not finer than f[0] = {f[0]:g} Hz")
    if isinstance(seed, bool) or int(seed) != seed:
        raise ValueError(f"shaped_noise: the seed must be a whole number, got {seed!r}")
    white = np.random.default_rng(int(seed)).standard_normal(n)
    fk = np.fft.rfftfreq(n, 1 / fs)
    inside = (fk >= f[0]) & (fk <= f[-1])
    gain = np.zeros(fk.size)
    power = np.exp(np.interp(np.log(fk[inside]), np.log(f), np.log(s ** 2)))
    gain[inside] = np.sqrt(power * fs / 2)
    return np.fft.irfft(np.fft.rfft(white) * gain, n)


def periodogram(x, fs, segment, overlap=0.5):
    """One-sided power spectrum (V^2/Hz) of the record x sampled at fs, averaged over segments of `segment`
    samples (Welch's method): each segment less its mean, times a Hann window, |FFT|^2 / (fs sum w^2), doubled
    at every bin but 0 and fs / 2, then the mean over the segments, which start every (1 - overlap) segment.
    A sine of peak amplitude A gives a line of area A^2 / 2; white noise of variance v gives 2 v / fs.
    Returns (f, p, count): the bins (resolution fs / segment), the spectrum and the number of segments."""
    x = _finite("x", x, 16)
    fs = _positive("fs", fs)
    if int(segment) != segment or segment < 16:
        raise ValueError(f"periodogram: a segment must be a whole number of at least 16 samples, got {segment!r}")
    segment = int(segment)
    if segment > x.size:
        raise ValueError(f"periodogram: a segment of {segment} samples is longer than the record ({x.size})")
    if not 0 <= overlap < 1:
        raise ValueError(f"periodogram: overlap must be from 0 to under 1, got {overlap!r}")
    hop = max(1, int(round(segment * (1 - overlap))))
    starts = range(0, x.size - segment + 1, hop)
    w = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(segment) / segment)     # Hann, periodic
    scale = fs * np.sum(w ** 2)
    total = np.zeros(segment // 2 + 1)
    for k in starts:
        part = x[k:k + segment]
        total += np.abs(np.fft.rfft((part - part.mean()) * w)) ** 2
    count = len(starts)
    p = total / count / scale
    p[1:-1 if segment % 2 == 0 else None] *= 2
    return np.fft.rfftfreq(segment, 1 / fs), p, count


def band_means(f, p, edges):
    """The mean of p over the bins f inside each band [edges[i], edges[i + 1]) and each band's geometric
    centre: (centres, means, bins). Every band must hold at least one bin."""
    f = _finite("f", f, 2)
    p = _finite("p", p, 2)
    edges = _finite("edges", edges, 2)
    if p.size != f.size:
        raise ValueError(f"band_means: f has {f.size} points, p {p.size}")
    if np.any(np.diff(edges) <= 0) or edges[0] <= 0:
        raise ValueError("band_means: the edges must be positive and rise strictly")
    means, bins = [], []
    for lo, hi in zip(edges[:-1], edges[1:]):
        inside = (f >= lo) & (f < hi)
        if not inside.any():
            raise ValueError(f"band_means: no bin from {lo:g} to {hi:g} Hz; the bands are finer than the bins")
        means.append(p[inside].mean())
        bins.append(int(inside.sum()))
    return np.sqrt(edges[:-1] * edges[1:]), np.array(means), np.array(bins)


def band_rms(f, p, f_lo, f_hi):
    """sqrt of the sum of p times the bin width over the bins from f_lo to f_hi (inclusive): the rms (V) in
    that band of a spectrum on uniform bins (periodogram's). The band must hold at least 10 bins."""
    f = _finite("f", f, 2)
    p = _finite("p", p, 2)
    if p.size != f.size:
        raise ValueError(f"band_rms: f has {f.size} points, p {p.size}")
    step = np.diff(f)
    if not np.allclose(step, step[0], rtol=1e-9, atol=0) or step[0] <= 0:
        raise ValueError("band_rms: the bins must be uniform and rising")
    if np.any(p < 0):
        raise ValueError("band_rms: a power spectrum is never negative")
    inside = (f >= f_lo) & (f <= f_hi)
    if inside.sum() < 10:
        raise ValueError(f"band_rms: only {inside.sum()} bins from {f_lo:g} to {f_hi:g} Hz")
    return float(np.sqrt(np.sum(p[inside]) * step[0]))


def thd_limit_amplitude(amps, thd, limit):
    """The input amplitude at which THD (dB) first rises through `limit` (dB), interpolated linearly in dB on
    log amplitude between the two amplitudes of the sweep around it. The amplitudes must rise strictly. Returns
    None when THD stays at or below the limit over the whole sweep; raises when it is above the limit already
    at the first amplitude (the crossing lies below the sweep)."""
    amps = _finite("amps", amps, 2)
    thd = _finite("thd", thd, 2)
    if thd.size != amps.size:
        raise ValueError(f"thd_limit_amplitude: {amps.size} amplitudes, {thd.size} THD values")
    if np.any(np.diff(amps) <= 0) or amps[0] <= 0:
        raise ValueError("thd_limit_amplitude: the amplitudes must be positive and rise strictly")
    over = np.nonzero(thd > limit)[0]
    if over.size == 0:
        return None
    k = int(over[0])
    if k == 0:
        raise ValueError(f"thd_limit_amplitude: THD {thd[0]:.2f} dB is above {limit:g} dB at the first amplitude")
    la, lb = np.log10(amps[k - 1]), np.log10(amps[k])
    return float(10 ** (la + (limit - thd[k - 1]) * (lb - la) / (thd[k] - thd[k - 1])))
