import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from model import ModelError, fit, spice

LOW_V, HIGH_V = 0.3, 1.5
HOLD = 2.5e-6
FIRST = 0.2e-6
SAMPLE = 1e-9


def stepped(levels, slews, bws, hold=HOLD):
    """The model's own response: slewing while |error| 2 pi bw exceeds the slew rate, then first order.

    LEVELS are the targets from t = 0 and at each edge, and SLEWS and BWS hold one value for each edge.
    """
    time = np.arange(0, FIRST + (len(levels) - 1) * hold, SAMPLE)
    values = np.full_like(time, levels[0])
    for index, (old, new, slew, bw) in enumerate(zip(levels, levels[1:], slews, bws)):
        start = FIRST + index * hold
        tau = 1 / (2 * math.pi * bw)
        handover = min(abs(new - old), slew * tau)
        slewing = (abs(new - old) - handover) / slew
        since = time - start
        error = np.where(since < slewing, abs(new - old) - slew * since,
                         handover * np.exp(-(since - slewing) / tau))
        inside = since >= 0
        values[inside] = new - math.copysign(1, new - old) * error[inside]
    return time, values


def edges(count, hold=HOLD):
    return [FIRST + index * hold for index in range(count)]


class Steps(unittest.TestCase):
    def assertWithin(self, value, expected, share=0.02):
        self.assertAlmostEqual(value, expected, delta=share * expected)

    def test_rise_then_fall(self):
        time, values = stepped([LOW_V, HIGH_V, LOW_V], [4e6, 3e6], [3e6, 3e6])
        found = fit.dynamics(time, values, edges(2), time[-1])
        self.assertWithin(found["sr_rise"], 4e6)
        self.assertWithin(found["sr_fall"], 3e6)
        self.assertWithin(found["bw"], 3e6)

    def test_fall_then_rise(self):
        time, values = stepped([HIGH_V, LOW_V, HIGH_V], [3e6, 4e6], [2e6, 2e6])
        found = fit.dynamics(time, values, edges(2), time[-1])
        self.assertWithin(found["sr_rise"], 4e6)
        self.assertWithin(found["sr_fall"], 3e6)
        self.assertWithin(found["bw"], 2e6)

    def test_low_power_rates(self):
        time, values = stepped([LOW_V, HIGH_V, LOW_V], [0.45e6, 0.5e6], [0.6e6, 0.6e6], hold=12e-6)
        found = fit.dynamics(time, values, edges(2, 12e-6), time[-1])
        self.assertWithin(found["sr_rise"], 0.45e6)
        self.assertWithin(found["sr_fall"], 0.5e6)
        self.assertWithin(found["bw"], 0.6e6)

    def test_twice_the_bandwidth_and_half_the_slew_rate_are_seen(self):
        time, values = stepped([LOW_V, HIGH_V, LOW_V], [2e6, 1.5e6], [6e6, 6e6])
        found = fit.dynamics(time, values, edges(2), time[-1])
        self.assertWithin(found["sr_rise"], 2e6)
        self.assertWithin(found["sr_fall"], 1.5e6)
        self.assertWithin(found["bw"], 6e6)

    def test_slowest_step_of_a_direction_in_either_order(self):
        for slews in ([4e6, 3e6, 2e6, 3e6], [2e6, 3e6, 4e6, 3e6]):
            time, values = stepped([LOW_V, HIGH_V, LOW_V, HIGH_V, LOW_V], slews, [3e6] * 4)
            found = fit.dynamics(time, values, edges(4), time[-1])
            self.assertWithin(found["sr_rise"], 2e6)
            self.assertWithin(found["sr_fall"], 3e6)

    def test_bandwidth_from_the_small_steps(self):
        small_v = LOW_V + 16 * fit.LSB_V
        time, values = stepped([LOW_V, HIGH_V, LOW_V, small_v, LOW_V], [4e6, 3e6, 4e6, 3e6],
                               [2e6, 2e6, 4e6, 4e6])
        found = fit.dynamics(time, values, edges(2), time[-1], edges(4)[2:])
        self.assertWithin(found["bw"], 4e6)

        # Each slew rate then settles the full-scale step of its direction when the waveform does.
        for start, stop, name in ((FIRST, FIRST + HOLD, "sr_rise"), (FIRST + HOLD, FIRST + 2 * HOLD, "sr_fall")):
            swing, settled = fit.settling(time, values, start, stop)
            self.assertWithin(fit.settled_after(swing, found[name], found["bw"]), settled, 0.001)
            self.assertLess(found[name], 4e6 if name == "sr_rise" else 3e6)

    def test_slew_rate_inverts_the_settling_time(self):
        for slew in (0.3e6, 3e6, 10e6):
            settled = fit.settled_after(1.2, slew, 3e6)
            self.assertWithin(fit.equivalent_slew(1.2, settled, 3e6), slew, 1e-6)

    def test_faster_than_first_order_has_no_slew_rate(self):
        first_order = fit.settled_after(1.2, 1e12, 3e6)
        with self.assertRaises(ModelError):
            fit.equivalent_slew(1.2, 0.9 * first_order, 3e6)

    def test_one_direction_only(self):
        time, values = stepped([LOW_V, HIGH_V, LOW_V], [4e6, 3e6], [3e6, 3e6])
        with self.assertRaises(ModelError):
            fit.dynamics(time, values, edges(1), FIRST + HOLD)

    def test_window_too_short(self):
        time, values = stepped([LOW_V, HIGH_V, LOW_V], [4e6, 3e6], [3e6, 3e6])
        with self.assertRaises(ModelError):
            fit.dynamics(time, values, edges(2), FIRST + HOLD + 0.4e-6)

    def test_step_too_small(self):
        time, values = stepped([LOW_V, LOW_V + 4 * fit.LSB_V, LOW_V], [4e6, 3e6], [3e6, 3e6])
        with self.assertRaises(ModelError):
            fit.dynamics(time, values, edges(2), time[-1])

    def test_garbled_waveforms(self):
        time, values = stepped([LOW_V, HIGH_V, LOW_V], [4e6, 3e6], [3e6, 3e6])
        broken = values.copy()
        broken[2000] = math.nan
        backwards = time.copy()
        backwards[[100, 101]] = backwards[[101, 100]]
        for case_time, case_values in ((time, broken), (backwards, values), (time, values[:-1]),
                                       (time, ["x"] * len(time)), ([], [])):
            with self.assertRaises(ModelError):
                fit.dynamics(case_time, case_values, edges(2), FIRST + 2 * HOLD)


class Static(unittest.TestCase):
    def test_each_tap_is_the_mean_of_its_readings(self):
        taps = LOW_V + 0.075 * np.arange(17)
        even, odd = [], []
        for k in range(16):
            low, high = (k, k + 1) if k % 2 == 0 else (k + 1, k)

            # A buffer reads 1 mV high while it sits at the low end and 3 mV low at the high end.
            even.append(taps[low] + (1e-3 if k % 2 == 0 else -3e-3))
            odd.append(taps[high] + (-3e-3 if k % 2 == 0 else 1e-3))
        found = fit.taps(even, odd)
        self.assertAlmostEqual(found[0], taps[0] + 1e-3, delta=1e-12)
        self.assertAlmostEqual(found[16], taps[16] - 3e-3, delta=1e-12)
        for index in range(1, 16):
            self.assertAlmostEqual(found[index], taps[index] - 1e-3, delta=1e-12)

    def test_taps_follow_the_buffer_not_the_order(self):
        even = [0.3 + 0.15 * ((k + 1) // 2) for k in range(16)]
        odd = [0.375 + 0.15 * (k // 2) for k in range(16)]
        found = fit.taps(even, odd)
        self.assertEqual([round(value, 9) for value in found], [round(0.3 + 0.075 * j, 9) for j in range(17)])
        self.assertNotEqual(fit.taps(odd, even), found)

    def test_fractions(self):
        volts = 0.8625 + np.cumsum([0] + [0.004 + 0.0001 * index for index in range(16)])
        found = fit.fractions(volts)
        self.assertAlmostEqual(sum(found), 1, delta=1e-12)
        self.assertAlmostEqual(found[0] / found[15], 0.004 / 0.0055, delta=1e-9)

    def test_garbled_static_readings(self):
        good = [0.3] * 16
        for even, odd in ((good[:15], good), (good, good + [0.3]), (["x"] + good[1:], good),
                          (good, [math.nan] + good[1:]), ([], [])):
            with self.assertRaises(ModelError):
                fit.taps(even, odd)
        volts = list(0.8625 + 0.0046875 * np.arange(17))
        for case in (volts[:16], volts[::-1], volts[:8] + [volts[6]] + volts[9:], volts[:16] + [math.inf]):
            with self.assertRaises(ModelError):
                fit.fractions(case)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        (self.path / name).write_text(text)
        return self.path / name

    def test_table(self):
        path = self.write("good.txt", " time v(ve)\n 0 0.3\n 1e-9 0.31\n")
        self.assertEqual(spice.read_table(path, ["time", "v(ve)"]), {"time": [0, 1e-9], "v(ve)": [0.3, 0.31]})

    def test_garbled_tables(self):
        cases = {
            "header_only.txt": "time v(ve)\n",
            "missing_column.txt": "time v(vo)\n0 0.3\n",
            "short_row.txt": "time v(ve)\n0 0.3\n1e-9\n",
            "word.txt": "time v(ve)\n0 0.3\n1e-9 high\n",
            "nan.txt": "time v(ve)\n0 0.3\n1e-9 nan\n",
            "empty.txt": "",
        }
        for name, text in cases.items():
            with self.assertRaises(ModelError, msg=name):
                spice.read_table(self.write(name, text), ["time", "v(ve)"])
        with self.assertRaises(ModelError):
            spice.read_table(self.path / "absent.txt", ["time"])

    def test_printed_values(self):
        self.write("deck.log", "Note: x\neven_0 = 2.9985957307e-01\nodd_0 = 3.7485061635e-01\n")
        self.assertEqual(spice.printed(self.path, "deck", ["odd_0", "even_0"]), [0.37485061635, 0.29985957307])
        for text in ("even_0 = 0.3\n", "even_0 = 0.3\nodd_0 = nan\n", "even_0 = 0.3\nodd_0 = 0.4\neven_0 = 0.3\n",
                     "even_0 = 0.3\nodd_0 = x\n"):
            self.write("deck.log", text)
            with self.assertRaises(ModelError, msg=text):
                spice.printed(self.path, "deck", ["even_0", "odd_0"])
        with self.assertRaises(ModelError):
            spice.printed(self.path, "absent", ["even_0"])

    def test_failed_runs_are_found_in_the_log(self):
        failed = ["Error: unknown subckt: xdut blatap_core",
                  "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1.25e-21: trouble with node \"x\"",
                  "tran simulation(s) aborted",
                  "Error: The operating point could not be simulated successfully.",
                  "Warning from checkvalid: vector vout is not available or has zero length."]
        for line in failed:
            self.assertEqual(spice.first_failure(f"Note: ok\n{line}\nmore\n"), line.strip())
        clean = ("OSDI(debug) n.xcore.x78.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax\n"
                 "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
                 "error_high = 1.0e-03\nNo. of Data Rows : 16\n")
        self.assertIsNone(spice.first_failure(clean))


if __name__ == "__main__":
    unittest.main()
