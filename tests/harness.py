"""Pass and fail counts for the Python tests, closed by the line that tests/run_tests.sh sums."""
import sys

counts = {"passed": 0, "failed": 0}


def check(name, ok):
    if ok:
        counts["passed"] += 1
    else:
        counts["failed"] += 1
        print(f"FAIL {name}")


def fails(action, errors=(ValueError,)):
    """True when action raises one of errors; any other exception stops the test file."""
    try:
        action()
    except errors:
        return True
    return False


def finish():
    print(f"{counts['passed']} passed, {counts['failed']} failed")
    sys.exit(1 if counts["failed"] else 0)
