import tempfile
import unittest
from pathlib import Path

import numpy as np

import model
from model import spread, yields

VALUES_HEADER = "row,where,value,unit,netlist\n"


def values_file(folder, rows):
    path = Path(folder) / "values.csv"
    path.write_text(VALUES_HEADER + "".join(f"{row}\n" for row in rows))
    return path


def sample_rows(corner, sample, speed, dnl, inl, step, zero):
    where = f"{corner} speed={speed} sample {sample}"
    return [f"dnl,{where},{dnl},LSB,schematic", f"inl,{where},{inl},LSB,schematic",
            f"monotonic,{where},{step},LSB,schematic", f"zero_code,{where},{zero},V,schematic"]


class Draws(unittest.TestCase):
    def test_mean_and_covariance_follow_the_samples(self):
        rng = np.random.default_rng(5)
        samples = rng.normal(size=(30, 4)) @ np.array([[1, 0.5, 0, 0], [0, 1, 0, 0], [0, 0, 2, 0], [0, 0, 0, 0.1]])
        drawn = yields.draws(samples.tolist(), 20000, 1)
        self.assertTrue(np.allclose(drawn.mean(axis=0), samples.mean(axis=0), atol=0.05))
        self.assertTrue(np.allclose(np.cov(drawn.T), np.cov(samples.T), rtol=0.1, atol=0.03))

    def test_a_fixed_sum_stays_fixed(self):
        rng = np.random.default_rng(2)
        raw = rng.uniform(0.9, 1.1, size=(30, 16))
        samples = raw / raw.sum(axis=1, keepdims=True)
        drawn = yields.draws(samples.tolist(), 500, 1)
        self.assertTrue(np.allclose(drawn.sum(axis=1), 1, atol=1e-12))

    def test_same_seed_same_draws(self):
        samples = np.random.default_rng(3).normal(size=(10, 3)).tolist()
        self.assertTrue(np.array_equal(yields.draws(samples, 50, 7), yields.draws(samples, 50, 7)))
        self.assertFalse(np.array_equal(yields.draws(samples, 50, 7), yields.draws(samples, 50, 8)))

    def test_too_few_samples_fail(self):
        with self.assertRaises(model.ModelError):
            yields.draws([[1.0], [2.0]], 10, 1)


class Figures(unittest.TestCase):
    def test_worst_of_both_speeds_in_both_orders(self):
        ideal = 0.3 + 0.0046875 * np.arange(256)
        bowed = ideal + 0.002 * np.sin(np.pi * np.arange(256) / 255)
        for fast, lp in ((ideal, bowed), (bowed, ideal)):
            figures = yields.draw_figures({"fast": fast, "lp": lp})
            self.assertAlmostEqual(figures["inl_lsb"], 0.002 / 0.0046875, delta=0.01)

    def test_signed_code_zero_error_is_the_larger_in_both_orders(self):
        ideal = 0.3 + 0.0046875 * np.arange(256)
        for fast, lp in ((ideal + 0.001, ideal - 0.002), (ideal - 0.002, ideal + 0.001)):
            self.assertAlmostEqual(yields.draw_figures({"fast": fast, "lp": lp})["zero_v"], -0.002, places=9)

    def test_bounds(self):
        self.assertTrue(yields.passes(0.5, (None, 0.5, False)))
        self.assertFalse(yields.passes(0.51, (None, 0.5, False)))
        self.assertTrue(yields.passes(0.0, (0.0, None, False)))
        self.assertFalse(yields.passes(-0.01, (0.0, None, False)))

    def test_limits_hold_every_static_row(self):
        bounds = yields.limits()
        self.assertEqual(bounds["inl"][1], 1.0)
        self.assertEqual(bounds["monotonic"][0], 0.0)
        self.assertTrue(bounds["inl_stretch"][2])


class TransistorSamples(unittest.TestCase):
    def test_worst_of_both_speeds_in_both_orders(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = (sample_rows("ss_hot", 1, 1, 0.02, 0.30, 0.97, 0.004)
                    + sample_rows("ss_hot", 1, 0, 0.03, 0.20, 0.96, 0.005)
                    + sample_rows("ss_hot", 2, 0, 0.01, 0.10, 0.99, 0.001)
                    + sample_rows("ss_hot", 2, 1, 0.04, 0.40, 0.95, 0.002)
                    + sample_rows("tt", 1, 1, 0.2, 0.9, 0.5, 0.01))
            found = yields.transistor_samples(values_file(folder, rows), "ss_hot")
        self.assertEqual(sorted(found), [1, 2])
        self.assertEqual(found[1], {"dnl_lsb": 0.03, "inl_lsb": 0.30, "min_step_lsb": 0.96, "zero_err_v": 0.005})
        self.assertEqual(found[2], {"dnl_lsb": 0.04, "inl_lsb": 0.40, "min_step_lsb": 0.95, "zero_err_v": 0.002})

    def test_no_sample_at_the_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = values_file(folder, sample_rows("tt", 1, 1, 0.02, 0.3, 0.97, 0.004))
            with self.assertRaises(model.ModelError):
                yields.transistor_samples(path, "ss_hot")

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = sample_rows("ss_hot", 1, 1, 0.02, 0.3, 0.97, 0.004)
            rows[1] = rows[1].replace("0.3", "x.y")
            with self.assertRaises(model.ModelError):
                yields.transistor_samples(values_file(folder, rows), "ss_hot")

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = sample_rows("ss_hot", 1, 1, 0.02, 0.3, 0.97, 0.004)[:3]
            with self.assertRaises(model.ModelError):
                yields.transistor_samples(values_file(folder, rows), "ss_hot")

    def test_missing_file_fails(self):
        with self.assertRaises(model.ModelError):
            yields.transistor_samples("/nonexistent/values.csv", "ss_hot")


class StaticFile(unittest.TestCase):
    def test_round_trip(self):
        params = {name: index / 8 for index, name in enumerate(spread.static_names())}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "static.txt"
            spread.write_static(params, path)
            self.assertEqual(spread.read_static(path), params)

    def test_missing_parameter_fails(self):
        params = {name: 0.1 for name in spread.static_names()}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "static.txt"
            spread.write_static(params, path)
            path.write_text("".join(path.read_text().splitlines(keepends=True)[1:]))
            with self.assertRaises(model.ModelError):
                spread.read_static(path)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "static.txt"
            path.write_text("tap_fast_0 zero\n")
            with self.assertRaises(model.ModelError):
                spread.read_static(path)
