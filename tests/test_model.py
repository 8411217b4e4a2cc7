import math
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import model
from measure import LSB_V, settle
from model import ModelError, icarus

BAND_V = LSB_V / 2
VDD = 3.3


def plausible():
    """Taps 75 mV apart from 0.3 V, equal segments, no offset, and low-power dynamics a tenth of fast mode's."""
    params = {}
    for speed, scale in (("fast", 1), ("lp", 0.1)):
        for index in range(17):
            params[f"tap_{speed}_{index}"] = 0.3 + 0.075 * index
        params[f"offset_{speed}"] = 0.0
        params[f"iso_sr_rise_{speed}"] = params[f"iso_sr_fall_{speed}"] = 3e6 * scale
        params[f"iso_bw_{speed}"] = 4e6 * scale
        params[f"out_sr_rise_{speed}"] = params[f"out_sr_fall_{speed}"] = 4.5e6 * scale
        params[f"out_bw_{speed}"] = 5e6 * scale
    for index in range(1, 17):
        params[f"seg_{index}"] = 1 / 16
    return params


def unequal():
    """Plausible dynamics on uneven taps and segments and two different offsets."""
    params = plausible()
    for index in range(17):
        params[f"tap_fast_{index}"] = 0.3 + 0.075 * index + 1e-3 * (index % 3) - 0.7e-3 * (index % 5)
        params[f"tap_lp_{index}"] = params[f"tap_fast_{index}"] + 2e-3 + 0.1e-3 * index
    for index in range(1, 17):
        params[f"seg_{index}"] = (1 + 0.02 * (index - 8.5)) / 16
    params["offset_fast"] = 1.5e-3
    params["offset_lp"] = -0.8e-3
    return params


def quick_isolation(params):
    """Isolation buffers so fast that VOUT shows the output buffer alone."""
    for speed in ("fast", "lp"):
        params[f"iso_sr_rise_{speed}"] = params[f"iso_sr_fall_{speed}"] = 1e15
        params[f"iso_bw_{speed}"] = 1e8
    return params


def slewing_us(step_v, slew_rate, bandwidth):
    """Slew down to the error SR / (2 pi bw), then settle exponentially into the 0.5 LSB band."""
    omega = 2 * math.pi * bandwidth
    handover_v = slew_rate / omega
    return ((step_v - handover_v) / slew_rate + math.log(handover_v / BAND_V) / omega) * 1e6


def band_entry_us(result, output, start, final):
    """Time from start until the output last enters the band around final."""
    time, values = result["time"], result[output]
    outside = [index for index in range(len(time)) if time[index] >= start and abs(values[index] - final) > BAND_V]
    last = outside[-1]
    error, next_error = values[last] - final, values[last + 1] - final
    edge = math.copysign(BAND_V, error)
    return (time[last] + (error - edge) / (error - next_error) * (time[last + 1] - time[last]) - start) * 1e6


class ModelCase(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory()
        cls.folder = Path(cls.scratch.name)

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()


class Static(ModelCase):
    def test_codes_on_unequal_taps(self):
        params = unequal()
        settled = icarus.static(params, self.folder)
        for speed in ("fast", "lp"):
            def tap(index):
                return params[f"tap_{speed}_{index}"]

            def phi(tap_index):
                return sum(params[f"seg_{index}"] for index in range(1, tap_index + 1))

            offset = params[f"offset_{speed}"]
            expected = {
                0: tap(0) + offset,
                16: tap(1) + offset,
                31: tap(2) + (tap(1) - tap(2)) * phi(1) + offset,
                32: tap(2) + offset,
                37: tap(2) + (tap(3) - tap(2)) * phi(5) + offset,
                255: tap(16) + (tap(15) - tap(16)) * phi(1) + offset,
            }
            for code, volts in expected.items():
                self.assertAlmostEqual(settled[speed][code], volts, delta=1e-9, msg=f"{speed} code {code}")

    def test_transient_ends_on_static_value(self):
        params = unequal()
        settled = icarus.static(params, self.folder)
        schedule = [(0, 200, 1, 1), (0.1e-6, 31, 1, 1), (5e-6, 37, 0, 1)]
        result = icarus.transient(params, schedule, 15e-6, self.folder, sample_ns=100)
        self.assertAlmostEqual(result["vout"][49], settled["fast"][31], delta=1e-9)
        self.assertAlmostEqual(result["vout"][-1], settled["lp"][37], delta=1e-9)
        self.assertAlmostEqual(result["ve"][-1], params["tap_lp_2"], delta=1e-9)
        self.assertAlmostEqual(result["vo"][-1], params["tap_lp_3"], delta=1e-9)


class Dynamics(ModelCase):
    # 2 % of a settling time of about 0.4 us in fast mode is 8 ns, against the model's 1 ns step
    def settling(self, params):
        """Code 0 to 255 and back in fast mode, then in low-power mode, read by the settling measurement."""
        schedule = [(0, 0, 1, 1), (0.2e-6, 255, 1, 1), (2.2e-6, 0, 1, 1), (4.2e-6, 0, 0, 1),
                    (6.2e-6, 255, 0, 1), (16.2e-6, 0, 0, 1)]
        result = icarus.transient(params, schedule, 26.2e-6, self.folder, sample_ns=1)
        path = self.folder / "settle.txt"
        icarus.settle_record(result, path, VDD)
        return settle.measure(path)

    def assertNear(self, value, expected, share=0.02, msg=None):
        self.assertAlmostEqual(value, expected, delta=share * expected, msg=msg)

    def test_output_buffer_slews_then_settles(self):
        params = quick_isolation(plausible())
        step_v = 1.2 - 0.075 / 16
        figures = self.settling(params)
        for speed, scale in (("fast", 1), ("lp", 0.1)):
            expected = slewing_us(step_v, 4.5e6 * scale, 5e6 * scale)
            self.assertNear(figures[f"{speed}_rise_us"], expected, msg=speed)
            self.assertNear(figures[f"{speed}_fall_us"], expected, msg=speed)

    def test_isolation_buffers_slew_then_settle(self):
        figures = self.settling(plausible())
        for speed, scale in (("fast", 1), ("lp", 0.1)):
            self.assertNear(figures[f"ve_{speed}_us"], slewing_us(1.2, 3e6 * scale, 4e6 * scale), msg=speed)
            self.assertNear(figures[f"vo_{speed}_us"], slewing_us(1.05, 3e6 * scale, 4e6 * scale), msg=speed)

    def test_rise_and_fall_use_their_own_slew_rates(self):
        step_v = 1.2 - 0.075 / 16
        rises = []
        for rise, fall in ((4.5e6, 2e6), (2e6, 4.5e6)):
            params = quick_isolation(plausible())
            params["out_sr_rise_fast"], params["out_sr_fall_fast"] = rise, fall
            figures = self.settling(params)
            self.assertNear(figures["fast_rise_us"], slewing_us(step_v, rise, 5e6))
            self.assertNear(figures["fast_fall_us"], slewing_us(step_v, fall, 5e6))
            rises.append(figures["fast_rise_us"])
        self.assertGreater(rises[1], 1.5 * rises[0])

    def test_linear_step_follows_bandwidth(self):
        # 4 LSB in low-power mode stays below SR / (2 pi bw), so the step is exponential throughout
        times = []
        for bandwidth in (0.5e6, 1e6):
            params = plausible()
            params["out_bw_lp"] = bandwidth
            result = icarus.transient(params, [(0, 0, 0, 1), (0.1e-6, 4, 0, 1)], 3e-6, self.folder, sample_ns=1)
            final = 0.3 + 4 * LSB_V
            measured = band_entry_us(result, "vout", 0.1e-6, final)
            self.assertNear(measured, math.log(4 * LSB_V / BAND_V) / (2 * math.pi * bandwidth) * 1e6)
            times.append(measured)
        self.assertNear(times[1], times[0] / 2)

    def test_enable_low_takes_every_output_to_ground(self):
        result = icarus.transient(plausible(), [(0, 200, 1, 1), (0.1e-6, 200, 1, 0)], 5e-6, self.folder)
        self.assertAlmostEqual(result["vout"][0], 0.3 + 200 * LSB_V, delta=1e-9)
        for output in ("vout", "ve", "vo"):
            self.assertLess(abs(result[output][-1]), 1e-6, msg=output)


class BadInput(ModelCase):
    def setUp(self):
        self.params_path = self.folder / "good_params.txt"
        self.stimulus_path = self.folder / "good_stimulus.txt"
        self.out_path = self.folder / "out.txt"
        model.write(plausible(), self.params_path)
        self.stimulus_path.write_text("0 0 1 1\n1e-7 255 1 1\n3e-7 end\n")

    def run_files(self, params_path=None, stimulus_path=None):
        return icarus.simulate(self.folder, params_path or self.params_path, self.out_path,
                               stimulus_path or self.stimulus_path)

    def edited_params(self, edit):
        lines = self.params_path.read_text().splitlines(keepends=True)
        path = self.folder / "bad_params.txt"
        path.write_text("".join(edit(lines)))
        return path

    def test_good_files_run(self):
        result = self.run_files()
        self.assertEqual(len(result["time"]), 61)

    def test_bad_parameter_files(self):
        cases = {
            "expected NAME VALUE": lambda lines: lines[:5] + ["tap_fast_5 abc\n"] + lines[6:],
            "unknown parameter": lambda lines: lines[:5] + ["tap_fast_17 0.5\n"] + lines[6:],
            "given twice": lambda lines: lines[:5] + [lines[4]] + lines[6:],
            "63 of the 64": lambda lines: lines[:-1],
            "must be positive": lambda lines: [line.replace("out_bw_lp 500000", "out_bw_lp 0") for line in lines],
        }
        for reason, edit in cases.items():
            with self.subTest(reason), self.assertRaisesRegex(ModelError, reason):
                self.run_files(params_path=self.edited_params(edit))

    def test_missing_files(self):
        with self.assertRaisesRegex(ModelError, "cannot read the parameter file"):
            self.run_files(params_path=self.folder / "none.txt")
        with self.assertRaisesRegex(ModelError, "cannot read the stimulus file"):
            self.run_files(stimulus_path=self.folder / "none.txt")

    def test_bad_stimulus_lines(self):
        cases = {
            "code 256": "0 256 1 1\n1e-7 end\n",
            "fast 2": "0 0 2 1\n1e-7 end\n",
            "three fields": "0 0 1\n1e-7 end\n",
            "fractional code": "0 1.5 1 1\n1e-7 end\n",
            "extra field": "0 0 1 1 1\n1e-7 end\n",
            "late start": "1e-9 0 1 1\n1e-7 end\n",
            "time going back": "0 0 1 1\n2e-7 3 1 1\n1e-7 4 1 1\n3e-7 end\n",
            "end before the last line": "0 0 1 1\n1e-7 end\n2e-7 4 1 1\n",
            "no end line": "0 0 1 1\n1e-7 4 1 1\n",
            "end word misspelt": "0 0 1 1\n1e-7 stop\n",
        }
        path = self.folder / "bad_stimulus.txt"
        for name, text in cases.items():
            path.write_text(text)
            with self.subTest(name), self.assertRaises(ModelError):
                self.run_files(stimulus_path=path)

    def test_unusable_parameters_are_refused_before_a_run(self):
        params = plausible()
        params["iso_bw_fast"] = float("nan")
        with self.assertRaises(ModelError):
            icarus.transient(params, [(0, 0, 1, 1)], 1e-7, self.folder)

    def test_missing_simulator(self):
        with mock.patch.dict(os.environ, {"PATH": ""}), self.assertRaisesRegex(ModelError, "not installed"):
            icarus.compile(self.folder / "fresh")


if __name__ == "__main__":
    unittest.main()
