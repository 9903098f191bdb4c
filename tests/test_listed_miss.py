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


# ------------------------------------------------------------------------------
# Rows of runs outside CI
# ------------------------------------------------------------------------------
CI_CELLS = {"tt": ["A_x1", "B_x2"], "ff": ["A_x1"]}


@pytest.mark.parametrize("key, inside", [
    ("left_out:A_x1:tt", True),
    ("left_out:B_x2:ff", False),
    ("left_out:receiver:A_x1:D:rise:tt", False),
    ("miss:matrix:A_x1:tt", True),
    ("miss:matrix:A_x1:ff", False),
    ("miss:miller_quiet:A_x1:ff", True),
    ("miss:miller_quiet:B_x2:ff", False),
    ("miss:playback:B_x2", True),
    ("miss:budget:ci", True),
    ("miss:budget:sample", False),
    ("miss:peer_charlib", False),
    ("miss:peer_lctime", False),
    ("miss:driven_voltage_dependent", True),
    ("unbuilt:field_kit_stack", True),
    ("atterm:liberty:tt/present", True),
])
def test_ci_rows_are_told_from_the_others(key, inside):
    from conftest import ci_row
    assert ci_row(key, CI_CELLS) is inside


def test_run_tag_needs_set_commit_and_date():
    from conftest import RUN_TAG
    assert RUN_TAG.search("figures (make receiver, set sample, commit 410576f, 2026-12-20)")
    for text in ("set sample, commit 410576f", "commit 410576f, 2026-12-20",
                 "set sample, commit main, 2026-12-20", "set sample, commit 410576f, 20-12-2026"):
        assert not RUN_TAG.search(text), text


def test_every_row_from_a_run_outside_ci_names_its_run(root):
    from atterm import sample
    from conftest import RUN_TAG, ci_row, pending_rows
    ci_cells = sample.set_cells("ci")
    untagged = [key for key, reason in pending_rows().items()
                if not ci_row(key, ci_cells) and not RUN_TAG.search(reason)]
    assert not untagged, f"{len(untagged)} rows from runs outside CI name no set, " \
                         f"commit and date, first {untagged[0]}"
