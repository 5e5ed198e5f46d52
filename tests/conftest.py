# Shared test set-up

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def printed_figures(text):
    """{name: value} of a bench's output, every line of which must be name = number."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([a-z][a-z0-9_]*) = (\S+)", line)
        assert match, f"stdout holds a line that is no figure: {line!r}"
        found[match[1]] = float(match[2])
    return found
