# The list of misses that tests/conftest.py runs as expected failures

import pytest

from conftest import MISSES, gone_misses, listed_misses

TEST = "tests/test_misses.py::test_listed_misses_of_the_project"


def test_listed_misses_of_the_project():
    assert all(seen for seen in listed_misses(MISSES).values())


def test_listed_misses_skip_comments_and_blank_lines(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text(f"# a comment\n\n{TEST} what was seen\n")
    assert listed_misses(path) == {TEST: "what was seen"}


@pytest.mark.parametrize("line", [
    "tests/test_misses.py what was seen",   # no test id
    f"{TEST}",                              # nothing seen
    f"{TEST}    ",
])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "misses.txt"
    path.write_text(line + "\n")
    with pytest.raises(ValueError, match="misses.txt:1: a line must give a test id"):
        listed_misses(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        listed_misses(tmp_path / "misses.txt")


def test_gone_misses(tmp_path):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_a.py").write_text("")
    listed = ["tests/test_a.py::test_kept", "tests/test_a.py::test_dropped", "tests/test_b.py::test_file_gone"]
    collected = {"tests/test_a.py::test_kept"}
    assert gone_misses(listed, collected, tmp_path) == ["tests/test_a.py::test_dropped", "tests/test_b.py::test_file_gone"]

    # a file on disk that this run did not collect is not judged
    assert gone_misses(["tests/test_a.py::test_other"], set(), tmp_path) == []
