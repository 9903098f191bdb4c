# ------------------------------------------------------------------------------
# kit_report.py       Report of the fitted stack against the rules
# ------------------------------------------------------------------------------
import datetime
import resource
import subprocess
import tempfile
import time
from pathlib import Path

from . import rcx, stack

ROOT = Path(__file__).resolve().parent.parent.parent
LAYOUTS = ROOT / "tests" / "cases" / "field_kit"
COMMAND = "`make field-kit` (`atterm field-kit-report`)"


def run_name(root=ROOT):
    """Commit and date of a run, with a note where the tree holds changes."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True, cwd=root)
    if done.returncode != 0 or not done.stdout.strip():
        raise stack.StackError(f"no commit to name the run by: {done.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True, cwd=root).stdout.strip()
    commit = done.stdout.strip() + (" with local changes" if changed else "")
    return commit, datetime.date.today().isoformat()


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def measure(case, settings=stack.Settings()):
    """Fit, held-out values, convergence and the held-out values again at
    half the element size, for every width of the case."""
    start = time.process_time()
    results = []
    for width in case["widths"]:
        result = stack.run(case, width, settings)
        result["convergence"] = stack.convergence(case, width, result, settings=settings)
        finer = stack.held_out(case, width, result,
                               stack.Settings(settings.size / 2, settings.domain))
        result["finer"] = max(abs(fine["solver"] / row["solver"] - 1)
                              for fine, row in zip(finer, result["held_out"]))
        results.append(result)
    return results, time.process_time() - start


def solver_m2(case, results, settings=stack.Settings()):
    """The solver's M2 figures beside setRC.tcl, aF/um."""
    spacing = case["fit"][("plane", "coupling")]["spacing"]
    rows = []
    for result in results:
        width, eps = result["width"], result["permittivity"]

        def value(gap, line_spacing, quantity):
            found = stack.solved(width, gap, case["thickness"], case["drawn_width"],
                                 line_spacing, settings.size, settings.domain)
            return eps * found[quantity]

        rows.append((width, value(result["m1_gap"], None, "isolated"),
                     value(result["m1_gap"], spacing, "total"),
                     value(result["substrate_height"], None, "isolated"),
                     value(result["substrate_height"], spacing, "total")))
    return rows


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------
def _nm(value):
    return f"{value * 1000:g}"


def _rcx_section(confirmed):
    text = ("## 1 Reading of the rules\n\n"
            "OpenRCX (`openroad`, `extract_parasitics` with the rules file and the flow's tech "
            "LEF) extracted two layouts of `tests/cases/field_kit`, each with three M2 lines "
            "at 18 nm spacing and one line 9 um from them, all 100 um long, once over the "
            "substrate and once over an M1 plane. The reading of a DIST row predicts a "
            "coupling of the second column to each neighbour, a ground term of the third "
            "column on each side (the last row's on a side without a neighbour) and a "
            "resistance of the fourth column. The SPEF against that reading is given in the "
            "following table, per um, with capacitance in aF and resistance in kOhm.\n\n"
            "| layout | table | net | quantity | rules | SPEF | error |\n"
            "|---|---|---|---|---|---|---|\n")
    for layout, rows in confirmed.items():
        for row in rows:
            text += (f"| {layout} | Metal 2 {rcx.LAYOUTS[layout]} | {row['net']} "
                     f"| {row['quantity']} | {row['rules']:.6g} | {row['spef']:.6g} "
                     f"| {100 * row['error']:+.4f}% |\n")
    capacitance = [row for rows in confirmed.values() for row in rows
                   if not row["quantity"].startswith("resistance")]
    dist = [row for rows in confirmed.values() for row in rows
            if row["quantity"] == "resistance (DIST column)"]
    held = sum(row["passed"] for row in capacitance)
    text += (f"\n{held} of {len(capacitance)} capacitance figures agree within "
             f"{100 * rcx.TOLERANCE:g}%, so the coupling and ground columns are read as "
             "OpenRCX reads them. ")
    if dist and not any(row["passed"] for row in dist):
        ratio = dist[0]["spef"] / dist[0]["rules"]
        text += (f"The resistance in the SPEF is not the DIST table's fourth column but "
                 f"{ratio:.4g} times it, the value of the layer's RESOVER table, so that "
                 "column's reading as the line's resistance is not confirmed. The field "
                 "solver uses no resistance.\n\n")
    else:
        text += "\n\n"
    return text


def _fit_section(case, results):
    fits = case["fit"]
    text = ("## 2 Fitted stack\n\n"
            f"Each line is {_nm(case['thickness'])} nm thick, and its centre keeps the pitch "
            f"of the {_nm(case['drawn_width'])} nm drawing, so a narrower line sees the "
            "rules' spacing plus the width difference as its edge gap. One dielectric fills "
            "the section above a grounded plane, the M1 plane or the substrate, and the "
            "outer edge is open. The permittivity and the M1-to-M2 gap are fitted on the "
            "coupling at "
            f"{_nm(fits[('plane', 'coupling')]['spacing'])} nm and the isolated line of "
            f"{fits[('plane', 'coupling')]['table'].name}, and the M2 height over the "
            f"substrate on the isolated line of {fits[('substrate', 'isolated')]['table'].name}"
            ". These are results of the fit and no data of the kit. They are given in the "
            "following table, with the gap and height measured from the plane to the "
            "bottom of the line.\n\n"
            "| line width (nm) | permittivity | M1-to-M2 gap (nm) | M2 over the substrate (nm) "
            f"| permittivity at least {case['least_permittivity']:g} |\n|---|---|---|---|---|\n")
    for result in results:
        text += (f"| {_nm(result['width'])} | {result['permittivity']:.4f} "
                 f"| {1000 * result['m1_gap']:.2f} | {1000 * result['substrate_height']:.2f} "
                 f"| {'pass' if result['permittivity_passed'] else 'fail'} |\n")
    text += ("\nThe fit values and the solver's values at the fitted stack are given in the "
             "following table, in aF/um.\n\n| fit value | rules |"
             + "".join(f" {_nm(result['width'])} nm |" for result in results)
             + "\n|---|---|" + "---|" * len(results) + "\n")
    names = {"plane_coupling": ("plane", "coupling"), "plane_isolated": ("plane", "isolated"),
             "substrate_isolated": ("substrate", "isolated")}
    for name, fit_key in names.items():
        item = fits[fit_key]
        where = f"{item['table'].name}, {item['quantity']}" + (
            f" at {_nm(item['spacing'])} nm" if item["spacing"] else "")
        text += (f"| {where} | {item['rules']:.3f} |"
                 + "".join(f" {result['reproduced'][name]:.3f} |" for result in results) + "\n")
    return text + "\n"


def _held_section(case, results):
    count = len(results[0]["held_out"])
    text = ("## 3 Held-out values\n\n"
            "The held-out values are the coupling to one neighbour and the C_ii of the "
            "middle of three lines at every spacing of the rules from the first one named "
            "up to the switch, the least spacing at which the coupling is folded into the "
            f"ground term. Each must agree within {case['bound_pct']:g}%. The families and "
            "rows that are not used are listed with their reasons in the case file "
            f"`tests/cases/field_kit/{case['path'].name}`. Each value is a case of "
            "`tests/test_field_stack.py` named `field_kit:WIDTH:GROUP:SPACING:QUANTITY`. "
            f"The {count} values of each width are given in the following table, in "
            "aF/um.\n\n"
            "| table | spacing (nm) | quantity | rules |"
            + "".join(f" {_nm(result['width'])} nm | error |" for result in results)
            + "\n|---|---|---|---|" + "---|---|" * len(results) + "\n")
    for number, row in enumerate(results[0]["held_out"]):
        text += (f"| {row['table']} | {_nm(row['spacing'])} | {row['quantity']} "
                 f"| {row['rules']:.2f} |")
        for result in results:
            item = result["held_out"][number]
            mark = "" if item["passed"] else " miss"
            text += f" {item['solver']:.2f} | {100 * item['error']:+.2f}%{mark} |"
        text += "\n"
    text += "\n"
    for result in results:
        rows = result["held_out"]
        missed = [row for row in rows if not row["passed"]]
        worst = stack.worst(rows)
        text += (f"At {_nm(result['width'])} nm, {len(rows) - len(missed)} of {len(rows)} "
                 f"values agree within {case['bound_pct']:g}% and {len(missed)} miss. The "
                 f"worst is the {worst['quantity']} of {worst['table']} at "
                 f"{_nm(worst['spacing'])} nm, {100 * worst['error']:+.2f}%. ")
    for group in case["held_out"]:
        table, spacings = group["table"], group["spacings"]
        rising = [spacing for before, spacing in zip(spacings, spacings[1:])
                  if table.middle_total_af(spacing) > table.middle_total_af(before)]
        if not rising:
            continue
        text += (f"In {table.name} the rules' own C_ii rises with the spacing at "
                 + " and ".join(f"{_nm(spacing)} nm" for spacing in rising)
                 + ", through its ground term")
        solver = [[row["solver"] for row in result["held_out"]
                   if row["table"] == table.name and row["quantity"] == "total"]
                  for result in results]
        if all(all(after < before for before, after in zip(values, values[1:]))
               for values in solver):
            text += ", while the solver's falls at every spacing at every width"
        text += ". "
    return text.rstrip() + "\n\n"


def _convergence_section(results, settings):
    text = ("## 4 Convergence\n\n"
            f"Every solve uses an element size of {settings.size:g} of the line width on the "
            "sides of the lines, a quarter of that at their corners, and an open edge at "
            f"{settings.domain:g} times the distance from the plane's origin to the "
            "farthest line corner. Each fitted case at the fitted stack is given at other "
            "element sizes and domain sizes in the following table, as its change against "
            "the finest element and the largest domain.\n\n"
            "| line width (nm) | case | quantity | element size | nodes | aF/um | change |"
            "\n|---|---|---|---|---|---|---|\n")
    for result in results:
        for table in result["convergence"]:
            for size, value, nodes, change in table["sizes"]:
                text += (f"| {_nm(result['width'])} | {table['case']} | {table['quantity']} "
                         f"| {size:g} | {nodes} | {value:.4f} | {100 * change:+.4f}% |\n")
    text += ("\n| line width (nm) | case | quantity | domain | nodes | aF/um | change |"
             "\n|---|---|---|---|---|---|---|\n")
    for result in results:
        for table in result["convergence"]:
            for domain, value, nodes, change in table["domains"]:
                text += (f"| {_nm(result['width'])} | {table['case']} | {table['quantity']} "
                         f"| {domain:g} | {nodes} | {value:.4f} | {100 * change:+.4f}% |\n")
    text += "\n" + " ".join(
        f"At {_nm(result['width'])} nm the held-out values move by at most "
        f"{100 * result['finer']:.3f}% at half the element size." for result in results)
    return text + "\n\n"


def _setrc_section(layers, m2_rows):
    text = ("## 5 Per-layer values of setRC.tcl\n\n"
            "The flow's `setRC.tcl` holds a correlation fit over four designs, whose M1 "
            "capacitance was negative before it was raised. Its values are read in the kit "
            "Liberty's units (fF and kOhm) per um and are given in the following table. "
            "They gate nothing.\n\n| layer | resistance (kOhm/um) | capacitance (aF/um) |\n"
            "|---|---|---|\n")
    for layer, (resistance, capacitance) in layers.items():
        text += f"| {layer} | {resistance:.6g} | {capacitance * 1000:.4g} |\n"
    text += ("\nThe solver's M2 figures at the fitted stack are given beside them in the "
             "following table, in aF/um, with the middle line's C_ii taken at 18 nm "
             "spacing.\n\n"
             "| line width (nm) | isolated over M1 | middle over M1 | isolated over the "
             "substrate | middle over the substrate |\n|---|---|---|---|---|\n")
    for width, *values in m2_rows:
        text += f"| {_nm(width)} |" + "".join(f" {value:.2f} |" for value in values) + "\n"
    return text + "\n"


def report_text(case, results, confirmed, layers, m2_rows, run, cpu_seconds,
                rcx_seconds=0.0, settings=stack.Settings()):
    commit, date = run
    text = (f"Generated by {COMMAND} from a local run of commit {commit} on {date}; "
            "do not edit.\n\n# Field solver against the flow's extraction rules\n\n"
            "The field solver of *Field cases* is compared with the flow's OpenRCX "
            "pattern rules (`$FLOW_HOME/platforms/asap7/rcx_patterns.rules`, read where it "
            "lies) through a stack fitted to three of their values, since the kit gives no "
            "vertical stack. The fit values and the held-out values were fixed in "
            f"`tests/cases/field_kit/{case['path'].name}` before the fit ran any solve. "
            "Capacitance is per unit length, and aF/um equals pF/m.\n\n")
    text += _rcx_section(confirmed)
    text += _fit_section(case, results)
    text += _held_section(case, results)
    text += _convergence_section(results, settings)
    text += _setrc_section(layers, m2_rows)
    text += ("## 6 Cost\n\nThe fit, the held-out values, the convergence tables and the "
             f"M2 figures took {cpu_seconds / 60:.1f} core-minutes of one process in this "
             f"run, and the OpenRCX runs took {rcx_seconds:.1f} core-seconds.\n")
    return text


def run_report(case_path, out, settings=stack.Settings()):
    case = stack.read_case(case_path)
    run = run_name()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with tempfile.TemporaryDirectory() as folder:
        confirmed = rcx.confirm(folder, LAYOUTS)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    rcx_seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    results, cpu_seconds = measure(case, settings)
    start = time.process_time()
    m2_rows = solver_m2(case, results, settings)
    cpu_seconds += time.process_time() - start
    text = report_text(case, results, confirmed, stack.read_setrc(), m2_rows, run,
                       cpu_seconds, rcx_seconds, settings)
    Path(out).write_text(text)
    return results
