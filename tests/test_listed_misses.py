from pathlib import Path

import pytest

from apcorner.errors import ApcornerError
from listed_misses import pending_keys, unlisted, xfail_cases

ROOT = Path(__file__).resolve().parent.parent
LISTED = "own:test:test_listed\tlisted miss: a reason\n"
CASES = '''import pytest


@pytest.mark.xfail(strict=True, reason="listed miss")
def test_listed():
    assert False


@pytest.mark.parametrize("value", [1, pytest.param(2, id="two", marks=pytest.mark.xfail(strict=True, reason="x"))])
def test_param(value):
    assert value == 1


def test_plain():
    assert True
'''


def write(tmp_path, tests, pending):
    test_file = tmp_path / "test_cases.py"
    test_file.write_text(tests)
    pending_file = tmp_path / "pending"
    if pending is not None:
        pending_file.write_text(pending)
    return [test_file], pending_file


# the project's own tests and pending list
def test_every_listed_miss_has_a_pending_row():
    assert unlisted(sorted((ROOT / "tests").glob("test_*.py")), ROOT / "signoff" / "pending") == []


# the check itself
def test_cases_are_found(tmp_path):
    files, _ = write(tmp_path, CASES, None)
    assert xfail_cases(files[0]) == [("test_listed", True), ("test_param[two]", True)]


def test_rows_for_every_case_pass(tmp_path):
    files, pending = write(tmp_path, CASES, LISTED + "own:test:test_param[two]\tanother reason\n")
    assert unlisted(files, pending) == []


def test_a_row_for_the_whole_function_covers_its_parameter_sets(tmp_path):
    files, pending = write(tmp_path, CASES, LISTED + "own:test:test_param\tanother reason\n")
    assert unlisted(files, pending) == []


@pytest.mark.parametrize("rows, missing", [
    (LISTED, "test_param[two]"),
    ("own:test:test_param[two]\tanother reason\n", "test_listed"),
    ("own:test:test_listed_more\treason\n", "test_listed"),
])
def test_a_case_without_its_row_fails(tmp_path, rows, missing):
    files, pending = write(tmp_path, CASES, rows)
    problems = unlisted(files, pending)
    assert any(f"::{missing} has no row" in problem for problem in problems)


def test_an_xfail_that_is_not_strict_fails(tmp_path):
    files, pending = write(tmp_path, CASES.replace('xfail(strict=True, reason="listed miss")', "xfail"), LISTED +
                           "own:test:test_param\treason\n")
    assert unlisted(files, pending) == ["test_cases.py::test_listed is an xfail that is not strict"]


@pytest.mark.parametrize("body", [
    "import pytest\nMISS = pytest.mark.xfail(strict=True)\n\n\n@MISS\ndef test_a():\n    pass\n",
    "import pytest\n\n\ndef test_a():\n    pytest.xfail('later')\n",
])
def test_an_xfail_outside_the_decorators_fails(tmp_path, body):
    files, pending = write(tmp_path, body, LISTED)
    with pytest.raises(ApcornerError, match="outside a test's decorators"):
        unlisted(files, pending)


def test_missing_pending_list_fails(tmp_path):
    files, pending = write(tmp_path, CASES, None)
    with pytest.raises(ApcornerError, match="pending list missing"):
        unlisted(files, pending)


@pytest.mark.parametrize("line", ["own:test:test_listed", "own:test:test_listed   ", "\treason without a key"])
def test_garbled_pending_row_fails(tmp_path, line):
    _, pending = write(tmp_path, CASES, f"{LISTED}{line}\n")
    with pytest.raises(ApcornerError, match=r"pending:2: not a key and a reason"):
        pending_keys(pending)


def test_garbled_test_file_fails(tmp_path):
    files, pending = write(tmp_path, "def test_a(:\n", LISTED)
    with pytest.raises(SyntaxError):
        unlisted(files, pending)
