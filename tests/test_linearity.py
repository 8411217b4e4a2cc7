import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import MeasureError, linearity

CASES = Path(__file__).parent / "cases"
DELTA = 1e-5  # LSB


def sweep(case):
    return linearity.read_sweep(CASES / case / "linearity.txt")


class KnownErrors(unittest.TestCase):
    def assertNear(self, value, expected, delta=DELTA):
        self.assertAlmostEqual(value, expected, delta=delta)

    def test_ideal_staircase(self):
        figures = linearity.figures(sweep("lin_ideal"))
        self.assertNear(figures["dnl_lsb"], 0)
        self.assertNear(figures["inl_lsb"], 0)
        self.assertNear(figures["min_step_lsb"], 1)
        self.assertNear(figures["zero_err_v"], 0, delta=1e-9)
        self.assertNear(figures["lsb_mv"], 4.6875, delta=1e-6)

    def test_one_code_high(self):
        volts = sweep("lin_one_high")
        self.assertNear(linearity.dnl(volts)[100 - 1], 0.3)
        self.assertNear(linearity.dnl(volts)[101 - 1], -0.3)
        self.assertNear(linearity.inl(volts)[100], 0.3)

        figures = linearity.figures(volts)
        self.assertNear(figures["dnl_lsb"], 0.3)
        self.assertNear(figures["inl_lsb"], 0.3)
        self.assertEqual(figures["inl_code"], 100)
        self.assertNear(figures["min_step_lsb"], 0.7)

    def test_bow_after_endpoint_fit(self):
        peak = 0.8 * 4 * 127 * 128 / 255 ** 2
        volts = sweep("lin_bow")
        self.assertNear(linearity.inl(volts)[127], peak)

        figures = linearity.figures(volts)
        self.assertNear(figures["inl_lsb"], peak)
        self.assertNear(figures["dnl_lsb"], 0.8 * 4 * 254 / 255 ** 2)
        self.assertNear(figures["min_step_lsb"], 1 - 0.8 * 4 * 254 / 255 ** 2)
        self.assertNear(figures["zero_err_v"], 0.01, delta=1e-9)
        self.assertNear(figures["lsb_mv"], 4.6875 * 1.02, delta=1e-6)

    def test_swapped_pair_is_not_monotonic(self):
        figures = linearity.figures(sweep("lin_swap"))
        self.assertNear(figures["min_step_lsb"], -1)
        self.assertNear(figures["dnl_lsb"], 2)
        self.assertEqual(figures["dnl_code"], 51)
        self.assertNear(figures["inl_lsb"], 1)


class WorstValue(unittest.TestCase):
    def test_positive_and_first(self):
        volts = sweep("lin_worst_positive_first")
        self.assertAlmostEqual(linearity.dnl(volts)[40 - 1], 0.45, delta=DELTA)
        figures = linearity.figures(volts)
        self.assertAlmostEqual(figures["dnl_lsb"], 0.45, delta=DELTA)
        self.assertAlmostEqual(figures["inl_lsb"], 0.45, delta=DELTA)
        self.assertEqual(figures["dnl_code"], 40)
        self.assertEqual(figures["inl_code"], 40)

    def test_negative_and_last(self):
        volts = sweep("lin_worst_negative_last")
        self.assertAlmostEqual(linearity.dnl(volts)[180 - 1], -0.45, delta=DELTA)
        self.assertAlmostEqual(linearity.inl(volts)[180], -0.45, delta=DELTA)
        figures = linearity.figures(volts)
        self.assertAlmostEqual(figures["dnl_lsb"], 0.45, delta=DELTA)
        self.assertAlmostEqual(figures["inl_lsb"], 0.45, delta=DELTA)
        self.assertEqual(figures["dnl_code"], 180)
        self.assertEqual(figures["inl_code"], 180)


class BadInput(unittest.TestCase):
    def assertRejected(self, case, reason):
        with self.assertRaisesRegex(MeasureError, reason):
            sweep(case)

    def test_truncated_sweep(self):
        self.assertRejected("lin_truncated", "201 codes")

    def test_duplicated_code(self):
        self.assertRejected("lin_duplicate", "code 77 where code 78")

    def test_codes_out_of_order(self):
        self.assertRejected("lin_out_of_order", "code 101 where code 100")

    def test_no_data(self):
        self.assertRejected("lin_comment_only", "no data")

    def test_garbled_line(self):
        self.assertRejected("lin_garbled", "0.9O0")

    def test_nan(self):
        self.assertRejected("lin_nan", "nan")

    def test_missing_and_empty_files(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "linearity.txt"
            with self.assertRaisesRegex(MeasureError, "cannot read"):
                linearity.read_sweep(path)
            path.write_text("")
            with self.assertRaisesRegex(MeasureError, "no data"):
                linearity.read_sweep(path)

    def test_falling_output_has_no_lsb(self):
        with self.assertRaisesRegex(MeasureError, "endpoint LSB"):
            linearity.figures(np.linspace(1.5, 0.3, 256))
