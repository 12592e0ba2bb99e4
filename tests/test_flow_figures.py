"""tools/flow_figures.py: the flow bench's three figures from the stock flow's reports and OpenSTA's."""

import io
import shutil
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

import flow_figures as ff

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return CASES / name


class TestRouteViolations(unittest.TestCase):
    def test_clean(self):
        self.assertEqual(ff.route_violations(case("drc_clean.rpt"), case("route_clean.json"),
                                             case("grt_clean.json")), 0)

    def test_known_answer(self):
        # 2 DRC markers (report and metric agree) + 1 antenna net + 4 global-route violations
        self.assertEqual(ff.drc_markers(case("drc_two.rpt")), 2)
        self.assertEqual(ff.route_violations(case("drc_two.rpt"), case("route_dirty.json"),
                                             case("grt_overflow.json")), 7)

    def test_report_and_metric_disagree(self):
        with self.assertRaises(ff.FigureError):
            ff.route_violations(case("drc_clean.rpt"), case("route_dirty.json"), case("grt_clean.json"))

    def test_missing_report(self):
        with self.assertRaises(ff.FigureError):
            ff.route_violations(case("no_such.rpt"), case("route_clean.json"), case("grt_clean.json"))
        with self.assertRaises(ff.FigureError):
            ff.route_violations(case("drc_clean.rpt"), case("no_such.json"), case("grt_clean.json"))

    def test_garbled_report(self):
        with self.assertRaises(ff.FigureError):
            ff.drc_markers(case("drc_garbled.rpt"))
        with self.assertRaises(ff.FigureError):
            ff.metric(case("route_cut.json"), "detailedroute__route__drc_errors")
        with self.assertRaises(ff.FigureError):  # the count itself is absent
            ff.route_violations(case("drc_clean.rpt"), case("route_no_drc.json"), case("grt_clean.json"))
        with self.assertRaises(ff.FigureError):  # a slack is no count
            ff.metric(case("grt_clean.json"), "globalroute__timing__hold__ws")


class TestCornerSlack(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(ff.corner_slack(case("sta_hold_worse.rpt")), 0.2450)

    def test_worst_of_setup_and_hold_either_order(self):
        self.assertAlmostEqual(ff.corner_slack(case("sta_setup_worse.rpt")), -0.3120)  # setup is the worse
        self.assertAlmostEqual(ff.corner_slack(case("sta_hold_first.rpt")), -0.0410)   # hold, listed first

    def test_missing_or_garbled(self):
        for name in ("no_such.rpt", "sta_no_min.rpt", "sta_garbled.rpt", "sta_unconstrained.rpt",
                     "drc_two.rpt"):
            with self.subTest(name=name), self.assertRaises(ff.FigureError):
                ff.corner_slack(case(name))


class TestMain(unittest.TestCase):
    """The three lines from a work folder laid out as the stock flow lays it out."""

    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.work)
        tail = Path("sky130hd") / "chola_seq" / "base"
        (self.work / "logs" / tail).mkdir(parents=True)
        (self.work / "reports" / tail).mkdir(parents=True)
        shutil.copy(case("route_clean.json"), self.work / "logs" / tail / "5_2_route.json")
        shutil.copy(case("grt_clean.json"), self.work / "logs" / tail / "5_1_grt.json")
        self.drc = self.work / "reports" / tail / "5_route_drc.rpt"
        shutil.copy(case("drc_clean.rpt"), self.drc)

    def run_main(self, slow, fast):
        out = io.StringIO()
        with redirect_stdout(out):
            status = ff.main(["flow_figures.py", str(self.work), str(case(slow)), str(case(fast))])
        return status, out.getvalue()

    def test_prints_three_figures(self):
        status, text = self.run_main("sta_setup_worse.rpt", "sta_hold_worse.rpt")
        self.assertEqual(status, 0)
        self.assertEqual(text, "route_violations = 0\nslack_slow_ns = -0.3120\nslack_fast_ns = 0.2450\n")

    def test_missing_drc_report_fails(self):
        self.drc.unlink()
        status, text = self.run_main("sta_hold_worse.rpt", "sta_hold_worse.rpt")
        self.assertNotEqual(status, 0)
        self.assertEqual(text, "")

    def test_garbled_slack_fails(self):
        status, text = self.run_main("sta_hold_worse.rpt", "sta_garbled.rpt")
        self.assertNotEqual(status, 0)
        self.assertEqual(text, "")


if __name__ == "__main__":
    unittest.main()
