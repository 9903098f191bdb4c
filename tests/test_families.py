# ------------------------------------------------------------------------------
# test_families.py    Family functions against the shipped SEQ libraries
# ------------------------------------------------------------------------------
import copy
import itertools
import re

import pytest

from atterm import cells, drop, liberty, logic, sample, shipped

DROP = sample.cells("tt", "drop")
CORNERS = ("tt", "ff", "ss")
LEVELS = ("clear_preset_var1", "clear_preset_var2")


def same_function(first, second):
    """Whether two expressions agree under every assignment of their names."""
    names = logic.names(first) + [name for name in logic.names(second)
                                  if name not in logic.names(first)]
    for combo in itertools.product((0, 1), repeat=len(names)):
        values = dict(zip(names, combo))
        if logic.evaluate(first, values) != logic.evaluate(second, values):
            return False
    return True


def table_differences(family, facts):
    """A latch family against a statetable with one variable: every input
    and stored bit must give the same next bit."""
    found = []
    inputs = facts["inputs"]
    if len(facts["variables"]) != 1:
        return [f"statetable of {len(facts['variables'])} variables"]
    if sorted(inputs) != sorted(cells.input_pins(family)):
        return [f"statetable inputs {inputs} against pins {cells.input_pins(family)}"]
    for combo in itertools.product((0, 1), repeat=len(inputs) + 1):
        values = dict(zip(inputs, combo))
        bit = combo[-1]
        letters = ["LH"[value] for value in combo]
        nexts = {row[2][0] for row in facts["table"]
                 if all(want in ("-", have) for want, have in zip(row[0] + row[1], letters))}
        given = {"L": 0, "H": 1, "N": bit}.get(nexts.pop()) if len(nexts) == 1 else None
        if logic.evaluate(family["enable"], values):
            want = logic.evaluate(family["data_in"], values)
        else:
            want = bit
        if given != want:
            found.append(f"statetable at {values} stored {bit}: next {sorted(nexts) or given} "
                         f"against {want}")
    return found


def differences(family, facts):
    """Every way a family of families.toml departs from a shipped cell."""
    found = []
    roles = family["pins"]
    pins = {pin: "output" if role == "output" else "input" for pin, role in roles.items()}
    shipped_pins = {pin: direction for pin, direction in facts["pins"].items()
                    if direction in ("input", "output")}
    if pins != shipped_pins:
        found.append(f"pins {pins} against {shipped_pins}")
    clocks = [pin for pin, role in roles.items() if role == "clock"]
    if clocks != facts["clocks"]:
        found.append(f"clock pins {clocks} against {facts['clocks']}")
    if family.get("clock_gating") != facts["gating"]:
        found.append(f"clock_gating {family.get('clock_gating')} against {facts['gating']}")
    gate_pins = {pin: liberty.GATING_PINS[role] for pin, role in roles.items()
                 if "clock_gating" in family and role in liberty.GATING_PINS}
    if gate_pins != facts["gate_pins"]:
        found.append(f"gate pins {gate_pins} against {facts['gate_pins']}")

    # state group
    if facts["group"] == "statetable" and family["group"] == "latch":
        if facts["variables"] != family["variables"][:1]:
            found.append(f"variables {family['variables']} against {facts['variables']}")
        found += table_differences(family, facts)
    elif facts["group"] != family["group"]:
        found.append(f"group {family['group']} against {facts['group']}")
    else:
        if facts["variables"] != family["variables"]:
            found.append(f"variables {family['variables']} against {facts['variables']}")
        for key in shipped.GROUP_ATTRIBUTES:
            mine, theirs = family.get(key), facts["attributes"].get(key)
            if mine is None or theirs is None or key in LEVELS:
                if mine != theirs:
                    found.append(f"{key} {mine!r} against {theirs!r}")
            elif not same_function(mine, theirs):
                found.append(f"{key} {mine!r} against {theirs!r}")

    # outputs
    if set(family["functions"]) != set(facts["functions"]):
        found.append(f"output functions of {sorted(family['functions'])} against "
                     f"{sorted(facts['functions'])}")
    for pin in set(family["functions"]) & set(facts["functions"]):
        if not same_function(family["functions"][pin], facts["functions"][pin]):
            found.append(f"{pin} function {family['functions'][pin]!r} against "
                         f"{facts['functions'][pin]!r}")
    return found


# ------------------------------------------------------------------------------
# Every drop cell at every corner
# ------------------------------------------------------------------------------
def test_every_drop_family_is_a_table_of_families_toml():
    assert set(drop.FAMILIES) <= set(cells.families())
    for cell in DROP:
        assert cells.family_of(cell)[0] == drop.family(cell)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", DROP)
def test_family_functions_are_the_shipped_ones(cell, corner):
    _, family = cells.family_of(cell)
    assert differences(family, shipped.functions(cell, corner)) == []


def test_new_families_carry_the_shipped_text():
    # the new families take the shipped strings as they stand
    table = cells.families()
    for name, cell in (("DFFLQN", "DFFLQNx1_ASAP7_75t_R"), ("DFFHQ", "DFFHQx4_ASAP7_75t_R"),
                       ("DFFLQ", "DFFLQx4_ASAP7_75t_R"), ("SDFL", "SDFLx1_ASAP7_75t_R")):
        facts = shipped.functions(cell, "tt")
        for key, text in facts["attributes"].items():
            assert table[name][key] == text, f"{name} {key}"
        assert table[name]["functions"] == facts["functions"]


# ------------------------------------------------------------------------------
# The comparison finds each planted difference
# ------------------------------------------------------------------------------
def planted(name, **changes):
    family = copy.deepcopy(cells.families()[name])
    for key, value in changes.items():
        if value is None:
            del family[key]
        else:
            family[key] = value
    return family


@pytest.mark.parametrize("name, cell, changes, message", [
    ("DFFLQN", "DFFLQNx1_ASAP7_75t_R", {"clocked_on": "CLK"}, "clocked_on 'CLK' against '!CLK'"),
    ("DFFLQ", "DFFLQx4_ASAP7_75t_R", {"next_state": "!D"}, "next_state '!D' against 'D'"),
    ("SDFL", "SDFLx2_ASAP7_75t_L", {"next_state": "!((SE * D) + (!SE * SI))"}, "next_state"),
    ("DFFHQ", "DFFHQx4_ASAP7_75t_SL", {"variables": ["IQN", "IQ"]}, "variables"),
    ("DFFHQ", "DFFHQx4_ASAP7_75t_SL", {"functions": {"Q": "IQN"}}, "Q function 'IQN'"),
    ("DFFHQ", "DFFHQx4_ASAP7_75t_SL", {"functions": {"QN": "IQ"}}, "output functions"),
    ("DFFASRHQN", "DFFASRHQNx1_ASAP7_75t_R", {"clear": None}, "clear None against '!SETN'"),
    ("DFFASRHQN", "DFFASRHQNx1_ASAP7_75t_R", {"clear_preset_var2": "H"},
     "clear_preset_var2 'H' against 'L'"),
    ("DFFASRHQN", "DFFASRHQNx1_ASAP7_75t_R", {"preset": "!SETN"}, "preset '!SETN'"),
    ("DLL", "DLLx1_ASAP7_75t_R", {"enable": "CLK"}, "enable 'CLK' against '!CLK'"),
    ("DHL", "DHLx3_ASAP7_75t_SL", {"group": "ff"}, "group ff against latch"),
    ("ICG", "ICGx8DC_ASAP7_75t_R", {"enable": "CLK"}, "statetable at"),
    ("ICG", "ICGx8DC_ASAP7_75t_R", {"data_in": "ENA"}, r"statetable at \{'CLK': 0, 'ENA': 0, 'SE': 1\}"),
    ("ICG", "ICGx2p67DC_ASAP7_75t_L", {"functions": {"GCLK": "CLK + IQ"}}, "GCLK function"),
    ("ICG", "ICGx2p67DC_ASAP7_75t_L", {"clock_gating": "latch_negedge"}, "clock_gating"),
    ("ICG", "ICGx1_ASAP7_75t_R", {"pins": {"ENA": "enable", "SE": "data", "CLK": "clock",
                                           "GCLK": "output"}}, "gate pins"),
    ("DFFHQN", "DFFHQNx1_ASAP7_75t_R", {"pins": {"CLK": "data", "D": "clock",
                                                 "QN": "output"}}, "clock pins"),
])
def test_each_planted_difference_is_found(name, cell, changes, message):
    facts = shipped.functions(cell, "tt")
    assert differences(cells.families()[name], facts) == []
    found = differences(planted(name, **changes), facts)
    assert found and any(re.search(message, line) for line in found), found


def test_equal_functions_written_otherwise_agree():
    # the sample's scan flop keeps its own form of the shipped next_state
    assert same_function("!((SE * SI) + (!SE * D))", "(!D * !SE) + (!D * !SI) + (SE * !SI)")
    assert same_function("CLK * IQ", "CLK & IQ")
    assert not same_function("CLK * IQ", "CLK & !IQ")


def test_statetable_row_that_holds_the_bit_against_its_own_value():
    facts = shipped.functions("ICGx3_ASAP7_75t_R", "tt")
    family = cells.families()["ICG"]
    for row, want in (((("H", "-", "-"), ("-",), ("L",)), "stored 1: next 0 against 1"),
                      ((("L", "H", "L"), ("-",), ("N",)), "stored 0: next 0 against 1")):
        table = [row if entry[0] == row[0] else entry for entry in facts["table"]]
        found = table_differences(family, dict(facts, table=table))
        assert any(want in line for line in found), found
    # two rows that match one input and disagree
    table = facts["table"] + [(("H", "H", "-"), ("-",), ("H",))]
    assert any("['H', 'N']" in line for line in table_differences(family, dict(facts, table=table)))


# ------------------------------------------------------------------------------
# Garbled shipped groups
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text, message", [
    ("L L L : - : L , H - - : - : N", None),
    ("L L L : - : L , H - : - : N", "row 2 'H - : - : N' is not 3 inputs : 1 : 1"),
    ("L L L : - : L , H - - : N", "row 2 'H - - : N' is not 3 inputs"),
    ("L L L : - : L , H - - : - : N : N", "is not 3 inputs"),
    ("L L L : - : Q", "row 1 holds 'Q' among its next"),
    ("L L R : - : L", "row 1 holds 'R' among its inputs"),
    ("L L L : N : L", "row 1 holds 'N' among its current"),
    ("L L L : - : L ,\\\n   H - - : - : N", None),
])
def test_statetable_rows(text, message):
    if message is None:
        rows = shipped.statetable_rows(text, ["CLK", "ENA", "SE"], ["IQ"])
        assert rows == [(("L", "L", "L"), ("-",), ("L",)), (("H", "-", "-"), ("-",), ("N",))]
        return
    with pytest.raises(shipped.ShippedError, match=message):
        shipped.statetable_rows(text, ["CLK", "ENA", "SE"], ["IQ"])


LIBRARY = """library (made_up) {
  nom_voltage : 0.7;
  cell (A_x1) {
    area : 1.5;
    pin (D) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
    %s
  }
}
"""


@pytest.mark.parametrize("groups, message", [
    ("", "0 state groups, one expected"),
    ('ff (IQ,IQN) { clocked_on : "CLK"; next_state : "D"; } '
     'latch (IQ,IQN) { enable : "CLK"; data_in : "D"; }', "2 state groups, one expected"),
    ('statetable ("CLK D", "IQ") { }', "statetable without a table"),
    ('statetable ("CLK D", "IQ") { table : "L : - : N"; }', "row 1 'L : - : N' is not 2"),
])
def test_garbled_state_group_fails(tmp_path, monkeypatch, groups, message):
    path = tmp_path / "made_up.lib"
    path.write_text(LIBRARY % groups)
    monkeypatch.setattr(shipped, "library_path", lambda cell, corner: path)
    with pytest.raises(shipped.ShippedError, match=f"{path}: A_x1: .*{message}"):
        shipped.functions("A_x1", "tt")


def test_made_up_cell_read_back(tmp_path, monkeypatch):
    path = tmp_path / "made_up.lib"
    path.write_text(LIBRARY % 'latch (IQ,IQN) { enable : "!CLK"; data_in : "D"; }')
    monkeypatch.setattr(shipped, "library_path", lambda cell, corner: path)
    facts = shipped.functions("A_x1", "tt")
    assert facts["group"] == "latch" and facts["variables"] == ["IQ", "IQN"]
    assert facts["attributes"] == {"enable": "!CLK", "data_in": "D"}
    assert facts["pins"] == {"D": "input", "Q": "output"}
    assert facts["functions"] == {"Q": "IQ"} and facts["clocks"] == []
