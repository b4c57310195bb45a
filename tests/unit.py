# ----------------------------------------------------------------------------
# unit.py    Python tests, reported in the form of run.tcl
# ----------------------------------------------------------------------------

import sys
import unittest
from pathlib import Path

TESTS = Path(__file__).resolve().parent


def name_of(test, subtest=None):
    name = test.id()
    if subtest is not None:
        name += "[" + ",".join(f"{key}={value}" for key, value in subtest.params.items()) + "]"
    return name


def first_line(error):
    kind, value, _ = error
    text = str(value).strip().splitlines()
    return f"{kind.__name__}: {text[0] if text else ''}"


class Result(unittest.TestResult):

    def __init__(self):
        super().__init__()
        self.passed = []
        self.failed = []

    def fail(self, name, reason):
        print(f"FAIL {name}: {reason}", flush=True)
        self.failed.append(name)

    def addSuccess(self, test):
        print(f"PASS {name_of(test)}", flush=True)
        self.passed.append(name_of(test))

    def addFailure(self, test, error):
        self.fail(name_of(test), first_line(error))

    def addError(self, test, error):
        self.fail(name_of(test), first_line(error))

    def addSubTest(self, test, subtest, error):
        if error is not None:
            self.fail(name_of(test, subtest), first_line(error))

    # A skipped test has not shown anything, so it counts as failed.
    def addSkip(self, test, reason):
        self.fail(name_of(test), f"skipped: {reason}")

    def addExpectedFailure(self, test, error):
        self.fail(name_of(test), "expected failure")

    def addUnexpectedSuccess(self, test):
        self.fail(name_of(test), "unexpected success")


def main():
    suite = unittest.defaultTestLoader.discover(str(TESTS), pattern="test_*.py", top_level_dir=str(TESTS))
    result = Result()
    suite.run(result)
    print(f"{len(result.passed)} passed, {len(result.failed)} failed")
    return 1 if result.failed or not result.passed else 0


if __name__ == "__main__":
    sys.exit(main())
