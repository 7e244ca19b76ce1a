"""Tests of the model parameter fits"""

import math
import pathlib
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import model_parameters  # noqa: E402
import nyacol_measure as measure  # noqa: E402


def bent_ramp(slope, bend, start=measure.V_START, delay=2e-6, step=0.1e-6, length=130e-6):
    """Samples of dV/dt = -(slope + bend (start - V)) from start, held until delay."""
    times, levels = [], []
    for index in range(int(length / step)):
        time = index * step
        run = max(0.0, time - delay)
        fall = run * slope if bend == 0 else slope / bend * math.expm1(bend * run)
        times.append(time)
        levels.append(start - fall)
    return times, levels


class SlopeFit(unittest.TestCase):

    def test_known_slope_and_bend(self):
        times, levels = bent_ramp(2930.0, 300.0)
        slope, bend, worst_slope, worst_level = measure.slope_fit(times, levels)
        self.assertAlmostEqual(slope / 2930.0, 1.0, delta=1e-4)
        self.assertAlmostEqual(bend / 300.0, 1.0, delta=0.01)
        self.assertLess(worst_slope, 0.01)
        self.assertLess(worst_level, 0.01)

    def test_bend_sign_kept(self):
        times, levels = bent_ramp(2930.0, -300.0)
        _, bend, _, _ = measure.slope_fit(times, levels)
        self.assertAlmostEqual(bend / -300.0, 1.0, delta=0.01)

    def test_level_deviation_seen(self):
        # Add a 2 LSB step halfway down; the fitted ramp then misses the levels by about 1 LSB
        times, levels = bent_ramp(2930.0, 0.0)
        levels = [level - (2 * measure.LSB if level < 0.30 else 0.0) for level in levels]
        _, _, _, worst_level = measure.slope_fit(times, levels)
        self.assertGreater(worst_level, 0.8)
        self.assertLess(worst_level, 1.5)

    def test_rising_ramp_fails(self):
        times, levels = bent_ramp(2930.0, 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.slope_fit(times, [2 * measure.V_START - level for level in levels])

    def test_short_ramp_fails(self):
        times, levels = bent_ramp(2930.0, 0.0, length=60e-6)
        with self.assertRaises(measure.MeasureError):
            measure.slope_fit(times, levels)

    def test_garbled_input_fails(self):
        times, levels = bent_ramp(2930.0, 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.slope_fit(times, levels[:-1])
        levels[500] = float("nan")
        with self.assertRaises(measure.MeasureError):
            measure.slope_fit(times, levels)
        with self.assertRaises(measure.MeasureError):
            measure.slope_fit([], [])


class PolynomialFit(unittest.TestCase):

    def test_known_quadratic(self):
        xs = [0.45 + 0.02 * index for index in range(8)]
        ys = [-0.25 + 0.72 * x + 0.29 * x * x for x in xs]
        (a0, a1, a2), worst = measure.polynomial_fit(xs, ys, 2)
        self.assertAlmostEqual(a0, -0.25, places=9)
        self.assertAlmostEqual(a1, 0.72, places=9)
        self.assertAlmostEqual(a2, 0.29, places=9)
        self.assertLess(worst, 1e-12)

    def test_worst_residual(self):
        xs = [0.1 * index for index in range(7)]
        ys = [1.0 + 2.0 * x + (1e-3 if index == 3 else 0.0) for index, x in enumerate(xs)]
        _, worst = measure.polynomial_fit(xs, ys, 1)
        self.assertGreater(worst, 5e-4)
        self.assertLess(worst, 1e-3)

    def test_bad_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.polynomial_fit([0.1, 0.2, 0.3], [1.0, 2.0, 3.0], 2)
        with self.assertRaises(measure.MeasureError):
            measure.polynomial_fit([0.1, 0.2, 0.3, 0.4], [1.0, 2.0, 3.0], 2)
        with self.assertRaises(measure.MeasureError):
            measure.polynomial_fit([0.5] * 5, [1.0, 2.0, 3.0, 4.0, 5.0], 2)
        with self.assertRaises(measure.MeasureError):
            measure.polynomial_fit([0.1, 0.2, 0.3, 0.4], [1.0, float("nan"), 3.0, 4.0], 2)


class Tables(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(pathlib.Path(handle.name).unlink)
        return handle.name

    def test_reads_columns(self):
        path = self.write(" time v(line)\n 0.0 4.5e-01\n 1e-6 4.4e-01\n 2e-6 4.3e-01\n")
        table = measure.read_table(path, ["time", "v(line)"])
        self.assertEqual(table["v(line)"], [0.45, 0.44, 0.43])

    def test_bad_tables_fail(self):
        for text in (" time v(line)\n 0.0 4.5e-01\n 1e-6 garbled\n 2e-6 4.3e-01\n",
                     " time v(line)\n 0.0 4.5e-01\n 1e-6\n 2e-6 4.3e-01\n",
                     " time v(ramp)\n 0.0 4.5e-01\n 1e-6 4.4e-01\n 2e-6 4.3e-01\n",
                     ""):
            with self.assertRaises(measure.MeasureError):
                measure.read_table(self.write(text), ["time", "v(line)"])
        with self.assertRaises(measure.MeasureError):
            measure.read_table("/nonexistent/ramp_line.txt", ["time"])

    def test_interpolation(self):
        self.assertAlmostEqual(measure.interpolate([0.1, 0.2, 0.3], [1.0, 3.0, 4.0], 0.15), 2.0)
        with self.assertRaises(measure.MeasureError):
            measure.interpolate([0.1, 0.2, 0.3], [1.0, 3.0, 4.0], 0.35)
        with self.assertRaises(measure.MeasureError):
            measure.interpolate([0.2, 0.1, 0.3], [1.0, 3.0, 4.0], 0.15)


class Codes(unittest.TestCase):

    def test_superposition(self):
        # A linear DAC superposes exactly
        fitted = {code: (2300.0 + 41.0 * code, -3.0 - 0.15 * code) for code in [0, 1, 2, 4, 8, 16]}
        pairs = model_parameters.superpose(fitted)
        self.assertEqual(len(pairs), 32)
        self.assertAlmostEqual(pairs[12][0], 2300.0 + 41.0 * 12)
        self.assertAlmostEqual(pairs[31][1], -3.0 - 0.15 * 31)
        self.assertAlmostEqual(pairs[0][0], 2300.0)

    def test_missing_code_fails(self):
        with self.assertRaises(measure.MeasureError):
            model_parameters.superpose({0: (1.0, 0.0), 1: (2.0, 0.0)})

    def test_trim_bits(self):
        self.assertEqual(model_parameters.trim_bits(12), ".param b0=0 b1=0 b2=1 b3=1 b4=0")
        with self.assertRaises(measure.MeasureError):
            model_parameters.trim_bits(32)

    def test_aim_inverts(self):
        aim = [-0.24, 0.85, 0.21]
        level = model_parameters.start_for(aim, 0.30)
        self.assertAlmostEqual(aim[0] + aim[1] * level + aim[2] * level ** 2, 0.30, places=12)


class TypicalHeader(unittest.TestCase):

    class Holder:
        pass

    def bench(self, text):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        holder = self.Holder()
        holder.folder = folder
        holder.header = folder / "header.spice"
        holder.header.write_text(text)
        return holder

    def test_rewrites_temperature_and_supply(self):
        text = (".lib /kit/cornerMOSlv.lib mos_ss\n.option seed=3 reltol=1e-4\n.temp 0\n.param vdd=1.08\n")
        lines = model_parameters.typical_header(self.bench(text)).read_text().splitlines()
        self.assertEqual(lines, [".lib /kit/cornerMOSlv.lib mos_ss", ".option seed=3 reltol=1e-4", ".temp 27", ".param vdd=1.2"])

    def test_missing_lines_fail(self):
        with self.assertRaises(measure.MeasureError):
            model_parameters.typical_header(self.bench(".lib /kit/cornerMOSlv.lib mos_ss\n.param vdd=1.08\n"))
        with self.assertRaises(measure.MeasureError):
            model_parameters.typical_header(self.bench(".temp 0\n.temp 70\n.param vdd=1.08\n"))


if __name__ == "__main__":
    unittest.main()
