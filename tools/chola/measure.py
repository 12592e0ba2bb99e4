"""Measurements on simulation results: frequencies in Hz, voltages in V, times in s.

Every function checks its input and raises ValueError on data that is missing, garbled or too
coarse for the answer it must give; none returns 0 or nan for want of data.
"""

import numpy as np

# Reference transfer function (specification): H(s) = NUM(s) / DEN(s), highest power first.
NUM = (0.16, -8.32, 6.64, -139.0, 0.0)
DEN = (1.0, 5.9, 30.5, 83.1, 163.0, 176.0, 93.3)
WS = 149.98          # rad/s: H(s/ws) has its -3 dB geometric centre at 30 Hz


# ---- input checks ------------------------------------------------------------------------------
def _real(name, x, n_min=2):
    a = np.asarray(x)
    if a.ndim != 1 or a.size < n_min:
        raise ValueError(f"{name}: need a 1-D array of at least {n_min} points, got shape {a.shape}")
    if np.iscomplexobj(a):
        if np.any(a.imag != 0):
            raise ValueError(f"{name}: must be real")
        a = a.real
    a = a.astype(float)
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: holds nan or inf")
    return a


def _axis(name, x, n_min=2, positive=False):
    a = _real(name, x, n_min)
    if np.any(np.diff(a) <= 0):
        raise ValueError(f"{name}: must rise strictly")
    if positive and a[0] <= 0:
        raise ValueError(f"{name}: must be positive")
    return a


def _response(name, h, n):
    a = np.asarray(h)
    if a.shape != (n,):
        raise ValueError(f"{name}: need {n} points to match the axis, got shape {a.shape}")
    a = a.astype(complex)
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: holds nan or inf")
    if np.any(a == 0):
        raise ValueError(f"{name}: exact zeros have no dB value")
    return a


def _db(h):
    return 20 * np.log10(np.abs(h))


def _interp_log(f, y, f0, name):
    """y at f0, linear in y over log10(f); f0 must lie inside f."""
    if not f[0] <= f0 <= f[-1]:
        raise ValueError(f"{name}: {f0:g} Hz lies outside the data ({f[0]:g} to {f[-1]:g} Hz)")
    return float(np.interp(np.log10(f0), np.log10(f), y))


# ---- reference ---------------------------------------------------------------------------------
def _positive(name, x):
    """x as a float; it must be one finite number above 0."""
    try:
        value = float(x) if np.ndim(x) == 0 else None
    except (TypeError, ValueError):
        value = None
    if value is None or not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be one positive finite number, got {x!r}")
    return value


def scaled_h(f, ws=WS):
    """The reference H(s/ws) at s = j 2 pi f (complex, gain included). The default ws puts its centre at
    30 Hz; ws n / 2 gives the dyadic scale of I_REF = n nA (15, 30, 60, 120 Hz for n = 1, 2, 4, 8)."""
    ws = _positive("scaled_h: ws", ws)
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("scaled_h: frequencies must be finite and >= 0")
    s = 2j * np.pi * f / ws
    return np.polyval(NUM, s) / np.polyval(DEN, s)


# ---- frequency response ------------------------------------------------------------------------
def fc_hz(f, h, per_decade=100):
    """Centre frequency: geometric mean of the two frequencies where |h| is 3 dB below its peak.

    The peak is the largest sample. Each crossing is interpolated linearly in dB on log f between
    the two samples around it. Raises if a crossing is missing on either side, or if the samples
    from the point below the lower crossing to the point below the upper one are spaced wider
    than 1/per_decade of a decade.
    """
    f = _axis("f", f, 3, positive=True)
    db = _db(_response("h", h, f.size))
    k = int(np.argmax(db))
    level = db[k] - 3.0
    below = np.nonzero(db[:k] < level)[0]
    if below.size == 0:
        raise ValueError("fc_hz: no -3 dB crossing below the peak")
    lo = below[-1]                                  # db[lo] < level <= db[lo + 1]
    above = np.nonzero(db[k:] < level)[0]
    if above.size == 0:
        raise ValueError("fc_hz: no -3 dB crossing above the peak")
    hi = k + above[0]                               # db[hi - 1] >= level > db[hi]
    steps = np.diff(np.log10(f[lo:hi + 1]))
    if steps.max() > 1.0 / per_decade * (1 + 1e-6):
        raise ValueError(f"fc_hz: {1 / steps.max():.0f} points a decade around the band; "
                         f"{per_decade} needed")
    lf = np.log10(f)

    def cross(i, j):
        return lf[i] + (level - db[i]) * (lf[j] - lf[i]) / (db[j] - db[i])

    return float(10 ** ((cross(lo, lo + 1) + cross(hi - 1, hi)) / 2))


def shape_err_db(f, h, fc, ws=WS):
    """Largest |20log|h| - 20log|scaled_h(f, ws)|| over the samples from 0.3 fc to 2 fc (no re-centring).

    The data must reach both ends of that range and hold at least 20 samples inside it.
    """
    ws = _positive("shape_err_db: ws", ws)
    f = _axis("f", f, 3, positive=True)
    h = _response("h", h, f.size)
    if not (np.isfinite(fc) and fc > 0):
        raise ValueError(f"shape_err_db: fc must be a positive frequency, got {fc!r}")
    lo, hi = 0.3 * fc, 2.0 * fc
    if f[0] > lo * (1 + 1e-9) or f[-1] < hi * (1 - 1e-9):
        raise ValueError(f"shape_err_db: data {f[0]:g} to {f[-1]:g} Hz does not cover {lo:g} to {hi:g} Hz")
    inside = (f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9))
    if inside.sum() < 20:
        raise ValueError(f"shape_err_db: only {inside.sum()} samples from {lo:g} to {hi:g} Hz")
    err = _db(h[inside]) - _db(scaled_h(f[inside], ws))
    return float(np.max(np.abs(err)))


def rejection_db(f, h_sig, h_dist, f_lo, f_hi):
    """Largest 20log10|h_dist / h_sig| over the samples from f_lo to f_hi: a disturbance's gain to the output
    (supply, common mode) over the signal's, i.e. the disturbance referred to the input, at its worst in the
    band. Both responses are complex, on the grid f. The data must reach f_lo and f_hi and hold at least 10
    samples between them."""
    f = _axis("f", f, 3, positive=True)
    h_sig = _response("h_sig", h_sig, f.size)
    h_dist = _response("h_dist", h_dist, f.size)
    f_lo, f_hi = _positive("rejection_db: f_lo", f_lo), _positive("rejection_db: f_hi", f_hi)
    if not f_lo < f_hi:
        raise ValueError(f"rejection_db: need f_lo < f_hi, got {f_lo:g} and {f_hi:g} Hz")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise ValueError(f"rejection_db: data {f[0]:g} to {f[-1]:g} Hz does not cover {f_lo:g} to {f_hi:g} Hz")
    inside = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    if inside.sum() < 10:
        raise ValueError(f"rejection_db: only {inside.sum()} samples from {f_lo:g} to {f_hi:g} Hz")
    return float(np.max(_db(h_dist[inside]) - _db(h_sig[inside])))


def gain_err_db(f, h, f0=30.0):
    """|20log|h(f0)| - 20log|scaled_h(f0)||, h interpolated in dB on log f."""
    f = _axis("f", f, 2, positive=True)
    db = _db(_response("h", h, f.size))
    return abs(_interp_log(f, db, f0, "gain_err_db") - float(_db(scaled_h(f0))))


def phase_err_deg(f, h, f0):
    """Phase of h / scaled_h at f0 in degrees (negative: h lags the reference), the phase difference
    unwrapped along f and interpolated on log f."""
    f = _axis("f", f, 2, positive=True)
    h = _response("h", h, f.size)
    diff = np.degrees(np.unwrap(np.angle(h / scaled_h(f))))
    return _interp_log(f, diff, f0, "phase_err_deg")


def mag_at(f, h, points):
    """|h| at each of points (Hz), interpolated linearly in dB on log f; every point must lie inside f."""
    f = _axis("f", f, 2, positive=True)
    db = _db(_response("h", h, f.size))
    points = _real("points", np.atleast_1d(points), 1)
    if points.min() < f[0] * (1 - 1e-9) or points.max() > f[-1] * (1 + 1e-9):
        raise ValueError(f"mag_at: points {points.min():g} to {points.max():g} Hz reach outside the data "
                         f"({f[0]:g} to {f[-1]:g} Hz)")
    points = np.clip(points, f[0], f[-1])
    return 10 ** (np.interp(np.log10(points), np.log10(f), db) / 20)


def lag_deg(f, a, b, f0):
    """Phase lag of a behind b at f0 in degrees (positive where a lags), the phase of a / b unwrapped
    along f and interpolated on log f."""
    f = _axis("f", f, 2, positive=True)
    a = _response("a", a, f.size)
    b = _response("b", b, f.size)
    return -_interp_log(f, np.degrees(np.unwrap(np.angle(a / b))), f0, "lag_deg")


def pole_hz(f0, lag):
    """The frequency of the single real pole that lags by `lag` degrees at f0: f0 / tan(lag)."""
    if not (np.isfinite(f0) and f0 > 0):
        raise ValueError(f"pole_hz: f0 must be > 0, got {f0!r}")
    if not (np.isfinite(lag) and 0 < lag < 90):
        raise ValueError(f"pole_hz: a single pole lags by 0 to 90 degrees, got {lag!r}")
    return float(f0 / np.tan(np.radians(lag)))


def node_admittance(z):
    """Y = Z^-1 of the state nodes from Z, whose column i holds every node's voltage for a unit current
    into node i (one .ac run a column). Its diagonal's imaginary part over w is each node's total
    capacitance; -Re of an off-diagonal entry is the transconductance from that column's node into that
    row's node."""
    z = np.asarray(z, dtype=complex)
    if z.ndim != 2 or z.shape[0] != z.shape[1] or z.shape[0] < 1:
        raise ValueError(f"node_admittance: need a square matrix, got shape {z.shape}")
    if not np.all(np.isfinite(z)):
        raise ValueError("node_admittance: holds nan or inf")
    if np.linalg.cond(z) > 1e12:
        raise ValueError("node_admittance: the matrix is singular")
    return np.linalg.inv(z)


# ---- transient -----------------------------------------------------------------------------------
def harmonics(t, v, f0, periods, count=10, samples_per_period=512):
    """Complex amplitudes (peak) of harmonics 1..count of the last `periods` whole periods of v(t).

    The window [t_end - periods/f0, t_end] is resampled uniformly by linear interpolation; the
    source points in it must be no farther apart than 1/100 of a period (linear interpolation of
    a sine at that step errs by < -65 dB of it).
    """
    t = _axis("t", t, 3)
    v = _real("v", v, 3)
    if v.size != t.size:
        raise ValueError(f"harmonics: t has {t.size} points, v {v.size}")
    if not (np.isfinite(f0) and f0 > 0):
        raise ValueError(f"harmonics: f0 must be a positive frequency, got {f0!r}")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"harmonics: periods must be a whole number >= 1, got {periods!r}")
    periods = int(periods)
    t1 = t[-1]
    t0 = t1 - periods / f0
    if t0 < t[0] - 1e-12 / f0:
        raise ValueError(f"harmonics: {periods} periods of {f0:g} Hz reach before the data starts")
    i0 = max(int(np.searchsorted(t, t0)) - 1, 0)
    if np.diff(t[i0:]).max() > 1.0 / f0 / 100 * (1 + 1e-9):
        raise ValueError("harmonics: time steps wider than 1/100 of a period; set a smaller max step")
    n = periods * samples_per_period
    grid = t0 + np.arange(n) * (periods / f0) / n
    x = np.fft.rfft(np.interp(grid, t, v)) / n
    return np.array([2 * x[k * periods] for k in range(1, count + 1)])


def thd_db(t, v, f0, periods, samples_per_period=512):
    """THD of the last `periods` whole periods of v(t): harmonics 2..10 over the fundamental, in dB."""
    h = np.abs(harmonics(t, v, f0, periods, 10, samples_per_period))
    if not h[0] > 0:
        raise ValueError("thd_db: no fundamental")
    return float(20 * np.log10(np.sqrt(np.sum(h[1:] ** 2)) / h[0]))


def tone(t, v, f0, periods):
    """Complex amplitude (peak) of the f0 component over the last `periods` whole periods of v(t)."""
    return complex(harmonics(t, v, f0, periods, 1)[0])


class NoCrossing(ValueError):
    """The THD data do not cross the limit inside the amplitudes given: the range lies beyond them or below them.
    A ValueError, so that a caller that does not look for it still stops."""


def thd_range(amps, thd, limit=-40.0):
    """The input range for a THD limit: the amplitude at which THD (dB) first rises through `limit` (dB) as the
    amplitude grows, interpolated linearly in dB on log amplitude between the two amplitudes around it. Every
    amplitude below the answer that was measured has THD at or below the limit; a larger one back at or below
    it (THD that dips again) does not extend the range. The amplitudes, in any unit, may come in either order
    (they are sorted with their THD) but must be positive and distinct; the answer is in their unit.
    Raises NoCrossing where THD stays at or below the limit at every amplitude (the range lies beyond the
    largest) or is above it already at the smallest (below the smallest), ValueError on garbled data."""
    amps = _real("amps", amps, 2)
    thd = _real("thd", thd, 2)
    if thd.size != amps.size:
        raise ValueError(f"thd_range: {amps.size} amplitudes, {thd.size} THD values")
    try:
        limit = float(limit) if np.ndim(limit) == 0 else None
    except (TypeError, ValueError):
        limit = None
    if limit is None or not np.isfinite(limit):
        raise ValueError("thd_range: the limit must be one finite number (dB)")
    if np.any(amps <= 0):
        raise ValueError("thd_range: the amplitudes must be positive")
    order = np.argsort(amps, kind="stable")
    amps, thd = amps[order], thd[order]
    if np.any(np.diff(amps) == 0):
        raise ValueError("thd_range: an amplitude is given twice")
    over = np.nonzero(thd > limit)[0]
    if over.size == 0:
        raise NoCrossing(f"THD stays at or below {limit:g} dB up to {amps[-1]:g} (at most {thd.max():.2f} dB): "
                         f"the range lies beyond the largest amplitude")
    k = int(over[0])
    if k == 0:
        raise NoCrossing(f"THD is {thd[0]:.2f} dB, above {limit:g} dB, already at {amps[0]:g}: the range lies "
                         f"below the smallest amplitude")
    la, lb = np.log10(amps[k - 1]), np.log10(amps[k])
    return float(10 ** (la + (limit - thd[k - 1]) * (lb - la) / (thd[k] - thd[k - 1])))


def noise_rms(f, onoise, f_lo=3.0, f_hi=300.0):
    """sqrt(integral of onoise^2 df) from f_lo to f_hi; onoise in V/sqrt(Hz), result in V rms.

    The integral is taken over ln f (df = f dln f) by the trapezoid rule, which is exact for 1/f
    noise; onoise^2 f is interpolated linearly in ln f at the band edges. The data must cover the
    band with at least 10 samples inside it.
    """
    f = _axis("f", f, 3, positive=True)
    s = _real("onoise", onoise, 3)
    if s.size != f.size:
        raise ValueError(f"noise_rms: f has {f.size} points, onoise {s.size}")
    if np.any(s < 0):
        raise ValueError("noise_rms: onoise must be a spectral density >= 0 (V/sqrt(Hz))")
    if not 0 < f_lo < f_hi:
        raise ValueError(f"noise_rms: need 0 < f_lo < f_hi, got {f_lo!r}, {f_hi!r}")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise ValueError(f"noise_rms: data {f[0]:g} to {f[-1]:g} Hz does not cover {f_lo:g} to {f_hi:g} Hz")
    inside = (f > f_lo) & (f < f_hi)
    if inside.sum() < 10:
        raise ValueError(f"noise_rms: only {inside.sum()} samples from {f_lo:g} to {f_hi:g} Hz")
    lf, g = np.log(f), s ** 2 * f
    x = np.concatenate(([np.log(f_lo)], lf[inside], [np.log(f_hi)]))
    y = np.interp(x, lf, g)
    return float(np.sqrt(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x))))


# ---- impulse response ----------------------------------------------------------------------------
def state_space(num=NUM, den=DEN, ws=WS):
    """(A, B, C) of H(s/ws) in controllable canonical form: dx/dt = A x + B u, y = C x.

    H must be strictly proper. State k is the (k)th derivative of the canonical variable.
    """
    num = np.atleast_1d(np.asarray(num, dtype=float))
    den = np.atleast_1d(np.asarray(den, dtype=float))
    num = np.trim_zeros(num, "f")
    if den.size < 2 or den[0] == 0 or num.size >= den.size:
        raise ValueError("state_space: need a strictly proper H with a nonzero leading denominator")
    n = den.size - 1
    a = den[1:] / den[0]
    c = np.zeros(n)
    c[n - num.size:] = num / den[0]                  # coefficients of s^(k) for k = n-1 .. 0
    A = np.zeros((n, n))
    A[:-1, 1:] = np.eye(n - 1)
    A[-1, :] = -a[::-1]
    B = np.zeros(n)
    B[-1] = 1.0
    C = c[::-1]
    # H(s/ws): scale time by ws (x' = ws (A x + B u)).
    return ws * A, ws * B, C


def expm(m):
    """Matrix exponential of a square matrix or a stack of them (..., n, n).

    Scaling and squaring with a [8/8] Pade approximant; each matrix is scaled until its 1-norm is
    at most 0.5 and squared back.
    """
    m = np.asarray(m, dtype=float)
    if m.ndim < 2 or m.shape[-1] != m.shape[-2] or not np.all(np.isfinite(m)):
        raise ValueError("expm: need finite square matrices")
    norm = np.abs(m).sum(axis=-2).max(axis=-1)
    squarings = np.maximum(0, np.ceil(np.log2(np.maximum(norm, 1e-300) / 0.5))).astype(int)
    x = m / (2.0 ** squarings)[..., None, None]
    q = 8
    coef = [1.0]
    for k in range(1, q + 1):                          # c_k of the diagonal Pade approximant
        coef.append(coef[-1] * (q - k + 1) / (k * (2 * q - k + 1)))
    eye = np.broadcast_to(np.eye(m.shape[-1]), m.shape)
    num, den, power = eye * coef[0], eye * coef[0], eye
    for k in range(1, q + 1):
        power = power @ x
        num = num + coef[k] * power
        den = den + (-1) ** k * coef[k] * power
    r = np.linalg.solve(den, num)
    for k in range(1, int(squarings.max(initial=0)) + 1):
        more = squarings >= k
        r = np.where(more[..., None, None], r @ r, r)
    return r


def impulse_ref(t, t_on, width, area):
    """Ideal output of scaled H to a rectangular input of `area` (V s) lasting `width` s from t_on.

    The input is area/width from t_on to t_on + width, 0 elsewhere; the filter rests before it.
    With M = A^-1 (e^{A tau} - I): x = M(tau) B u during the pulse (tau = t - t_on), after it
    x = e^{A (t - t_off)} x(t_off). Returns y = C x at each t.
    """
    t = _real("t", t, 1)
    for name, value in (("t_on", t_on), ("width", width), ("area", area)):
        if not np.isfinite(value):
            raise ValueError(f"impulse_ref: {name} must be finite")
    if width <= 0:
        raise ValueError(f"impulse_ref: width must be > 0, got {width!r}")
    A, B, C = state_space()
    u = area / width
    ainv = np.linalg.inv(A)
    eye = np.eye(A.shape[0])

    def during(tau):                               # state at tau into the pulse
        e = expm(A[None] * np.asarray(tau, dtype=float)[:, None, None])
        return ((ainv @ (e - eye)) @ B) * u

    y = np.zeros(t.size)
    on = (t > t_on) & (t <= t_on + width)
    after = t > t_on + width
    if on.any():
        y[on] = during(t[on] - t_on) @ C
    if after.any():
        x_off = during(np.array([width]))[0]
        e = expm(A[None] * (t[after] - t_on - width)[:, None, None])
        y[after] = (e @ x_off) @ C
    return y


def wavelet_corr(t, v, ref, t_on):
    """Normalised correlation of v with ref: sum(a b) / sqrt(sum a^2 sum b^2), in -1..1.

    Exactly: the baseline of each signal is its mean over the samples with t < t_on (at least 3),
    a = v - baseline(v) and b = ref - baseline(ref) over the samples with t >= t_on, and each
    "sum" is a time integral by the trapezoid rule, so that a non-uniform time step weighs every
    stretch of time alike.
    """
    t = _axis("t", t, 3)
    v = _real("v", v, 3)
    ref = _real("ref", ref, 3)
    if not (v.size == ref.size == t.size):
        raise ValueError(f"wavelet_corr: t, v, ref have {t.size}, {v.size}, {ref.size} points")
    pre = t < t_on
    if pre.sum() < 3:
        raise ValueError("wavelet_corr: fewer than 3 samples before the pulse for the baseline")
    post = ~pre
    if post.sum() < 3:
        raise ValueError("wavelet_corr: fewer than 3 samples after the pulse starts")
    tp = t[post]
    a = v[post] - v[pre].mean()
    b = ref[post] - ref[pre].mean()
    w = np.zeros(tp.size)
    dt = np.diff(tp)
    w[:-1] += dt / 2
    w[1:] += dt / 2
    saa, sbb = np.sum(w * a * a), np.sum(w * b * b)
    if not (saa > 0 and sbb > 0):
        raise ValueError("wavelet_corr: a signal is flat after the pulse starts")
    return float(np.sum(w * a * b) / np.sqrt(saa * sbb))


def settle_time(t, v, tol, final=None):
    """Time after which |v - final| stays within tol (final: the last value unless given).

    The time is interpolated linearly between the last sample outside the band and the next one.
    Returns t[0] if v never leaves the band; raises if v ends outside it.
    """
    t = _axis("t", t, 2)
    v = _real("v", v, 2)
    if v.size != t.size:
        raise ValueError(f"settle_time: t has {t.size} points, v {v.size}")
    if not (np.isfinite(tol) and tol > 0):
        raise ValueError(f"settle_time: tol must be > 0, got {tol!r}")
    final = v[-1] if final is None else float(final)
    if not np.isfinite(final):
        raise ValueError("settle_time: final must be finite")
    err = np.abs(v - final)
    out = np.nonzero(err > tol)[0]
    if out.size == 0:
        return float(t[0])
    i = out[-1]
    if i == t.size - 1:
        raise ValueError("settle_time: v ends outside the band; it never settles")
    # err falls through tol between samples i and i + 1
    return float(t[i] + (err[i] - tol) / (err[i] - err[i + 1]) * (t[i + 1] - t[i]))


def phase_margin(f, T):
    """(crossing frequency in Hz, phase margin in deg) of a loop gain T (complex, from .ac).

    Negative feedback shows as T ~ +|T| at the lowest frequency (checked: the phase there must
    lie within +-135 deg, room for one integrator; a sign error shows as ~180 deg). The phase is unwrapped from that point; PM = 180 deg + phase at each
    frequency where |T| falls through 1 (interpolated on log f), and the worst such crossing is
    returned. Raises if |T| never falls through 1.
    """
    f = _axis("f", f, 3, positive=True)
    T = _response("T", T, f.size)
    if abs(np.angle(T[0], deg=True)) >= 135:
        raise ValueError("phase_margin: T is not ~ +|T| at the lowest frequency (sign or break wrong)")
    mag = np.log10(np.abs(T))
    phase = np.degrees(np.unwrap(np.angle(T)))
    down = np.nonzero((mag[:-1] >= 0) & (mag[1:] < 0))[0]
    if down.size == 0:
        raise ValueError("phase_margin: |T| never falls through 1")
    lf = np.log10(f)
    best = None
    for i in down:
        x = mag[i] / (mag[i] - mag[i + 1])
        fc = 10 ** (lf[i] + x * (lf[i + 1] - lf[i]))
        pm = 180.0 + phase[i] + x * (phase[i + 1] - phase[i])
        if best is None or pm < best[1]:
            best = (float(fc), float(pm))
    return best


def tian_loop_gain(a, b, c, d):
    """Loop gain by Tian's method from two .ac runs at a break: a 0 V source Vi from the driver's side x
    to the load's side, and a current source Ii into x. Run 1 (Vi ac 1, Ii ac 0) gives a = v(x), b = i(Vi);
    run 2 (Vi ac 0, Ii ac 1) gives c = v(x), d = i(Vi), with i(Vi) as ngspice reports it (into Vi's +
    terminal). T = -1 / (1 - 1 / (2 (b c - a d) + a + d)); negative feedback shows as T ~ +|T|.
    Neither side's loading is lost, unlike a break with a large L and C.
    """
    arrays = [np.asarray(x, dtype=complex) for x in (a, b, c, d)]
    if len({x.shape for x in arrays}) != 1 or arrays[0].size == 0:
        raise ValueError("tian_loop_gain: the four responses must be non-empty and of one length")
    if not all(np.all(np.isfinite(x)) for x in arrays):
        raise ValueError("tian_loop_gain: a response is not finite")
    a, b, c, d = arrays
    inner = 2 * (b * c - a * d) + a + d
    if np.any(inner == 0) or np.any(inner == 1):
        raise ValueError("tian_loop_gain: degenerate responses (is the break in the loop?)")
    return -1 / (1 - 1 / inner)


def gain_at(t, vin, vout, f0, t_on, t_end):
    """|V_out(f0) / V_in(f0)| from one transient: the Fourier integrals, over [t_on, t_end], of each
    signal less its mean before t_on (at least 3 samples). The response must have died out by t_end
    (a pulse's response, not a sine's), and the input's spectrum must not vanish at f0."""
    t = _axis("t", t, 3)
    vin = _real("vin", vin, 3)
    vout = _real("vout", vout, 3)
    if not (vin.size == vout.size == t.size):
        raise ValueError(f"gain_at: t, vin, vout have {t.size}, {vin.size}, {vout.size} points")
    if not (np.isfinite(f0) and f0 > 0 and t_on < t_end <= t[-1]):
        raise ValueError("gain_at: needs f0 > 0 and t_on < t_end within the data")
    pre, win = t < t_on, (t >= t_on) & (t <= t_end)
    if pre.sum() < 3 or win.sum() < 3:
        raise ValueError("gain_at: too few samples before t_on or in the window")
    kernel = np.exp(-2j * np.pi * f0 * t[win])

    def spectrum(v):
        x = (v[win] - v[pre].mean()) * kernel
        return np.sum((x[1:] + x[:-1]) / 2 * np.diff(t[win]))

    denominator = spectrum(vin)
    if not abs(denominator) > 0:
        raise ValueError("gain_at: the input has no component at f0")
    return float(abs(spectrum(vout) / denominator))


# ---- trim search -------------------------------------------------------------------------------
def nearest_code(fc_at, target, bits=5, start=11, offset=32):
    """The code whose fc is nearest target, for fc rising with code; fc_at(code) is asked as few times as
    it can be. The servo sets I_T proportional to (offset + code) (I_T = I_REF x 5 (32 + code) / 720), and
    gm and fc follow I_T: from fc at `start` that law predicts the code; once codes on both sides of target
    are known, the next is interpolated between the nearest two. The search ends at the pair (c, c + 1)
    with fc(c) <= target < fc(c + 1) and takes the nearer (c at a tie); at the lowest code where every fc is
    above target, at the highest where every fc is below. For a rising fc that is the code a binary search
    over the bits finds, in two or three calls where the law holds, against the binary search's six.
    Returns (code, {code: fc asked}). Raises ValueError where fc does not rise with code."""
    top = 2 ** bits - 1
    if not 0 <= start <= top:
        raise ValueError(f"start code {start} out of 0..{top}")
    seen = {}

    def fc(code):
        if code not in seen:
            value = float(fc_at(code))
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"fc at code {code} is {value}")
            seen[code] = value
            codes = sorted(seen)
            if any(seen[b] <= seen[a] for a, b in zip(codes, codes[1:])):
                raise ValueError(f"fc does not rise with code: {', '.join(f'{c}: {seen[c]:.4g}' for c in codes)}")
        return seen[code]

    code = start
    for _ in range(top + 2):              # every pass asks a new code, so this bounds the search
        fc(code)
        below = [c for c in seen if seen[c] <= target]
        above = [c for c in seen if seen[c] > target]
        lo = max(below) if below else None
        hi = min(above) if above else None
        if hi == 0 or lo == top or (lo is not None and hi == lo + 1):
            break
        if lo is not None and hi is not None:      # interpolate inside the bracket, at least one code in
            guess = lo + (target - seen[lo]) / (seen[hi] - seen[lo]) * (hi - lo)
            code = min(max(int(round(guess)), lo + 1), hi - 1)
        else:                                      # one side known: the law, at least one code on
            known = lo if lo is not None else hi
            guess = int(round((offset + known) * target / seen[known] - offset))
            code = min(max(guess, known + 1), top) if lo is not None else max(min(guess, known - 1), 0)
    else:
        raise ValueError("the trim search did not end")
    if hi == 0:
        pair = [0]
    elif lo == top:
        pair = [top]
    else:
        pair = [lo, hi]
    best = min(pair, key=lambda c: (abs(seen[c] - target), c))
    return best, dict(seen)


# ---- the model's response ------------------------------------------------------------------------
def sampled_response(t, u, y, f):
    """y's response to u at the frequencies f, from one record of both sampled at the same uniform
    instants t: the ratio of their discrete-time Fourier transforms, sum (y - y[0]) e^(-j w t) over
    sum u e^(-j w t). u must start at 0 (a pulse from rest) and y must have settled by the record's end
    (the caller's choice of length); the sum is a rectangle rule, exact for a discrete-time system."""
    t = _axis("t", t, 8)
    u = _real("u", u, t.size)
    y = _real("y", y, t.size)
    f = _axis("f", f, 1, positive=True)
    if u.size != t.size or y.size != t.size:
        raise ValueError("sampled_response: t, u and y differ in length")
    step = np.diff(t)
    if not np.allclose(step, step[0], rtol=1e-6, atol=0):
        raise ValueError("sampled_response: the samples are not uniform in time")
    if u[0] != 0 or not np.any(u):
        raise ValueError("sampled_response: u must start at 0 and not be zero throughout")
    out = np.empty(f.size, dtype=complex)
    for start in range(0, f.size, 16):                    # a block of frequencies at a time
        e = np.exp(-2j * np.pi * np.outer(f[start:start + 16], t))
        out[start:start + 16] = (e @ (y - y[0])) / (e @ u)
    return out


def pchip(x, y, xi):
    """Piecewise cubic Hermite interpolation of the points (x, y) at xi (Fritsch and Carlson's slopes): it
    passes through every point, its slope is continuous, and it keeps monotone data monotone (no overshoot
    between points). xi must lie within x's range."""
    x = _axis("x", x, 3)
    y = _real("y", y, 3)
    xi = _real("xi", xi, 1)
    if y.size != x.size:
        raise ValueError("pchip: x and y differ in length")
    if xi.min() < x[0] or xi.max() > x[-1]:
        raise ValueError("pchip: xi outside x's range")
    h = np.diff(x)
    delta = np.diff(y) / h
    d = np.zeros_like(y)
    for k in range(1, x.size - 1):                       # weighted harmonic mean where the slopes agree in sign
        if delta[k - 1] * delta[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            d[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    for k, (hk, hn, dk, dn) in ((0, (h[0], h[1], delta[0], delta[1])), (-1, (h[-1], h[-2], delta[-1], delta[-2]))):
        end = ((2 * hk + hn) * dk - hk * dn) / (hk + hn)     # three-point end slope, kept monotone
        if np.sign(end) != np.sign(dk):
            end = 0.0
        elif np.sign(dk) != np.sign(dn) and abs(end) > abs(3 * dk):
            end = 3 * dk
        d[k] = end
    i = np.clip(np.searchsorted(x, xi, side="right") - 1, 0, x.size - 2)
    t = (xi - x[i]) / h[i]
    h00, h10, h01, h11 = (2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t, -2 * t**3 + 3 * t**2, t**3 - t**2)
    return h00 * y[i] + h10 * h[i] * d[i] + h01 * y[i + 1] + h11 * h[i] * d[i + 1]
