import os
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import MeasureError, stability
from tests.cases import make_cases as cases

CASES = Path(__file__).parent / "cases"
PM_DELTA = 0.1   # deg
F_DELTA = 2e-3   # relative


def measure(case):
    return stability.measure(CASES / case / "stability.txt")


def margins(gain, low=1e3, high=1e9):
    """Frequency and 180 deg plus the unwrapped phase at each crossing of |gain| = 1, by bisection."""
    frequency = np.logspace(np.log10(low), np.log10(high), 10000 * round(np.log10(high / low)) + 1)
    values = gain(frequency)
    phase = np.degrees(np.unwrap(np.angle(values)))
    above = np.abs(values) > 1
    found = []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        lower, upper = frequency[k], frequency[k + 1]
        for _ in range(50):
            middle = np.sqrt(lower * upper)
            if (abs(gain(middle)) > 1) == above[k]:
                lower = middle
            else:
                upper = middle
        at = np.degrees(np.angle(gain(lower)))
        found.append((lower, 180 + at + 360 * round((phase[k] - at) / 360)))
    return found


def loop_margins(spec):
    return margins(lambda frequency: cases.true_loop_gain(spec, frequency))


def worst(found):
    return min(found, key=lambda crossing: crossing[1])


class Figures(unittest.TestCase):
    def assertCase(self, figures, name, found, count):
        frequency, margin = worst(found)
        self.assertEqual(len(found), count, name)
        self.assertEqual(figures[f"crossings_{name}"], count)
        self.assertAlmostEqual(figures[f"pm_{name}"], margin, delta=PM_DELTA, msg=name)
        self.assertAlmostEqual(figures[f"f_{name}_mhz"], frequency / 1e6, delta=F_DELTA * frequency / 1e6, msg=name)


class KnownLoops(Figures):
    def test_one_crossing(self):
        figures = measure("stab_one_crossing")
        self.assertEqual(list(figures), ["pm_e_code0", "f_e_code0_mhz", "crossings_e_code0", "pm_out_code0",
                                         "f_out_code0_mhz", "crossings_out_code0", "iso_pm_deg", "out_pm_deg"])
        self.assertCase(figures, "e_code0", loop_margins(cases.STAB_ONE), 1)
        self.assertCase(figures, "out_code0", loop_margins(cases.STAB_LOW), 1)
        self.assertEqual(figures["iso_pm_deg"], figures["pm_e_code0"])
        self.assertEqual(figures["out_pm_deg"], figures["pm_out_code0"])

    def test_voltage_ratio_alone_and_double_gain_read_far_off(self):
        for spec in (cases.STAB_ONE, cases.STAB_LOW, cases.STAB_THREE_FIRST, cases.STAB_THREE_LAST):
            def voltage_ratio(frequency):
                zx, zy = cases.break_loads(spec, frequency)
                return cases.amplifier(spec, frequency) + zy / zx

            margin = worst(loop_margins(spec))[1]
            self.assertGreater(worst(margins(voltage_ratio))[1] - margin, 10)
            doubled = worst(margins(lambda frequency: 2 * cases.true_loop_gain(spec, frequency)))[1]
            self.assertGreater(abs(doubled - margin), 5)


class WorstCrossing(Figures):
    def test_worst_at_the_first_crossing(self):
        found = loop_margins(cases.STAB_THREE_FIRST)
        self.assertEqual(worst(found), found[0])
        figures = measure("stab_worst_first_crossing")
        self.assertCase(figures, "o_code143", found, 3)
        self.assertCase(figures, "out_code248", loop_margins(cases.STAB_ONE), 1)
        self.assertAlmostEqual(figures["iso_pm_deg"], found[0][1], delta=PM_DELTA)

    def test_worst_at_the_last_crossing(self):
        found = loop_margins(cases.STAB_THREE_LAST)
        self.assertEqual(worst(found), found[-1])
        figures = measure("stab_worst_last_crossing")
        self.assertCase(figures, "out_code255", found, 3)
        self.assertCase(figures, "e_code127", loop_margins(cases.STAB_ONE), 1)
        self.assertAlmostEqual(figures["out_pm_deg"], found[-1][1], delta=PM_DELTA)


class WorstCase(Figures):
    def assertWorst(self, case, worse, better):
        one, low = loop_margins(cases.STAB_ONE), loop_margins(cases.STAB_LOW)
        figures = measure(case)
        for name in worse:
            self.assertCase(figures, name, low, 1)
        for name in better:
            self.assertCase(figures, name, one, 1)
        for group in ("iso", "out"):
            self.assertAlmostEqual(figures[f"{group}_pm_deg"], worst(low)[1], delta=PM_DELTA, msg=group)

    def test_worse_case_first(self):
        self.assertWorst("stab_worst_case_first", ["e_code0", "out_code0"], ["o_code255", "out_code255"])

    def test_worse_case_last(self):
        self.assertWorst("stab_worst_case_last", ["o_code255", "out_code255"], ["e_code0", "out_code0"])


class BadInput(unittest.TestCase):
    def assertRejected(self, case, reason):
        with self.assertRaisesRegex(MeasureError, reason):
            measure(case)

    def test_no_data(self):
        self.assertRejected("stab_comment_only", "no data")

    def test_header_without_data(self):
        for case in ("stab_header_only", "stab_empty_case", "stab_header_at_end"):
            self.assertRejected(case, "column header with no data")

    def test_data_without_header(self):
        self.assertRejected("stab_no_header", "data before the first column header")

    def test_garbled_number(self):
        self.assertRejected("stab_garbled", "0.6O5")

    def test_nan(self):
        self.assertRejected("stab_nan", "'nan' is not a finite number")

    def test_wrong_columns(self):
        self.assertRejected("stab_wrong_columns", "expected the columns")

    def test_duplicated_case(self):
        self.assertRejected("stab_duplicate", "loop out at code 255 is written twice")

    def test_code_changes_inside_a_case(self):
        self.assertRejected("stab_code_changes", "changes inside one case")

    def test_frequency_backwards(self):
        self.assertRejected("stab_frequency_backwards", "do not increase")

    def test_missing_groups(self):
        self.assertRejected("stab_no_output_loop", "no case of the out loops")
        self.assertRejected("stab_no_isolation_loop", "no case of the iso loops")

    def test_below_0_db_at_the_lowest_frequency(self):
        self.assertRejected("stab_low_gain", "loop e at code 0: .* at the lowest frequency")

    def test_above_0_db_at_the_highest_frequency(self):
        self.assertRejected("stab_high_end", "loop e at code 0: .* at the highest frequency")

    def test_positive_feedback(self):
        self.assertRejected("stab_positive_feedback", "loop e at code 0: .* not negative feedback")

    def test_missing_file(self):
        with self.assertRaisesRegex(MeasureError, "cannot read"):
            stability.measure(CASES / "lin_ideal" / "stability.txt")


# SPICE LOOP
# Element values of tests/cases/stab_spice_loop/deck.sp
def spice_loop_gain(frequency, output_resistance):
    s = 2j * np.pi * frequency

    def parallel(resistance, capacitance):
        return resistance / (1 + s * resistance * capacitance)

    lead = 400 / (400 + parallel(50e3, 10e-12))
    amplifier = 1e-3 * parallel(1e6, 1.6e-9) * lead ** 2 * 10e-3 * parallel(1e6, 8e-15)
    zx = parallel(10e3, 20e-15)
    return amplifier * zx / (zx + output_resistance)


class SpiceLoop(Figures):
    def test_ngspice_loop_with_three_crossings(self):
        deck = CASES / "stab_spice_loop" / "deck.sp"
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, ".spiceinit").write_text("set num_threads=1\n")
            try:
                done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdin=subprocess.DEVNULL,
                                      capture_output=True, text=True, timeout=60,
                                      env=dict(os.environ, OMP_NUM_THREADS="1"))
            except OSError as error:
                self.fail(f"cannot start ngspice: {error.strerror}")
            self.assertEqual(done.returncode, 0, done.stderr)
            figures = stability.measure(Path(folder) / "stability.txt")

        for name, resistance in (("e_code0", 4e3), ("out_code255", 8e3)):
            found = margins(lambda frequency: spice_loop_gain(frequency, resistance), low=100)
            self.assertEqual(worst(found), found[-1])
            self.assertCase(figures, name, found, 3)
        self.assertEqual(figures["iso_pm_deg"], figures["pm_e_code0"])
        self.assertEqual(figures["out_pm_deg"], figures["pm_out_code255"])
