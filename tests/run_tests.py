#!/usr/bin/env python3
"""nyacol unit tests

Runs every tests/test_*.py and ends with the line 'N passed, N failed'.
"""

import pathlib
import sys
import unittest


class CountingResult(unittest.TextTestResult):

    def startTest(self, test):
        super().startTest(test)
        print(f"test: {test.id()}", flush=True)


def main():
    folder = pathlib.Path(__file__).resolve().parent
    suite = unittest.defaultTestLoader.discover(str(folder), pattern="test_*.py")
    result = unittest.TextTestRunner(resultclass=CountingResult, verbosity=0, stream=sys.stdout).run(suite)
    failed = len(result.failures) + len(result.errors)
    ran = result.testsRun
    if ran == 0:
        print("no test ran")
        return 1
    print(f"{ran - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
