#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py    Trim routine on the model for one parameter file
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT        = Path(__file__).resolve().parent.parent
VENV_PYTHON = ROOT / "build" / "venv" / "bin" / "python"
RESULTS     = "results.txt"
SEED        = 1
OUT_OF_RANGE = 3                    # exit status: stopped on the margin check alone
USAGE       = "usage: run.py PARAMETER_FILE OUT_DIR [STORED_CODE_FILE]"

# cocotb lives in the venv under build/, so a run started from another
# interpreter moves to that one.
try:
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner
except ImportError:
    if VENV_PYTHON.exists() and Path(sys.executable) != VENV_PYTHON:
        os.execv(VENV_PYTHON, [str(VENV_PYTHON), str(Path(__file__).resolve()), *sys.argv[1:]])
    sys.exit(f"run.py: cocotb is not installed; create {VENV_PYTHON.parent.parent} with cocotb 2.0.1")

sys.path.insert(0, str(ROOT / "trim"))
import routine  # noqa: E402


STORED_TEXT = """\
* ----------------------------------------------------------------------------
* typical_code.sp    Stored gate bias code (generated)
* ----------------------------------------------------------------------------

* Written by trim/run.py, the trim routine on the model at tt ('make trim').
* Do not edit.
.param code = {code}
"""


def main(arguments):
    if len(arguments) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    parameters = Path(arguments[0]).resolve()
    out_dir = Path(arguments[1]).resolve()
    stored = Path(arguments[2]).resolve() if len(arguments) == 3 else None
    out_dir.mkdir(parents=True, exist_ok=True)
    results = out_dir / RESULTS
    simulation = out_dir / "sim"
    results.unlink(missing_ok=True)

    # build
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "model" / "rakora.sv"],
        hdl_toplevel="rakora",
        build_dir=simulation,
        always=True,
    )

    # routine
    try:
        results_xml = runner.test(
            test_module="routine",
            hdl_toplevel="rakora",
            build_dir=simulation,
            test_dir=simulation,
            plusargs=[f"+parameters={parameters}"],
            extra_env={routine.RESULTS_VARIABLE: str(results)},
            seed=SEED,
        )
    except SystemExit as stop:
        print(f"run.py: simulation stopped with status {stop.code}", file=sys.stderr)
        return 1

    # verdict
    try:
        tests, failures = get_results(Path(results_xml))
    except RuntimeError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    if tests != 1 or failures != 0:
        print(f"run.py: routine failed ({failures} of {tests})", file=sys.stderr)
        return OUT_OF_RANGE if routine.stopped_on_margin(results) else 1
    try:
        figures = routine.read_results(results)
    except (OSError, routine.TrimError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    print(f"run.py: trimmed code {int(figures['code'])}, results in {results}")

    # store
    if stored is not None:
        stored.write_text(STORED_TEXT.format(code=int(figures["code"])))
        print(f"run.py: stored code {int(figures['code'])} in {stored}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
