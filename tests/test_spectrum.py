"""tools/chola/spectrum.py: the averaged periodogram's scale on a sine and on white noise, a shaped record's
density and power against known densities (flat and 1/f), bands, and the THD sweep's crossing; missing, garbled
or short input fails."""

import unittest

import numpy as np

from chola import spectrum as sp

FS, N = 1000.0, 2 ** 16


class TestPeriodogram(unittest.TestCase):
    def test_sine_line_area(self):
        t = np.arange(N) / FS
        f, p, count = sp.periodogram(0.3 * np.sin(2 * np.pi * 62.5 * t) + 0.1, FS, 1024)
        self.assertEqual(count, 2 * N // 1024 - 1)                    # half-overlapping segments
        self.assertAlmostEqual(f[np.argmax(p)], 62.5)
        self.assertAlmostEqual(np.sum(p) * (f[1] - f[0]), 0.3 ** 2 / 2, delta=0.3 ** 2 / 2 * 0.01)   # A^2 / 2
        self.assertLess(p[0], 1e-6 * p.max())                          # each segment's mean is taken off

    def test_white_noise_level(self):
        x = np.random.default_rng(3).normal(0, 0.5, N)
        f, p, _ = sp.periodogram(x, FS, 512)
        self.assertAlmostEqual(np.mean(p[1:-1]) / (2 * 0.25 / FS), 1.0, delta=0.03)   # one-sided: 2 v / fs

    def test_refuses(self):
        x = np.zeros(100)
        for bad in (dict(x=x, fs=FS, segment=200), dict(x=x, fs=FS, segment=8), dict(x=x, fs=-1, segment=32),
                    dict(x=np.r_[x, np.nan], fs=FS, segment=32), dict(x=x, fs=FS, segment=32, overlap=1.0)):
            with self.assertRaises(ValueError, msg=str(bad)[:60]):
                sp.periodogram(**bad)


class TestShapedNoise(unittest.TestCase):
    F = np.logspace(np.log10(3), np.log10(300), 41)

    def test_flat_density(self):
        x = sp.shaped_noise(self.F, np.full(self.F.size, 2e-6), FS, N, seed=1)
        self.assertAlmostEqual(np.var(x) / (2e-6 ** 2 * (300 - 3)), 1.0, delta=0.03)     # the integral of S
        f, p, _ = sp.periodogram(x, FS, 2048)
        inside = (f > 10) & (f < 250)
        self.assertAlmostEqual(np.mean(p[inside]) / 2e-6 ** 2, 1.0, delta=0.05)
        self.assertLess(np.mean(p[f > 350]), 1e-3 * 2e-6 ** 2)                           # nothing outside f
        np.testing.assert_array_equal(x, sp.shaped_noise(self.F, np.full(self.F.size, 2e-6), FS, N, seed=1))
        self.assertFalse(np.allclose(x, sp.shaped_noise(self.F, np.full(self.F.size, 2e-6), FS, N, seed=2)))

    def test_falling_density(self):
        d = 1e-5 / np.sqrt(self.F)                                   # 1/f in power: -10 dB a decade
        x = sp.shaped_noise(self.F, d, FS, N, seed=5)
        f, p, _ = sp.periodogram(x, FS, 4096)
        centres, means, _ = sp.band_means(f, p, [5, 10, 50, 100, 200])
        np.testing.assert_allclose(means / (1e-10 / centres), 1.0, rtol=0.12)         # geometric centre: 1/f exact
        self.assertAlmostEqual(np.var(x) / (1e-10 * np.log(100)), 1.0, delta=0.04)

    def test_refuses(self):
        d = np.full(self.F.size, 1e-6)
        for bad in (dict(f=self.F[::-1], density=d), dict(f=self.F, density=d[:-1]), dict(f=self.F, density=-d),
                    dict(f=self.F, density=d, fs=500.0), dict(f=self.F, density=d, n=256),
                    dict(f=self.F, density=np.r_[d[:-1], np.nan]), dict(f=self.F, density=d, seed=1.5)):
            args = dict(fs=FS, n=N, seed=1) | bad
            with self.assertRaises(ValueError, msg=str(bad)[:60]):
                sp.shaped_noise(**args)


class TestBands(unittest.TestCase):
    def test_known_answers(self):
        f = np.arange(0, 100.5, 0.5)
        centres, means, bins = sp.band_means(f, f, [10, 20, 40])
        np.testing.assert_allclose(means, [14.75, 29.75])             # bins 10 .. 19.5 and 20 .. 39.5
        np.testing.assert_array_equal(bins, [20, 40])
        np.testing.assert_allclose(centres, [np.sqrt(200), np.sqrt(800)])
        self.assertAlmostEqual(sp.band_rms(f, np.full(f.size, 4.0), 10, 20), np.sqrt(4.0 * 21 * 0.5))
        with self.assertRaises(ValueError):
            sp.band_means(f, f, [10.1, 10.2])                           # a band without a bin
        with self.assertRaises(ValueError):
            sp.band_rms(f, -f, 10, 20)

    def test_thd_crossing(self):
        amps = np.array([0.01, 0.02, 0.05, 0.1, 0.2, 0.4])
        thd = -60 + 20 * np.log10(amps / 0.01)                         # 20 dB a decade, -40 dB at 0.1 V
        self.assertAlmostEqual(sp.thd_limit_amplitude(amps, thd, -40.0), 0.1, places=9)
        self.assertAlmostEqual(sp.thd_limit_amplitude(amps, thd, -46.0), 0.01 * 10 ** (14 / 20), places=9)
        self.assertIsNone(sp.thd_limit_amplitude(amps, thd, -20.0))   # never reached
        with self.assertRaises(ValueError):
            sp.thd_limit_amplitude(amps, thd, -70.0)                   # above it at the first amplitude
        with self.assertRaises(ValueError):
            sp.thd_limit_amplitude(amps[::-1], thd, -40.0)


if __name__ == "__main__":
    unittest.main()
