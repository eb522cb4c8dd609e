import sys
import unittest


class LineResult(unittest.TestResult):
    """Prints one ok / not ok line per case; a skipped case counts as failed."""

    def __init__(self, suite):
        super().__init__()
        self.suite = suite

    @staticmethod
    def case(test):
        name = getattr(test, "_testMethodName", None) or str(test).split()[0]
        return name.removeprefix("test_")

    def report(self, test, passed, detail=None, note=None):
        line = f"{'ok' if passed else 'not ok'} {self.suite}.{self.case(test)}"
        if note:
            line += f" ({note})"
        print(line, flush=True)
        if detail:
            print(detail, file=sys.stderr, flush=True)

    @staticmethod
    def reason(err):
        message = str(err[1]).strip().splitlines()
        return f"{err[0].__name__}: {message[0] if message else ''}"

    def addSuccess(self, test):
        super().addSuccess(test)
        self.report(test, True, note=getattr(test, "note", None))

    def addFailure(self, test, err):
        super().addFailure(test, err)
        self.report(test, False, self.failures[-1][1], self.reason(err))

    def addError(self, test, err):
        super().addError(test, err)
        self.report(test, False, self.errors[-1][1], self.reason(err))

    def addSkip(self, test, reason):
        super().addSkip(test, reason)
        self.report(test, False, note=f"skipped: {reason}")


def run(case, suite):
    """Runs every test of one TestCase class; the exit status is 0 only if all ran and passed."""
    result = LineResult(suite)
    unittest.defaultTestLoader.loadTestsFromTestCase(case).run(result)
    return 0 if result.wasSuccessful() and not result.skipped and result.testsRun > 0 else 1
