"""The real-number model (model/chola.sv) run in Icarus with known parameters, and its parameter file.

The ideal ladder's parameters (tools/chola/model.py, ideal_params) give a known answer: the model's response
must match the same equations solved in the frequency domain (linear_response), which for the ideal ladder
is scaled H with fc near 30 Hz. The model runs at a 100 us step here (40 us in the bench) to keep the tests
short; the trapezoidal rule's warping at 30 Hz is then 4e-4.
"""

import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from chola import measure, model  # noqa: E402

STEP_NS = 100000
F = np.logspace(np.log10(3), np.log10(300), 201)
GM_U = measure.WS * 20e-12            # the ideal ladder's unit gm: ws C_node
CODE = 16
IREF = GM_U * 0.2 / (model.I_T_NUM * (32 + CODE) / model.I_T_DEN)   # I_T / V_REF = GM_U at V_REF = 200 mV


def run(p, folder, stop=0.2):
    path = Path(folder) / "p.params"
    model.write_params(path, p)
    h, _ = model.pulse_response(path, folder, CODE, IREF, F, stop=stop, step_ns=STEP_NS)
    return h


class TestModelRuns(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()
        cls.ideal = model.ideal_params()
        cls.h = run(cls.ideal, cls.tmp.name)

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def test_ideal_matches_its_equations(self):
        lin = model.linear_response(self.ideal, GM_U, F)
        fc, fc_lin = measure.fc_hz(F, self.h, 80), measure.fc_hz(F, lin, 80)
        self.assertAlmostEqual(fc / fc_lin, 1.0, delta=0.002)
        self.assertAlmostEqual(fc_lin, 30.0, delta=0.3)           # the ideal ladder: 29.89 Hz with y's pole
        band = (F > 9) & (F < 60)                                   # 0.3 to 2 fc
        self.assertLess(np.max(np.abs(20 * np.log10(abs(self.h[band]) / abs(lin[band])))), 0.01)

    def test_capacitance_doubled_halves_fc(self):
        p = dict(self.ideal, cap=2 * np.asarray(self.ideal["cap"]))
        with tempfile.TemporaryDirectory() as folder:
            h = run(p, folder, stop=0.35)
        self.assertAlmostEqual(measure.fc_hz(F, h, 80) / measure.fc_hz(F, self.h, 80), 0.5, delta=0.005)

    def test_input_sign_flips_the_output(self):
        p = dict(self.ideal, ratio=dict(self.ideal["ratio"], gm_in=-1.0))
        with tempfile.TemporaryDirectory() as folder:
            h = run(p, folder)
        k = np.argmin(abs(F - 30))
        self.assertAlmostEqual(abs(np.degrees(np.angle(h[k] / self.h[k]))), 180.0, delta=1.0)
        self.assertAlmostEqual(abs(h[k]) / abs(self.h[k]), 1.0, delta=0.002)


class TestModelFails(unittest.TestCase):
    """A missing, incomplete or garbled parameter file stops the model: no response comes back."""

    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()
        cls.vvp = model.compile_tb("model/chola_fc_tb.sv", cls.tmp.name, STEP_NS)
        cls.path = Path(cls.tmp.name) / "p.params"
        model.write_params(cls.path, model.ideal_params())
        cls.text = cls.path.read_text()

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def response(self):
        return model.pulse_response(self.path, self.tmp.name, CODE, IREF, F, stop=0.01, vvp=self.vvp)

    def test_complete_file_runs(self):
        self.path.write_text(self.text)
        self.assertEqual(len(self.response()[0]), F.size)

    def fails(self, text):
        self.path.write_text(text)
        with self.assertRaises(RuntimeError):
            self.response()

    def test_missing_key(self):
        self.fails("\n".join(line for line in self.text.splitlines() if not line.startswith("cond 3 ")))

    def test_garbled_value(self):
        self.fails(self.text.replace("\ncond 3 ", "\ncond 3 abc "))

    def test_unknown_key(self):
        self.fails(self.text + "gain 2\n")

    def test_table_not_ascending(self):
        lines = self.text.splitlines()
        i = next(k for k, line in enumerate(lines) if line.startswith("servo_gmt "))
        words = lines[i].split()
        words[2], words[3] = words[3], words[2]
        lines[i] = " ".join(words)
        self.fails("\n".join(lines))

    def test_no_file(self):
        self.path.unlink()
        with self.assertRaises(RuntimeError):
            self.response()


class TestDrive(unittest.TestCase):
    """The drive bench (model/chola_drive_tb.sv): fed the pulse bench's own pulse as samples, the model's OUT is
    the pulse bench's to print precision (the same pins, sign and timing); a sine arrives as amp sin(2 pi f t); a
    record shorter than the run stops it."""

    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()
        cls.path = Path(cls.tmp.name) / "p.params"
        model.write_params(cls.path, model.ideal_params())
        cls.vvp = model.compile_tb("model/chola_drive_tb.sv", cls.tmp.name, STEP_NS)

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def drive(self, stop, **kw):
        return model.drive(self.path, self.tmp.name, CODE, IREF, stop, step_ns=STEP_NS, vvp=self.vvp, **kw)

    def test_samples_give_the_pulse_bench_output(self):
        h = STEP_NS * 1e-9
        _, (t, u, out) = model.pulse_response(self.path, Path(self.tmp.name) / "pulse", CODE, IREF, F, amp=0.02,
                                              width=2e-4, stop=0.02, step_ns=STEP_NS)
        k = np.arange(t.size)
        pulse = np.where(((k + 0.5) * h >= 1e-3) & ((k + 0.5) * h < 1.2e-3), 0.02, 0.0)
        t2, u2, out2, y2 = self.drive(0.02, samples=pulse)
        np.testing.assert_allclose(t2, t, rtol=0, atol=1e-12)
        np.testing.assert_allclose(u2, u, rtol=0, atol=1e-12)
        self.assertGreater(np.ptp(out), 3e-4)                        # the pulse moved OUT
        np.testing.assert_allclose(out2, out, rtol=0, atol=1e-11)
        np.testing.assert_allclose(y2 - y2[0], out2 - out2[0], rtol=0, atol=1e-6)   # ideal buffer: OUT = y - 0.2
        peaks = model.drive_peaks(self.tmp.name)                       # each node's lowest and highest deviation
        self.assertEqual(peaks.shape, (7, 2))
        np.testing.assert_allclose(peaks[6], [min(0, (y2 - 1.2).min()), (y2 - 1.2).max()], rtol=1e-5, atol=1e-12)

    def test_sine(self):
        t, u, _, _ = self.drive(0.005, amp=0.1, freq=30.0)
        np.testing.assert_allclose(u, 0.1 * np.sin(2 * np.pi * 30.0 * t), rtol=0, atol=1e-9)

    def test_short_record_or_no_input_fails(self):
        with self.assertRaises(RuntimeError):
            self.drive(0.02, samples=np.zeros(100))                   # 200 steps asked, 100 samples
        with self.assertRaises(RuntimeError):
            model.drive_peaks(self.tmp.name)                           # that run printed no peaks
        with self.assertRaises(ValueError):
            self.drive(0.03)


class TestWriteParams(unittest.TestCase):
    def test_refuses_a_wrong_shape_or_nan(self):
        p = model.ideal_params()
        with tempfile.TemporaryDirectory() as folder:
            for bad in (dict(p, cap=np.eye(6)), dict(p, cond=[np.nan] * 7),
                        dict(p, law=dict(p["law"], gm_d=p["law"]["gm_d"][:-1])), dict(p, servo_gmu=p["servo_gmu"][:-1])):
                with self.assertRaises(ValueError):
                    model.write_params(Path(folder) / "x.params", bad)

    def test_i_t_known_answer(self):
        self.assertAlmostEqual(model.i_t(2e-9, 11), 2e-9 * 5 * 43 / 720, places=20)
        self.assertAlmostEqual(model.i_t(2e-9, 31) / model.i_t(2e-9, 0), 63 / 32, places=12)


if __name__ == "__main__":
    unittest.main()


class TestLaws(unittest.TestCase):
    def test_one_side_and_differential_laws(self):
        v = np.linspace(-0.5, 0.5, 21)
        f = np.where(v < 0, v, 0.14 * np.tanh(v / 0.14))           # linear below 0, limited above (as measured)
        grid = np.linspace(-0.5, 0.5, 101)
        law_one, law_diff = model.laws(v, f, grid)
        self.assertAlmostEqual(law_one[75], 0.14 * np.tanh(0.25 / 0.14), delta=2e-3)  # limits above 0, either pin
        self.assertAlmostEqual(law_one[25], -0.25, delta=1e-9)                        # and is linear below
        # gm_in's sides see +u/2 and -u/2: at u = 0.5, F(0.25) - F(-0.25) = 0.14 tanh(0.25 / 0.14) + 0.25
        self.assertAlmostEqual(law_diff[100], 0.14 * np.tanh(0.25 / 0.14) + 0.25, delta=2e-3)
        np.testing.assert_allclose(law_diff, -law_diff[::-1], atol=1e-12)          # odd: no even harmonics
        for law in (law_one, law_diff):
            self.assertAlmostEqual((law[51] - law[49]) / (grid[51] - grid[49]), 1.0, delta=0.02)

    def test_asymmetric_points_refused(self):
        with self.assertRaises(ValueError):
            model.laws(np.linspace(-0.4, 0.5, 10), np.zeros(10), np.linspace(-0.5, 0.5, 11))
