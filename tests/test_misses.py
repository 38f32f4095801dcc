import pytest

from conftest import MISSES, listed_misses


def test_the_committed_list_reads():
    assert all(reason for reason in listed_misses(MISSES).values())


def test_a_listed_miss_with_its_reason_reads(tmp_path):
    path = tmp_path / "misses"
    path.write_text("# comment\n\ntests/test_x.py::test_y  the reason\n")
    assert listed_misses(path) == {"tests/test_x.py::test_y": "the reason"}


@pytest.mark.parametrize("line", ["tests/test_x.py::test_y", "tests/test_x.py::test_y  ", "test_x.py::test_y  reason",
                                  "tests/test_x.py  reason", "tests/test_x.py::test_y reason"])
def test_a_garbled_listed_miss_fails(tmp_path, line):
    path = tmp_path / "misses"
    path.write_text(line + "\n")
    with pytest.raises(pytest.UsageError, match="misses:1: a listed miss is a test id"):
        listed_misses(path)
