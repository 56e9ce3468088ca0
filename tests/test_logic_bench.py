"""Tests of scripts/logic_bench.py's reading of the logic bench's log: a known
answer, and missing, doubled, garbled or unfinished output, which must fail."""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import logic_bench as lb  # noqa: E402

END = lb.END


def log(*lines):
    return "\n".join(lines) + "\n"


class Parse(unittest.TestCase):
    def test_known_answer(self):
        text = log("case x: NCODE 40", "MISS x: CODE 3 at edge 9", "checks = 536",
                   "failures = 7", "reset_unknown = 0", END)
        self.assertEqual(lb.parse(text), {"failures": 7, "reset_unknown": 0})

    def test_order_of_figures_does_not_matter(self):
        text = log("reset_unknown = 224", "failures = 13", END)
        self.assertEqual(lb.parse(text), {"failures": 13, "reset_unknown": 224})

    def test_missing_figure_fails(self):
        with self.assertRaises(lb.BenchError):
            lb.parse(log("failures = 0", END))

    def test_doubled_figure_fails(self):
        with self.assertRaises(lb.BenchError):
            lb.parse(log("failures = 0", "failures = 3", "reset_unknown = 0", END))

    def test_garbled_figure_fails(self):
        for bad in ("failures = 3x", "failures = -1", "failures = ", "failures = x"):
            with self.assertRaises(lb.BenchError, msg=bad):
                lb.parse(log(bad, "reset_unknown = 0", END))

    def test_unfinished_run_fails(self):
        with self.assertRaises(lb.BenchError):
            lb.parse(log("failures = 0", "reset_unknown = 0"))

    def test_figures_after_the_end_do_not_count(self):
        with self.assertRaises(lb.BenchError):
            lb.parse(log("failures = 0", END, "reset_unknown = 0"))


if __name__ == "__main__":
    unittest.main()
