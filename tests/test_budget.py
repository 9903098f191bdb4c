# ------------------------------------------------------------------------------
# test_budget.py      CPU time of the set's targets and of a CI run
# ------------------------------------------------------------------------------
import json
import math

import pytest

from atterm import budget, cells, sample
from atterm.budget import BudgetError

LIMITS = {"ci_core_minutes": 90.0, "ci_wall_minutes_8_cores": 20.0, "ci_wall_minutes": 60.0}


def run_seconds(path):
    try:
        return budget.run_seconds(path)
    except BudgetError as error:
        raise AssertionError(str(error)) from None


def corner_seconds(runs, corner_name, cell_names):
    return budget.stage_seconds(runs, corner_name, cell_names)


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------
def write_run(folder, kind, run):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{kind}.json").write_text(json.dumps({"run": run}))


def test_seconds_add_ngspice_and_python(tmp_path):
    write_run(tmp_path, "unseen", {"child_cpu_s": 2.5, "own_cpu_s": 1.25})
    write_run(tmp_path, "result", {"child_cpu_s": 4.0})
    (tmp_path / "playback.json").write_text(json.dumps(
        {"run": {"wall_s": 9.0}, "cpu_s": {"linear": 1.5, "transistor": 6.0}}))
    assert run_seconds(tmp_path / "unseen.json") == 3.75
    assert run_seconds(tmp_path / "result.json") == 4.0
    assert run_seconds(tmp_path / "playback.json") == 7.5


@pytest.mark.parametrize("text", ["", "{}", '{"run": {}}', '{"run": {"child_cpu_s": "x"}}',
                                  '{"run": {"child_cpu_s": -1}}', '{"run": {"child_cpu_s": NaN}}'])
def test_garbled_run_entry_fails(tmp_path, text):
    (tmp_path / "paths.json").write_text(text)
    with pytest.raises(AssertionError, match="paths.json"):
        run_seconds(tmp_path / "paths.json")


def test_missing_target_fails(tmp_path):
    cell = "DLLx2_ASAP7_75t_R"
    for state in cells.states(cell):
        for kind in budget.EVERY_STATE[:-1]:
            write_run(tmp_path / "tt" / cell / state.name, kind, {"child_cpu_s": 1.0})
    with pytest.raises(BudgetError, match="paths.json missing"):
        corner_seconds(tmp_path, "tt", [cell])
    for state in cells.states(cell):
        write_run(tmp_path / "tt" / cell / state.name, "paths", {"child_cpu_s": 1.0})
    write_run(tmp_path / "tt" / cell / cells.states(cell)[0].name, "matrix", {"child_cpu_s": 30.0})
    count = len(cells.states(cell))
    assert corner_seconds(tmp_path, "tt", [cell]) == {
        "result": count, "unseen": count, "paths": count, "matrix": 30.0}


# ------------------------------------------------------------------------------
# Budget of a CI run
# ------------------------------------------------------------------------------
def test_budgets_are_read():
    assert budget.budgets() == LIMITS


def test_budget_just_inside_and_past():
    assert budget.misses(90 * 60.0, 20 * 60.0, 8, LIMITS) == []
    assert budget.misses(90 * 60.0 + 6, 20 * 60.0, 8, LIMITS) == \
        ["90.1 core-minutes against 90"]
    assert budget.misses(90 * 60.0, 20 * 60.0 + 6, 8, LIMITS) == \
        ["20.1 minutes of wall on 8 cores against 20"]
    assert budget.misses(60 * 60.0, 60 * 60.0, 2, LIMITS) == []
    assert budget.misses(60 * 60.0, 60 * 60.0 + 6, 2, LIMITS) == \
        ["60.1 minutes of wall on 2 cores against 60"]


@pytest.mark.parametrize("cpu, wall, cores", [
    (float("nan"), 60.0, 8), (-1.0, 60.0, 8), (60.0, "12", 8), (60.0, 60.0, 0)])
def test_garbled_figures_fail(cpu, wall, cores):
    with pytest.raises(BudgetError):
        budget.misses(cpu, wall, cores, LIMITS)


def test_missing_or_garbled_budget_table_fails(tmp_path):
    path = tmp_path / "method.toml"
    path.write_text("[spice]\noptions = 'x'\n")
    with pytest.raises(BudgetError, match="no \\[budget\\] table"):
        budget.budgets(path)
    path.write_text("[budget]\nci_core_minutes = 90\n")
    with pytest.raises(BudgetError, match="needs ci_core_minutes"):
        budget.budgets(path)


# ------------------------------------------------------------------------------
# Figures of the built set
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner_name", list(sample.set_cells()))
def test_every_target_of_the_set_has_a_run_entry(root, record_property, corner_name):
    # the core-minutes per corner and kind are reported with the run; the
    # budget itself is on the whole .ci/run
    total = corner_seconds(root / "build" / "runs", corner_name, sample.cells(corner_name))
    text = ", ".join(f"{kind} {seconds / 60:.1f}" for kind, seconds in total.items())
    record_property("core_minutes", f"{sum(total.values()) / 60:.1f} ({text})")
    print(f"{corner_name}: {sum(total.values()) / 60:.1f} core-minutes ({text})")
    assert total["result"] > 0


@pytest.mark.parametrize("found, rows, passed", [
    ([], set(), True),
    (["91.0 core-minutes against 90"], set(), False),
    (["91.0 core-minutes against 90"], {"miss:budget:ci"}, True),
    ([], {"miss:budget:ci"}, False),
])
def test_budget_row_is_a_strict_listed_miss(found, rows, passed):
    assert budget.verdict(found, rows)[0] is passed


def test_budget_command_reads_the_pending_list(tmp_path, capsys):
    from atterm import cli
    pending = tmp_path / "pending"
    pending.write_text("miss:budget:ci  figures of a run\n")
    cli.main(["budget", "--cpu-s", "6000", "--wall-s", "600", "--cores", "8",
              "--pending", str(pending)])
    assert "listed miss miss:budget:ci: 100.0 core-minutes against 90" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        cli.main(["budget", "--cpu-s", "60", "--wall-s", "600", "--cores", "8",
                  "--pending", str(pending)])
    with pytest.raises(SystemExit):
        cli.main(["budget", "--cpu-s", "60", "--wall-s", "600", "--cores", "8",
                  "--pending", str(tmp_path / "nowhere")])


# ------------------------------------------------------------------------------
# Job records
# ------------------------------------------------------------------------------
def test_job_record_counts_the_childrens_cpu_time(tmp_path):
    # a child that spends about 1.5 core-seconds, against a second count of
    # its own, from Python's resource usage
    import resource
    import subprocess
    script = ("source mk/record.sh; "
              "python3 -c 'import resource, time\n"
              "end = time.process_time() + 1.5\n"
              "while time.process_time() < end: pass' ; "
              f"cpu_minutes {tmp_path / 'times.txt'}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["bash", "-c", script], capture_output=True, text=True,
                          cwd=sample.ROOT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert done.returncode == 0, done.stderr
    spent = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    assert float(done.stdout) == pytest.approx(spent, abs=0.0051)
    assert 0.02 <= float(done.stdout) <= 0.04
    # a times file that cannot be read gives no figure
    bad = subprocess.run(["bash", "-c", f"source mk/record.sh; cpu_minutes /nowhere/times.txt"],
                         capture_output=True, text=True, cwd=sample.ROOT)
    assert bad.returncode != 0 and bad.stdout.strip() == ""


def test_stages_command_prints_each_corner(tmp_path, monkeypatch, capsys):
    from atterm import cli
    cell = "DLLx2_ASAP7_75t_R"
    for state in cells.states(cell):
        for kind in budget.EVERY_STATE:
            write_run(tmp_path / "tt" / cell / state.name, kind, {"child_cpu_s": 6.0})
    monkeypatch.setattr(sample, "set_cells", lambda name: {"tt": [cell]})
    cli.main(["stages", "--set", "x", "--runs", str(tmp_path)])
    count = len(cells.states(cell))
    each = f"{count * 6.0 / 60:.1f}"
    assert capsys.readouterr().out == (
        f"tt: {3 * count * 6.0 / 60:.1f} core-minutes (result {each}, unseen {each}, "
        f"paths {each})\n")
    (tmp_path / "tt" / cell / cells.states(cell)[0].name / "paths.json").unlink()
    with pytest.raises(SystemExit):
        cli.main(["stages", "--set", "x", "--runs", str(tmp_path)])
    assert "paths.json missing" in capsys.readouterr().err
