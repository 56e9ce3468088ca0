"""Tests of the model bench's measurement code (scripts/model_bench.py) on
inputs in tests/cases/: known answers, both orders of a worst, garbled input."""
import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
import model_bench as mb  # noqa: E402

CASES = HERE / "cases"


class ErrPct(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(mb.err_pct([1.01], [1.0]), 1.0, places=9)
        self.assertAlmostEqual(mb.err_pct([0.99], [1.0]), 1.0, places=9)

    def test_worst_in_either_place(self):
        self.assertAlmostEqual(mb.err_pct([1.02, 2.0], [1.0, 2.0]), 2.0, places=9)
        self.assertAlmostEqual(mb.err_pct([2.0, 1.02], [2.0, 1.0]), 2.0, places=9)

    def test_negative_transistor_mean_uses_its_size(self):
        self.assertAlmostEqual(mb.err_pct([-1.01], [-1.0]), 1.0, places=9)

    def test_unusable_input_fails(self):
        for model, tran in (([1.0], [0.0]), ([float("nan")], [1.0]), ([1.0, 2.0], [1.0]), ([], [])):
            with self.assertRaises(mb.BenchError):
                mb.err_pct(model, tran)


class ParseTb(unittest.TestCase):
    def test_known_answer(self):
        rows = mb.parse_tb((CASES / "model_tb_ok.txt").read_text(), 2)
        self.assertEqual(len(rows), 2)
        self.assertAlmostEqual(rows[0][2], 5.812583484e-02, places=12)
        self.assertAlmostEqual(rows[1][0], 0.2, places=12)
        self.assertEqual(rows[0][4:], (1, 0))
        self.assertEqual(rows[1][4:], (0, 1))

    def test_garbled_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.parse_tb((CASES / "model_tb_garbled.txt").read_text(), 2)

    def test_missing_segment_or_done_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.parse_tb((CASES / "model_tb_short.txt").read_text(), 2)
        with self.assertRaises(mb.BenchError):
            mb.parse_tb((CASES / "model_tb_ok.txt").read_text(), 3)


class KnobStep(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(mb.knob_step({"bstep_pct": 0.2, "r1_kohm": 10.0}), 0.002, places=12)
        self.assertAlmostEqual(mb.knob_step({"bstep_pct": 0.25}), 0.0025, places=12)

    def test_absent_keeps_the_default(self):
        self.assertIsNone(mb.knob_step({"r1_kohm": 10.0}))

    def test_misread_step_fails(self):
        for bad in (float("nan"), float("inf"), 0.0, -0.2, 20.0, 0.002):
            with self.assertRaises(mb.BenchError, msg=repr(bad)):
                mb.knob_step({"bstep_pct": bad})

    def test_neg_step_reads_its_own_figure(self):
        # G-'s fall: zero (the knob on Z- alone) and a small negative value are readings, and the
        # step of G+ is not taken for it
        figures = {"bstep_pct": 0.4, "bstep_neg_pct": 0.0}
        self.assertAlmostEqual(mb.knob_step(figures), 0.004, places=12)
        self.assertEqual(mb.knob_step(figures, mb.KNOB_NEG), 0.0)
        self.assertAlmostEqual(mb.knob_step({"bstep_neg_pct": -0.01}, mb.KNOB_NEG), -0.0001, places=12)
        self.assertAlmostEqual(mb.knob_step({"bstep_neg_pct": 0.2}, mb.KNOB_NEG), 0.002, places=12)
        self.assertIsNone(mb.knob_step({"bstep_pct": 0.4}, mb.KNOB_NEG))
        for bad in (float("nan"), -0.9, 5.0):
            with self.assertRaises(mb.BenchError, msg=repr(bad)):
                mb.knob_step({"bstep_neg_pct": bad}, mb.KNOB_NEG)


class DeckLog(unittest.TestCase):
    def test_figures_and_no_error(self):
        text = (CASES / "model_deck_ok.log").read_text()
        self.assertEqual(mb.log_errors(text), [])
        figures = mb.parse_figures(text)
        self.assertAlmostEqual(figures["r2_kohm"], 50.8274)
        self.assertAlmostEqual(figures["vout_20mv_v"], 5.81328e-2)
        self.assertNotIn("d_na", figures)

    def test_empty_figure_fails_need(self):
        figures = mb.parse_figures((CASES / "model_deck_ok.log").read_text())
        with self.assertRaises(mb.BenchError):
            mb.need(figures, ["r2_kohm", "d_na"], "model_in")

    def test_error_line_found(self):
        errors = mb.log_errors((CASES / "model_deck_error.log").read_text())
        self.assertEqual(len(errors), 1)


if __name__ == "__main__":
    unittest.main()
