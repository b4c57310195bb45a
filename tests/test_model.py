# ----------------------------------------------------------------------------
# test_model.py    Real-number model laws and parameter file checks
# ----------------------------------------------------------------------------

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "trim"))

from cocotb_tools.check_results import get_results  # noqa: E402
from cocotb_tools.runner import get_runner  # noqa: E402

import routine  # noqa: E402

# the law files' globals and codes
BUFFER_GAIN = 1.39
BUFFER_POLE = 1.1e9
FRONT_GAIN  = 1.45
FRONT_POLE  = 8.0e8
SAT_V       = 0.12
FRONT_ORDER = 1.5
OUTPUT_SAT  = 0.16
OUT_ORDER   = 1.2


def pole_db(frequency_hz, *poles_hz):
    return sum(-10.0 * math.log10(1.0 + (frequency_hz / pole) ** 2) for pole in poles_hz if pole > 0)


def front_law_db(amplitude_v):
    return -(10.0 / FRONT_ORDER) * math.log10(1.0 + (amplitude_v / SAT_V) ** (2.0 * FRONT_ORDER))


# output_law_db is the fundamental of the output law driven by a sine of
# peak amplitude_v, against the sine, from the same 1000 points a period as
# the routine's window
def output_law_db(amplitude_v):
    count = routine.WINDOW
    total = 0.0
    for index in range(count):
        phase = 2.0 * math.pi * index / count
        sample = amplitude_v * math.cos(phase)
        limited = sample / (1.0 + abs(sample / OUTPUT_SAT) ** (2.0 * OUT_ORDER)) ** (1.0 / (2.0 * OUT_ORDER))
        total += limited * math.cos(phase)
    return 20.0 * math.log10(2.0 * total / count / amplitude_v)


class Simulation:
    """The model built once, run with tests/model_bench.py."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.runner = get_runner("icarus")
        self.runner.build(
            sources=[ROOT / "model" / "rakora.sv"],
            hdl_toplevel="rakora",
            build_dir=self.folder / "sim",
            always=True,
            log_file=self.folder / "build.log",
        )

    # run returns whether the bench passed, its figures and its log
    def run(self, name, parameters):
        results = self.folder / f"{name}.txt"
        log = self.folder / f"{name}.log"
        plusargs = [] if parameters is None else [f"+parameters={parameters}"]
        try:
            results_xml = self.runner.test(
                test_module="model_bench",
                hdl_toplevel="rakora",
                build_dir=self.folder / "sim",
                test_dir=self.folder / "sim",
                plusargs=plusargs,
                extra_env={"RAKORA_BENCH_RESULTS": str(results)},
                seed=1,
                log_file=log,
            )
            tests, failures = get_results(Path(results_xml))
            passed = tests == 1 and failures == 0
        except (SystemExit, RuntimeError):
            passed = False
        figures = {}
        if results.exists():
            for line in results.read_text().splitlines():
                name_text, _, value = line.partition(" = ")
                figures[name_text] = float(value)
        return passed, figures, log.read_text() if log.exists() else ""


def setUpModule():
    global scratch, simulation
    scratch = tempfile.TemporaryDirectory()
    simulation = Simulation(scratch.name)


def tearDownModule():
    scratch.cleanup()


class Laws:
    """Figures measured on one parameter file of the model bench."""

    case = None

    @classmethod
    def setUpClass(cls):
        cls.passed, cls.figures, cls.log = simulation.run(Path(cls.case).stem, CASES / cls.case)

    def test_bench_passed(self):
        self.assertTrue(self.passed, self.log[-2000:])

    def test_small_signal_gain(self):
        expected = 20.0 * math.log10(FRONT_GAIN * BUFFER_GAIN) + pole_db(100e6, FRONT_POLE, BUFFER_POLE)
        self.assertAlmostEqual(self.figures["gain_100_8"], expected, delta=0.05)

    def test_gain_300mhz_two_poles(self):
        expected = pole_db(300e6, FRONT_POLE, BUFFER_POLE) - pole_db(100e6, FRONT_POLE, BUFFER_POLE)
        measured = self.figures["gain_300_8"] - self.figures["gain_100_8"]
        self.assertAlmostEqual(measured, expected, delta=0.05)

    def test_gain_300mhz_no_front_pole(self):
        expected = pole_db(300e6, BUFFER_POLE) - pole_db(100e6, BUFFER_POLE)
        measured = self.figures["gain_300_12"] - self.figures["gain_100_12"]
        self.assertAlmostEqual(measured, expected, delta=0.05)

    def test_offset_and_supply(self):
        self.assertAlmostEqual(self.figures["offset_mv_8"], 2.5, delta=1e-6)
        self.assertAlmostEqual(self.figures["offset_mv_3"], -1.5, delta=1e-6)
        self.assertAlmostEqual(self.figures["idd_ma_8"], 14.2, delta=1e-9)
        self.assertAlmostEqual(self.figures["idd_ma_3"], 12.1, delta=1e-9)

    def test_floor_flag(self):
        self.assertEqual(self.figures["floored_8"], 0)
        self.assertEqual(self.figures["floored_3"], 1)

    def compression(self, millivolts):
        return self.figures[f"gain_8_{millivolts}mv"] - self.figures["gain_100_8"]


class FrontLaw(Laws, unittest.TestCase):

    case = "model_front_law.par"

    def test_compression(self):
        for millivolts in (30, 60, 120, 200):
            with self.subTest(millivolts=millivolts):
                expected = front_law_db(millivolts * 1e-3) - front_law_db(routine.SMALL_V)
                self.assertAlmostEqual(self.compression(millivolts), expected, delta=0.01)

    def test_compression_at_saturation(self):
        self.assertAlmostEqual(self.compression(120), -(10.0 / FRONT_ORDER) * math.log10(2.0), delta=0.01)


class OutputLaw(Laws, unittest.TestCase):

    case = "model_output_law.par"

    def test_compression(self):
        through = FRONT_GAIN * BUFFER_GAIN * 10.0 ** (pole_db(100e6, FRONT_POLE, BUFFER_POLE) / 20.0)
        for millivolts in (30, 60, 120, 200):
            with self.subTest(millivolts=millivolts):
                expected = (output_law_db(through * millivolts * 1e-3)
                            - output_law_db(through * routine.SMALL_V))
                self.assertAlmostEqual(self.compression(millivolts), expected, delta=0.01)


# natural_spline is the value at x of the natural cubic spline through the
# points, from its curvatures at the points
def natural_spline(xs, ys, x):
    count = len(xs)
    h = [xs[i + 1] - xs[i] for i in range(count - 1)]
    a = [0.0] * count
    b = [1.0] + [2.0 * (h[i - 1] + h[i]) for i in range(1, count - 1)] + [1.0]
    c = [0.0] * count
    d = [0.0] * count
    for i in range(1, count - 1):
        a[i], c[i] = h[i - 1], h[i]
        d[i] = 6.0 * ((ys[i + 1] - ys[i]) / h[i] - (ys[i] - ys[i - 1]) / h[i - 1])
    for i in range(1, count):
        factor = a[i] / b[i - 1]
        b[i] -= factor * c[i - 1]
        d[i] -= factor * d[i - 1]
    curvature = [0.0] * count
    for i in range(count - 1, -1, -1):
        following = curvature[i + 1] if i + 1 < count else 0.0
        curvature[i] = (d[i] - c[i] * following) / b[i]
    k = max(i for i in range(count - 1) if xs[i] <= x or i == 0)
    t = (x - xs[k]) / h[k]
    u = 1.0 - t
    return (u * ys[k] + t * ys[k + 1]
            + ((u ** 3 - u) * curvature[k] + (t ** 3 - t) * curvature[k + 1]) * h[k] ** 2 / 6.0)


class GateLaw(unittest.TestCase):
    """Codes between points, on model_gate_law.par."""

    POINTS_V = [0.30, 0.38, 0.46, 0.54, 0.62]
    GAINS    = [0.80, 1.30, 1.50, 1.40, 1.00]

    @classmethod
    def setUpClass(cls):
        cls.passed, cls.figures, cls.log = simulation.run("gate_law", CASES / "model_gate_law.par")

    @staticmethod
    def gate_v(code):
        return 0.32 + 0.018 * code

    def test_bench_passed(self):
        self.assertTrue(self.passed, self.log[-2000:])

    def test_gain_from_spline(self):
        for code in (8, 12):
            with self.subTest(code=code):
                front = natural_spline(self.POINTS_V, self.GAINS, self.gate_v(code))
                expected = 20.0 * math.log10(front * BUFFER_GAIN) + pole_db(100e6, BUFFER_POLE)
                self.assertAlmostEqual(self.figures[f"gain_100_{code}"], expected, delta=0.01)

    # straight laws stay straight, so these read the gate bias law alone
    def test_offset_and_supply(self):
        for code in (3, 8):
            with self.subTest(code=code):
                vg = self.gate_v(code)
                self.assertAlmostEqual(self.figures[f"offset_mv_{code}"], 1e3 * (vg - 0.46) / 80.0, delta=1e-6)
                self.assertAlmostEqual(self.figures[f"idd_ma_{code}"], 1e3 * (0.012 + 0.01 * (vg - 0.30)), delta=1e-6)

    def test_no_floor(self):
        self.assertEqual(self.figures["floored_3"], 0)
        self.assertEqual(self.figures["floored_8"], 0)


class ParameterFile(unittest.TestCase):

    def assertStops(self, case, message):
        parameters = None if case is None else CASES / case
        passed, figures, log = simulation.run(f"stop_{case}", parameters)
        self.assertFalse(passed)
        self.assertEqual(figures, {})
        self.assertIn("FATAL", log)
        self.assertIn(message, log)

    def test_no_plusarg(self):
        self.assertStops(None, "no +parameters=PATH given")

    def test_unreadable(self):
        self.assertStops("model_absent.par", "cannot read parameter file")

    def test_malformed_number(self):
        self.assertStops("model_garbled.par", ":24: front_gain has malformed number '1.4x96'")

    def test_unknown_key(self):
        self.assertStops("model_unknown_key.par", "unknown key 'buffer_offset_v'")

    def test_repeated_point(self):
        self.assertStops("model_repeat.par", "vg_v 0.46 does not rise past 0.46")

    def test_key_order(self):
        self.assertStops("model_key_order.par", "expected key front_gain, got 'front_tau_s'")

    def test_too_few_points(self):
        self.assertStops("model_missing.par", "2 gate bias points, at least 3 needed")

    def test_missing_global(self):
        self.assertStops("model_no_buffer_gain.par", "buffer_gain missing")

    def test_carriage_returns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_crlf.par"
            path.write_bytes((CASES / "model_front_law.par").read_bytes().replace(b"\n", b"\r\n"))
            passed, figures, log = simulation.run("crlf", path)
        self.assertTrue(passed, log[-2000:])
        self.assertAlmostEqual(figures["idd_ma_8"], 14.2, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
