"""Tests of the bench measurement helpers"""

import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import nyacol_measure as measure  # noqa: E402

T = measure.PERIOD


class FractionalCode(unittest.TestCase):

    def test_known_fraction(self):
        self.assertAlmostEqual(measure.fractional_code(10e-6 + 3.25 * T, 10e-6, 100), 103.25)

    def test_order_kept(self):
        early = measure.fractional_code(10e-6 + 2.5 * T, 10e-6, 100)
        late = measure.fractional_code(10e-6 + 7.5 * T, 10e-6, 100)
        self.assertAlmostEqual(late - early, 5.0)

    def test_miss_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.fractional_code(None, 10e-6, 100)
        with self.assertRaises(measure.MeasureError):
            measure.fractional_code(10e-6 - T, 10e-6, 100)


class FineCds(unittest.TestCase):

    def test_known_sigma(self):
        # Two pixels whose fine CDS codes are 100.25 and 100.75 about a mean of 100.5
        start = 10e-6
        pixels = [(start + 3.25 * T, start, 120, start + 3.0 * T, start, 20),
                  (start + 3.75 * T, start, 120, start + 3.0 * T, start, 20)]
        codes = measure.fine_cds(pixels)
        self.assertAlmostEqual(codes[0], 100.25)
        self.assertAlmostEqual(codes[1], 100.75)
        self.assertAlmostEqual(measure.sigma(codes), 0.5 / 2 ** 0.5)

    def test_sign_and_swapped_edges(self):
        start = 10e-6
        later_reset = measure.fine_cds([(start + 3.0 * T, start, 120, start + 5.5 * T, start, 20)])
        self.assertAlmostEqual(later_reset[0], 97.5)
        swapped = measure.fine_cds([(start + 5.5 * T, start, 20, start + 3.0 * T, start, 120)])
        self.assertAlmostEqual(swapped[0], -97.5)

    def test_garbled_input_fails(self):
        start = 10e-6
        with self.assertRaises(measure.MeasureError):
            measure.fine_cds([(None, start, 120, start + 3.0 * T, start, 20)])
        with self.assertRaises(measure.MeasureError):
            measure.fine_cds([("garbled", start, 120, start + 3.0 * T, start, 20)])
        with self.assertRaises(measure.MeasureError):
            measure.fine_cds([(start + 3.0 * T, start, 120)])
        with self.assertRaises(measure.MeasureError):
            measure.fine_cds([])


class CodeFromTrip(unittest.TestCase):

    def test_known_code(self):
        # Trip 3.5 periods in: sampled at the 4th edge, latched two edges later
        self.assertEqual(measure.code_from_trip(10e-6 + 3.5 * T, 10e-6, 100), 105)

    def test_edge_side(self):
        just_before = measure.code_from_trip(10e-6 + 4 * T - 1e-9, 10e-6, 100)
        just_after = measure.code_from_trip(10e-6 + 4 * T + 1e-9, 10e-6, 100)
        self.assertEqual((just_before, just_after), (105, 106))

    def test_period_scales(self):
        self.assertEqual(measure.code_from_trip(10e-6 + 8 * T, 10e-6, 0, length=40, period=2 * T), 5)

    def test_misses(self):
        self.assertEqual(measure.code_from_trip(10e-6 - T, 10e-6, 100), 511)
        self.assertEqual(measure.code_from_trip(10e-6 + 17 * T, 10e-6, 100), 511)
        self.assertEqual(measure.code_from_trip(None, 10e-6, 100), 511)
        self.assertEqual(measure.code_from_trip(float("nan"), 10e-6, 100), 511)

    def test_saturates(self):
        self.assertEqual(measure.code_from_trip(10e-6 + 10 * T, 10e-6, 505), 511)


class Levels(unittest.TestCase):

    def test_cds_error_zero(self):
        self.assertAlmostEqual(measure.cds_error(256, 0.43, 0.43 - 256 * measure.LSB), 0.0, places=9)

    def test_cds_error_sign(self):
        self.assertAlmostEqual(measure.cds_error(256, 0.43 - 256 * measure.LSB, 0.43), 512.0, places=6)
        self.assertAlmostEqual(measure.cds_error(258, 0.43, 0.43 - 256 * measure.LSB), 2.0, places=6)

    def test_window_centres_crossing(self):
        crossing = measure.V_START - 200 * measure.LSB
        self.assertEqual(measure.window_for(crossing), 193)
        self.assertEqual(measure.window_for(measure.V_START + 0.1), 0)
        self.assertEqual(measure.window_for(0.0), 495)


class Spread(unittest.TestCase):

    def test_known_sigma(self):
        self.assertAlmostEqual(measure.sigma([1, 2, 3, 4]), 1.2909944, places=6)
        self.assertAlmostEqual(measure.sigma([4, 3, 2, 1]), 1.2909944, places=6)
        self.assertAlmostEqual(measure.sigma([2, 4, 6, 8]), 2 * 1.2909944, places=6)

    def test_bad_input(self):
        with self.assertRaises(measure.MeasureError):
            measure.sigma([1.0])
        with self.assertRaises(measure.MeasureError):
            measure.sigma([1.0, float("nan")])
        with self.assertRaises(measure.MeasureError):
            measure.mean([])


class Column(unittest.TestCase):

    def test_cds_codes(self):
        self.assertEqual(measure.column_codes([300, 302], [40, 41]), [260, 261])
        self.assertEqual(measure.column_codes([40, 41], [300, 302]), [-260, -261])

    def test_a_miss_has_no_spread(self):
        with self.assertRaises(measure.MeasureError):
            measure.column_codes([300, 511], [40, 41])
        with self.assertRaises(measure.MeasureError):
            measure.column_codes([511, 511], [511, 511])
        with self.assertRaises(measure.MeasureError):
            measure.column_codes([300], [40, 41])


class Parsing(unittest.TestCase):

    def test_reads_figures(self):
        text = "Doing analysis at TEMP = 27.0\nvx_reset            =  4.285965e-01\ntrip = 2.9e-05 at= 3e-05\nnoise = garbled\n"
        figures = measure.parse_figures(text)
        self.assertAlmostEqual(figures["vx_reset"], 0.4285965)
        self.assertAlmostEqual(figures["trip"], 2.9e-05)
        self.assertNotIn("noise", figures)

    def test_missing_figure_fails(self):
        figures = measure.parse_figures("vx_reset = 0.4\nvx_signal = failed\n")
        with self.assertRaises(measure.MeasureError):
            measure.require(figures, ["vx_reset", "vx_signal"], "test")
        with self.assertRaises(measure.MeasureError):
            measure.require({"a": float("nan")}, ["a"], "test")


if __name__ == "__main__":
    unittest.main()


def transfer(transitions, step=1e-6):
    """Points just either side of each transition level, codes rising as the level falls."""
    points = []
    for code, level in sorted(transitions.items()):
        points += [(level + step, code - 1), (level - step, code)]
    return points


class TransitionInl(unittest.TestCase):
    # 0.586 mV a code, falling from 0.76 V
    STEP = -0.3 / 512

    def straight(self, codes=200):
        return {code: 0.76 + self.STEP * code for code in range(1, codes + 1)}

    def test_straight_transfer(self):
        inl, dnl, slope, first, last = measure.transition_inl(transfer(self.straight()))
        self.assertAlmostEqual(inl, 0.0, places=6)
        self.assertAlmostEqual(dnl, 0.0, places=6)
        self.assertAlmostEqual(slope, self.STEP, places=9)
        self.assertEqual((first, last), (1, 200))

    def test_fine_sweep_of_a_quantiser(self):
        points = [(0.76 - index * 0.3 / 512 / 8, index // 8) for index in range(8 * 100)]
        inl, _, slope, _, _ = measure.transition_inl(points)
        self.assertLess(abs(inl), 0.07)
        self.assertAlmostEqual(slope / self.STEP, 1.0, places=3)

    def test_worst_kept_in_both_orders(self):
        for early, late, worst in ((0.6, -0.9, -0.9), (-0.6, 0.9, 0.9), (0.9, -0.6, 0.9)):
            transitions = self.straight()
            transitions[50] += early * self.STEP
            transitions[150] += late * self.STEP
            inl, _, _, _, _ = measure.transition_inl(transfer(transitions))
            self.assertAlmostEqual(inl, worst, delta=0.02)

    def test_garbled_input_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.transition_inl([(0.7, 0), (0.6, 2), (0.5, 1), (0.4, 3)])
        with self.assertRaises(measure.MeasureError):
            measure.transition_inl([(0.7, 0), (0.6, 1)])
        with self.assertRaises(measure.MeasureError):
            measure.transition_inl([(float("nan"), 0), (0.6, 1), (0.5, 2), (0.4, 3)])
