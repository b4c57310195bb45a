# ----------------------------------------------------------------------------
# routine.py    Gate bias trim on the real-number model
# ----------------------------------------------------------------------------

import cmath
import math
import os

import cocotb
from cocotb.handle import Immediate
from cocotb.triggers import Timer

# ----------------------------------------------------------------------------
# Test conditions
# ----------------------------------------------------------------------------

STEP_PS          = 10               # drive period, as the model's STEP
WINDOW           = 1000             # steps in 10 ns, one period of the IF
IF_HZ            = 100e6
HIGH_HZ          = 300e6
SMALL_V          = 1e-3             # peak differential at the RF port
PORT_OHM         = 100.0
CODES            = 16
MARGIN           = 3                # lowest and highest allowed best code
COMPRESSION_DB   = 1.0
SWEEP_START_DBM  = -40.0
SWEEP_STEP_DB    = 1.0
SWEEP_LEVELS     = 61               # up to +20 dBm
SWEEP_BEYOND_DB  = 6.0              # sweep past the 1 dB point, for the transfer curve
RECORD_DBM       = [-20, -15]       # compression recorded against the transistors
RESPONSE_HZ      = [100e6 * k for k in range(1, 21)]   # IF response, whole periods in the window

RESULTS_VARIABLE = "RAKORA_TRIM_RESULTS"
CURVE_SUFFIX     = ".curve"         # beside the results: input dBm, IF amplitude
RESPONSE_SUFFIX  = ".response"      # beside the results: IF frequency, gain dB
RESULT_NAMES     = ([f"gain_db_{code}" for code in range(CODES)]
                    + ["code", "gain_db", "gain300_rel_db", "offset_mv",
                       "idd_ma", "p1db_dbm", "floored"]
                    + [f"compression_{-level}_db" for level in RECORD_DBM])


class TrimError(Exception):
    pass


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def finite(value):
    return isinstance(value, (int, float)) and math.isfinite(value)


def decibels(ratio):
    if math.isnan(ratio):
        return math.nan
    if ratio <= 0.0:
        return -math.inf
    return 20.0 * math.log10(ratio)


def dbm_of_amplitude(amplitude_v):
    return 10.0 * math.log10(amplitude_v ** 2 / (2.0 * PORT_OHM) / 1e-3)


def amplitude_of_dbm(power_dbm):
    return math.sqrt(2.0 * PORT_OHM * 1e-3 * 10.0 ** (power_dbm / 10.0))


# phasor of a tone over a window holding a whole number of its periods
def phasor(samples, frequency_hz):
    count = len(samples)
    turn = -2j * math.pi * frequency_hz * STEP_PS * 1e-12
    total = sum(sample * cmath.exp(turn * index) for index, sample in enumerate(samples))
    return 2.0 * total / count


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

def highest_code(gains):
    """Code of highest gain, the lower one on an exact tie.

    gains maps every code 0..15 to its gain in dB. A missing code or a
    non-finite gain raises TrimError.
    """
    missing = [code for code in range(CODES) if code not in gains]
    if missing:
        raise TrimError(f"no gain for code {', '.join(map(str, missing))}")
    bad = [code for code in range(CODES) if not finite(gains[code])]
    if bad:
        listed = ", ".join(f"{code} ({gains[code]})" for code in bad)
        raise TrimError(f"non-finite gain at code {listed}")
    best = 0
    for code in range(1, CODES):
        if gains[code] > gains[best]:
            best = code
    return best


def check_margin(code):
    if code < MARGIN or code > CODES - 1 - MARGIN:
        raise TrimError(f"best code {code} lies outside {MARGIN} to {CODES - 1 - MARGIN}")


# best_code is the code of highest gain, which must lie MARGIN codes or
# more from either end of the range
def best_code(gains):
    best = highest_code(gains)
    check_margin(best)
    return best


# compression_point takes (input dBm, gain change in dB) pairs in rising
# order, starting from the small-signal point, and returns the input dBm at
# which the gain change crosses -1 dB, interpolated between the two steps
# around it.
def compression_point(levels):
    for (low_dbm, low_db), (high_dbm, high_db) in zip(levels, levels[1:]):
        if high_db <= -COMPRESSION_DB:
            return low_dbm + (-COMPRESSION_DB - low_db) * (high_dbm - low_dbm) / (high_db - low_db)
    return None


# ----------------------------------------------------------------------------
# Results file
# ----------------------------------------------------------------------------

# results_text gives the finite figures of results in file order, so a
# routine that stopped part way leaves what it measured and nothing else
def results_text(results):
    lines = []
    for name in RESULT_NAMES:
        value = results.get(name)
        if isinstance(value, int):
            lines.append(f"{name} = {value}")
        elif finite(value):
            lines.append(f"{name} = {value:.6f}")
    return "".join(line + "\n" for line in lines)


def write_results(path, results):
    if results.get("curve"):
        with open(f"{path}{CURVE_SUFFIX}", "w") as stream:
            for power_dbm, amplitude_v in results["curve"]:
                stream.write(f"{power_dbm:.3f} {amplitude_v:.6e}\n")
    if results.get("response"):
        with open(f"{path}{RESPONSE_SUFFIX}", "w") as stream:
            for frequency_hz, gain_db in results["response"]:
                stream.write(f"{frequency_hz:.6e} {gain_db:.4f}\n")
    text = results_text(results)
    if not text:
        return
    partial = f"{path}.part"
    with open(partial, "w") as stream:
        stream.write(text)
    os.replace(partial, path)


def read_results(path):
    """Figures of a results file, as a dict of floats.

    A line that is not "name = number", a repeated or unknown name, a
    missing figure or a non-finite value raises TrimError.
    """
    figures = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            if not line.strip():
                continue
            name, equals, text = line.partition("=")
            name = name.strip()
            if not equals or name not in RESULT_NAMES or name in figures:
                raise TrimError(f"{path}:{number}: unexpected line {line.rstrip()!r}")
            try:
                value = float(text)
            except ValueError:
                raise TrimError(f"{path}:{number}: malformed number {text.strip()!r}") from None
            if not math.isfinite(value):
                raise TrimError(f"{path}:{number}: {name} is not finite")
            figures[name] = value
    missing = [name for name in RESULT_NAMES if name not in figures]
    if missing:
        raise TrimError(f"{path}: missing {', '.join(missing)}")
    return figures


# stopped_on_margin tells whether a routine that failed left every gain and a
# code that the margin check refuses, so that its code can still be reported
def stopped_on_margin(path):
    figures = {}
    try:
        with open(path) as stream:
            for line in stream:
                name, equals, text = line.partition("=")
                if equals:
                    figures[name.strip()] = float(text)
    except (OSError, ValueError):
        return False
    needed = [f"gain_db_{code}" for code in range(CODES)] + ["code"]
    if not all(finite(figures.get(name)) for name in needed):
        return False
    try:
        check_margin(int(figures["code"]))
    except TrimError:
        return True
    return False


# ----------------------------------------------------------------------------
# Tester
# ----------------------------------------------------------------------------

class Tester:

    def __init__(self, dut):
        self.dut = dut
        self.timer = Timer(STEP_PS, unit="ps")

    # tone drives one period to settle and one to measure, and returns the
    # gain in dB and the mean output in V
    async def tone(self, code, amplitude_v, frequency_hz):
        cycles = frequency_hz * WINDOW * STEP_PS * 1e-12
        if abs(cycles - round(cycles)) > 1e-9:
            raise TrimError(f"{frequency_hz} Hz has no whole number of periods in the window")
        turn = 2.0 * math.pi * frequency_hz * STEP_PS * 1e-12
        drive_i = [amplitude_v * math.cos(turn * index) for index in range(WINDOW)]
        drive_q = [amplitude_v * math.sin(turn * index) for index in range(WINDOW)]

        rf_i = self.dut.rf_i
        rf_q = self.dut.rf_q
        if_out = self.dut.if_out
        self.dut.code.value = code

        # The drive is written at once rather than in the ReadWrite phase,
        # which halves the run time. The model samples half a step after
        # each edge, so there is no race either way.
        for index in range(WINDOW):
            rf_i.value = Immediate(drive_i[index])
            rf_q.value = Immediate(drive_q[index])
            await self.timer

        samples = []
        for index in range(WINDOW):
            rf_i.value = Immediate(drive_i[index])
            rf_q.value = Immediate(drive_q[index])
            await self.timer
            samples.append(float(if_out.value))

        gain_db = decibels(abs(phasor(samples, frequency_hz)) / amplitude_v)
        mean_v = sum(samples) / len(samples)
        return gain_db, mean_v

    def supply(self):
        return float(self.dut.idd.value)

    def floored(self):
        return str(self.dut.floored.value)


# ----------------------------------------------------------------------------
# Routine
# ----------------------------------------------------------------------------

async def measure(dut, results):
    log = cocotb.log
    tester = Tester(dut)

    # code sweep
    gains = {}
    means = {}
    supplies = {}
    floors = {}
    for code in range(CODES):
        gains[code], means[code] = await tester.tone(code, SMALL_V, IF_HZ)
        supplies[code] = tester.supply()
        floors[code] = tester.floored()
        results[f"gain_db_{code}"] = gains[code]
        log.info("code %2d  gain %10.4f dB  offset %9.4f mV  idd %8.4f mA  floored %s",
                 code, gains[code], 1e3 * means[code], 1e3 * supplies[code], floors[code])
    best = highest_code(gains)
    results["code"] = best
    log.info("best code %d", best)
    check_margin(best)

    # figures at the best code
    if floors[best] not in ("0", "1"):
        raise TrimError(f"floored flag at code {best} reads {floors[best]!r}")
    results["gain_db"] = gains[best]
    results["offset_mv"] = 1e3 * means[best]
    results["idd_ma"] = 1e3 * supplies[best]
    results["floored"] = int(floors[best])

    # bandwidth
    gain300, _ = await tester.tone(best, SMALL_V, HIGH_HZ)
    results["gain300_rel_db"] = gain300 - gains[best]

    # IF response, for the datasheet curve
    response = []
    for frequency_hz in RESPONSE_HZ:
        gain, _ = await tester.tone(best, SMALL_V, frequency_hz)
        response.append((frequency_hz, gain))
    results["response"] = response

    # compression
    levels = [(dbm_of_amplitude(SMALL_V), 0.0)]
    curve = []
    p1db = None
    for step in range(SWEEP_LEVELS):
        power_dbm = SWEEP_START_DBM + step * SWEEP_STEP_DB
        amplitude = amplitude_of_dbm(power_dbm)
        gain, _ = await tester.tone(best, amplitude, IF_HZ)
        change = gain - gains[best]
        if not finite(change):
            raise TrimError(f"non-finite gain {gain} at {power_dbm} dBm")
        levels.append((power_dbm, change))
        curve.append((power_dbm, amplitude * 10.0 ** (gain / 20.0)))
        if p1db is None:
            p1db = compression_point(levels)
        if power_dbm in RECORD_DBM:
            results[f"compression_{-power_dbm:.0f}_db"] = -change
        if (p1db is not None and power_dbm >= p1db + SWEEP_BEYOND_DB
                and power_dbm >= max(RECORD_DBM)):
            break
    if p1db is None:
        raise TrimError(f"gain never fell by {COMPRESSION_DB} dB up to {levels[-1][0]} dBm")
    results["p1db_dbm"] = p1db
    results["curve"] = curve

    bad = [name for name in RESULT_NAMES if not finite(results.get(name))]
    if bad:
        raise TrimError(f"missing or non-finite {', '.join(bad)}")
    for name in RESULT_NAMES[CODES:]:
        log.info("%-15s %s", name, results[name])


@cocotb.test()
async def trim(dut):
    path = os.environ.get(RESULTS_VARIABLE)
    if not path:
        raise TrimError(f"{RESULTS_VARIABLE} names no results file")
    results = {}
    try:
        await measure(dut, results)
    finally:
        write_results(path, results)
