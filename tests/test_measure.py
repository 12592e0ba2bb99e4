"""tools/chola/measure.py: signals with known answers, worst-of picks in both orders, bad input."""

import unittest

import numpy as np

from chola import measure as m


def dec_grid(f_lo, f_hi, per_decade=100):
    """An .ac 'dec' grid (test helper)."""
    n = int(round(np.log10(f_hi / f_lo) * per_decade))
    return f_lo * 10 ** (np.arange(n + 1) / per_decade)


def uneven_time(t_end, n, seed=1):
    """Strictly rising, non-uniform time points from 0 to t_end (test helper)."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, n)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t / t[-1] * t_end


class TestScaledH(unittest.TestCase):
    def test_reference_figures(self):
        f = dec_grid(1, 1000, 1000)
        db = 20 * np.log10(np.abs(m.scaled_h(f)))
        self.assertAlmostEqual(f[np.argmax(db)], 34.3, delta=0.1)           # peak
        self.assertAlmostEqual(20 * np.log10(abs(m.scaled_h(30.0))), 2.52, delta=0.01)
        self.assertAlmostEqual(m.fc_hz(f, m.scaled_h(f)), 30.0, delta=0.03)  # -3 dB centre

    def test_garbled(self):
        with self.assertRaises(ValueError):
            m.scaled_h([30.0, np.nan])


class TestFc(unittest.TestCase):
    def test_second_order_bandpass(self):
        # s w0/Q / (s^2 + s w0/Q + w0^2): -3 dB edges have f1 f2 = f0^2 exactly.
        f = dec_grid(1, 1000)
        for f0, q in ((40.0, 2.0), (12.0, 0.7)):
            s, w0 = 2j * np.pi * f, 2 * np.pi * f0
            h = s * w0 / q / (s * s + s * w0 / q + w0 * w0)
            self.assertAlmostEqual(m.fc_hz(f, h) / f0, 1.0, delta=1e-4)

    def test_unequal_edges_exact(self):
        # dB piecewise linear in log f: -3 dB exactly at 20 Hz and 45 Hz, so fc = 30 Hz.
        f = dec_grid(2, 400)
        lf = np.log10(f)
        for near in (25.0, 40.0):                         # peak near the lower edge, then the upper
            fp = f[np.argmin(abs(f - near))]                # the peak is a sample: its dB is 0
            db = np.where(f < fp, -3 + 3 * (lf - np.log10(20)) / np.log10(fp / 20),
                          -3 * (lf - np.log10(fp)) / np.log10(45 / fp))
            self.assertAlmostEqual(m.fc_hz(f, 10 ** (db / 20)), 30.0, delta=1e-9)

    def test_raises(self):
        f = dec_grid(1, 1000)
        h = m.scaled_h(f)
        with self.assertRaises(ValueError):
            m.fc_hz(dec_grid(1, 1000, 50), m.scaled_h(dec_grid(1, 1000, 50)))  # too coarse
        with self.assertRaises(ValueError):
            m.fc_hz(f[f < 40], h[f < 40])                 # upper crossing missing
        with self.assertRaises(ValueError):
            m.fc_hz(f[f > 25], h[f > 25])                 # lower crossing missing
        with self.assertRaises(ValueError):
            m.fc_hz(f, h[:-1])                            # lengths differ
        bad = h.copy()
        bad[50] = np.nan
        with self.assertRaises(ValueError):
            m.fc_hz(f, bad)
        with self.assertRaises(ValueError):
            m.fc_hz(f[::-1], h[::-1])                     # falling frequency axis
        with self.assertRaises(ValueError):
            m.fc_hz([], [])


class TestShapeAndGain(unittest.TestCase):
    f = dec_grid(1, 1000)

    def test_shape_picks_largest_either_order(self):
        h = m.scaled_h(self.f)
        self.assertLess(m.shape_err_db(self.f, h, 30.0), 1e-9)
        i1 = np.argmin(abs(self.f - 15))
        i2 = np.argmin(abs(self.f - 50))
        for d1, d2 in ((+0.3, -0.6), (-0.6, +0.3)):
            g = h.copy()
            g[i1] *= 10 ** (d1 / 20)
            g[i2] *= 10 ** (d2 / 20)
            self.assertAlmostEqual(m.shape_err_db(self.f, g, 30.0), 0.6, places=9)
        g = h.copy()
        g[np.argmin(abs(self.f - 5))] *= 10 ** (2.0 / 20)   # below 0.3 fc: not counted
        g[np.argmin(abs(self.f - 70))] *= 10 ** (2.0 / 20)  # above 2 fc: not counted
        self.assertLess(m.shape_err_db(self.f, g, 30.0), 1e-9)

    def test_shape_no_recentring(self):
        # A filter 5% high: its own fc is 31.5 Hz, and the shape is still held to scaled H at 30 Hz.
        h = m.scaled_h(self.f / 1.05)
        fc = m.fc_hz(self.f, h)
        self.assertAlmostEqual(fc, 31.5, delta=0.05)
        self.assertGreater(m.shape_err_db(self.f, h, fc), 0.5)

    def test_scaled_h_ws(self):
        # H(s/ws): doubling ws doubles every frequency, so scaled_h(f, 2 ws) is scaled_h(f / 2) exactly
        np.testing.assert_allclose(m.scaled_h(self.f, 2 * m.WS), m.scaled_h(self.f / 2), rtol=1e-12)
        self.assertEqual(m.scaled_h(30.0, m.WS), m.scaled_h(30.0))            # the default is ws
        for n, centre in ((1, 15.0), (4, 60.0), (8, 120.0)):                  # the dyadic scales' centres
            g = dec_grid(1, 2000)
            self.assertAlmostEqual(m.fc_hz(g, m.scaled_h(g, m.WS * n / 2)), centre, delta=centre * 1e-3)
        for ws in (0.0, -m.WS, float("nan"), float("inf"), [m.WS, m.WS], "fast"):
            with self.assertRaises(ValueError):
                m.scaled_h(self.f, ws)

    def test_shape_ws(self):
        f = dec_grid(1, 2000)
        h = m.scaled_h(f, 2 * m.WS)                        # the 60 Hz scale, exactly
        fc = m.fc_hz(f, h)
        self.assertLess(m.shape_err_db(f, h, fc, 2 * m.WS), 1e-9)
        self.assertGreater(m.shape_err_db(f, h, fc), 3.0)  # against the 30 Hz scale it is far off
        # 0.5 dB at one sample inside 0.3 to 2 fc (25 Hz, at 60 Hz's scale) reads 0.5, in either sign
        for d in (+0.5, -0.5):
            g = h.copy()
            g[np.argmin(abs(f - 25))] *= 10 ** (d / 20)
            self.assertAlmostEqual(m.shape_err_db(f, g, fc, 2 * m.WS), 0.5, places=9)
        with self.assertRaises(ValueError):
            m.shape_err_db(f, h, fc, 0.0)
        with self.assertRaises(ValueError):
            m.shape_err_db(f, h, fc, float("nan"))

    def test_gain(self):
        h = m.scaled_h(self.f)
        self.assertLess(m.gain_err_db(self.f, h), 2e-3)   # dB interpolated between 100/decade
        self.assertAlmostEqual(m.gain_err_db(self.f, h * 10 ** (0.4 / 20)), 0.4, delta=2e-3)
        self.assertAlmostEqual(m.gain_err_db(self.f, h * 10 ** (-0.7 / 20)), 0.7, delta=2e-3)
        self.assertAlmostEqual(m.gain_err_db(self.f, -h * 10 ** (-0.7 / 20)), 0.7, delta=2e-3)

    def test_raises(self):
        h = m.scaled_h(self.f)
        keep = self.f < 50
        with self.assertRaises(ValueError):
            m.shape_err_db(self.f[keep], h[keep], 30.0)     # does not reach 2 fc
        with self.assertRaises(ValueError):
            m.shape_err_db(self.f, h, float("nan"))
        with self.assertRaises(ValueError):
            m.shape_err_db(self.f, h, -30.0)
        with self.assertRaises(ValueError):
            m.shape_err_db(self.f, h[:-3], 30.0)
        with self.assertRaises(ValueError):
            m.gain_err_db(self.f[self.f > 40], h[self.f > 40])
        with self.assertRaises(ValueError):
            m.gain_err_db(self.f, np.zeros_like(h))


class TestThd(unittest.TestCase):
    def test_known_harmonics(self):
        f0, periods = 30.0, 4
        t = uneven_time(10 / f0, 40000)
        w = 2 * np.pi * f0 * t
        v = 0.6 + 0.1 * np.sin(w) + 0.001 * np.sin(2 * w + 0.3) + 0.000316 * np.cos(3 * w)
        start = t < t[-1] - periods / f0                  # a start-up stretch that must not count
        v = np.where(start, v + 0.05 * np.sin(5 * w), v)
        expect = 20 * np.log10(np.hypot(0.01, 0.00316))   # -39.59 dB
        self.assertAlmostEqual(m.thd_db(t, v, f0, periods), expect, delta=0.02)
        self.assertAlmostEqual(m.thd_db(t, 0.1 * np.sin(w) + 0.01 * np.sin(10 * w), f0, 2), -20.0, delta=0.02)
        self.assertLess(m.thd_db(t, 0.1 * np.sin(w), f0, 3), -80)
        self.assertGreater(m.thd_db(t, 0.1 * np.sin(w), f0 / 2, 3), 0)  # wrong f0 by 2: the sine is "H2"

    def test_raises(self):
        f0 = 30.0
        t = uneven_time(3 / f0, 3000)
        v = np.sin(2 * np.pi * f0 * t)
        with self.assertRaises(ValueError):
            m.thd_db(t, v, f0, 4)                         # only 3 periods of data
        with self.assertRaises(ValueError):
            m.thd_db(t, v, f0, 1.5)
        with self.assertRaises(ValueError):
            m.thd_db(t, v[:-1], f0, 2)
        with self.assertRaises(ValueError):
            m.thd_db(t[::40], v[::40], f0, 2)             # steps > period / 100
        with self.assertRaises(ValueError):
            m.thd_db(t, np.zeros_like(t), f0, 2)          # no fundamental
        with self.assertRaises(ValueError):
            m.thd_db(t, v, 0.0, 2)


class TestThdRange(unittest.TestCase):
    amps = np.array([50.0, 100.0, 150.0, 200.0, 250.0])          # mV
    thd = np.array([-55.0, -50.0, -45.0, -35.0, -30.0])          # dB: -40 halfway (in dB) from 150 to 200 mV

    def test_known_answer(self):
        # halfway in dB on log amplitude: sqrt(150 x 200) = 173.205 mV, not the linear 175 nor 150 or 200
        self.assertAlmostEqual(m.thd_range(self.amps, self.thd), np.sqrt(150 * 200), delta=1e-9)
        self.assertAlmostEqual(m.thd_range(self.amps, self.thd, -50.0), 100.0, delta=1e-9)   # -50 dB at 100 mV
        self.assertAlmostEqual(m.thd_range(self.amps, self.thd, -33.0), 200 * 1.25 ** 0.4, delta=1e-9)
        self.assertAlmostEqual(m.thd_range(self.amps / 1e3, self.thd), np.sqrt(0.15 * 0.2), delta=1e-12)  # unit kept

    def test_either_order(self):
        for order in (slice(None), slice(None, None, -1), [2, 0, 4, 1, 3]):
            self.assertAlmostEqual(m.thd_range(self.amps[order], self.thd[order]), np.sqrt(150 * 200), delta=1e-9)

    def test_first_crossing_when_thd_dips_again(self):
        amps = np.array([50.0, 100.0, 150.0, 200.0])
        thd = np.array([-50.0, -30.0, -45.0, -20.0])         # above at 100 mV, back under at 150: the range ends
        expect = 10 ** (np.log10(50) + 0.5 * np.log10(2))    # halfway from 50 to 100 mV: 70.71 mV
        self.assertAlmostEqual(m.thd_range(amps, thd), expect, delta=1e-9)
        self.assertAlmostEqual(m.thd_range(amps[::-1], thd[::-1]), expect, delta=1e-9)

    def test_never_crosses(self):
        with self.assertRaisesRegex(m.NoCrossing, "beyond"):
            m.thd_range(self.amps, self.thd - 20)            # under the limit throughout
        with self.assertRaisesRegex(m.NoCrossing, "below"):
            m.thd_range(self.amps, self.thd + 20)            # over it at the smallest amplitude
        with self.assertRaises(m.NoCrossing):
            m.thd_range(self.amps, -self.thd)                # a sign swapped: +55 dB is over at once

    def test_garbled(self):
        bad = self.thd.copy()
        bad[2] = np.nan
        for amps, thd, limit in ((self.amps, bad, -40.0),                           # nan
                                 (self.amps, self.thd[:-1], -40.0),                 # lengths differ
                                 (np.array([50.0, 100.0, 100.0, 200.0, 250.0]), self.thd, -40.0),  # twice
                                 (self.amps - 100, self.thd, -40.0),                # not positive
                                 (self.amps[:1], self.thd[:1], -40.0),              # one point
                                 ([], [], -40.0),
                                 (self.amps, self.thd, np.nan),
                                 (self.amps, self.thd, "forty"),
                                 (["a", "b"], [-50.0, -30.0], -40.0)):
            with self.assertRaises(ValueError):
                m.thd_range(amps, thd, limit)
        try:
            m.thd_range(self.amps, bad)
        except m.NoCrossing:
            self.fail("garbled data must not pass for data that do not cross")
        except ValueError:
            pass


class TestTone(unittest.TestCase):
    def test_amplitude_and_phase(self):
        f0 = 30.0
        t = uneven_time(8 / f0, 20000)
        w = 2 * np.pi * f0 * t
        v = 0.6 + 0.05 * np.cos(w - 0.4) + 0.01 * np.cos(2 * w)
        a = m.tone(t, v, f0, 4)
        self.assertAlmostEqual(abs(a), 0.05, delta=1e-5)            # peak, not rms or twice it
        self.assertAlmostEqual(np.angle(a), -0.4, delta=1e-3)
        self.assertAlmostEqual(abs(m.tone(t, -v, f0, 4)), 0.05, delta=1e-5)
        self.assertAlmostEqual(np.angle(m.tone(t, -v, f0, 4) / a), np.pi, delta=1e-3)  # a sign flip shows
        self.assertLess(abs(m.tone(t, v, 2 * f0, 4)), 0.0101)       # at 2 f0 it reads the 0.01 harmonic
        h = m.harmonics(t, v, f0, 4, 3)
        self.assertAlmostEqual(abs(h[1]), 0.01, delta=1e-5)
        self.assertLess(abs(h[2]), 1e-6)

    def test_raises(self):
        t = uneven_time(2 / 30.0, 2000)
        v = np.sin(2 * np.pi * 30.0 * t)
        with self.assertRaises(ValueError):
            m.tone(t, v, 30.0, 3)                          # 3 periods asked, 2 there
        with self.assertRaises(ValueError):
            m.tone(t, v[:10], 30.0, 1)
        with self.assertRaises(ValueError):
            m.tone(t, np.full(t.size, np.nan), 30.0, 1)


class TestNoise(unittest.TestCase):
    def test_white_and_flicker(self):
        f = dec_grid(1, 1000)
        self.assertAlmostEqual(m.noise_rms(f, np.full(f.size, 1e-6)) / (1e-6 * np.sqrt(297)), 1, delta=1e-4)
        k = 4e-12                                         # onoise^2 = k / f: integral k ln(100)
        self.assertAlmostEqual(m.noise_rms(f, np.sqrt(k / f)) / np.sqrt(k * np.log(100)), 1, delta=1e-6)
        self.assertAlmostEqual(m.noise_rms(f, np.full(f.size, 1e-6), 10, 100) / (1e-6 * np.sqrt(90)), 1,
                               delta=1e-4)
        lin = np.linspace(1, 400, 800)                    # an .ac 'lin' grid works too
        self.assertAlmostEqual(m.noise_rms(lin, np.full(lin.size, 2e-7)) / (2e-7 * np.sqrt(297)), 1,
                               delta=1e-4)

    def test_raises(self):
        f = dec_grid(5, 1000)
        with self.assertRaises(ValueError):
            m.noise_rms(f, np.full(f.size, 1e-6))         # starts above 3 Hz
        f = dec_grid(1, 1000)
        with self.assertRaises(ValueError):
            m.noise_rms(f, -np.full(f.size, 1e-6))
        with self.assertRaises(ValueError):
            m.noise_rms(f, np.full(f.size - 1, 1e-6))
        with self.assertRaises(ValueError):
            m.noise_rms(f, np.full(f.size, np.nan))
        with self.assertRaises(ValueError):
            m.noise_rms(f, np.full(f.size, 1e-6), 300, 3)


class TestImpulse(unittest.TestCase):
    @staticmethod
    def by_residues(t, t_on, width, area):
        """The same response from H's partial fractions (an independent path)."""
        p = np.roots(m.DEN) * m.WS
        r = np.array([np.polyval(m.NUM, pk / m.WS) * m.WS ** 6 / np.prod(pk - np.delete(p, i))
                      for i, pk in enumerate(p)])

        def step(tau):
            tau = np.maximum(tau, 0)[None]
            return np.real(np.sum((r / p)[:, None] * (np.exp(p[:, None] * tau) - 1), axis=0))
        return area / width * (step(t - t_on) - step(t - t_on - width))

    def test_against_residues(self):
        t = uneven_time(0.3, 3000)
        for t_on, width, area in ((0.01, 1e-3, 1e-3), (0.02, 5e-3, -2e-4)):
            y = m.impulse_ref(t, t_on, width, area)
            ref = self.by_residues(t, t_on, width, area)
            self.assertLess(np.max(np.abs(y - ref)), 1e-9 * np.max(np.abs(ref)))
            self.assertTrue(np.all(y[t <= t_on] == 0))
        y1 = m.impulse_ref(t, 0.01, 1e-3, 1e-3)
        np.testing.assert_allclose(m.impulse_ref(t, 0.01, 1e-3, 2e-3), 2 * y1, rtol=1e-12, atol=1e-18)

    def test_expm(self):
        th = 2.5
        rot = m.expm(np.array([[0.0, th], [-th, 0.0]]))
        np.testing.assert_allclose(rot, [[np.cos(th), np.sin(th)], [-np.sin(th), np.cos(th)]], atol=1e-13)
        np.testing.assert_allclose(m.expm(np.diag([-300.0, 2.0])), np.diag(np.exp([-300.0, 2.0])),
                                   rtol=1e-12, atol=1e-300)
        with self.assertRaises(ValueError):
            m.expm(np.ones((2, 3)))

    def test_raises(self):
        t = np.linspace(0, 0.1, 100)
        with self.assertRaises(ValueError):
            m.impulse_ref(t, 0.01, 0.0, 1e-3)
        with self.assertRaises(ValueError):
            m.impulse_ref(t, np.nan, 1e-3, 1e-3)
        with self.assertRaises(ValueError):
            m.impulse_ref(np.array([0.0, np.nan]), 0.01, 1e-3, 1e-3)
        with self.assertRaises(ValueError):
            m.state_space((1, 0, 0), (1, 1))              # not strictly proper


class TestWaveletCorr(unittest.TestCase):
    def test_known_values(self):
        t = np.concatenate((np.linspace(-1, 0, 50, endpoint=False),       # pre-pulse
                            np.linspace(0, 0.5, 2000, endpoint=False),    # dense first half
                            np.linspace(0.5, 1, 100)))                    # sparse second half
        post = t >= 0
        s = np.where(post, np.sin(2 * np.pi * t), 0)
        c = np.where(post, np.cos(2 * np.pi * t), 0)
        self.assertAlmostEqual(m.wavelet_corr(t, s + 0.3, s, 0.0), 1.0, places=9)   # baseline removed
        self.assertAlmostEqual(m.wavelet_corr(t, -2 * s, s, 0.0), -1.0, places=9)
        # integrals: <s, s + c> / sqrt(<s,s> <s+c, s+c>) = 1/sqrt(2); plain sums would not give it here
        self.assertAlmostEqual(m.wavelet_corr(t, s + c - 0.1, s, 0.0), 2 ** -0.5, delta=2e-4)
        # v only in the dense first half: time integrals give 1/sqrt(2), plain sums ~0.98
        half = np.where(t < 0.5, s, 0)
        self.assertAlmostEqual(m.wavelet_corr(t, half, s + 0.2, 0.0), 2 ** -0.5, delta=2e-3)

    def test_raises(self):
        t = np.linspace(0, 1, 100)
        s = np.sin(2 * np.pi * t)
        with self.assertRaises(ValueError):
            m.wavelet_corr(t, s, s, 0.0)                  # no pre-pulse samples
        with self.assertRaises(ValueError):
            m.wavelet_corr(t, np.zeros_like(t), s, 0.5)   # flat
        with self.assertRaises(ValueError):
            m.wavelet_corr(t, s[:-1], s, 0.5)


class TestSettle(unittest.TestCase):
    def test_exponentials(self):
        tau = 2e-3
        t = uneven_time(20 * tau, 20000)
        for sign in (+1, -1):                            # from below and from above
            v = 1 - sign * np.exp(-t / tau)
            self.assertAlmostEqual(m.settle_time(t, v, 0.01, final=1.0) / (tau * np.log(100)), 1, delta=1e-3)
        self.assertAlmostEqual(m.settle_time(t, 1 - np.exp(-t / tau), 0.01) / (tau * np.log(100)), 1, delta=1e-3)
        self.assertEqual(m.settle_time(t, np.full(t.size, 0.5), 0.01), t[0])

    def test_last_excursion_either_order(self):
        t = np.linspace(0, 10, 10001)
        for h1, h2 in ((0.5, 0.05), (0.05, 0.5)):
            v = h1 * (abs(t - 2) < 0.1) + h2 * (abs(t - 5) < 0.1)
            self.assertAlmostEqual(m.settle_time(t, v, 0.01, final=0.0), 5.1, delta=2e-3)

    def test_raises(self):
        t = np.linspace(0, 1, 100)
        with self.assertRaises(ValueError):
            m.settle_time(t, t, 0.01, final=0.0)          # ends outside the band
        with self.assertRaises(ValueError):
            m.settle_time(t, t, 0.0)
        with self.assertRaises(ValueError):
            m.settle_time(t, t[:-1], 0.01)
        with self.assertRaises(ValueError):
            m.settle_time(t[::-1], t, 0.01)


class TestPhaseMargin(unittest.TestCase):
    f = dec_grid(0.1, 1e6)

    def test_one_and_two_poles(self):
        s = 1j * self.f
        fc, pm = m.phase_margin(self.f, 1000 / (1 + s / 10))
        self.assertAlmostEqual(fc, 10 * np.sqrt(1000 ** 2 - 1), delta=2)
        self.assertAlmostEqual(pm, 180 - np.degrees(np.arctan(fc / 10)), delta=0.01)
        # integrator and a pole at 100 Hz, gain set for the crossing at 100 Hz: PM = 45 deg
        fc, pm = m.phase_margin(self.f, 100 * np.sqrt(2) / (s * (1 + s / 100)))
        self.assertAlmostEqual(fc, 100, delta=0.05)
        self.assertAlmostEqual(pm, 45, delta=0.05)
        # three poles past the crossing: PM below zero is reported as it is
        fc, pm = m.phase_margin(self.f, 1e4 / (1 + s / 10) ** 3)
        self.assertLess(pm, 0)

    def test_worst_crossing_either_order(self):
        f = np.array([1, 10, 20, 30, 40, 50, 60.0])
        mag = np.array([10, 2, 0.5, 2, 2, 0.5, 0.1])
        for ph1, ph2 in ((-100.0, -150.0), (-150.0, -100.0)):
            ph = np.array([-10, ph1, ph1, -120, ph2, ph2, -170])
            fc, pm = m.phase_margin(f, mag * np.exp(1j * np.radians(ph)))
            self.assertAlmostEqual(pm, 30.0, places=9)
            expect_f = f[1] * (f[2] / f[1]) ** 0.5 if ph1 == -150 else f[4] * (f[5] / f[4]) ** 0.5
            self.assertAlmostEqual(fc, expect_f, places=9)

    def test_raises(self):
        s = 1j * self.f
        with self.assertRaises(ValueError):
            m.phase_margin(self.f, -1000 / (1 + s / 10))  # positive feedback / wrong sign
        with self.assertRaises(ValueError):
            m.phase_margin(self.f, 0.5 / (1 + s / 10))    # never above 1
        with self.assertRaises(ValueError):
            m.phase_margin(self.f, (1000 / (1 + s / 10))[:-1])


if __name__ == "__main__":
    unittest.main()


class TestTian(unittest.TestCase):
    """A two-node loop solved exactly: admittances Yx and Yy to ground and a controlled current -g v(sense)
    into the driver's node; closed, its loop gain is g / (Yx + Yy). Vi runs from x to y and Ii goes into x,
    with the driver on x (sensing y) or on y (sensing x)."""

    @staticmethod
    def runs(g, yx, yy, driver_on_x=True):
        def solve(v, i):
            # unknowns v(x), v(y), i(Vi); rows: Vi, KCL at x, KCL at y
            if driver_on_x:
                m = [[1, -1, 0], [-yx, -g, -1], [0, -yy, 1]]
            else:
                m = [[1, -1, 0], [-yx, 0, -1], [-g, -yy, 1]]
            return np.linalg.solve(np.array(m, complex), np.array([v, -i, 0], complex))
        (a, _, b), (c, _, d) = solve(1, 0), solve(0, 1)
        return a, b, c, d

    def test_known_loops(self):
        rng = np.random.default_rng(7)
        for driver_on_x in (True, False):
            for _ in range(5):
                g, yx, yy = (complex(*rng.normal(size=2)) for _ in range(3))
                t = m.tian_loop_gain(*self.runs(g, yx, yy, driver_on_x))
                self.assertAlmostEqual(complex(t), g / (yx + yy), places=9)

    def test_sign_and_scale(self):
        # A strong loop (g 100x the admittances) reads ~ +50, not -50 or 25.
        t = m.tian_loop_gain(*self.runs(100.0, 1.0, 1.0))
        self.assertAlmostEqual(complex(t).real, 50.0, places=6)

    def test_raises(self):
        with self.assertRaises(ValueError):
            m.tian_loop_gain([1], [2], [3], [])
        with self.assertRaises(ValueError):
            m.tian_loop_gain([np.nan], [0], [0], [0])
        with self.assertRaises(ValueError):
            m.tian_loop_gain([1.0], [0], [0], [0])   # inner = 1: no loop through the break


class TestGainAt(unittest.TestCase):
    """A first-order low-pass (tau) driven by a rectangular pulse, solved exactly: |H(f0)| = 1/|1 + j w tau|."""

    @staticmethod
    def pulse_response(gain=2.0, tau=5e-3, t_on=0.05, width=4e-3):
        t = uneven_time(0.3, 30000)
        vin = np.where((t >= t_on) & (t < t_on + width), 0.1, 0.0)
        rise = np.clip(t - t_on, 0, width)
        out = 0.1 * gain * (1 - np.exp(-rise / tau)) * np.exp(-np.clip(t - t_on - width, 0, None) / tau)
        return t, 0.6 + vin, 1.3 + out

    def test_known_low_pass(self):
        t, vin, vout = self.pulse_response()
        for f0 in (10.0, 30.0, 60.0):
            expect = 2.0 / abs(1 + 2j * np.pi * f0 * 5e-3)
            # the step edges fall between samples: ~dt / width of error (0.25%), far below a factor of 2
            self.assertAlmostEqual(m.gain_at(t, vin, vout, f0, 0.05, 0.29) / expect, 1.0, delta=5e-3)

    def test_swapped_signals_give_the_inverse(self):
        t, vin, vout = self.pulse_response()
        g = m.gain_at(t, vin, vout, 30.0, 0.05, 0.29)
        self.assertAlmostEqual(m.gain_at(t, vout, vin, 30.0, 0.05, 0.29) * g, 1.0, delta=1e-9)
        self.assertGreater(g, 1.0)      # 2 / |1 + j 0.94| = 1.46: not its inverse

    def test_raises(self):
        t, vin, vout = self.pulse_response()
        with self.assertRaises(ValueError):
            m.gain_at(t, vin, vout[:-1], 30.0, 0.05, 0.29)
        with self.assertRaises(ValueError):
            m.gain_at(t, vin, vout, 30.0, 0.0, 0.29)            # nothing before t_on
        with self.assertRaises(ValueError):
            m.gain_at(t, np.full(t.size, 0.6), vout, 30.0, 0.05, 0.29)   # no input
        with self.assertRaises(ValueError):
            m.gain_at(t, vin, vout, 30.0, 0.05, 0.5)            # window past the data


class TestRejection(unittest.TestCase):
    f = dec_grid(1, 1000)

    def test_known_ratio(self):
        sig = m.scaled_h(self.f)
        # a disturbance 1/20 of the signal everywhere: -26.02 dB, whatever its phase
        for phase in (0.0, 90.0, 180.0):
            dist = sig / 20 * np.exp(1j * np.radians(phase))
            self.assertAlmostEqual(m.rejection_db(self.f, sig, dist, 15.0, 60.0), -26.0206, places=4)
        # swapped: the signal over the disturbance reads +26.02, not -26.02
        self.assertAlmostEqual(m.rejection_db(self.f, sig / 20, sig, 15.0, 60.0), 26.0206, places=4)
        # a flat disturbance of 0.01 against a flat gain of 2: -46.02 dB
        flat = np.full(self.f.size, 2.0 + 0j)
        self.assertAlmostEqual(m.rejection_db(self.f, flat, 0.01 * flat / 2, 15.0, 60.0), -46.0206, places=4)

    def test_worst_either_order(self):
        sig = np.full(self.f.size, 1.5 + 0.5j)
        i1, i2 = np.argmin(abs(self.f - 20)), np.argmin(abs(self.f - 50))
        for r1, r2 in ((-30.0, -24.0), (-24.0, -30.0)):
            dist = sig * 10 ** (-40 / 20)
            dist[i1] = sig[i1] * 10 ** (r1 / 20)
            dist[i2] = sig[i2] * 10 ** (r2 / 20)
            self.assertAlmostEqual(m.rejection_db(self.f, sig, dist, 15.0, 60.0), -24.0, places=9)
        # outside f_lo to f_hi a worse sample is not counted
        dist = sig * 10 ** (-40 / 20)
        dist[np.argmin(abs(self.f - 10))] = sig[0]
        dist[np.argmin(abs(self.f - 100))] = sig[0]
        self.assertAlmostEqual(m.rejection_db(self.f, sig, dist, 15.0, 60.0), -40.0, places=9)

    def test_raises(self):
        sig = m.scaled_h(self.f)
        dist = sig / 20
        with self.assertRaises(ValueError):
            m.rejection_db(self.f, sig, dist, 0.5, 60.0)           # below the data
        with self.assertRaises(ValueError):
            m.rejection_db(self.f, sig, dist, 15.0, 2000.0)        # above it
        with self.assertRaises(ValueError):
            m.rejection_db(self.f, sig, dist, 30.0, 30.5)          # fewer than 10 samples
        with self.assertRaises(ValueError):
            m.rejection_db(self.f, sig, dist, 60.0, 15.0)          # range reversed
        with self.assertRaises(ValueError):
            m.rejection_db(self.f, sig, dist[:-1], 15.0, 60.0)     # lengths differ
        with self.assertRaises(ValueError):
            m.rejection_db(self.f[::-1], sig, dist, 15.0, 60.0)    # falling axis
        for bad in (np.nan, np.inf):
            garbled = dist.copy()
            garbled[160] = bad                                     # at 40 Hz, inside the range
            with self.assertRaises(ValueError):
                m.rejection_db(self.f, sig, garbled, 15.0, 60.0)
            garbled = dist.copy()
            garbled[200] = bad                                     # at 100 Hz, outside it: still refused
            with self.assertRaises(ValueError):
                m.rejection_db(self.f, sig, garbled, 15.0, 60.0)
            with self.assertRaises(ValueError):
                m.rejection_db(self.f, garbled, sig, 15.0, 60.0)
        with self.assertRaises(ValueError):
            m.rejection_db(self.f, np.zeros(self.f.size), dist, 15.0, 60.0)   # no signal
        for lo in (float("nan"), "low", None):
            with self.assertRaises(ValueError):
                m.rejection_db(self.f, sig, dist, lo, 60.0)


class TestPhaseAndPole(unittest.TestCase):
    f = np.logspace(0, 3, 301)

    def test_phase_err_known_shift(self):
        h = m.scaled_h(self.f) * np.exp(-1j * np.radians(10.0))
        self.assertAlmostEqual(m.phase_err_deg(self.f, h, 30.0), -10.0, places=6)
        h = m.scaled_h(self.f) * np.exp(1j * np.radians(25.0))
        self.assertAlmostEqual(m.phase_err_deg(self.f, h, 60.0), 25.0, places=6)

    def test_phase_err_single_pole(self):
        h = m.scaled_h(self.f) / (1 + 1j * self.f / 300.0)
        self.assertAlmostEqual(m.phase_err_deg(self.f, h, 30.0), -np.degrees(np.arctan(0.1)), places=3)

    def test_lag_and_pole(self):
        b = np.exp(1j * self.f / 50.0)                  # any phase; a lags it by a 275 Hz pole
        a = b / (1 + 1j * self.f / 275.0)
        lag = m.lag_deg(self.f, a, b, 30.0)
        self.assertAlmostEqual(lag, np.degrees(np.arctan(30.0 / 275.0)), places=3)
        self.assertAlmostEqual(m.pole_hz(30.0, lag), 275.0, delta=0.5)
        self.assertLess(m.lag_deg(self.f, b, a, 30.0), 0)   # swapped: a lead

    def test_raises(self):
        h = m.scaled_h(self.f)
        with self.assertRaises(ValueError):
            m.phase_err_deg(self.f, h, 2000.0)
        with self.assertRaises(ValueError):
            m.phase_err_deg(self.f, h[:-1], 30.0)
        with self.assertRaises(ValueError):
            m.lag_deg(self.f, h, np.zeros_like(h), 30.0)
        for lag in (0.0, -5.0, 95.0, float("nan")):
            with self.assertRaises(ValueError):
                m.pole_hz(30.0, lag)


class TestMagAt(unittest.TestCase):
    f = dec_grid(1, 1000)

    def test_single_pole(self):
        h = 2.0 / (1 + 1j * self.f / 50.0)
        exact = lambda x: 2.0 / np.sqrt(1 + (np.asarray(x) / 50.0) ** 2)
        on = self.f[[0, 120, 300]]                          # on the grid: the samples themselves
        np.testing.assert_allclose(m.mag_at(self.f, h, on), exact(on), rtol=1e-12)
        between = np.array([3.0, 47.5, 999.0])              # between samples: within 1e-4 in dB
        np.testing.assert_allclose(m.mag_at(self.f, h, between), exact(between), rtol=2e-4)
        # points in either order give the same values in their own order
        np.testing.assert_allclose(m.mag_at(self.f, h, between[::-1]), exact(between)[::-1], rtol=2e-4)
        self.assertEqual(m.mag_at(self.f, h, 30.0).shape, (1,))

    def test_raises(self):
        h = m.scaled_h(self.f)
        with self.assertRaises(ValueError):
            m.mag_at(self.f, h, [0.5, 30.0])                # below the data
        with self.assertRaises(ValueError):
            m.mag_at(self.f, h, [30.0, 2000.0])             # above it
        with self.assertRaises(ValueError):
            m.mag_at(self.f, h[:-1], [30.0])
        with self.assertRaises(ValueError):
            m.mag_at(self.f, h, [np.nan])
        with self.assertRaises(ValueError):
            m.mag_at(self.f[::-1], h[::-1], [30.0])
        bad = h.copy()
        bad[10] = 0
        with self.assertRaises(ValueError):
            m.mag_at(self.f, bad, [30.0])


class TestNodeAdmittance(unittest.TestCase):
    def test_two_nodes(self):
        w = 2 * np.pi * 30.0
        c1, c2, g12, g21 = 20e-12, 22e-12, 3e-9, -5e-9
        y = np.array([[1j * w * c1, -g12], [-g21, 1j * w * c2]])
        got = m.node_admittance(np.linalg.inv(y))
        self.assertAlmostEqual(got[0, 0].imag / w / c1, 1.0, places=9)
        self.assertAlmostEqual(got[1, 1].imag / w / c2, 1.0, places=9)
        self.assertAlmostEqual(-got[0, 1].real / g12, 1.0, places=9)
        self.assertAlmostEqual(-got[1, 0].real / g21, 1.0, places=9)

    def test_raises(self):
        for z in (np.ones(3), np.ones((2, 3)), np.array([[1.0, np.nan], [0, 1]]), np.ones((2, 2))):
            with self.assertRaises(ValueError):
                m.node_admittance(z)


class TestNearestCode(unittest.TestCase):
    """nearest_code against an exhaustive search, on fc laws like the servo's and on bad input."""

    @staticmethod
    def law(k, bend=0.0):
        # fc proportional to (32 + code), times a mild bend; k sets where 30 Hz falls
        return lambda code: k * (32 + code) * (1 + bend * (code - 16) / 32)

    def exhaustive(self, fc, target=30.0):
        values = [fc(c) for c in range(32)]
        return min(range(32), key=lambda c: (abs(values[c] - target), c))

    def test_matches_exhaustive_search(self):
        for k in np.linspace(30 / 63.5, 30 / 31.5, 61):        # 30 Hz from below code 0 to above code 31
            for bend in (-0.15, 0.0, 0.15):
                fc = self.law(k, bend)
                code, seen = m.nearest_code(fc, 30.0)
                self.assertEqual(code, self.exhaustive(fc), (k, bend))
                self.assertLessEqual(len(seen), 3 if bend == 0 else 5, (k, bend))   # the binary search: 6

    def test_known_answer_and_calls(self):
        # tt's figures (ac, CI run of 1afce70): fc 29.812 Hz at code 11 and 30.524 Hz at 12 -> 11, two calls
        table = {c: 29.812 * (32 + c) / 43 for c in range(32)}
        table[12] = 30.524
        calls = []
        code, seen = m.nearest_code(lambda c: calls.append(c) or table[c], 30.0)
        self.assertEqual(code, 11)
        self.assertEqual(calls, [11, 12])
        # and the nearer of the pair when it is the upper one
        table = {c: 29.5 + 0.6 * (c - 11) for c in range(32)}       # 29.5 at 11, 30.1 at 12
        self.assertEqual(m.nearest_code(table.get, 30.0)[0], 12)

    def test_any_start_same_code(self):
        for k in (30 / 58.3, 30 / 47.2, 30 / 39.6):
            fc = self.law(k, 0.05)
            codes = {m.nearest_code(fc, 30.0, start=s)[0] for s in range(32)}
            self.assertEqual(codes, {self.exhaustive(fc)})

    def test_ends(self):
        self.assertEqual(m.nearest_code(lambda c: 40.0 + c, 30.0)[0], 0)    # every fc above
        self.assertEqual(m.nearest_code(lambda c: 10.0 + c / 2, 30.0)[0], 31)  # every fc below

    def test_raises(self):
        with self.assertRaises(ValueError):
            m.nearest_code(lambda c: 30.0 - c / 10, 30.0)           # falling with code
        with self.assertRaises(ValueError):
            m.nearest_code(lambda c: float("nan"), 30.0)
        with self.assertRaises(ValueError):
            m.nearest_code(lambda c: 30.0, 30.0, start=40)


class TestSampledResponse(unittest.TestCase):
    def test_first_order_known_answer(self):
        # y[n] = a y[n-1] + (1 - a) u[n-1]: H(z) = (1 - a) z^-1 / (1 - a z^-1)
        h, a = 1e-4, 0.99
        t = np.arange(20000) * h
        u = np.zeros(t.size)
        u[1:4] = 1.0
        y = np.zeros(t.size)
        for n in range(1, t.size):
            y[n] = a * y[n - 1] + (1 - a) * u[n - 1]
        f = np.array([10.0, 100.0])
        z = np.exp(2j * np.pi * f * h)
        exact = (1 - a) / z / (1 - a / z)
        got = m.sampled_response(t, u, y + 0.3, f)        # an offset in y is taken out
        np.testing.assert_allclose(got, exact, rtol=1e-6)

    def test_garbled(self):
        t = np.arange(100) * 1e-3
        u = np.zeros(100)
        u[1] = 1
        with self.assertRaises(ValueError):
            m.sampled_response(t, u, np.zeros(99), [10.0])
        with self.assertRaises(ValueError):
            m.sampled_response(t, np.zeros(100), np.zeros(100), [10.0])
        with self.assertRaises(ValueError):
            m.sampled_response(np.r_[t[:50], t[50:] * 1.1], u, np.zeros(100), [10.0])
        y = np.zeros(100)
        y[5] = np.nan
        with self.assertRaises(ValueError):
            m.sampled_response(t, u, y, [10.0])


class TestPchip(unittest.TestCase):
    def test_line_and_points(self):
        x = np.array([-0.5, -0.2, 0.0, 0.1, 0.5])
        np.testing.assert_allclose(m.pchip(x, 3 * x - 1, np.linspace(-0.5, 0.5, 11)),
                                   3 * np.linspace(-0.5, 0.5, 11) - 1, atol=1e-12)
        y = np.tanh(4 * x)
        np.testing.assert_allclose(m.pchip(x, y, x), y, atol=1e-12)

    def test_monotone_without_overshoot(self):
        x = np.linspace(-0.5, 0.5, 11)
        y = np.clip(x, -0.2, 0.2)                     # a hard limit: flat, ramp, flat
        yi = m.pchip(x, y, np.linspace(-0.5, 0.5, 201))
        self.assertTrue(np.all(np.diff(yi) >= -1e-15))
        self.assertLessEqual(yi.max(), 0.2 + 1e-12)
        self.assertGreaterEqual(yi.min(), -0.2 - 1e-12)

    def test_smooth_known_answer(self):
        x = np.linspace(-0.5, 0.5, 21)
        xi = np.linspace(-0.45, 0.45, 50)
        self.assertLess(np.max(np.abs(m.pchip(x, np.tanh(3 * x), xi) - np.tanh(3 * xi))), 2e-3)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            m.pchip([0, 1, 1], [0, 1, 2], [0.5])
        with self.assertRaises(ValueError):
            m.pchip([0, 1, 2], [0, 1], [0.5])
        with self.assertRaises(ValueError):
            m.pchip([0, 1, 2], [0, 1, 2], [2.5])
        with self.assertRaises(ValueError):
            m.pchip([0, 1, 2], [0, np.nan, 2], [0.5])
