# ------------------------------------------------------------------------------
# test_field_rules.py OpenRCX rules reader and its reading by OpenRCX
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from atterm.field import rcx, rules
from atterm.field.rcx import RcxError
from atterm.field.rules import RulesError

ROOT = Path(__file__).resolve().parent.parent
KIT = ROOT / "tests" / "cases" / "field_kit"


@pytest.fixture(scope="module")
def kit_rules():
    return rules.read()


def small_rules(rows, family="OVER 1", count=None):
    body = "\n".join(" ".join(str(value) for value in row) for row in rows)
    return (f"Extraction Rules for OpenRCX\n\nMetal 2 OVER\nWIDTH Table 1 entries:  0.018\n\n"
            f"Metal 2 {family}\nDIST count {len(rows) if count is None else count} "
            f"width 0.018\n{body}\nEND DIST\n")


def write(tmp_path, text, name="rules"):
    path = tmp_path / name
    path.write_text(text)
    return path


ROWS = [(0.018, 9e-05, 1e-05, 0.01), (0.036, 5e-05, 2e-05, 0.01),
        (0.054, 0, 5e-05, 0.01), (0.072, 0, 4e-05, 0.01)]


# ------------------------------------------------------------------------------
# The kit's file
# ------------------------------------------------------------------------------
def test_kit_tables_of_m2(kit_rules):
    for family in ("OVER 0", "OVER 1"):
        table = kit_rules.table(2, family)
        assert table.width == 0.018
        assert 0.018 in table.spacings()
    assert kit_rules.table(2, "OVER 1").switch() == 0.081
    assert kit_rules.table(2, "OVER 0").switch() == 0.144
    assert kit_rules.table(2, "OVER 1 UNDER 3").family == "OVER 1 UNDER 3"


def test_unknown_kit_and_missing_flow_home_fail(monkeypatch):
    with pytest.raises(RulesError, match="unknown kit 'nokit', known kits: asap7"):
        rules.rules_path("nokit")
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(RulesError, match="FLOW_HOME is not set"):
        rules.read()


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
def test_missing_file_and_other_file_fail(tmp_path):
    with pytest.raises(RulesError, match="extraction rules missing"):
        rules.read(tmp_path / "none.rules")
    with pytest.raises(RulesError, match="not an OpenRCX rules file"):
        rules.read(write(tmp_path, "LayerCount 10\n"))


def test_garbled_row_of_the_kit_file_fails_with_its_line(tmp_path):
    lines = rules.rules_path().read_text().splitlines()
    number = lines.index("Metal 2 OVER 1") + 3
    assert lines[number].startswith("0.036 ")
    for garbled in (lines[number].replace("e-05", "e-O5", 1),
                    " ".join(lines[number].split()[:3])):
        changed = lines[:number] + [garbled] + lines[number + 1:]
        path = write(tmp_path, "\n".join(changed) + "\n")
        with pytest.raises(RulesError, match=f"rules:{number + 1}: "):
            rules.read(path)


def test_missing_section_of_the_kit_file_fails(tmp_path):
    lines = rules.rules_path().read_text().splitlines()
    start = lines.index("Metal 2 OVER 1")
    end = lines.index("END DIST", start)
    path = write(tmp_path, "\n".join(lines[:start] + lines[end + 1:]) + "\n")
    reduced = rules.read(path)
    reduced.table(2, "OVER 0")
    with pytest.raises(RulesError, match="no table Metal 2 OVER 1"):
        reduced.table(2, "OVER 1")


def test_count_end_and_negative_values_are_checked(tmp_path):
    with pytest.raises(RulesError, match="DIST count 5 but 4 rows"):
        rules.read(write(tmp_path, small_rules(ROWS, count=5)))
    with pytest.raises(RulesError, match="ends without END DIST"):
        rules.read(write(tmp_path, small_rules(ROWS).replace("END DIST\n", "")))
    with pytest.raises(RulesError, match="negative value"):
        rules.read(write(tmp_path, small_rules([(0.018, -9e-05, 1e-05, 0.01)] + ROWS[1:])))
    with pytest.raises(RulesError, match="no DIST table"):
        rules.read(write(tmp_path, "Extraction Rules for OpenRCX\nLayerCount 10\n"))


# ------------------------------------------------------------------------------
# Spacings, the switch and the isolated line
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset, found", [(0.5e-9, True), (2e-9, False), (-2e-9, False)])
def test_spacing_on_and_just_off_the_table(kit_rules, offset, found):
    table = kit_rules.table(2, "OVER 1")
    if found:
        assert table.row(0.036 + offset).coupling == pytest.approx(4.79885e-05)
    else:
        with pytest.raises(RulesError, match="is not on the table Metal 2 OVER 1"):
            table.row(0.036 + offset)


@pytest.mark.parametrize("order", [1, -1])
def test_switch_and_isolated_line_in_either_row_order(tmp_path, order):
    table = rules.read(write(tmp_path, small_rules(ROWS[::order]))).table(2, "OVER 1")
    assert table.switch() == 0.054
    assert table.isolated_af() == pytest.approx(80.0)
    assert table.middle_total_af(0.036) == pytest.approx(140.0)
    assert table.coupling_af(0.018) == pytest.approx(90.0)


@pytest.mark.parametrize("rows, message", [
    ([ROWS[0], ROWS[1], ROWS[2], (0.072, 1e-06, 4e-05, 0.01)], "after the switch"),
    ([(0.018, 0, 1e-05, 0.01)] + ROWS[1:], "first row already"),
    ([ROWS[0], ROWS[1]], "no row folds"),
])
def test_switch_refuses_a_table_without_one_clear_switch(tmp_path, rows, message):
    table = rules.read(write(tmp_path, small_rules(rows))).table(2, "OVER 1")
    with pytest.raises(RulesError, match=message):
        table.switch()


# ------------------------------------------------------------------------------
# The reading by OpenRCX
# ------------------------------------------------------------------------------
def test_layouts_are_the_generator_output(tmp_path):
    spec = importlib.util.spec_from_file_location("make_rcx_layouts",
                                                  KIT / "make_rcx_layouts.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.main(tmp_path)
    made = sorted(path.name for path in tmp_path.iterdir())
    assert made == sorted(path.name for path in KIT.glob("*.def"))
    for name in made:
        assert (tmp_path / name).read_text() == (KIT / name).read_text(), name


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return rcx.confirm(tmp_path_factory.mktemp("rcx"), KIT)


@pytest.mark.parametrize("layout", list(rcx.LAYOUTS))
def test_openrcx_writes_the_capacitance_columns_as_read(extracted, layout):
    rows = [row for row in extracted[layout] if not row["quantity"].startswith("resistance")]
    # three lines and the isolated one: 4 ground terms and 4 couplings
    assert len(rows) == 8
    missed = [f"{row['net']} {row['quantity']} {row['spef']:.4f} against {row['rules']:.4f}"
              for row in rows if not row["passed"]]
    assert not missed


@pytest.mark.parametrize("layout", list(rcx.LAYOUTS))
def test_openrcx_resistance_is_the_resover_table(extracted, layout):
    rows = [row for row in extracted[layout] if row["quantity"] == "resistance (RESOVER table)"]
    assert len(rows) == 4 and all(row["passed"] for row in rows)


@pytest.mark.miss("field_kit:rcx_resistance")
@pytest.mark.parametrize("layout", list(rcx.LAYOUTS))
def test_openrcx_resistance_is_the_dist_column(extracted, layout):
    rows = [row for row in extracted[layout] if row["quantity"] == "resistance (DIST column)"]
    assert len(rows) == 4
    missed = [f"{row['net']} {row['spef']:.6f} against {row['rules']:.6f} kOhm/um"
              for row in rows if not row["passed"]]
    assert not missed


def test_isolated_line_takes_the_last_row_on_both_sides(extracted, kit_rules):
    for layout, family in rcx.LAYOUTS.items():
        ground = [row["spef"] for row in extracted[layout]
                  if row["net"] == "d" and row["quantity"] == "ground"]
        assert ground[0] == pytest.approx(kit_rules.table(2, family).isolated_af(), rel=1e-4)


# ------------------------------------------------------------------------------
# SPEF reader
# ------------------------------------------------------------------------------
SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 a
*2 b

*PORTS
a I

*D_NET *1 0.3
*CONN
*P a I
*CAP
1 a 0.1
2 *1:5 0.1
3 *1:5 *2:5 0.1
*RES
1 a *1:5 100
*END
"""


def test_spef_reader(tmp_path):
    nets = rcx.read_spef(write(tmp_path, SPEF, "a.spef"))
    assert nets["a"] == {"ground": pytest.approx(0.2), "coupling": {"b": 0.1},
                         "resistance": 100.0}


@pytest.mark.parametrize("change, message", [
    (("*C_UNIT 1 PF", "*C_UNIT 1 FF"), "C_UNIT is not 1 PF"),
    (("2 *1:5 0.1", "2 *1:5"), "garbled line"),
    (("*D_NET *1 0.3", "*R_NET *1 0.3"), "no \\*D_NET"),
])
def test_garbled_spef_fails(tmp_path, change, message):
    with pytest.raises(RcxError, match=message):
        rcx.read_spef(write(tmp_path, SPEF.replace(*change), "a.spef"))


def test_missing_net_or_layout_fails(tmp_path):
    nets = rcx.read_spef(write(tmp_path, SPEF, "a.spef"))
    table = rules.read(write(tmp_path, small_rules(ROWS))).table(2, "OVER 1")
    with pytest.raises(RcxError, match="net b is not in the SPEF"):
        rcx.compare(nets, rcx.expected(table, table))
    with pytest.raises(RcxError, match="layout missing"):
        rcx.extract(tmp_path / "none.def", tmp_path)
