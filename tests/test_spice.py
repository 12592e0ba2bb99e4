"""tools/chola/spice.py: tiny decks with known answers, and decks that must fail."""

import os
import shutil
import subprocess
import sys
import tempfile
import textwrap
import unittest
from pathlib import Path

import numpy as np

from chola.spice import Ngspice, SpiceError, first_error

CASES = Path(__file__).resolve().parent / "cases"
TOOLS = Path(__file__).resolve().parents[1] / "tools"

RC = """rc low-pass, 1 kOhm and 1 uF: -3 dB at 159.155 Hz
v1 in 0 dc 1 ac 1
r1 in out 1k
c1 out 0 1u
.end"""


def crossing_3db(f, h):
    """First frequency where |h| falls through 1/sqrt(2), interpolated on log f (test helper)."""
    mag = np.abs(h)
    i = np.nonzero(mag < 2 ** -0.5)[0][0]
    x = (mag[i - 1] - 2 ** -0.5) / (mag[i - 1] - mag[i])
    return 10 ** (np.log10(f[i - 1]) + x * (np.log10(f[i]) - np.log10(f[i - 1])))


class TestSpice(unittest.TestCase):
    def setUp(self):
        self.ng = Ngspice()

    def test_rc_ac_corner(self):
        self.ng.load(RC)
        self.ng.cmd("ac dec 100 1 100k")
        f = self.ng.vec("frequency").real
        h = self.ng.vec("v(out)")
        self.assertTrue(np.iscomplexobj(h))
        self.assertAlmostEqual(crossing_3db(f, h) / (1 / (2 * np.pi * 1e3 * 1e-6)), 1.0, delta=2e-3)
        self.assertIn("out", self.ng.vectors())
        self.assertLess(np.angle(h[np.argmin(abs(f - 159.155))], deg=True), -44)   # lags 45 deg there

    def test_op_alter_alterparam_temp(self):
        self.ng.load("""divider
.param rtop=1k
v1 in 0 dc 1
r1 in out {rtop}
r2 out 0 3k tc1=0.01
.end""")
        self.ng.cmd("op")
        self.assertAlmostEqual(self.ng.vec("v(out)")[0], 0.75, places=9)
        self.assertFalse(np.iscomplexobj(self.ng.vec("v(out)")))
        self.ng.cmd("alter r1 3k")
        self.ng.cmd("op")
        self.assertAlmostEqual(self.ng.vec("v(out)")[0], 0.5, places=9)
        self.ng.cmd("alterparam rtop=9k")
        self.ng.cmd("reset")                      # reset rebuilds from the deck: alter is gone
        self.ng.cmd("op")
        self.assertAlmostEqual(self.ng.vec("v(out)")[0], 0.25, places=9)
        self.ng.cmd("option temp=127")            # r2 doubles with tc1 = 0.01 over 100 K
        self.ng.cmd("op")
        self.assertAlmostEqual(self.ng.vec("v(out)")[0], 6 / 15, places=9)
        self.ng.cmd("option temp=27")
        self.ng.cmd("op")
        self.assertAlmostEqual(self.ng.vec("v(out)")[0], 0.25, places=9)

    def test_noise_of_two_resistors(self):
        # onoise of 1k || 1k at 300.15 K: sqrt(4 k T 500) = 2.878 nV/sqrt(Hz)
        self.ng.load("""noise
v1 in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 1k
.end""")
        self.ng.cmd("noise v(out) v1 dec 10 1 1k")
        self.ng.cmd("setplot noise1")
        on = self.ng.vec("onoise_spectrum")
        self.assertEqual(on.size, self.ng.vec("frequency").size)
        expect = np.sqrt(4 * 1.380649e-23 * 300.15 * 500)
        np.testing.assert_allclose(on, expect, rtol=1e-3)

    def test_tran_and_control_section(self):
        self.ng.load(RC.replace(".end", ".control\ntran 10u 10m\nlet vfin = v(out)[length(v(out))-1]\n.endc\n.end")
                     .replace("dc 1 ac 1", "pulse(0 1 1m 1u 1u 1 2)"))
        t, v = self.ng.vec("time"), self.ng.vec("v(out)")
        k = np.searchsorted(t, 2e-3)                   # one time constant after the step
        self.assertAlmostEqual(v[k], 1 - np.exp(-(t[k] - 1e-3 - 0.5e-6) / 1e-3), delta=5e-3)
        self.assertAlmostEqual(self.ng.vec("vfin")[0], 1 - np.exp(-9), delta=1e-3)

    def test_garbled_deck_raises(self):
        with self.assertRaises(SpiceError):
            self.ng.load("garbled\nv1 in 0 dc 1\nq9 a b c d e f\nr1 in\n.op\n.end")
            self.ng.cmd("run")
        with self.assertRaises(SpiceError):
            self.ng.load("")

    def test_missing_vector_raises(self):
        self.ng.load(RC)
        self.ng.cmd("op")
        with self.assertRaises(SpiceError):
            self.ng.vec("v(nonexistent)")

    def test_failed_meas_raises(self):
        self.ng.load(RC.replace("dc 1 ac 1", "pulse(0 1 1m 1u 1u 1 2)"))
        self.ng.cmd("tran 10u 5m")
        self.assertIn("tz", self.ng.cmd("meas tran tz when v(out)=0.5 rise=1")[0])
        with self.assertRaises(SpiceError):
            self.ng.cmd("meas tran tx when v(out)=5 rise=1")      # never reaches 5 V

    def test_unknown_command_and_background_raise(self):
        with self.assertRaises(SpiceError):
            self.ng.cmd("no_such_command_here 1")
        with self.assertRaises(SpiceError):
            self.ng.cmd("bg_run")

    def test_exit_callback_raises_and_next_deck_runs(self):
        with self.assertRaises(SpiceError):
            self.ng.load("missing include\n.include /nonexistent/chola/none.spice\nr1 a 0 1k\n.end")
        self.ng.load(RC)
        self.ng.cmd("op")
        self.assertAlmostEqual(self.ng.vec("v(out)")[0], 1.0, places=9)

    def test_error_lines(self):
        for bad in ("Error: circuit not parsed.", "doAnalyses: TRAN:  Timestep too small; time = 1e-3",
                    "run simulation(s) aborted", "Fatal error in something", "Error on line 3",
                    "meas tran x when v(a)=1 failed!", "aa: no such vector", "tran: error: bad"):
            self.assertEqual(first_error(["ok", bad]), bad, bad)
        self.assertIsNone(first_error(["Note: Transient op started", "No. of Data Rows : 5",
                                       "tz                  =  1.693637e-03"]))

    def test_transient_op_fallback_is_a_warning(self):
        # A high-gain latch from behavioural sources: the plain operating point fails.
        self.ng.load("""latch
.option itl1=5 gminsteps=0 srcsteps=0
b1 a 0 v = 0.9 + 0.9*tanh(1000*(0.9 - v(b2)))
r1 a a2 1k
c1 a2 0 1p
b2 b 0 v = 0.9 + 0.9*tanh(1000*(0.9 - v(a2)))
r2 b b2 1k
c2 b2 0 1p
.end""")
        self.assertEqual(self.ng.warnings, [])
        self.ng.cmd("op")
        self.assertTrue(any("Transient op finished" in w for w in self.ng.warnings), self.ng.log())

    def test_log_keeps_lines(self):
        self.ng.load(RC)
        self.ng.cmd("echo chola-log-probe")
        self.assertIn("chola-log-probe", self.ng.log())
        self.assertIn("circuit: rc low-pass, 1 kohm and 1 uf: -3 db at 159.155 hz", [s.lower() for s in self.ng.log()])

    def test_dcosim_inverter(self):
        iverilog = shutil.which("iverilog")
        self.assertIsNotNone(iverilog, "iverilog is needed for the d_cosim case")
        with tempfile.TemporaryDirectory() as tmp:
            vvp = Path(tmp) / "cosim_inv.vvp"
            subprocess.run([iverilog, "-o", str(vvp), str(CASES / "cosim_inv.v")], check=True)
            self.ng.load(f"""d_cosim inverter
va a 0 pulse(0 1.8 10u 100n 100n 10u 20u)
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n)
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=100n t_fall=100n)
.model vlog d_cosim simulation="ivlng" sim_args=["{vvp}"]
aadc [a] [ad] adc
avl [ad] [yd] vlog
adac [yd] [y] dac
ry y 0 1meg
.end""")
            self.ng.cmd("tran 100n 40u")
        t, a, y = self.ng.vec("time"), self.ng.vec("a"), self.ng.vec("y")
        for when, a_is, y_is in ((5e-6, 0.0, 1.8), (15e-6, 1.8, 0.0), (25e-6, 0.0, 1.8), (35e-6, 1.8, 0.0)):
            k = np.searchsorted(t, when)
            self.assertAlmostEqual(a[k], a_is, places=6)
            self.assertAlmostEqual(y[k], y_is, places=6)


class TestStartup(unittest.TestCase):
    """SPICE_USERINIT_DIR is read as ngspice reads it; num_threads is 1 whatever it says."""

    def test_userinit_dir(self):
        with tempfile.TemporaryDirectory() as tmp:
            init, work = Path(tmp) / "init", Path(tmp) / "work"
            init.mkdir()
            work.mkdir()
            (init / ".spiceinit").write_text("* start-up file for the test\nset chola_probe=7\nset num_threads=4\n")
            script = textwrap.dedent("""
                from chola.spice import Ngspice
                ng = Ngspice()
                print(ng.cmd("echo probe=$chola_probe threads=$num_threads")[0])
            """)
            env = dict(os.environ, PYTHONPATH=str(TOOLS), SPICE_USERINIT_DIR=str(init), HOME=tmp)
            out = subprocess.run([sys.executable, "-c", script], cwd=work, env=env, capture_output=True,
                                 text=True, timeout=60)
            self.assertEqual(out.returncode, 0, out.stderr)
            self.assertEqual(out.stdout.strip().splitlines()[-1], "probe=7 threads=1")
            # A .spiceinit in the working folder wins, as with the executable.
            (work / ".spiceinit").write_text("set chola_probe=8\n")
            out = subprocess.run([sys.executable, "-c", script], cwd=work, env=env, capture_output=True,
                                 text=True, timeout=60)
            self.assertEqual(out.stdout.strip().splitlines()[-1], "probe=8 threads=1", out.stderr)


if __name__ == "__main__":
    unittest.main()


class TestPinOp(unittest.TestCase):
    """chola.bench.Chip.pin_op: reloaded with nodesets at the last operating point, conditions restored."""

    CIRCUIT = ["Vsup vsup 0 1.8", "Rsup vsup vdd 1", "Iref 0 n1 dc 1e-9", "D1 n1 0 dmod",
               "R1 vdd n2 100k", "D2 n2 0 dmod", ".model dmod d is=1e-14"]

    def chip(self, mismatch):
        from chola.bench import Chip, Corner
        folder = Path(tempfile.mkdtemp(prefix="pin_op_"))
        (folder / "header.spice").write_text(f"* test header\n.param MC_MM_SWITCH={int(mismatch)}\n")
        (folder / "cells.spice").write_text("* no cells\n")
        env = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
               "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": str(folder)}
        saved = {k: os.environ.get(k) for k in env}
        os.environ.update(env)
        try:
            return Chip(Corner(), "pin_op test", self.CIRCUIT, parents=())
        finally:
            for k, v in saved.items():
                if v is None:
                    os.environ.pop(k)
                else:
                    os.environ[k] = v

    def test_same_solution_and_state(self):
        chip = self.chip(mismatch=False)
        chip.at(70.0, 1.62)
        chip.alter("alter iref dc=1e-6")
        v = chip.op("n1", "n2")
        self.assertEqual(chip.pin_op(), 4)              # a nodeset on each of vsup, vdd, n1 and n2
        text = chip.text
        again = chip.op("n1", "n2")
        for node in ("n1", "n2"):
            self.assertAlmostEqual(again[node], v[node], delta=1e-5)   # within Newton's tolerance
        # the conditions came back: at 27 C and 1 nA n1 is another voltage
        chip.at(27.0, 1.8)
        chip.ng.cmd("alter iref dc=1e-9")
        self.assertGreater(abs(chip.op("n1")["n1"] - v["n1"]), 0.05)
        self.assertEqual(chip.text, text)               # the deck kept for the next pin is the plain one

    def test_refused_for_a_mismatch_sample(self):
        chip = self.chip(mismatch=True)
        chip.op("n1")
        with self.assertRaises(SystemExit):
            chip.pin_op()
