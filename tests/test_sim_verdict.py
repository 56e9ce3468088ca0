"""Tests of scripts/sim_verdict.py, make's exit status for a signoff sim run
read against the pending list (inputs in tests/cases/sim_verdict): every miss
pending -> 0; a miss not pending -> 1; no row lines, a line it can't read, a
cut output, a failed run, a row not measured, a crash, or an exit 1 with no
missed row -> 1."""

import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "sim_verdict")
SCRIPT = os.path.join(HERE, "..", "scripts", "sim_verdict.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import sim_verdict as v  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def keys(name):
    return v.pending_keys(case(name))


def judge(output, status, pending):
    return v.verdict(case(output), status, keys(pending), "rectifier")


class Pending(unittest.TestCase):
    def test_keys_are_first_words_not_comments(self):
        self.assertEqual(keys("pending_none"), ["crossing_core_fh_lowv", "rectifier:spec:imbalance_reset"])

    def test_exact_key_covers_only_its_row(self):
        self.assertTrue(v.on_pending(["rectifier:spec:imbalance"], "rectifier", "imbalance"))
        self.assertFalse(v.on_pending(["rectifier:spec:imbalance"], "rectifier", "imbalance_reset"))
        self.assertFalse(v.on_pending(["rectifier:spec:imbalance_reset"], "rectifier", "imbalance"))

    def test_other_configuration_or_check_does_not_cover(self):
        for key in keys("pending_other_config"):
            self.assertFalse(v.on_pending([key], "rectifier", "imbalance"), key)

    def test_star_in_name_and_row(self):
        self.assertTrue(v.on_pending(["rectifier:spec:imb*"], "rectifier", "imbalance"))
        self.assertTrue(v.on_pending(["rect*:spec:imbalance"], "rectifier", "imbalance"))
        self.assertFalse(v.on_pending(["rectifier:spec:imb*"], "rectifier", "function"))


class Verdict(unittest.TestCase):
    def test_every_miss_pending_is_0(self):
        code, line = judge("main_tt_imbalance_missed.txt", 1, "pending_imbalance")
        self.assertEqual(code, 0, line)
        self.assertIn("rectifier:spec:imbalance)", line)
        self.assertIn("ends 0", line)

    def test_every_miss_pending_by_a_star_key_is_0(self):
        self.assertEqual(judge("main_tt_imbalance_missed.txt", 1, "pending_glob")[0], 0)

    def test_miss_not_pending_is_1(self):
        for pending in ("pending_none", "pending_other_config"):
            code, line = judge("main_tt_imbalance_missed.txt", 1, pending)
            self.assertEqual(code, 1, pending)
            self.assertIn("not on signoff/pending: rectifier:spec:imbalance", line)

    def test_one_miss_pending_one_not_is_1_and_names_the_other(self):
        code, line = judge("main_tt_function_missed.txt", 1, "pending_imbalance")
        self.assertEqual(code, 1)
        self.assertIn("rectifier:spec:function", line)
        self.assertNotIn("rectifier:spec:imbalance", line)

    def test_all_met_exit_0_is_0(self):
        code, line = judge("main_tt_all_met.txt", 0, "pending_none")
        self.assertEqual(code, 0, line)
        self.assertIn("no row missed", line)

    def test_exit_1_with_no_missed_row_is_1(self):
        self.assertEqual(judge("main_tt_all_met.txt", 1, "pending_imbalance")[0], 1)

    def test_no_row_lines_is_1(self):
        for status in (0, 1):
            code, line = judge("main_tt_no_rows.txt", status, "pending_imbalance")
            self.assertEqual(code, 1, status)
            self.assertIn("no row line", line)

    def test_lines_it_cannot_read_are_1(self):
        for name in ("main_tt_row_cut.txt", "main_tt_traceback.txt", "main_tt_no_last_line.txt"):
            for status in (0, 1):
                self.assertEqual(judge(name, status, "pending_imbalance")[0], 1, (name, status))

    def test_failed_run_is_1(self):
        for status in (0, 1):
            code, line = judge("main_tt_failed_run.txt", status, "pending_imbalance")
            self.assertEqual(code, 1)
            self.assertIn("failed", line)

    def test_pending_row_not_measured_is_1(self):
        code, line = judge("main_tt_not_measured.txt", 1, "pending_imbalance")
        self.assertEqual(code, 1)
        self.assertIn("not measured", line)

    def test_crash_status_is_1_whatever_was_printed(self):
        for status in (2, -9, 127):
            self.assertEqual(judge("main_tt_imbalance_missed.txt", status, "pending_imbalance")[0], 1)
        self.assertEqual(judge("crash_traceback.txt", 1, "pending_imbalance")[0], 1)

    def test_empty_output_is_1(self):
        self.assertEqual(v.verdict("", 0, [], "rectifier")[0], 1)


class Command(unittest.TestCase):
    """The whole script, on a stand-in command that prints a case and exits."""

    def run_script(self, pending, command):
        return subprocess.run([sys.executable, SCRIPT, "--pending", pending, "--name", "rectifier", "--"] + command,
                              capture_output=True, text=True)

    def stand_in(self, name, status):
        return ["sh", "-c", 'cat "$0"; exit %d' % status, os.path.join(CASES, name)]

    def test_pending_miss_passes_output_through_and_ends_0(self):
        run = self.run_script(os.path.join(CASES, "pending_imbalance"), self.stand_in("main_tt_imbalance_missed.txt", 1))
        self.assertEqual(run.returncode, 0, run.stdout)
        self.assertTrue(run.stdout.startswith(case("main_tt_imbalance_missed.txt")))
        self.assertIn("signoff sim ended 1; every missed row is on signoff/pending", run.stdout.splitlines()[-1])

    def test_miss_not_pending_ends_1(self):
        run = self.run_script(os.path.join(CASES, "pending_none"), self.stand_in("main_tt_imbalance_missed.txt", 1))
        self.assertEqual(run.returncode, 1)

    def test_command_killed_ends_1(self):
        run = self.run_script(os.path.join(CASES, "pending_imbalance"), ["sh", "-c", "kill -9 $$"])
        self.assertEqual(run.returncode, 1)
        self.assertIn("status -9", run.stdout)

    def test_missing_command_ends_1(self):
        run = self.run_script(os.path.join(CASES, "pending_imbalance"), ["/nonexistent/signoff", "sim"])
        self.assertEqual(run.returncode, 1)
        self.assertIn("could not start", run.stdout)

    def test_missing_pending_list_ends_1(self):
        with tempfile.TemporaryDirectory() as tmp:
            run = self.run_script(os.path.join(tmp, "pending"), self.stand_in("main_tt_all_met.txt", 0))
        self.assertEqual(run.returncode, 1)
        self.assertIn("can't read the pending list", run.stdout)

    def test_stderr_is_read_too(self):
        command = ["sh", "-c", 'cat "$0"; echo "Traceback (most recent call last):" >&2; exit 1',
                   os.path.join(CASES, "main_tt_imbalance_missed.txt")]
        run = self.run_script(os.path.join(CASES, "pending_imbalance"), command)
        self.assertEqual(run.returncode, 1)

    def test_bad_usage_ends_1(self):
        run = subprocess.run([sys.executable, SCRIPT, "--pending", "x"], capture_output=True, text=True)
        self.assertEqual(run.returncode, 1)


if __name__ == "__main__":
    unittest.main()
