"""Tests of scripts/flow_figures.py: known answers from report excerpts
(tests/cases/flow), both orders of a corner's worst slack, and missing,
garbled, unfinished or stale input, which must fail."""

import hashlib
import os
import shutil
import subprocess
import sys
import tempfile
import time
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "flow")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import flow_figures as f  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "flow_figures.py")
BASE = os.path.join("sky130hd", "trim_sar", "base")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class DrcReport(unittest.TestCase):
    def test_empty_is_none(self):
        self.assertEqual(f.parse_drc_report(""), 0)

    def test_two_entries(self):
        self.assertEqual(f.parse_drc_report(case("drc_two.rpt")), 2)

    def test_garbled_fails(self):
        with self.assertRaises(f.FlowError):
            f.parse_drc_report(case("drc_garbled.rpt"))

    def test_cut_entry_fails(self):
        with self.assertRaises(f.FlowError):
            f.parse_drc_report(case("drc_cut.rpt"))


class RouteLog(unittest.TestCase):
    def test_last_pass_counts(self):
        # antenna repair ran the router again: its last count and the last check
        self.assertEqual(f.parse_route_log(case("route_two_passes.log")), (0, 1, 1))

    def test_unfinished_fails(self):
        with self.assertRaises(f.FlowError):
            f.parse_route_log(case("route_unfinished.log"))

    def test_antenna_before_routing_does_not_count(self):
        with self.assertRaises(f.FlowError):
            f.parse_route_log(case("route_no_antenna.log"))

    def test_empty_fails(self):
        with self.assertRaises(f.FlowError):
            f.parse_route_log("")


class StaReport(unittest.TestCase):
    def test_known_answer(self):
        sta = f.parse_sta_report(case(os.path.join("run_ok", "sta.rpt")))
        self.assertEqual(sta, {"slow": (47.9923, 0.6504), "fast": (49.3928, 0.1576)})

    def test_worst_both_orders(self):
        self.assertEqual(f.worst(47.9923, 0.6504), 0.6504)   # hold worse
        sta = f.parse_sta_report(case("sta_setup_worse.rpt"))
        self.assertEqual(f.worst(*sta["slow"]), -0.25)        # setup worse, negative kept

    def test_missing_corner_fails(self):
        with self.assertRaises(f.FlowError):
            f.parse_sta_report(case("sta_no_fast.rpt"))

    def test_infinite_fails(self):
        with self.assertRaises(f.FlowError):
            f.parse_sta_report(case("sta_inf.rpt"))

    def test_unconstrained_fails(self):
        with self.assertRaises(f.FlowError):
            f.parse_sta_report(case("sta_unconstrained.rpt"))

    def test_garbled_fails(self):
        with self.assertRaises(f.FlowError):
            f.parse_sta_report(case("sta_garbled.rpt"))

    def test_corner_twice_fails(self):
        text = case(os.path.join("run_ok", "sta.rpt"))
        with self.assertRaises(f.FlowError):
            f.parse_sta_report(text + "corner slow setup_ns 1.0 hold_ns 1.0\n")


class WholeRun(unittest.TestCase):
    """A run folder made from tests/cases/flow/run_ok, stamped over a source
    file of a scratch root."""

    def setUp(self):
        self.tmp = tempfile.mkdtemp()
        self.root = os.path.join(self.tmp, "root")
        self.out = os.path.join(self.tmp, "out")
        os.makedirs(os.path.join(self.root, "rtl"))
        self.source = os.path.join(self.root, "rtl", "trim_sar.sv")
        with open(self.source, "w") as handle:
            handle.write("module trim_sar; endmodule\n")
        os.makedirs(self.out)
        with open(self.source, "rb") as handle:
            digest = hashlib.sha256(handle.read()).hexdigest()
        with open(os.path.join(self.out, "inputs.sha256"), "w") as handle:
            handle.write(f"{digest}  rtl/trim_sar.sv\n")
        stamp = time.time() - 10
        os.utime(os.path.join(self.out, "inputs.sha256"), (stamp, stamp))
        shutil.copytree(os.path.join(CASES, "run_ok"), self.out, dirs_exist_ok=True,
                        copy_function=shutil.copy)  # dated now, after the stamp

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def cli(self):
        done = subprocess.run([sys.executable, SCRIPT, self.out, self.root],
                              capture_output=True, text=True)
        return done.returncode, done.stdout

    def test_known_answer(self):
        code, text = self.cli()
        self.assertEqual(code, 0, text)
        lines = dict(line.split(" = ") for line in text.splitlines())
        self.assertEqual(lines["violations"], "0")
        self.assertEqual(lines["slack_slow_ns"], "0.6504")
        self.assertEqual(lines["slack_fast_ns"], "0.1576")
        self.assertEqual(lines["setup_slow_ns"], "47.9923")

    def test_drc_counted(self):
        shutil.copy(os.path.join(CASES, "drc_two.rpt"),
                    os.path.join(self.out, "reports", BASE, "5_route_drc.rpt"))
        log = os.path.join(self.out, "logs", BASE, "5_2_route.log")
        with open(log) as handle:
            text = handle.read()
        with open(log, "w") as handle:
            handle.write(text.replace("Number of violations = 0.", "Number of violations = 2."))
        self.assertEqual(f.figures(self.out, self.root)["violations"], 2)

    def test_report_and_log_disagree_fails(self):
        shutil.copy(os.path.join(CASES, "drc_two.rpt"),
                    os.path.join(self.out, "reports", BASE, "5_route_drc.rpt"))
        code, text = self.cli()
        self.assertNotEqual(code, 0)
        self.assertNotIn("violations =", text)

    def test_missing_report_fails(self):
        os.remove(os.path.join(self.out, "sta.rpt"))
        code, text = self.cli()
        self.assertNotEqual(code, 0)
        self.assertNotIn(" = ", text)

    def test_missing_drc_report_fails(self):
        os.remove(os.path.join(self.out, "reports", BASE, "5_route_drc.rpt"))
        self.assertNotEqual(self.cli()[0], 0)

    def test_changed_source_fails(self):
        with open(self.source, "a") as handle:
            handle.write("// changed\n")
        code, text = self.cli()
        self.assertNotEqual(code, 0)
        self.assertIn("stale", text)

    def test_missing_stamp_fails(self):
        os.remove(os.path.join(self.out, "inputs.sha256"))
        self.assertNotEqual(self.cli()[0], 0)

    def test_report_older_than_run_fails(self):
        old = time.time() - 3600
        os.utime(os.path.join(self.out, "sta.rpt"), (old, old))
        code, text = self.cli()
        self.assertNotEqual(code, 0)
        self.assertIn("stale", text)


if __name__ == "__main__":
    unittest.main()
