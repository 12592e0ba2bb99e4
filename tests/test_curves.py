"""tools/chola/curves.py: curve files written and read back, run folders found in signoff's layouts, the trim
curve's figures on known laws in both orders; missing, repeated or garbled input fails."""

import tempfile
import unittest
from pathlib import Path

import numpy as np

from chola import curves as c


def run_folder(root, bench, run, filename="response.csv", rows=12):
    folder = Path(root, bench, run)
    folder.mkdir(parents=True, exist_ok=True)
    f = np.logspace(0, 3, rows)
    c.write_csv(folder / filename, [("f_hz", f), ("mag", 1 / f)])
    return folder


class TestCsv(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.dir = Path(self.tmp.name)

    def tearDown(self):
        self.tmp.cleanup()

    def test_round_trip(self):
        f = np.logspace(0, 3, 31)
        mag = 1 / (1 + 1j * f / 30.0)
        c.write_csv(self.dir / "a.csv", [("f_hz", f), ("mag", abs(mag)), ("phase_deg", np.angle(mag, deg=True))])
        data = c.read_csv(self.dir / "a.csv", ("mag", "f_hz"), axis="f_hz")
        self.assertEqual(list(data), ["mag", "f_hz"])
        np.testing.assert_allclose(data["f_hz"], f, rtol=1e-9)
        np.testing.assert_allclose(data["mag"], abs(mag), rtol=1e-9)
        self.assertEqual((self.dir / "a.csv").read_text().splitlines()[0], "f_hz,mag,phase_deg")
        # the benches' own np.savetxt files (ac, chip) read the same
        np.savetxt(self.dir / "b.csv", np.column_stack([f, abs(mag)]), delimiter=",", header="f_hz,mag", comments="")
        np.testing.assert_allclose(c.read_csv(self.dir / "b.csv", ("mag",))["mag"], abs(mag))

    def test_write_refuses(self):
        f = np.arange(1.0, 11.0)
        for columns in ([], [("f_hz", f), ("mag", f[:-1])], [("f_hz", f), ("f_hz", f)], [("f hz", f)],
                        [("f_hz", f), ("mag", f * np.nan)], [("h", f * 1j)], [("f_hz", [])]):
            with self.assertRaises(ValueError, msg=str(columns)[:60]):
                c.write_csv(self.dir / "x.csv", columns)

    def test_read_refuses(self):
        path = self.dir / "x.csv"
        good = "f_hz,mag\n" + "".join(f"{k + 1},{1 / (k + 1)}\n" for k in range(12))
        with self.assertRaises(ValueError):
            c.read_csv(self.dir / "none.csv", ("f_hz",))                  # missing file
        cases = {
            "empty": "",
            "no header": good.split("\n", 1)[1],
            "missing column": good.replace("mag", "gain"),
            "garbled value": good.replace("1,1.0", "1,one"),
            "nan": good.replace("1,1.0", "1,nan"),
            "short row": good + "13\n",
            "too few rows": "f_hz,mag\n1,1\n2,0.5\n",
            "twice a column": good.replace("f_hz,mag", "mag,mag"),
            "falling axis": "f_hz,mag\n" + "".join(f"{12 - k},{k}\n" for k in range(12)),
        }
        for what, text in cases.items():
            path.write_text(text)
            with self.assertRaises(ValueError, msg=what):
                c.read_csv(path, ("f_hz", "mag"), axis="f_hz")
        path.write_text(good)
        self.assertEqual(c.read_csv(path, ("mag",), axis="f_hz")["f_hz"].size, 12)


class TestFindRuns(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.dir = Path(self.tmp.name)

    def tearDown(self):
        self.tmp.cleanup()

    def test_layouts(self):
        # a whole signoff run: spec/BENCH/RUN, with temperature and sample runs beside the corners'
        full = self.dir / "signoff" / "chola" / "spec"
        for run in ("tt", "tt_temp_0", "tt_sample_3", "ss_cold", "ff_hot"):
            run_folder(full, "ac", run)
        run_folder(full, "chip", "tt", "impulse.csv")
        runs = c.find_runs([self.dir / "signoff" / "chola"], "ac", "response.csv")
        self.assertEqual(set(runs), {"tt", "tt_temp_0", "tt_sample_3", "ss_cold", "ff_hot"})
        self.assertEqual(runs["tt"], full / "ac" / "tt" / "response.csv")
        corners = c.corner_runs([full], "ac", "response.csv", ("tt", "ss_cold", "ff_hot"))
        self.assertEqual(list(corners), ["tt", "ss_cold", "ff_hot"])
        # hand runs, one --out folder each (OUT/spec/BENCH/CORNER), given in either order or as run folders
        hand = [self.dir / "hand" / name for name in ("ac_tt", "ac_ss", "ac_ff")]
        for out, corner in zip(hand, ("tt", "ss_cold", "ff_hot")):
            run_folder(out / "spec", "ac", corner)
        for folders in (hand, hand[::-1], [self.dir / "hand"], [h / "spec" / "ac" for h in hand]):
            found = c.corner_runs(folders, "ac", "response.csv", ("tt", "ss_cold", "ff_hot"))
            self.assertEqual(found["ss_cold"], hand[1] / "spec" / "ac" / "ss_cold" / "response.csv")
        own = hand[0] / "spec" / "ac" / "tt"
        self.assertEqual(c.find_runs([own], "ac", "response.csv"), {"tt": own / "response.csv"})
        # the same file named twice is one run
        self.assertEqual(len(c.find_runs([own, hand[0]], "ac", "response.csv")), 1)
        # another bench's file of the same name is not this bench's
        run_folder(self.dir / "other", "scales", "tt")
        self.assertEqual(c.find_runs([self.dir / "other"], "ac", "response.csv"), {})

    def test_refuses(self):
        run_folder(self.dir / "a" / "spec", "ac", "tt")
        run_folder(self.dir / "b" / "spec", "ac", "tt")
        with self.assertRaises(ValueError):                     # the same run in two places
            c.find_runs([self.dir / "a", self.dir / "b"], "ac", "response.csv")
        with self.assertRaises(ValueError):
            c.find_runs([self.dir / "nowhere"], "ac", "response.csv")
        with self.assertRaises(ValueError):                     # a corner missing
            c.corner_runs([self.dir / "a"], "ac", "response.csv", ("tt", "ff_hot"))


class TestTrimFigures(unittest.TestCase):
    codes = np.arange(32)

    def test_servo_law(self):
        # fc proportional to I_T = I_REF 5 (32 + code) / 720: steps 1 / (32 + c), largest at code 0
        fc = 30.0 * (32 + self.codes) / 43
        for order in (self.codes, self.codes[::-1], np.random.default_rng(3).permutation(32)):
            got = c.trim_figures(order, fc[order])
            self.assertEqual(got["monotonic"], 1)
            self.assertAlmostEqual(got["fc_first_hz"], 30.0 * 32 / 43)
            self.assertAlmostEqual(got["fc_mid_hz"], 30.0 * 48 / 43)
            self.assertAlmostEqual(got["fc_last_hz"], 30.0 * 63 / 43)
            self.assertAlmostEqual(got["range_lo_pct"], 100 * (32 / 48 - 1))
            self.assertAlmostEqual(got["range_hi_pct"], 100 * (63 / 48 - 1))
            self.assertAlmostEqual(got["step_max_pct"], 100 / 32)
            self.assertEqual(got["step_max_code"], 0)
            self.assertAlmostEqual(got["step_min_pct"], 100 / 62)
            self.assertEqual(got["step_min_code"], 30)

    def test_steps_either_end_and_not_monotonic(self):
        fc = 20.0 * 1.02 ** self.codes                    # equal steps of 2%, then one made larger at each end
        for k in (0, 30):
            bent = fc.copy()
            bent[k + 1:] *= 1.01
            got = c.trim_figures(self.codes, bent)
            self.assertEqual(got["step_max_code"], k)
            self.assertAlmostEqual(got["step_max_pct"], 100 * (1.02 * 1.01 - 1))
            self.assertAlmostEqual(got["step_min_pct"], 2.0)
        dip = fc.copy()
        dip[17] = dip[15]                                 # fc falls from 16 to 17
        got = c.trim_figures(self.codes, dip)
        self.assertEqual(got["monotonic"], 0)
        self.assertLess(got["step_min_pct"], 0)
        self.assertEqual(got["step_min_code"], 16)
        flat = fc.copy()
        flat[5] = flat[4]                                 # a flat step is not monotonic either
        self.assertEqual(c.trim_figures(self.codes, flat)["monotonic"], 0)

    def test_refuses(self):
        fc = 30.0 * (32 + self.codes) / 43
        for codes, values in ((self.codes[:-1], fc[:-1]),               # a code missing
                              (np.r_[self.codes[:-1], 5], fc),          # one repeated
                              (self.codes + 1, fc),                     # out of range
                              (self.codes + 0.5, fc),                   # not whole
                              (self.codes, fc[:-1]),                    # lengths differ
                              (self.codes, np.r_[fc[:-1], np.nan]),
                              (self.codes, np.r_[fc[:-1], -1.0])):
            with self.assertRaises(ValueError):
                c.trim_figures(codes, values)
        self.assertEqual(c.trim_figures(np.arange(8), np.arange(1.0, 9.0), bits=3)["fc_mid_hz"], 5.0)


if __name__ == "__main__":
    unittest.main()
