import math
import unittest
from pathlib import Path

from measure import MeasureError, settle

CASES = Path(__file__).parent / "cases"
OUT_STEP_V = 1.4953125 - 0.3  # code 0 to code 255
BUFFER_STEP_V = 1.125         # VE and VO in the generated records
TOLERANCE_V = 4.6875e-3 / 2


def settled_us(tau_ns, step_v=OUT_STEP_V):
    return tau_ns * 1e-3 * math.log(step_v / TOLERANCE_V)


def measure(case):
    return settle.measure(CASES / case / "settle.txt")


# Taus of the generated records, in ns
STEPS = {
    "fast_us": settled_us(120),
    "lp_us": settled_us(600),
    "ve_fast_us": settled_us(60, BUFFER_STEP_V),
    "vo_fast_us": settled_us(80, BUFFER_STEP_V),
    "ve_lp_us": settled_us(350, BUFFER_STEP_V),
    "vo_lp_us": settled_us(450, BUFFER_STEP_V),
    "fast_rise_us": settled_us(120),
    "fast_fall_us": settled_us(100),
    "lp_rise_us": settled_us(600),
    "lp_fall_us": settled_us(500),
}


class KnownAnswer(unittest.TestCase):
    # 1 % catches half an LSB taken for a whole one (11 %) as well as a factor of 2
    def assertFigures(self, figures, expected):
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=0.01 * value, msg=name)

    def test_exponential_steps(self):
        figures = measure("settle_steps")
        self.assertEqual(list(figures), list(STEPS))
        self.assertFigures(figures, STEPS)

    def test_inverted_edges_swap_rise_and_fall(self):
        expected = dict(STEPS, fast_rise_us=settled_us(100), fast_fall_us=settled_us(120),
                        lp_rise_us=settled_us(500), lp_fall_us=settled_us(600))
        self.assertFigures(measure("settle_inverted"), expected)

    def test_late_edge_shortens_its_window(self):
        late = settled_us(120) - 0.1
        self.assertFigures(measure("settle_edge_moved"), dict(STEPS, fast_us=late, fast_rise_us=late))

    def test_kick_at_the_next_edge_is_not_in_the_window(self):
        self.assertFigures(measure("settle_kick_before_edge"), STEPS)

    def test_columns_found_by_name(self):
        self.assertEqual(measure("settle_reordered"), measure("settle_steps"))


class WorstWindow(unittest.TestCase):
    def test_first_window_worst(self):
        figures = measure("settle_worst_first")
        for name, tau in (("fast_us", 150), ("fast_rise_us", 150), ("fast_fall_us", 100),
                          ("lp_us", 700), ("lp_rise_us", 700), ("lp_fall_us", 500)):
            self.assertAlmostEqual(figures[name], settled_us(tau), delta=0.01 * settled_us(tau), msg=name)

    def test_last_window_worst(self):
        figures = measure("settle_worst_last")
        for name, tau in (("fast_us", 150), ("fast_rise_us", 100), ("fast_fall_us", 150),
                          ("lp_us", 700), ("lp_rise_us", 500), ("lp_fall_us", 700)):
            self.assertAlmostEqual(figures[name], settled_us(tau), delta=0.01 * settled_us(tau), msg=name)


class BadInput(unittest.TestCase):
    def assertRejected(self, case, reason):
        with self.assertRaisesRegex(MeasureError, reason):
            measure(case)

    def test_window_too_short(self):
        self.assertRejected("settle_short", "not flat")

    def test_no_edges(self):
        self.assertRejected("settle_no_edges", "no edges")

    def test_one_speed_only(self):
        self.assertRejected("settle_one_speed", "v\\(fast\\) is low")

    def test_missing_column(self):
        self.assertRejected("settle_missing_column", "no column for vo")

    def test_no_data(self):
        self.assertRejected("settle_comment_only", "no data")

    def test_no_samples(self):
        self.assertRejected("settle_header_only", "fewer than two samples")

    def test_garbled_line(self):
        self.assertRejected("settle_garbled", "1.1953l25")

    def test_nan(self):
        self.assertRejected("settle_nan", "nan")

    def test_time_backwards(self):
        self.assertRejected("settle_time_backwards", "time does not increase")

    def test_missing_file(self):
        with self.assertRaisesRegex(MeasureError, "cannot read"):
            settle.measure(CASES / "lin_ideal" / "settle.txt")
