import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def run(bench, folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "measure", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


class Figures(unittest.TestCase):
    def figures(self, bench, case):
        result = run(bench, CASES / case)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")
        lines = result.stdout.splitlines()
        self.assertTrue(all(FIGURE.match(line) for line in lines), result.stdout)
        return {FIGURE.match(line)[1]: float(FIGURE.match(line)[2]) for line in lines}

    def test_linearity(self):
        figures = self.figures("linearity", "lin_one_high")
        self.assertEqual(list(figures), ["dnl_lsb", "inl_lsb", "min_step_lsb", "zero_err_v",
                                         "dnl_code", "inl_code", "lsb_mv"])
        self.assertAlmostEqual(figures["dnl_lsb"], 0.3, delta=1e-5)
        self.assertAlmostEqual(figures["inl_lsb"], 0.3, delta=1e-5)
        self.assertAlmostEqual(figures["min_step_lsb"], 0.7, delta=1e-5)
        self.assertEqual(figures["inl_code"], 100)

    def test_swapped_pair_prints_negative_step(self):
        self.assertAlmostEqual(self.figures("linearity", "lin_swap")["min_step_lsb"], -1, delta=1e-5)

    def test_settle(self):
        figures = self.figures("settle", "settle_steps")
        self.assertEqual(len(figures), 10)
        self.assertAlmostEqual(figures["fast_us"], 0.748, delta=0.005)
        self.assertAlmostEqual(figures["lp_us"], 3.74, delta=0.03)

    def test_core(self):
        figures = self.figures("core", "core_worst_last")
        self.assertEqual(list(figures), ["tap_inl_lsb", "tap_inl_signed_lsb", "tap_inl_tap", "lsb_mv"])
        self.assertAlmostEqual(figures["tap_inl_lsb"], 0.4, delta=1e-5)
        self.assertEqual(figures["tap_inl_tap"], 12)


class Failures(unittest.TestCase):
    def assertFails(self, bench, folder):
        result = run(bench, folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(f"measure {bench}:", result.stderr)

    def test_bad_cases(self):
        for case in ("lin_truncated", "lin_duplicate", "lin_out_of_order", "lin_comment_only",
                     "lin_garbled", "lin_nan"):
            with self.subTest(case):
                self.assertFails("linearity", CASES / case)
        for case in ("settle_short", "settle_no_edges", "settle_one_speed", "settle_missing_column",
                     "settle_comment_only", "settle_header_only", "settle_garbled", "settle_nan",
                     "settle_time_backwards"):
            with self.subTest(case):
                self.assertFails("settle", CASES / case)
        for case in ("core_missing_segment", "core_garbled", "core_inverted", "core_comment_only"):
            with self.subTest(case):
                self.assertFails("core", CASES / case)

    def test_missing_and_empty_files(self):
        with tempfile.TemporaryDirectory() as folder:
            for bench in ("core", "linearity", "settle"):
                self.assertFails(bench, folder)
                (Path(folder) / f"{bench}.txt").write_text("")
                self.assertFails(bench, folder)

    def test_no_run_folder(self):
        self.assertFails("linearity", None)

    def test_unknown_bench(self):
        result = run("noise", CASES / "lin_ideal")
        self.assertEqual(result.returncode, 2)
        self.assertEqual(result.stdout, "")
        self.assertIn("usage", result.stderr)
