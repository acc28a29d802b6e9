import importlib
import re
from pathlib import Path

import pytest

import conftest
from conftest import MISS, listed_miss, pending_rows

TESTS = Path(__file__).resolve().parent


def test_every_miss_row_has_its_test_and_every_miss_its_row():
    for path in sorted(TESTS.glob("test_*.py")):
        importlib.import_module(path.stem)
    rows = {key[len(MISS):] for key in pending_rows() if key.startswith(MISS)}
    assert rows == conftest.MISSES_USED


def test_no_test_writes_its_own_xfail():
    # an expected failure written in place would pass CI without a row that CI prints
    for path in sorted(TESTS.glob("*.py")):
        if path.name == "conftest.py":
            continue
        assert not re.search(r"\bxfail\b", path.read_text()), path.name


def test_a_miss_without_its_row_cannot_be_collected():
    with pytest.raises(LookupError, match="nokit_miss has no row kelpair:miss:nokit_miss"):
        listed_miss("nokit_miss")


@pytest.mark.parametrize("text, message", [
    ("kelpair:miss:one\n", "has no reason"),
    ("kelpair:miss:one   first\nkelpair:miss:one   second\n", "is there twice"),
])
def test_garbled_pending_fails(tmp_path, text, message):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        pending_rows(path)


def test_rows_are_read_with_their_reasons(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# MISSES\n\nkelpair:miss:one   the first reason\nia:spec:gain  not built\n")
    assert pending_rows(path) == {"kelpair:miss:one": "the first reason", "ia:spec:gain": "not built"}
