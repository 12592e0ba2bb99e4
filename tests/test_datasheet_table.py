"""tools/datasheet_table.py: a made-up run folder with known figures; a missing run or figure must fail."""

import importlib.util
import tempfile
import unittest
from pathlib import Path

SPEC = importlib.util.spec_from_file_location("datasheet_table", Path(__file__).resolve().parents[1] / "tools" / "datasheet_table.py")
dt = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dt)

CORNERS = ("tt", "ss_cold", "ff_hot")


def write(root, bench, run, **values):
    folder = root / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text("note: made up\n" + "".join(f"{k} = {v}\n" for k, v in values.items()))


def fake_run(root, skip=None):
    for i, c in enumerate(CORNERS):
        write(root, "ac", c, trim_code=11 + i, fc_hz=30.0 + i, shape_err_db=0.1, y_pole_hz=600 + i)
        write(root, "ac", f"{c}_temp_0", fc_hz=29.0 + i, y_pole_hz=550 + i)
        write(root, "ac", f"{c}_temp_70", fc_hz=31.0 + i, y_pole_hz=650 + i)
        for n, (fc, code, shape, ph) in enumerate(((29.5, 9, 0.3, -1.0), (30.5, 13, 0.9, 2.0), (30.1, 11, 0.5, -3.0)), 1):
            write(root, "ac", f"{c}_sample_{n}", fc_hz=fc, trim_code=code, shape_err_db=shape, phase_err_fc_deg=ph)
        for bench, names in (("thd", {"thd_db": -50}), ("noise", {"in_noise_mv": 0.6}), ("servo_loop", {"pm_deg": 55}),
                             ("cell_loop", {"pm_deg": 52}), ("startup", {"ramp_settle_ms": 80, "pd_settle_ms": 50, "iref_pd_v": 6.6e-5}),
                             ("chip", {"wavelet_corr": 0.99, "gain_err_db": 0.1, "vtune_track": 0.98}),
                             ("cell_gm", {"lag_deg": 0.6, "gm_err_pct": 0.3, "gm_rout": 1050}), ("nodes", {"c_err_pct": 0.7}),
                             ("model", {"fc_tr_hz": 30.0 + i, "fc_model_hz": 30.3 + i, "fc_err_pct": 1.0, "shape_model_db": 0.2,
                                        "gain_err30_model_db": 0.05})):
            if (bench, c) != skip:
                write(root, bench, c, **names)
        write(root, "scales", c, fc1_hz=15 + i, fc2_hz=30, fc4_hz=60, fc8_hz=120, shape1_db=0.5, shape2_db=0.2,
              shape4_db=0.3, shape8_db=0.9 + i, vtune_min_mv=25, vtune_max_mv=175 + i)
        for n in (1, 4, 8):
            write(root, f"thd{n}", c, thd_db=-40 - n)
        write(root, "startup1", c, ramp_settle_ms=90 + i, pd_settle_ms=60 + i)
        write(root, "rejection", c, psr_db=-21, psr1_db=-20.5, psr8_db=-30, psr_vss_db=-10, cmrr_db=-45, cmrr1_db=-41,
              cmrr8_db=-50 - i)
    write(root, "thd", "ss_cold_temp_70_vdd_1.62", thd_db=-43.1)
    write(root, "thd", "ss_cold_temp_70_vdd_1.98", thd_db=-42.6)
    write(root, "power", "tt", power_nw=161.8, i_filt_na=70, i_vcml_na=1.5, i_vcmp_na=1.5, i_servo_na=5, i_vcb_na=0.4,
          i_bias_na=0.4, i_obuf_na=5.3, i_vtbuf_na=0.001, i_mux_na=0.002)
    write(root, "flow", "tt", route_violations=0, slack_slow_ns=0.69, slack_fast_ns=0.245)
    write(root, "logic", "tt", failures=0, checks=525, reset_unknowns=0)


class TestDatasheetTable(unittest.TestCase):
    def test_known_rows(self):
        with tempfile.TemporaryDirectory() as tmp:
            fake_run(Path(tmp))
            text = dt.table(dt.Run(tmp))
        self.assertIn("| trim code found | 11 | 12 | 13 |  |", text)
        self.assertIn("| centre frequency at 0 C / 70 C (Hz) | 29.00 / 31.00 | 30.00 / 32.00 | 31.00 / 33.00 |", text)
        self.assertIn("29.50 to 30.50 (codes 9 to 13)", text)
        self.assertIn("0.30 to 0.90, median 0.50", text)
        self.assertIn("| IREF pin in power-down (uV) | 66 | 66 | 66 |", text)
        self.assertIn("0; 0.690 / 0.245", text)
        self.assertIn("| fc of the real-number model, same corner and code (Hz) | 30.30 | 31.30 | 32.30 |  | model |", text)
        self.assertIn("| 0 of 525; 0 |", text)
        self.assertIn("| scales at I_REF 1, 2, 4, 8 nA (Hz) | 15.00, 30.00, 60.00, 120.00 | 16.00, 30.00, 60.00, 120.00 |", text)
        self.assertIn("0.50, 0.20, 0.30, 2.90 | 1 (own) |", text)
        self.assertIn("1.62 / 1.98 V (dB) |  | -43.10 / -42.60 |  |", text)
        self.assertIn("| THD at each scale's fc, 100 mV peak, 1, 2, 4, 8 nA (dB) | -41.0, -50.0, -44.0, -48.0 |", text)
        self.assertIn("| -20.5, -21.0, -30.0 |", text)
        self.assertIn("-41.0, -45.0, -52.0 | -40 (own) |", text)
        self.assertIn("| the same two at the 1 nA scale: power-up; after power-down (ms) | 90.0; 60.0 | 91.0; 61.0 | 92.0; 62.0 |", text)
        self.assertIn("| output node y's pole at 0 C / the corner / 70 C (Hz) | 550 / 600 / 650 | 551 / 601 / 651 |", text)
        self.assertIn("| 70.00, 1.50, 1.50, 5.00, 0.40, 0.40, 5.30, 0.00, 0.00 |", text)
        self.assertIn("| trim code found | 11 | 12 | 13 |  | extracted gm_in, servo; schematic rest |", text)

    def test_missing_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            fake_run(Path(tmp), skip=("nodes", "ff_hot"))
            with self.assertRaises(SystemExit):
                dt.table(dt.Run(tmp))
        with tempfile.TemporaryDirectory() as tmp:
            fake_run(Path(tmp), skip=("model", "ss_cold"))
            with self.assertRaises(SystemExit):
                dt.table(dt.Run(tmp))
        with tempfile.TemporaryDirectory() as tmp:
            fake_run(Path(tmp))
            (Path(tmp) / "thd" / "ss_cold_temp_70_vdd_1.98" / "command.log").unlink()
            with self.assertRaises(SystemExit):
                dt.table(dt.Run(tmp))
        with tempfile.TemporaryDirectory() as tmp:
            fake_run(Path(tmp))
            (Path(tmp) / "thd" / "tt" / "command.log").write_text("thd_db = garbled\n")
            with self.assertRaises(SystemExit):
                dt.table(dt.Run(tmp))


if __name__ == "__main__":
    unittest.main()
