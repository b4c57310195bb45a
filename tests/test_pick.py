# ----------------------------------------------------------------------------
# test_pick.py    Trim choice and measurement arithmetic, no simulator
# ----------------------------------------------------------------------------

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "trim"))

import routine  # noqa: E402
from routine import TrimError, best_code, compression_point, highest_code  # noqa: E402


def sweep(peak):
    return {code: 6.0 - abs(code - peak) for code in range(16)}


class BestCode(unittest.TestCase):

    def test_peak(self):
        self.assertEqual(best_code(sweep(8)), 8)

    def test_first_of_two(self):
        gains = sweep(8)
        gains[6], gains[10] = 6.2, 6.1
        self.assertEqual(best_code(gains), 6)

    def test_second_of_two(self):
        gains = sweep(8)
        gains[6], gains[10] = 6.1, 6.2
        self.assertEqual(best_code(gains), 10)

    def test_tie_goes_low(self):
        gains = sweep(8)
        gains[5] = gains[11] = 7.0
        self.assertEqual(best_code(gains), 5)

    def test_negative_gains(self):
        gains = {code: -20.0 + code for code in range(16)}
        gains[9] = -1.5
        self.assertEqual(best_code(gains), 9)

    def test_inner_ends_pass(self):
        self.assertEqual(best_code(sweep(3)), 3)
        self.assertEqual(best_code(sweep(12)), 12)

    def test_outer_ends_fail(self):
        for peak in (0, 1, 2, 13, 14, 15):
            with self.subTest(peak=peak):
                with self.assertRaisesRegex(TrimError, f"best code {peak} "):
                    best_code(sweep(peak))

    def test_nan_fails(self):
        gains = sweep(8)
        gains[4] = math.nan
        with self.assertRaisesRegex(TrimError, "non-finite gain at code 4"):
            best_code(gains)

    def test_infinity_fails(self):
        for value in (math.inf, -math.inf):
            gains = sweep(8)
            gains[11] = value
            with self.assertRaisesRegex(TrimError, "code 11"):
                best_code(gains)

    def test_missing_code_fails(self):
        gains = sweep(8)
        del gains[3]
        with self.assertRaisesRegex(TrimError, "no gain for code 3"):
            best_code(gains)

    def test_highest_code_without_margin(self):
        self.assertEqual(highest_code(sweep(0)), 0)
        self.assertEqual(highest_code(sweep(15)), 15)

    def test_text_fails(self):
        gains = sweep(8)
        gains[5] = "6.0"
        with self.assertRaises(TrimError):
            best_code(gains)


class Arithmetic(unittest.TestCase):

    def test_dbm(self):
        self.assertAlmostEqual(routine.dbm_of_amplitude(math.sqrt(0.2)), 0.0, places=12)
        self.assertAlmostEqual(routine.dbm_of_amplitude(1e-3), -53.0103, places=4)
        self.assertAlmostEqual(routine.amplitude_of_dbm(routine.dbm_of_amplitude(0.037)), 0.037, places=12)

    def test_phasor(self):
        turn = 2.0 * math.pi * routine.IF_HZ * routine.STEP_PS * 1e-12
        high = 3.0 * turn
        samples = [0.02 + 0.3 * math.cos(turn * index - 0.5) + 0.1 * math.cos(high * index)
                   for index in range(routine.WINDOW)]
        value = routine.phasor(samples, routine.IF_HZ)
        self.assertAlmostEqual(abs(value), 0.3, places=12)
        self.assertAlmostEqual(math.atan2(value.imag, value.real), -0.5, places=12)
        self.assertAlmostEqual(abs(routine.phasor(samples, routine.HIGH_HZ)), 0.1, places=12)

    def test_decibels(self):
        self.assertAlmostEqual(routine.decibels(10.0), 20.0)
        self.assertEqual(routine.decibels(0.0), -math.inf)
        self.assertTrue(math.isnan(routine.decibels(math.nan)))

    def test_compression_interpolated(self):
        levels = [(-53.0, 0.0), (-40.0, -0.01), (-15.0, -0.6), (-14.0, -1.4)]
        self.assertAlmostEqual(compression_point(levels), -14.5)

    def test_compression_on_a_step(self):
        levels = [(-53.0, 0.0), (-40.0, -0.5), (-39.0, -1.0)]
        self.assertAlmostEqual(compression_point(levels), -39.0)

    def test_compression_not_reached(self):
        self.assertIsNone(compression_point([(-53.0, 0.0), (-40.0, -0.2), (-39.0, -0.9)]))


class ResultsFile(unittest.TestCase):

    def figures(self):
        figures = {f"gain_db_{code}": 6.0 - abs(code - 8) for code in range(16)}
        figures.update(code=8, gain_db=6.0, gain300_rel_db=-0.6, offset_mv=0.1,
                       idd_ma=13.5, p1db_dbm=-14.0, floored=0,
                       compression_20_db=0.3, compression_15_db=0.8)
        return figures

    def read_text(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "results.txt"
            path.write_text(text)
            return routine.read_results(path)

    def test_round_trip(self):
        figures = self.read_text(routine.results_text(self.figures()))
        self.assertEqual(figures["code"], 8.0)
        self.assertEqual(figures["p1db_dbm"], -14.0)
        self.assertEqual(len(figures), len(routine.RESULT_NAMES))

    def test_partial_text(self):
        figures = self.figures()
        del figures["p1db_dbm"]
        figures["gain_db_3"] = math.nan
        text = routine.results_text(figures)
        self.assertNotIn("p1db_dbm", text)
        self.assertNotIn("gain_db_3 ", text)
        self.assertIn("code = 8\n", text)
        self.assertEqual(len(text.splitlines()), len(routine.RESULT_NAMES) - 2)

    def test_missing_figure(self):
        text = routine.results_text(self.figures()).replace("p1db_dbm = -14.000000\n", "")
        with self.assertRaisesRegex(TrimError, "missing p1db_dbm"):
            self.read_text(text)

    def test_nan_figure(self):
        text = routine.results_text(self.figures()).replace("= -14.000000", "= nan")
        with self.assertRaisesRegex(TrimError, "not finite"):
            self.read_text(text)

    def test_garbled_line(self):
        text = routine.results_text(self.figures()) + "gain_db 5\n"
        with self.assertRaisesRegex(TrimError, "unexpected line"):
            self.read_text(text)

    def test_repeated_figure(self):
        text = routine.results_text(self.figures()) + "code = 7\n"
        with self.assertRaisesRegex(TrimError, "unexpected line"):
            self.read_text(text)

    def test_malformed_number(self):
        text = routine.results_text(self.figures()).replace("idd_ma = 13.500000", "idd_ma = 13.5 mA")
        with self.assertRaisesRegex(TrimError, "malformed number"):
            self.read_text(text)


if __name__ == "__main__":
    unittest.main()


class StoppedOnMargin(unittest.TestCase):

    def write(self, lines):
        stream = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        stream.write("".join(line + "\n" for line in lines))
        stream.close()
        self.addCleanup(Path(stream.name).unlink)
        return stream.name

    def gains(self, peak):
        return [f"gain_db_{code} = {gain}" for code, gain in sweep(peak).items()]

    def test_code_past_the_end(self):
        self.assertTrue(routine.stopped_on_margin(self.write(self.gains(14) + ["code = 14"])))

    def test_code_below_three(self):
        self.assertTrue(routine.stopped_on_margin(self.write(self.gains(2) + ["code = 2"])))

    def test_code_in_range(self):
        self.assertFalse(routine.stopped_on_margin(self.write(self.gains(8) + ["code = 8"])))

    def test_gain_missing(self):
        lines = self.gains(14)[1:] + ["code = 14"]
        self.assertFalse(routine.stopped_on_margin(self.write(lines)))

    def test_no_file(self):
        self.assertFalse(routine.stopped_on_margin("/nonexistent/results.txt"))
