import unittest

import numpy as np

import model
from measure import LSB_V
from model import bench

TIMES = {"fast_rise_us": 0.7, "fast_fall_us": 0.6, "lp_rise_us": 3.6, "lp_fall_us": 3.7}


def modelled_static(offset):
    return {speed: 0.3 + LSB_V * np.arange(256) + offset for speed in model.SPEEDS}


class StaticError(unittest.TestCase):
    def test_worst_code_in_both_orders(self):
        transistors = {"fast": {0: 0.3, 255: 0.3 + 255 * LSB_V}, "lp": {0: 0.3, 255: 0.3 + 255 * LSB_V}}
        for low, high in ((0.1, 0.3), (0.3, 0.1)):
            modelled = modelled_static(0.0)
            modelled["fast"][0] += low * LSB_V
            modelled["lp"][255] -= high * LSB_V
            error, speed, code = bench.static_error(transistors, modelled)
            self.assertAlmostEqual(error, 0.3, places=9)
            self.assertEqual((speed, code), ("fast", 0) if low > high else ("lp", 255))

    def test_in_lsb_not_volts(self):
        transistors = {"fast": {128: 0.3 + 128 * LSB_V}}
        error, _, _ = bench.static_error(transistors, modelled_static(2 * LSB_V))
        self.assertAlmostEqual(error, 2.0, places=9)

    def test_no_code_fails(self):
        with self.assertRaises(model.ModelError):
            bench.static_error({"fast": {}, "lp": {}}, modelled_static(0.0))


class SettleError(unittest.TestCase):
    def test_worst_direction_in_both_orders(self):
        for first, second in ((1.05, 0.88), (0.88, 1.05)):
            modelled = dict(TIMES, fast_rise_us=TIMES["fast_rise_us"] * first,
                            lp_fall_us=TIMES["lp_fall_us"] * second)
            error, name = bench.settle_error(TIMES, modelled)
            self.assertAlmostEqual(error, 12.0, places=6)
            self.assertEqual(name, "lp_fall_us" if second < first else "fast_rise_us")

    def test_relative_to_the_transistors(self):
        modelled = dict(TIMES, lp_rise_us=TIMES["lp_rise_us"] * 2)
        self.assertAlmostEqual(bench.settle_error(TIMES, modelled)[0], 100.0, places=6)

    def test_transistor_time_not_positive_fails(self):
        with self.assertRaises(model.ModelError):
            bench.settle_error(dict(TIMES, fast_fall_us=0.0), TIMES)

    def test_missing_direction_fails(self):
        missing = {name: value for name, value in TIMES.items() if name != "lp_rise_us"}
        for transistors, modelled in ((missing, TIMES), (TIMES, missing)):
            with self.assertRaises(model.ModelError):
                bench.settle_error(transistors, modelled)


class Schedule(unittest.TestCase):
    def test_the_settle_bench_sequence(self):
        self.assertEqual(bench.settle_schedule(), [(0.0, 0, 1, 1), (2e-6, 255, 1, 1), (6e-6, 0, 1, 1),
                                                   (10e-6, 0, 0, 1), (60e-6, 255, 0, 1), (85e-6, 0, 0, 1)])
