import unittest
from pathlib import Path

from measure import MeasureError, core

CASES = Path(__file__).parent / "cases"
DELTA = 1e-6  # LSB


def taps(case):
    return core.read_taps(CASES / case / "core.txt")


class KnownErrors(unittest.TestCase):
    def assertNear(self, value, expected):
        self.assertAlmostEqual(value, expected, delta=DELTA)

    def test_taps_on_the_line(self):
        figures = core.figures(taps("core_ideal"))
        self.assertNear(figures["tap_inl_lsb"], 0)
        self.assertNear(figures["lsb_mv"], 4.6875)

    def test_gain_and_offset_are_fitted_out(self):
        figures = core.figures(taps("core_gain_offset"))
        self.assertNear(figures["tap_inl_lsb"], 0)
        self.assertNear(figures["lsb_mv"], 4.6875 * 1.03)

    def test_one_tap_high(self):
        figures = core.figures(taps("core_tap_high"))
        self.assertNear(figures["tap_inl_lsb"], 0.3)
        self.assertNear(figures["tap_inl_signed_lsb"], 0.3)
        self.assertEqual(figures["tap_inl_tap"], 5)

    def test_each_reading_of_a_tap_counts(self):
        figures = core.figures(taps("core_one_reading"))
        self.assertNear(figures["tap_inl_lsb"], 0.35)
        self.assertNear(figures["tap_inl_signed_lsb"], -0.35)
        self.assertEqual(figures["tap_inl_tap"], 6)

    def test_worst_in_either_order(self):
        first = core.figures(taps("core_worst_first"))
        last = core.figures(taps("core_worst_last"))
        self.assertNear(first["tap_inl_lsb"], 0.4)
        self.assertEqual(first["tap_inl_tap"], 3)
        self.assertNear(last["tap_inl_lsb"], 0.4)
        self.assertNear(last["tap_inl_signed_lsb"], -0.4)
        self.assertEqual(last["tap_inl_tap"], 12)

    def test_readings_follow_the_steering(self):
        rows = taps("core_ideal")
        found = dict(core.readings(rows[:2]))
        self.assertEqual(sorted(found), [0, 1, 2])
        self.assertNear(found[2], rows[1][0])
        self.assertNear(found[1], rows[1][1])


class BadInput(unittest.TestCase):
    def test_bad_cases(self):
        for case in ("core_missing_segment", "core_out_of_order", "core_short_row", "core_garbled",
                     "core_inverted", "core_comment_only"):
            with self.subTest(case):
                with self.assertRaises(MeasureError):
                    core.figures(taps(case))
