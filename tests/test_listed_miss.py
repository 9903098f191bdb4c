# ------------------------------------------------------------------------------
# test_listed_miss.py Listed misses run as strict expected failures
# ------------------------------------------------------------------------------
import pytest

pytest_plugins = ["pytester"]

CASES = '''
import pytest

@pytest.mark.miss("demo")
def test_failing_case():
    assert 1 == 2

@pytest.mark.miss("fixed")
def test_passing_case():
    assert 1 == 1
'''


@pytest.fixture
def inner(pytester, root, monkeypatch):
    pytester.makeconftest((root / "tests" / "conftest.py").read_text())
    pytester.makepyfile(test_inner=CASES)
    return pytester


def outcome(inner, monkeypatch, rows):
    pending = inner.path / "pending"
    pending.write_text("".join(f"{row}\n" for row in rows))
    monkeypatch.setenv("ATTERM_PENDING", str(pending))
    return inner.runpytest("-q", "-p", "no:cacheprovider").parseoutcomes()


def test_listed_miss_does_not_fail(inner, monkeypatch):
    result = outcome(inner, monkeypatch, ["miss:demo 0.52 fF against 0.47 fF"])
    assert result.get("xfailed") == 1 and result.get("passed") == 1
    assert "failed" not in result


def test_unlisted_miss_fails(inner, monkeypatch):
    result = outcome(inner, monkeypatch, [])
    assert result.get("failed") == 1


def test_listed_case_that_passes_fails(inner, monkeypatch):
    result = outcome(inner, monkeypatch, ["miss:demo still open", "miss:fixed passes now"])
    assert result.get("failed") == 1 and result.get("xfailed") == 1


GATED = '''
import pytest

@pytest.mark.left_out("A_x1", "ss", "timed paths")
def test_paths_missing():
    assert 1 == 2

@pytest.mark.left_out("A_x1", "ss", "points between the index")
def test_points_holding():
    assert 1 == 1
'''


@pytest.mark.parametrize("reason, outcomes", [
    ("missed gate: timed paths; path +10.2%", {"xfailed": 1, "passed": 1}),
    ("missed gates: timed paths and points between the index; figures",
     {"xfailed": 1, "failed": 1}),
    ("timed paths at ss: path +10.2%", {"failed": 1, "passed": 1}),
    ("missed gate: timed path; path +10.2%", {"failed": 1, "passed": 1}),
])
def test_left_out_row_marks_only_its_missed_gates(pytester, root, monkeypatch,
                                                  reason, outcomes):
    pytester.makeconftest((root / "tests" / "conftest.py").read_text())
    pytester.makepyfile(test_inner=GATED)
    result = outcome(pytester, monkeypatch, [f"left_out:A_x1:ss  {reason}"])
    assert result == outcomes
