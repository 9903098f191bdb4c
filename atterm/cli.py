# ------------------------------------------------------------------------------
# cli.py              The atterm command
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from . import cells
from .netlist import NetlistError, check_kit, extract, netlist_path


def _states(args):
    if not args.make and len(args.cells) != 1:
        raise ValueError("states lists one cell, or takes --make")
    for cell in args.cells:
        names = [state.name for state in cells.states(cell)]
        if args.make:
            print(f"STATES_{cell} := {' '.join(names)}")
        else:
            print("\n".join(names))


def _check(args):
    check_kit(args.kit)
    failed = []
    for cell in args.cells:
        try:
            extract(cell, args.kit)
        except NetlistError as error:
            failed.append(str(error))
    for message in failed:
        print(f"atterm: {message}", file=sys.stderr)
    if failed:
        sys.exit(1)
    for cell in args.cells:
        print(f"{cell} {netlist_path(cell, args.kit)}")


def _drop(args):
    from . import drop
    if args.check:
        listed = drop.check(args.out, args.kit)
        print(f"{args.out}: {len(listed)} cells, each in its netlist")
    else:
        print(drop.write(args.out, args.kit))


def _state(args):
    from .state import run_state
    run_state(args.cell, args.corner, args.state, args.folder, matrix=args.matrix)


def _matrix(args):
    from .state import run_matrix
    run_matrix(args.cell, args.corner, args.state, args.folder)


def _playback(args):
    from .playback import run_state
    run_state(args.cell, args.corner, args.state, args.folder)


def _cell_lib(args):
    from . import liberty
    liberty.write_cell(args.cell, args.corner, args.runs, args.out)


def _merge(args):
    from . import liberty
    folder = args.cells_folder or f"build/cells/{args.corner}"
    liberty.merge(args.corner, args.cells, args.out, folder, args.written, args.receiver)


def _report(args):
    from . import reports
    write = {"miller": reports.miller, "states": reports.states, "matrix": reports.matrix}
    write[args.kind](args.runs, args.corner, args.cells, args.out)


def _state_folders(args):
    """(state, folder) of each named state: --folder for one, else its run
    folder under --runs."""
    if args.folder and len(args.states) != 1:
        raise ValueError("--folder serves one state; give --runs for several")
    return [(state, Path(args.folder) if args.folder else
             Path(args.runs) / args.corner / args.cell / state) for state in args.states]


def _paths(args):
    from .paths import run_state
    # the states of a cell run in one process, which saves a Python start-up
    # and the reading of the kit netlist for each
    for state, folder in _state_folders(args):
        run_state(args.cell, args.corner, state, folder, args.lib, args.runs)


def _sta_paths(args):
    from . import sta
    sta.paths_report(args.cells, args.corner, args.lib, args.runs, args.out)


def _sta_load(args):
    from . import sta
    sta.load_check(args.cells, args.corner, args.lib, args.out)


def _peer(args):
    from . import peer
    if args.action == "run":
        summary = peer.run(args.cells, args.corner, args.charlib, args.folder)
        failed = sum(status["exit"] != 0 for status in summary["runs"].values())
        print(f"peer: {len(summary['runs'])} CharLib runs, {failed} ended in an error")
    elif args.action == "report":
        rows = peer.report(args.cells, args.corner, args.folder, args.lib, args.runs, args.out)
        print(f"peer: {len(rows)} pins written to {args.out}")
    else:
        from . import peer_lctime
        rows = peer_lctime.report(args.cells, args.corner, args.install_log, args.lib,
                                  args.runs, args.out)
        print(f"peer: lctime not installed, {len(rows)} pins without a value in {args.out}")


def _unseen(args):
    from .unseen import run_unseen
    for state, folder in _state_folders(args):
        run_unseen(args.cell, args.corner, state, folder)


def _unseen_cell(args):
    from .unseen import run_cell
    data = run_cell(args.cell, args.corner, args.runs, args.out)
    print(f"unseen {args.cell} at {args.corner}: {data['misses']} of "
          f"{len(data['comparisons'])} range and receiver comparisons miss")


def _run_tag(args):
    """Commit and date that name a run of the receiver job."""
    import datetime
    import subprocess
    if not args.out or not args.set:
        raise ValueError(f"receiver {args.action} takes --set and --out")
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise ValueError(f"no commit to name the run by: {done.stderr.strip()}")
    return done.stdout.strip(), datetime.date.today().isoformat()


def _receiver(args):
    from . import receiver
    if args.action == "run":
        if len(args.names) != 2:
            raise ValueError("receiver run takes one cell and one state")
        cell, state = args.names
        folder = args.folder or f"{args.runs}/{args.corner}/{cell}/{state}"
        data = receiver.run_receiver(cell, args.corner, state, folder)
        misses = ", ".join(f"{count} {model}" for model, count in data["misses"].items())
        print(f"receiver {cell} {state} at {args.corner}: of "
              f"{len(data['comparisons'])} comparisons miss {misses}")
    elif args.action == "report":
        commit, date = _run_tag(args)
        lines = receiver.report(args.names, args.corner, args.runs, args.set, commit, date)
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("\n".join(lines) + "\n")
        print(f"receiver report at {args.corner}: written to {out}")
    elif args.action == "outcome":
        from .state import write_json
        commit, date = _run_tag(args)
        data = receiver.outcome(args.names, args.corner, args.runs, args.set, commit, date)
        write_json(args.out, data)
        passed = sum(entry["pass"] for entry in data["pins"])
        print(f"receiver outcome at {args.corner}: {passed} of {len(data['pins'])} pins "
              f"and edges pass, written to {args.out}")
    else:
        if not args.outcome:
            raise ValueError("receiver rows takes --outcome, the outcome file of the run")
        for row in receiver.pending_rows(args.names, args.corner, args.runs,
                                         receiver.run_tag(args.outcome)):
            print(row)


def _driven(args):
    from . import driven
    if args.names:
        if len(args.names) != 2:
            raise ValueError("driven takes one cell and one state, or none for the sample pin")
        cell, state = args.names
        data = driven.run_state(cell, args.corner, state, args.folder)
        print(f"driven {cell} {state} at {args.corner}: {len(data['pincap'])} pins in "
              f"{data['run']['transients']} transients")
        return
    data = driven.sample_pin(args.folder)
    command = f"atterm driven --folder {args.folder} --out {args.out}"
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(driven.sample_report(data, command))
    print(f"driven {data['cell']} {data['state']} {data['pin']} {data['edge']}: "
          f"second deck within {driven.largest_difference(data) * 100:.3f}%, "
          f"written to {args.out}")


def _synth(args):
    from . import synth
    result = synth.run(args.lib, args.out, plan=synth.PLANS[args.design])
    print(f"synth: {result['proof']['equiv']} $equiv cells proven, "
          f"{sum(result['cells'].values())} cells mapped")
    for record in result["elements"]:
        print(f"  {record['element']:<24} {', '.join(record['cells'])}")


def _findings(args):
    from . import findings, sample
    cells_listed = args.cells or sample.cells(args.corner)
    summary = findings.run(
        args.corner, cells_listed,
        args.lib or str(sample.out() / "measured" / f"atterm_{args.corner}.lib"), args.runs,
        args.out or str(sample.out() / "findings" / args.corner),
        args.report or str(sample.reports() / f"findings_{args.corner}.md"))
    verdict = "met" if summary["gate_met"] else "missed"
    print(f"findings at {args.corner}: {len(summary['findings'])} findings, kit median "
          f"{summary['median_pct']:.2f}% against {summary['kit_median_pct']:g}% ({verdict})")


def _sweep(args):
    from .sweep import describe, run_state
    element = tuple(args.element) if args.element else None
    record = run_state(args.cell, args.corner, args.state, args.folder, args.out, element)
    print(f"{args.cell} {args.state} at {args.corner}: {describe(record)}")


def _sweep_missed(args):
    from .sweep import run_missed
    records = run_missed(args.runs, args.corners, args.cells, args.out, args.report)
    print(f"sweeps: {len(records)} states whose frequency check missed, "
          f"report in {args.report}")


def _hold_scan(args):
    from .sweep import run_hold_scan
    record = run_hold_scan(args.cell, args.corner, args.state, args.folder,
                           tuple(args.element), args.out)
    row, col = args.element
    for measure, order in (("asymmetry_ff", "by_asymmetry"), ("frequency_ff", "by_frequency")):
        base = record["none_held"][measure]
        held = ", ".join(f"{node} {record['held'][node][measure] * 1e3:.1f}"
                         for node in record[order][:5])
        print(f"C({row},{col}) {measure[:-3]}: {base * 1e3:.1f} aF with no node held; "
              f"held alone: {held} aF")


def _repeat_energy(args):
    from .repeat import run_cases
    records = run_cases(args.cases, args.runs, args.out, args.report, args.jobs)
    classes = [record["class"] for record in records]
    print(f"energy repeat: {len(records)} elements, "
          + ", ".join(f"{classes.count(name)} {name}" for name in sorted(set(classes)))
          + f", report in {args.report}")


def _wiring(args):
    import datetime

    from .wiring import run
    records = run(args.cells, args.corner, args.runs, args.out, args.report,
                  datetime.date.today().isoformat())
    print(f"wiring at {args.corner}: {len(records)} pins and edges, report in {args.report}")


def _field(args):
    from .field.cases import run_case, write_csv
    case, result, records = run_case(args.case, args.size)
    out = Path(args.out)
    write_csv(out, result["ports"], result["flux"])
    write_csv(out.with_name(out.stem + "_energy" + out.suffix), result["ports"], result["energy"])
    missed = [record["check"] for record in records if not record["passed"]]
    print(f"{case['name']}: {len(result['ports'])} conductors, {result['nodes']} nodes, "
          f"checks {'missed: ' + ', '.join(missed) if missed else 'passed'}, written to {out}")
    if missed:
        sys.exit(1)


def _field_report(args):
    import datetime

    from .field.cases import run_report
    run_report(args.cases, args.convergence, args.out, datetime.date.today().isoformat())
    print(f"field cases: {len(args.cases)} cases, report in {args.out}")


def _field_kit_report(args):
    from .field.kit_report import run_report
    results = run_report(args.case, args.out)
    text = ", ".join(f"{round(result['width'] * 1000)} nm: permittivity "
                     f"{result['permittivity']:.3f}, "
                     f"{sum(not row['passed'] for row in result['held_out'])} of "
                     f"{len(result['held_out'])} held-out values miss" for result in results)
    print(f"field kit stack: {text}; report in {args.out}")


def _stages(args):
    from . import budget, sample
    for corner_name, names in sample.set_cells(args.set).items():
        total = budget.stage_seconds(args.runs, corner_name, names)
        text = ", ".join(f"{kind} {seconds / 60:.1f}" for kind, seconds in total.items())
        print(f"{corner_name}: {sum(total.values()) / 60:.1f} core-minutes ({text})")


def _budget(args):
    from . import budget
    rows = set()
    for line in Path(args.pending).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            rows.add(line.split()[0])
    found = budget.misses(args.cpu_s, args.wall_s, args.cores)
    passed, text = budget.verdict(found, rows)
    print(f"budget: {args.cpu_s / 60:.1f} core-minutes, {args.wall_s / 60:.1f} minutes of "
          f"wall on {args.cores} cores; {text}")
    if not passed:
        sys.exit(1)


def _section(args):
    cells.write_section(args.name, args.out)


def _sections(args):
    for name, table in cells.method().items():
        if isinstance(table, dict) and cells.write_section(name, Path(args.out) / f"{name}.json"):
            print(f"method table {name} changed")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atterm")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("states", help="list the static states of a cell")
    command.add_argument("cells", nargs="+", metavar="cell")
    command.add_argument("--make", action="store_true",
                         help="one make assignment per cell, for every cell given")
    command.set_defaults(run=_states)

    command = commands.add_parser("check", help="find cells in the kit netlists")
    command.add_argument("cells", nargs="+")
    command.add_argument("--kit", default="asap7")
    command.set_defaults(run=_check)

    command = commands.add_parser("drop", help="the drop's cell list from the kit netlists")
    command.add_argument("--out", default="sets/drop.txt")
    command.add_argument("--kit", default="asap7")
    command.add_argument("--check", action="store_true",
                         help="check the list against the netlists instead of writing it")
    command.set_defaults(run=_drop)

    command = commands.add_parser("state", help="preamble and measurements of one state")
    command.add_argument("cell")
    command.add_argument("state")
    command.add_argument("--corner", default="tt")
    command.add_argument("--folder", required=True)
    command.add_argument("--matrix", action="store_true")
    command.set_defaults(run=_state)

    command = commands.add_parser("matrix", help="terminal matrix of one state")
    command.add_argument("cell")
    command.add_argument("state")
    command.add_argument("--corner", default="tt")
    command.add_argument("--folder", required=True)
    command.set_defaults(run=_matrix)

    command = commands.add_parser("playback", help="matrix playback of one state")
    command.add_argument("cell")
    command.add_argument("state")
    command.add_argument("--corner", default="tt")
    command.add_argument("--folder", required=True)
    command.set_defaults(run=_playback)

    command = commands.add_parser("cell-lib", help="Liberty of one cell from its states")
    command.add_argument("cell")
    command.add_argument("--corner", default="tt")
    command.add_argument("--runs", required=True)
    command.add_argument("--out", required=True)
    command.set_defaults(run=_cell_lib)

    command = commands.add_parser("merge", help="one library per corner")
    command.add_argument("cells", nargs="*")
    command.add_argument("--corner", default="tt")
    command.add_argument("--out", required=True)
    command.add_argument("--cells", dest="cells_folder", metavar="DIR",
                         help="per-cell libraries (default: build/cells/CORNER)")
    command.add_argument("--written", action="store_true",
                         help="the written library, with only the receiver tables "
                              "that --receiver passes")
    command.add_argument("--receiver", metavar="OUTCOME",
                         help="outcome file of the receiver job at the corner")
    command.set_defaults(run=_merge)

    command = commands.add_parser("report", help="short report from the state results")
    command.add_argument("kind", choices=["miller", "states", "matrix"])
    command.add_argument("cells", nargs="+")
    command.add_argument("--corner", default="tt")
    command.add_argument("--runs", default="build/runs")
    command.add_argument("--out", required=True)
    command.set_defaults(run=_report)

    command = commands.add_parser("paths", help="timed inverter paths of states of a cell")
    command.add_argument("cell")
    command.add_argument("states", nargs="+")
    command.add_argument("--corner", default="tt")
    command.add_argument("--folder", help="run folder of a single state (default: under --runs)")
    command.add_argument("--lib", required=True, help="written library")
    command.add_argument("--runs", required=True, help="run folders of every state")
    command.set_defaults(run=_paths)

    command = commands.add_parser("sta-paths", help="OpenSTA paths against ngspice")
    command.add_argument("cells", nargs="+")
    command.add_argument("--corner", default="tt")
    command.add_argument("--lib", required=True)
    command.add_argument("--runs", required=True)
    command.add_argument("--out", required=True)
    command.set_defaults(run=_sta_paths)

    command = commands.add_parser("sta-load", help="OpenSTA load of every written pin")
    command.add_argument("cells", nargs="+")
    command.add_argument("--corner", default="tt")
    command.add_argument("--lib", required=True)
    command.add_argument("--out", required=True)
    command.set_defaults(run=_sta_load)

    command = commands.add_parser("peer", help="CharLib and lctime peer runs and reports")
    command.add_argument("action", choices=["run", "report", "lctime"])
    command.add_argument("cells", nargs="+")
    command.add_argument("--corner", default="tt")
    command.add_argument("--folder", default="build/peer")
    command.add_argument("--charlib", default="build/peer/venv/bin/charlib")
    command.add_argument("--lib", default="lib/measured/atterm_tt.lib", help="measured library")
    command.add_argument("--runs", default="build/runs")
    command.add_argument("--install-log", default="reports/peer_lctime_install.txt")
    command.add_argument("--out", default="reports/peer_charlib.md")
    command.set_defaults(run=_peer)

    command = commands.add_parser("unseen", help="model between the index points, states of a cell")
    command.add_argument("cell")
    command.add_argument("states", nargs="+")
    command.add_argument("--corner", default="tt")
    command.add_argument("--folder", help="run folder of a single state (default: under --runs)")
    command.add_argument("--runs", default="build/runs")
    command.set_defaults(run=_unseen)

    command = commands.add_parser("unseen-cell",
                                  help="ranges and receiver tables between the index points")
    command.add_argument("cell")
    command.add_argument("--corner", default="tt")
    command.add_argument("--runs", default="build/runs")
    command.add_argument("--out", required=True)
    command.set_defaults(run=_unseen_cell)

    command = commands.add_parser("receiver",
                                  help="receiver playback of one state, or its pending rows")
    command.add_argument("action", choices=["run", "rows", "outcome", "report"])
    command.add_argument("names", nargs="+", help="run: CELL STATE; rows, outcome and "
                         "report: CELLS")
    command.add_argument("--corner", default="tt")
    command.add_argument("--runs", default="build/runs")
    command.add_argument("--folder", help="run: default RUNS/CORNER/CELL/STATE")
    command.add_argument("--set", help="outcome and report: the set whose job it is")
    command.add_argument("--out", help="outcome and report: the file written")
    command.add_argument("--outcome", help="rows: the outcome file of the run that "
                                           "the rows name")
    command.set_defaults(run=_receiver)

    command = commands.add_parser("driven",
                                  help="driven receiver pieces of a state, or of the "
                                       "sample pin")
    command.add_argument("names", nargs="*", metavar="CELL STATE",
                         help="a state whose run folder is --folder; none: the sample pin")
    command.add_argument("--corner", default="tt")
    command.add_argument("--folder", required=True,
                         help="run folder of the state, or of the sample state")
    command.add_argument("--out", default="reports/driven_sample_pin.md")
    command.set_defaults(run=_driven)

    command = commands.add_parser("synth", help="Yosys mapping and proof on the written library")
    command.add_argument("--design", choices=("sample", "drop"), default="sample")
    command.add_argument("--lib", required=True)
    command.add_argument("--out", required=True)
    command.set_defaults(run=_synth)

    command = commands.add_parser("findings", help="findings against the shipped Liberty")
    command.add_argument("cells", nargs="*", help="default: the cells of the set at the corner")
    command.add_argument("--corner", default="tt")
    command.add_argument("--lib", help="default: build/SET/measured/atterm_CORNER.lib")
    command.add_argument("--runs", default="build/runs")
    command.add_argument("--out", help="default: build/SET/findings/CORNER")
    command.add_argument("--report", help="default: reports/SET/findings_CORNER.md")
    command.set_defaults(run=_findings)

    command = commands.add_parser("sweep", help="matrix of one state across frequency")
    command.add_argument("cell")
    command.add_argument("state")
    command.add_argument("--corner", default="tt")
    command.add_argument("--folder", required=True, help="the state's run folder")
    command.add_argument("--out", required=True)
    command.add_argument("--element", nargs=2, metavar=("ROW", "COL"),
                         help="default: the worst element of the frequency check")
    command.set_defaults(run=_sweep)

    command = commands.add_parser("sweep-missed",
                                  help="sweep every matrix state whose frequency check missed")
    command.add_argument("cells", nargs="+")
    command.add_argument("--corners", nargs="+", default=["tt", "ff", "ss"])
    command.add_argument("--runs", default="build/runs")
    command.add_argument("--out", default="build/proof/sweep")
    command.add_argument("--report", default="reports/matrix_sweep.md")
    command.set_defaults(run=_sweep_missed)

    command = commands.add_parser("hold-scan", help="hold each transistor node of a state "
                                  "and rank them by what they carry of one element")
    command.add_argument("cell")
    command.add_argument("state")
    command.add_argument("--corner", default="tt")
    command.add_argument("--folder", required=True, help="the state's run folder")
    command.add_argument("--element", nargs=2, metavar=("ROW", "COL"), required=True)
    command.add_argument("--out", required=True)
    command.set_defaults(run=_hold_scan)

    command = commands.add_parser("repeat-energy",
                                  help="energy-form elements again at other ramps and steps")
    command.add_argument("cases", help="case file, one [[case]] table per element")
    command.add_argument("--runs", default="build/runs")
    command.add_argument("--out", default="build/proof/repeat")
    command.add_argument("--report", default="reports/energy_repeat.md")
    command.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    command.set_defaults(run=_repeat_energy)

    command = commands.add_parser("wiring", help="share of the extracted wiring in each "
                                  "pin's capacitance, .sp against .cdl")
    command.add_argument("cells", nargs="+")
    command.add_argument("--corner", default="tt")
    command.add_argument("--runs", default="build/runs")
    command.add_argument("--out", default="build/wiring")
    command.add_argument("--report", default="reports/wiring_tt.md")
    command.set_defaults(run=_wiring)

    command = commands.add_parser("field", help="C per unit length of one cross-section "
                                  "case, as CSV")
    command.add_argument("case")
    command.add_argument("--out", required=True, help="CSV of the flux form; the energy "
                         "form goes beside it with _energy added")
    command.add_argument("--size", type=float, help="default: the case's own element size")
    command.set_defaults(run=_field)

    command = commands.add_parser("field-report", help="every field case against its "
                                  "closed form, and a convergence table")
    command.add_argument("cases", nargs="+")
    command.add_argument("--convergence", required=True, help="the case whose sizes are swept")
    command.add_argument("--out", default="reports/field_cases.md")
    command.set_defaults(run=_field_report)

    command = commands.add_parser("field-kit-report", help="the field solver against the "
                                  "flow's OpenRCX rules through a fitted stack")
    command.add_argument("--case", default="tests/cases/field_kit/stack.toml")
    command.add_argument("--out", default="reports/field_kit_stack.md")
    command.set_defaults(run=_field_kit_report)

    command = commands.add_parser("section", help="one method.toml table, rewritten only "
                                  "when it changes")
    command.add_argument("name")
    command.add_argument("--out", required=True)
    command.set_defaults(run=_section)

    command = commands.add_parser("sections", help="every method.toml table, each rewritten "
                                  "only when it changes")
    command.add_argument("--out", required=True, help="folder of the table files")
    command.set_defaults(run=_sections)

    command = commands.add_parser("stages", help="core-minutes per stage of a set's states")
    command.add_argument("--set", required=True)
    command.add_argument("--runs", default="build/runs")
    command.set_defaults(run=_stages)

    command = commands.add_parser("budget", help="CPU and wall time of a CI run against "
                                  "its budget and the pending list")
    command.add_argument("--cpu-s", type=float, required=True)
    command.add_argument("--wall-s", type=float, required=True)
    command.add_argument("--cores", type=int, required=True)
    command.add_argument("--pending", default="signoff/pending")
    command.set_defaults(run=_budget)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except Exception as error:
        print(f"atterm: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
