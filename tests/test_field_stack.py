# ------------------------------------------------------------------------------
# test_field_stack.py Fitted M2 stack against the flow's OpenRCX rules
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from atterm.field import kit_report, rules, stack
from atterm.field.mesh import Conductor, Geometry, MeshError, check
from atterm.field.rules import RulesError
from atterm.field.solver import solve
from atterm.field.stack import StackError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "field_kit" / "stack.toml"
FIT_BOUND = 0.01                # synthetic stack fitted back


@pytest.fixture(scope="module")
def case():
    return stack.read_case(CASE)


@pytest.fixture(scope="module")
def kit_runs(case):
    return {width: stack.run(case, width) for width in case["widths"]}


def changed_case(tmp_path, old, new, count=1):
    text = CASE.read_text()
    assert text.count(old) == count, old
    path = tmp_path / "stack.toml"
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------------------
# Case file
# ------------------------------------------------------------------------------
def test_case_names_three_fit_values_and_28_held_out_values(case):
    assert sorted(case["fit"]) == [("plane", "coupling"), ("plane", "isolated"),
                                   ("substrate", "isolated")]
    assert case["fit"][("plane", "coupling")]["table"].name == "Metal 2 OVER 1"
    assert case["fit"][("substrate", "isolated")]["table"].name == "Metal 2 OVER 0"
    count = sum(len(group["spacings"]) * len(group["quantities"])
                for group in case["held_out"])
    assert count == 28
    assert case["widths"] == [0.018, 0.013] and case["thickness"] == 0.036
    assert case["bound_pct"] == 5.0 and case["least_permittivity"] == 1.0


def test_limits_file_holds_no_key_for_the_held_out_bound():
    # the bound is named once, in the case file, while spec/limits.toml has no key for it
    text = (ROOT / "spec" / "limits.toml").read_text()
    assert "held_out" not in text and "closed_form_pct" in text


def test_excluded_families_break_monotonicity_as_the_case_says(case):
    under3 = case["rules"].table(2, "UNDER 3").middle_total_af(0.018)
    under4 = case["rules"].table(2, "UNDER 4").middle_total_af(0.018)
    assert round(under3) == 277 and round(under4) == 298
    for group in case["held_out"]:
        table = group["table"]
        assert all(row.coupling == 0 for row in table.rows if row.spacing >= group["switch"])


@pytest.mark.parametrize("old, new, message", [
    ('spacings           = [0.036, 0.045, 0.054, 0.063, 0.072]',
     'spacings           = [0.036, 0.045, 0.063, 0.072]', "not every spacing"),
    ('spacings           = [0.036, 0.045, 0.054, 0.063, 0.072]',
     'spacings           = [0.036, 0.045, 0.054, 0.063, 0.072, 0.081]', "not every spacing"),
    ('spacings           = [0.036, 0.045, 0.054, 0.063, 0.072]',
     'spacings           = [0.036, 0.045, 0.054, 0.063, 0.073]', "is not on the table"),
    ('spacings           = [0.036, 0.045, 0.054, 0.063, 0.072]',
     'spacings           = [0.018, 0.036, 0.045, 0.054, 0.063, 0.072]', "is a fit value"),
    ('quantities         = ["coupling", "total"]\nspacings           = [0.036',
     'quantities         = ["coupling", "ground"]\nspacings           = [0.036', "not among"),
    ('kit                = "asap7"', 'kit                = "nokit"',
     "unknown kit 'nokit', known kits: asap7"),
    ('sha256             = "32a1', 'sha256             = "42a1', "is not the file"),
    ("bound_pct          = 5.0", "bound_pct          = 0.0", "bound_pct missing or not"),
    ("widths             = [0.018, 0.013]", "widths             = [0.019, 0.013]",
     "wider than the drawing"),
    ('sets               = ["substrate_height"]', 'sets               = ["m1_gap"]',
     "neither"),
    ('table              = "OVER 0"\nquantity', 'table              = "OVER 1"\nquantity',
     "name one table"),
    ('reason             = """Its coupling', 'reason             = """ """\nnote = """Its',
     "no reason"),
])
def test_case_file_that_breaks_a_rule_fails(tmp_path, old, new, message):
    with pytest.raises((StackError, RulesError), match=message):
        stack.read_case(changed_case(tmp_path, old, new))


def test_missing_or_garbled_case_file_fails(tmp_path):
    with pytest.raises(StackError, match="case file missing"):
        stack.read_case(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[rules\nkit = 1\n")
    with pytest.raises(StackError, match="garbled.toml"):
        stack.read_case(garbled)
    text = CASE.read_text()
    start = text.index("[judge]")
    (tmp_path / "no_judge.toml").write_text(text[:start] + text[text.index("\n\n", start):])
    with pytest.raises(StackError, match=r"no \[judge\] section"):
        stack.read_case(tmp_path / "no_judge.toml")


def test_rules_file_changed_since_the_case_was_fixed_fails(tmp_path):
    copy = tmp_path / "rcx_patterns.rules"
    copy.write_text(rules.rules_path().read_text().replace("0.036 4.79885e-05",
                                                           "0.036 4.79886e-05"))
    with pytest.raises(StackError, match="is not the file that stack.toml was fixed on"):
        stack.read_case(CASE, rules_file=copy)


# ------------------------------------------------------------------------------
# Judgement at its limits
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("share, passes", [(1.0499, True), (1.0501, False),
                                           (0.9501, True), (0.9499, False)])
def test_held_out_bound_just_inside_and_just_past(share, passes):
    error, passed = stack.judge(100.0 * share, 100.0, 5.0)
    assert error == pytest.approx(share - 1) and passed is passes


@pytest.mark.parametrize("permittivity, passes", [(0.999, False), (1.0, True), (1.001, True)])
def test_permittivity_below_one_fails(permittivity, passes):
    assert stack.permittivity_passes(permittivity, 1.0) is passes


def test_run_fails_on_a_permittivity_below_one_though_every_value_holds(case, monkeypatch):
    monkeypatch.setattr(stack, "fit", lambda *args: {
        "permittivity": 0.95, "m1_gap": 0.04, "substrate_height": 0.1, "reproduced": {}})
    monkeypatch.setattr(stack, "held_out", lambda *args: [{"passed": True, "error": 0.0}])
    result = stack.run(case, 0.018)
    assert result["permittivity_passed"] is False and result["passed"] is False


@pytest.mark.parametrize("order", [1, -1])
def test_worst_held_out_value_in_either_order(order):
    rows = [{"error": 0.02, "name": "a"}, {"error": -0.06, "name": "b"},
            {"error": 0.05, "name": "c"}][::order]
    assert stack.worst(rows)["name"] == "b"
    with pytest.raises(StackError, match="no held-out value"):
        stack.worst([])


def test_miss_key_names_width_group_spacing_and_quantity():
    row = {"group": "plane", "spacing": 0.063, "quantity": "coupling"}
    assert stack.key(0.013, row) == "field_kit:13nm:plane:63nm:coupling"


# ------------------------------------------------------------------------------
# Cross-sections
# ------------------------------------------------------------------------------
def test_narrow_lines_keep_the_drawn_pitch():
    geometry = stack.geometry(0.013, 0.04, 0.036, 0.018, spacing=0.018, domain=10.0)
    left, middle, right, plane = geometry.conductors
    assert right.center[0] - right.width / 2 - (middle.center[0] + middle.width / 2) \
        == pytest.approx(0.023)
    assert middle.center[1] - middle.height / 2 == pytest.approx(0.04)
    assert plane.kind == "plane" and not plane.port
    assert geometry.radius == pytest.approx(10.0 * math.hypot(0.036 + 0.0065, 0.076))


def test_rectangles_that_touch_or_reach_the_plane_are_refused():
    def section(*conductors):
        return Geometry(outer="halfdisk", boundary="open", radius=1.0,
                        conductors=list(conductors))
    with pytest.raises(MeshError, match="conductors a and b touch"):
        check(section(Conductor("a", "rect", center=(0.0, 0.1), width=0.02, height=0.04),
                      Conductor("b", "rect", center=(0.02, 0.1), width=0.02, height=0.04)))
    with pytest.raises(MeshError, match="touches the ground plane"):
        check(section(Conductor("a", "rect", center=(0.0, 0.02), width=0.02, height=0.04)))
    with pytest.raises(MeshError, match="width and height must be positive"):
        check(section(Conductor("a", "rect", center=(0.0, 0.1), width=0.0, height=0.04)))
    with pytest.raises(MeshError, match="touches the outer boundary"):
        check(section(Conductor("a", "rect", center=(0.0, 0.98), width=0.02, height=0.04)))


def test_three_lines_give_a_symmetric_matrix_and_agreeing_forms():
    result = solve(stack.geometry(0.018, 0.04, 0.036, 0.018, spacing=0.036), stack.SIZE)
    flux, energy = result["flux"], result["energy"]
    assert result["ports"] == ["left", "middle", "right"]
    assert flux[0, 1] == pytest.approx(flux[2, 1], rel=1e-3)
    assert flux[0, 1] == pytest.approx(flux[1, 0], rel=1e-3)
    assert (flux < 0).sum() == 6
    # the open edge makes the two forms differ a little
    assert energy[1, 1] == pytest.approx(flux[1, 1], rel=5e-3)


# ------------------------------------------------------------------------------
# Fit on a synthetic stack
# ------------------------------------------------------------------------------
def test_synthetic_stack_is_fitted_back():
    permittivity, gap, height = 3.0, 0.032, 0.12
    width, thickness, drawn, spacing = 0.018, 0.036, 0.018, 0.018
    settings = stack.Settings()

    def made(distance, line_spacing, quantity):
        # the solver's own figures with the dielectric as a layer
        return stack.solved(width, distance, thickness, drawn, line_spacing, settings.size,
                            settings.domain, permittivity)[quantity]

    targets = {"plane_coupling": made(gap, spacing, "coupling"), "spacing": spacing,
               "plane_isolated": made(gap, None, "isolated"),
               "substrate_isolated": made(height, None, "isolated")}
    fitted = stack.fit(targets, width, thickness, drawn, settings)
    assert fitted["permittivity"] == pytest.approx(permittivity, rel=FIT_BOUND)
    assert fitted["m1_gap"] == pytest.approx(gap, rel=FIT_BOUND)
    assert fitted["substrate_height"] == pytest.approx(height, rel=FIT_BOUND)


def test_unreachable_fit_values_fail():
    targets = {"plane_coupling": 200.0, "spacing": 0.018, "plane_isolated": 100.0,
               "substrate_isolated": 60.0}
    with pytest.raises(StackError, match="no M1-to-M2 gap from 0.005 to 0.2 um"):
        stack.fit(targets, 0.018, 0.036, 0.018)


# ------------------------------------------------------------------------------
# The kit's rules
# ------------------------------------------------------------------------------
def held_params():
    try:
        case = stack.read_case(CASE)
    except (StackError, RulesError) as error:
        return [pytest.param(None, None, str(error), id="case-unreadable")]
    params = []
    for width in case["widths"]:
        for group in case["held_out"]:
            for spacing in group["spacings"]:
                for quantity in group["quantities"]:
                    row = {"group": group["name"], "spacing": spacing, "quantity": quantity}
                    name = stack.key(width, row)
                    params.append(pytest.param(width, row, None, id=name,
                                               marks=pytest.mark.miss(name)))
    return params


@pytest.mark.parametrize("width", [0.018, 0.013])
def test_fit_reproduces_the_fit_values(case, kit_runs, width):
    result = kit_runs[width]
    for name, value in stack.targets(case).items():
        if name != "spacing":
            assert result["reproduced"][name] == pytest.approx(value, rel=1e-3), name


@pytest.mark.parametrize("width", [0.018, 0.013])
def test_fitted_permittivity_is_at_least_one(case, kit_runs, width):
    assert kit_runs[width]["permittivity_passed"], kit_runs[width]["permittivity"]


@pytest.mark.parametrize("width, row, unreadable", held_params())
def test_held_out_value_within_the_bound(case, kit_runs, width, row, unreadable):
    assert unreadable is None, unreadable
    found = [item for item in kit_runs[width]["held_out"]
             if (item["group"], item["spacing"], item["quantity"])
             == (row["group"], row["spacing"], row["quantity"])]
    assert len(found) == 1
    item = found[0]
    assert item["passed"], (f"{item['solver']:.3f} aF/um against {item['rules']:.3f} in "
                            f"{item['table']}, {100 * item['error']:+.2f}%")


def test_element_size_of_the_fitted_cases_is_fine_enough(case, kit_runs):
    # a tenth of the synthetic fit's bound between the element size and half of it
    result = kit_runs[0.018]
    for _, gap, spacing, quantity in stack.fitted_cases(case, result):
        values = [stack.solved(0.018, gap, case["thickness"], case["drawn_width"], spacing,
                               size, stack.DOMAIN)[quantity]
                  for size in (stack.SIZE, stack.SIZE / 2)]
        assert abs(values[0] / values[1] - 1) < FIT_BOUND / 10


# ------------------------------------------------------------------------------
# setRC.tcl and the report
# ------------------------------------------------------------------------------
def test_setrc_layers(tmp_path):
    layers = stack.read_setrc()
    assert list(layers) == [f"M{number}" for number in range(1, 8)]
    assert layers["M2"] == (pytest.approx(4.62311e-02), pytest.approx(1.84542e-01))
    garbled = tmp_path / "setRC.tcl"
    garbled.write_text("set_layer_rc -layer M2 -resistance 4.6E-02 -capacitance x\n")
    with pytest.raises(StackError, match="setRC.tcl:1: garbled line"):
        stack.read_setrc(garbled)
    garbled.write_text("set_wire_rc -signal -resistance 1 -capacitance 1\n")
    with pytest.raises(StackError, match="no set_layer_rc -layer line"):
        stack.read_setrc(garbled)
    with pytest.raises(StackError, match="setRC file missing"):
        stack.read_setrc(tmp_path / "none.tcl")


def test_report_names_its_command_and_run_and_marks_the_misses(case):
    rows = []
    for group in case["held_out"]:
        for spacing in group["spacings"]:
            for quantity in group["quantities"]:
                rule = (group["table"].coupling_af(spacing) if quantity == "coupling"
                        else group["table"].middle_total_af(spacing))
                share = 1.06 if spacing == group["spacings"][0] else 1.01
                error, passed = stack.judge(rule * share, rule, case["bound_pct"])
                rows.append({"group": group["name"], "table": group["table"].name,
                             "spacing": spacing, "quantity": quantity, "rules": rule,
                             "solver": rule * share, "error": error, "passed": passed})
    result = {"width": 0.018, "permittivity": 3.0, "m1_gap": 0.04, "substrate_height": 0.15,
              "permittivity_passed": True, "held_out": rows, "convergence": [],
              "finer": 0.0004, "reproduced": {key: value for key, value
                                              in stack.targets(case).items()
                                              if key != "spacing"}}
    text = kit_report.report_text(case, [result], {}, {"M2": (0.046, 0.18)},
                                  [(0.018, 1, 2, 3, 4)], ("0123abc", "2026-12-21"), 60.0)
    assert text.startswith("Generated by `make field-kit` (`atterm field-kit-report`) from a "
                           "local run of commit 0123abc on 2026-12-21; do not edit.")
    assert "# Field solver against the flow's extraction rules" in text
    assert len(re.findall(r"\+6\.00% miss", text)) == 4
    assert "24 of 28 values agree within 5%" in text


def test_run_is_named_by_commit_and_date():
    commit, date = kit_report.run_name()
    assert re.match(r"^[0-9a-f]{7,40}( with local changes)?$", commit)
    assert re.match(r"^\d{4}-\d{2}-\d{2}$", date)
