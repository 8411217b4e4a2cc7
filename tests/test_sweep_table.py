import contextlib
import io
import tempfile
import unittest
from pathlib import Path

from scripts import sweep_table

STEPS = ["step01", "step12", "step23", "step32", "step21", "step10"]


def write_run(folder, name, figures):
    run = folder / name
    run.mkdir(parents=True)
    lines = ["Circuit: blatap one-code steps"]
    for step, (end, peak) in zip(STEPS, figures):
        lines += [f"{step}_end_lsb = {end}", f"{step}_peak_lsb = {peak}"]
    (run / "run.log").write_text("\n".join(lines) + "\n")


class Steps(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def test_steps_are_named_by_code_from_the_window(self):
        write_run(self.folder, "tt_period_2e-07_skew_0_skewed_0_window_126",
                  [(0.1, 0.0), (0.2, 1.5), (0.3, 0.0), (0.4, 0.0), (0.6, 2.5), (0.7, 0.0)])
        found = {(step["old"], step["new"]): step for step in sweep_table.steps(self.folder)}
        self.assertEqual(found[(127, 128)]["peak"], 1.5)
        self.assertEqual(found[(128, 127)]["end"], 0.6)
        self.assertEqual(found[(127, 126)]["end"], 0.7)

    def test_worst_of_either_order_is_taken(self):
        # the same step in two skew runs, the larger figure first in one and last in the other
        write_run(self.folder, "tt_period_2e-07_skew_1e-09_skewed_128.0_window_126.0",
                  [(0.1, 0.1)] + [(0.9, 3.0)] + [(0.1, 0.1)] * 4)
        write_run(self.folder, "tt_period_2e-07_skew_-1e-09_skewed_128.0_window_126.0",
                  [(0.1, 0.1)] + [(0.2, 0.4)] + [(0.1, 0.1)] * 4)
        table = sweep_table.step_table(sweep_table.steps(self.folder), ["tt"], 0.5, 1.0)
        self.assertIn("| 127 to 128 | **0.90** | **3.00** |", table)
        skews = sweep_table.skew_table(sweep_table.steps(self.folder), ["tt"])
        self.assertIn("| D7 late 1 ns | 127 to 128, 128 to 127 | 0.90 | 3.00 |", skews)
        self.assertIn("| D7 early 1 ns | 127 to 128, 128 to 127 | 0.20 | 0.40 |", skews)

    def test_a_run_without_figures_fails(self):
        run = self.folder / "tt_period_2e-07_skew_0_skewed_0_window_0"
        run.mkdir()
        (run / "run.log").write_text("Error: no such vector\n")
        with self.assertRaises(SystemExit):
            sweep_table.steps(self.folder)

    def test_a_step_missing_its_peak_fails(self):
        run = self.folder / "tt_period_2e-07_skew_0_skewed_0_window_0"
        run.mkdir()
        (run / "run.log").write_text("step01_end_lsb = 0.1\n")
        with self.assertRaises(SystemExit):
            sweep_table.steps(self.folder)

    def test_an_empty_folder_fails(self):
        with self.assertRaises(SystemExit), contextlib.redirect_stdout(io.StringIO()):
            sweep_table.main([str(self.folder)])


if __name__ == "__main__":
    unittest.main()
