# ----------------------------------------------------------------------------
# test_trim.py    Trim routine on the model, end to end
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "trim"))

import routine  # noqa: E402


# run_trim runs trim/run.py on a case and returns its exit status, its
# output and the figures of its results file (None when there is none)
def run_trim(case):
    with tempfile.TemporaryDirectory() as folder:
        done = subprocess.run(
            [sys.executable, str(ROOT / "trim" / "run.py"), str(CASES / case), folder],
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=False)
        results = Path(folder) / "results.txt"
        text = results.read_text() if results.exists() else None
    if text is None:
        return done.returncode, done.stdout, None
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, done.stdout, figures


def pole_db(frequency_hz, *poles_hz):
    return sum(-10.0 * math.log10(1.0 + (frequency_hz / pole) ** 2) for pole in poles_hz if pole > 0)


class TrimCase(unittest.TestCase):

    def assertPasses(self, case, code):
        status, output, figures = run_trim(case)
        self.assertEqual(status, 0, output[-2000:])
        self.assertIsNotNone(figures)
        self.assertEqual(figures["code"], code)
        return figures

    # assertFails returns the figures that the stopped routine left
    def assertFails(self, case, message):
        status, output, figures = run_trim(case)
        self.assertNotEqual(status, 0, output[-2000:])
        self.assertIn(message, output)
        return figures


class KnownAnswer(TrimCase):

    # code 8 of model_peak8.par
    FRONT_GAIN  = 1.45
    FRONT_POLE  = 8.4e8
    BUFFER_GAIN = 1.39
    BUFFER_POLE = 1.1e9
    SAT_V       = 0.12
    ORDER       = 1.5

    @classmethod
    def setUpClass(cls):
        cls.status, cls.output, cls.figures = run_trim("model_peak8.par")

    def test_passes(self):
        self.assertEqual(self.status, 0, self.output[-2000:])
        self.assertEqual(list(self.figures), routine.RESULT_NAMES)
        self.assertEqual(self.figures["code"], 8)

    def test_gain(self):
        expected = (20.0 * math.log10(self.FRONT_GAIN * self.BUFFER_GAIN)
                    + pole_db(100e6, self.FRONT_POLE, self.BUFFER_POLE))
        self.assertAlmostEqual(self.figures["gain_db"], expected, delta=0.05)
        self.assertEqual(self.figures["gain_db"], self.figures["gain_db_8"])

    def test_gain_300mhz(self):
        expected = (pole_db(300e6, self.FRONT_POLE, self.BUFFER_POLE)
                    - pole_db(100e6, self.FRONT_POLE, self.BUFFER_POLE))
        self.assertAlmostEqual(self.figures["gain300_rel_db"], expected, delta=0.05)

    def test_compression_point(self):
        amplitude = self.SAT_V * (10.0 ** (self.ORDER / 10.0) - 1.0) ** (1.0 / (2.0 * self.ORDER))
        self.assertAlmostEqual(self.figures["p1db_dbm"], routine.dbm_of_amplitude(amplitude), delta=0.05)

    def test_recorded_compression(self):
        for level in routine.RECORD_DBM:
            with self.subTest(level=level):
                ratio = routine.amplitude_of_dbm(level) / self.SAT_V
                expected = 10.0 / self.ORDER * math.log10(1.0 + ratio ** (2.0 * self.ORDER))
                self.assertAlmostEqual(self.figures[f"compression_{-level}_db"], expected, delta=0.05)

    def test_offset_supply_floor(self):
        self.assertAlmostEqual(self.figures["offset_mv"], 0.1, delta=1e-6)
        self.assertAlmostEqual(self.figures["idd_ma"], 13.8, delta=1e-9)
        self.assertEqual(self.figures["floored"], 0)

    def test_floor_code_recorded(self):
        expected = (20.0 * math.log10(0.01 * self.BUFFER_GAIN)
                    + pole_db(100e6, 7.6e8, self.BUFFER_POLE))
        self.assertAlmostEqual(self.figures["gain_db_0"], expected, delta=0.05)


class Choice(TrimCase):

    def test_close_lower_code_higher(self):
        self.assertPasses("model_close_low.par", 6)

    def test_close_upper_code_higher(self):
        self.assertPasses("model_close_high.par", 10)

    def test_inner_low_end(self):
        self.assertPasses("model_best3.par", 3)

    def test_inner_high_end(self):
        self.assertPasses("model_best12.par", 12)

    # the stopped routine leaves the sweep and its code, for the code's row
    def test_outer_ends(self):
        for code in (0, 2, 13, 15):
            with self.subTest(code=code):
                figures = self.assertFails(f"model_best{code}.par", f"best code {code} lies outside 3 to 12")
                self.assertEqual(list(figures), routine.RESULT_NAMES[:17])
                self.assertEqual(figures["code"], code)


class BadValues(TrimCase):

    # A NaN point spreads through the spline, so no code has a gain.
    def test_nan_gain(self):
        figures = self.assertFails("model_nan.par", "non-finite gain at code 0 (nan), 1 (nan)")
        self.assertIsNone(figures)

    def test_too_few_points(self):
        figures = self.assertFails("model_missing.par", "2 gate bias points, at least 3 needed")
        self.assertIsNone(figures)

    def test_garbled_file(self):
        figures = self.assertFails("model_garbled.par", "front_gain has malformed number '1.4x96'")
        self.assertIsNone(figures)

    def test_missing_file(self):
        figures = self.assertFails("model_absent.par", "cannot read parameter file")
        self.assertIsNone(figures)


if __name__ == "__main__":
    unittest.main()
