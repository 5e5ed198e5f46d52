# Shared test set-up

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def printed_figures(text):
    """{name: value} of a bench's output, every line of which must be name = number."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([a-z][a-z0-9_]*) = (\S+)", line)
        assert match, f"stdout holds a line that is no figure: {line!r}"
        found[match[1]] = float(match[2])
    return found


# Listed misses

MISSES = Path(__file__).resolve().parent / "misses.txt"


def listed_misses(path=MISSES):
    """{test id: what was seen} of every line of the misses list that is no comment."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        test, _, seen = line.partition(" ")
        if "::" not in test or not seen.strip():
            raise ValueError(f"{path}:{number}: a line must give a test id and what was seen")
        found[test] = seen.strip()
    return found


def gone_misses(misses, collected, root):
    """The listed tests whose file is missing, or whose file was collected without them."""
    files = {test.split("::")[0] for test in collected}
    return [test for test in misses if not (Path(root) / test.split("::")[0]).is_file()
            or (test.split("::")[0] in files and test not in collected)]


def pytest_collection_modifyitems(config, items):
    """A listed miss runs and must fail, and a listed test that is gone fails the run."""
    misses = listed_misses()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(strict=True, reason=f"listed miss: {misses[item.nodeid]}"))
    if gone := gone_misses(misses, {item.nodeid for item in items}, config.rootpath):
        raise pytest.UsageError(f"tests/misses.txt lists tests that do not exist: {', '.join(gone)}")
