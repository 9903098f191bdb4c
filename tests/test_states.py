# ------------------------------------------------------------------------------
# test_states.py      Static states and the preamble order
# ------------------------------------------------------------------------------
import json
import os
import re

import pytest

from atterm import cells, logic, sample
from atterm.netlist import Cell, extract

SAMPLE = {"DFFHQNx2_ASAP7_75t_R": 8, "SDFHx2_ASAP7_75t_L": 32, "DHLx1_ASAP7_75t_SL": 6,
          "DLLx2_ASAP7_75t_R": 6, "ICGx3_ASAP7_75t_R": 12, "DFFASRHQNx1_ASAP7_75t_SL": 20}
DROP = sample.cells("tt", "drop")


@pytest.mark.parametrize("cell, count", SAMPLE.items())
def test_state_count(cell, count):
    names = [state.name for state in cells.states(cell)]
    assert len(names) == count
    assert len(set(names)) == count


def test_latch_transparent_states_have_one_bit():
    for state in cells.states("DHLx1_ASAP7_75t_SL"):
        if state.levels["CLK"] == 1:
            assert state.variables["IQ"] == state.levels["D"]


def test_flop_outputs_follow_function():
    for state in cells.states("DFFHQNx2_ASAP7_75t_R"):
        assert state.outputs["QN"] == state.variables["IQN"]
        assert state.variables["IQNN"] == 1 - state.variables["IQN"]


def replay(cell, moves, constants):
    """Apply the preamble moves to the Liberty state group, edge by edge."""
    _, family = cells.family_of(cell)
    events = sorted({time for pin_moves in moves.values() for time, _ in pin_moves})
    levels = {pin: pin_moves[0][1] for pin, pin_moves in moves.items()}
    forced = cells._forced(family, levels)
    bit = None if forced is None else forced[family["variables"][0]]
    clock_moves = []
    data_moves = []
    for time in events:
        before = dict(levels)
        for pin, pin_moves in moves.items():
            for when, level in pin_moves:
                if when == time:
                    levels[pin] = level
        changed = [pin for pin in levels if levels[pin] != before[pin]]
        if family["group"] == "ff":
            if not logic.evaluate(family["clocked_on"], before) and \
                    logic.evaluate(family["clocked_on"], levels):
                bit = logic.evaluate(family["next_state"], before)
        if family["group"] == "latch" and logic.evaluate(family["enable"], levels):
            bit = logic.evaluate(family["data_in"], levels)
        forced = cells._forced(family, levels)
        if forced is not None:
            bit = forced[family["variables"][0]]
        for pin in changed:
            (clock_moves if family["pins"][pin] == "clock" else data_moves).append(time)
    return levels, bit, clock_moves, data_moves


@pytest.mark.parametrize("cell", DROP)
def test_preamble_writes_the_bit_then_moves_data(cell):
    constants = cells.method()["states"]
    _, family = cells.family_of(cell)
    for state in cells.states(cell):
        moves, stop = cells.schedule(state, constants)
        levels, bit, clock_moves, data_moves = replay(cell, moves, constants)
        assert levels == state.levels, state.name
        assert bit == state.variables[family["variables"][0]], state.name
        if clock_moves and data_moves:
            # data moves only once the element is opaque and the hold margin has passed
            assert min(data_moves) >= max(clock_moves) + constants["edge_ps"] + \
                constants["hold_margin_ps"], state.name
        settle = constants["settle_steps"] * constants["settle_step_ps"]
        assert stop >= max([0] + clock_moves + data_moves) + settle


def test_flop_resting_high_captures_last():
    constants = cells.method()["states"]
    state = cells.find_state("DFFHQNx2_ASAP7_75t_R", "CLK1_D0_IQN1")
    moves, _ = cells.schedule(state, constants)
    assert moves["CLK"][-1][1] == 1
    assert moves["D"][0][1] == 0


@pytest.mark.parametrize("name, clock", [
    ("CLK0_D0_IQN0", [1, 0]),
    ("CLK1_D0_IQN0", [1, 0, 1]),
])
def test_negative_edge_flop_captures_on_the_falling_clock(name, clock):
    # the clock starts high, falls to capture D = 1, and rises again only
    # where the state rests high; D moves to 0 after the last clock move
    constants = cells.method()["states"]
    state = cells.find_state("DFFLQNx1_ASAP7_75t_R", name)
    moves, _ = cells.schedule(state, constants)
    assert [level for _, level in moves["CLK"]] == clock
    assert [level for _, level in moves["D"]] == [1, 0]
    assert moves["D"][1][0] >= moves["CLK"][-1][0] + constants["edge_ps"] + \
        constants["hold_margin_ps"]


@pytest.mark.parametrize("cell, family", [
    ("DFFLQNx2_ASAP7_75t_L", "DFFLQN"), ("DFFHQx4_ASAP7_75t_R", "DFFHQ"),
    ("DFFLQx4_ASAP7_75t_SL", "DFFLQ"), ("SDFLx3_ASAP7_75t_R", "SDFL"),
    ("ICGx2p67DC_ASAP7_75t_R", "ICG"), ("ICGx8DC_ASAP7_75t_SL", "ICG"),
    ("DFFHQNx1_ASAP7_75t_R", "DFFHQN"), ("DFFHQx4_ASAP7_75t_L", "DFFHQ"),
])
def test_family_of_the_new_cells(cell, family):
    assert cells.family_of(cell)[0] == family


def test_unknown_state_fails():
    with pytest.raises(cells.StateError, match="CLK2"):
        cells.find_state("DFFHQNx2_ASAP7_75t_R", "CLK2_D0_IQN0")


def test_unknown_family_fails():
    with pytest.raises(cells.StateError, match="family"):
        cells.states("NOPEx1_ASAP7_75t_R")


def test_level_check_rejects_the_wrong_bit():
    state = cells.find_state("DFFHQNx2_ASAP7_75t_R", "CLK0_D0_IQN1")
    good = {"qn": 0.7, "x1.n_m9_g": 0.7, "x1.n_m10_g": 0.0}
    cells.check_levels(state, good, 0.7, 0.10)
    for node, volts in [("qn", 0.62), ("x1.n_m9_g", 0.62), ("x1.n_m10_g", 0.08)]:
        with pytest.raises(cells.StateError, match=f"(?i){node}"):
            cells.check_levels(state, dict(good, **{node: volts}), 0.7, 0.10)
    for node, volts in [("qn", 0.64), ("x1.n_m10_g", 0.06)]:
        cells.check_levels(state, dict(good, **{node: volts}), 0.7, 0.10)


def test_level_check_needs_every_node():
    state = cells.find_state("DFFHQNx2_ASAP7_75t_R", "CLK0_D0_IQN1")
    with pytest.raises(cells.StateError, match="not in results"):
        cells.check_levels(state, {"qn": 0.7}, 0.7, 0.10)


def storage_table(monkeypatch, table):
    load = cells.load_toml
    monkeypatch.setattr(cells, "load_toml",
                        lambda name: table if name == "storage.toml" else load(name))


def test_levels_come_from_the_generated_table(monkeypatch):
    state = cells.find_state("DFFHQNx2_ASAP7_75t_R", "CLK0_D0_IQN1")
    assert cells.expected_levels(state, 0.7) == {
        "QN": 0.7, "x1.n_m9_g": 0.7, "x1.n_m10_g": 0.0}
    assert cells.expected_levels(state, 0.7, storage=False) == {"QN": 0.7}
    storage_table(monkeypatch, {"DFFHQNx2_ASAP7_75t_R": {"N_M7_g": "!IQNN"}})
    assert cells.expected_levels(state, 0.7) == {"QN": 0.7, "x1.n_m7_g": 0.7}


@pytest.mark.parametrize("table, message", [
    ({}, "DFFHQNx2_ASAP7_75t_R: no storage nodes in atterm/storage.toml"),
    ({"DFFHQNx2_ASAP7_75t_R": {"N_M9_g": "IQ"}},
     "DFFHQNx2_ASAP7_75t_R: storage node N_M9_g carries IQ, not a variable"),
    ({"DFFHQNx2_ASAP7_75t_R": {"N_M9_g": "!IQ"}},
     "DFFHQNx2_ASAP7_75t_R: storage node N_M9_g carries !IQ, not a variable"),
])
def test_cell_missing_from_the_table_or_with_an_unknown_variable_fails(monkeypatch, table,
                                                                       message):
    state = cells.find_state("DFFHQNx2_ASAP7_75t_R", "CLK0_D0_IQN1")
    storage_table(monkeypatch, table)
    with pytest.raises(cells.StateError, match=message):
        cells.expected_levels(state, 0.7)
    assert cells.expected_levels(state, 0.7, storage=False) == {"QN": 0.7}


def test_family_rows_hold_no_storage_nodes():
    for name, family in cells.families().items():
        assert "storage" not in family, name


# ------------------------------------------------------------------------------
# State after one edge
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, pin, switches", [
    ("CLK0_D0_IQN0", "CLK", True),     # captures !D = 1
    ("CLK0_D0_IQN1", "CLK", False),
    ("CLK1_D0_IQN0", "CLK", False),    # falling clock captures nothing
    ("CLK0_D1_IQN0", "D", False),
])
def test_flop_output_after_edge(name, pin, switches):
    state = cells.find_state("DFFHQNx2_ASAP7_75t_R", name)
    assert cells.output_switches(state, pin) is switches


@pytest.mark.parametrize("cell, name, pin, after", [
    ("DFFLQNx1_ASAP7_75t_R", "CLK1_D0_IQN0", "CLK", {"QN": 1}),   # falling captures !D
    ("DFFLQNx1_ASAP7_75t_R", "CLK1_D1_IQN1", "CLK", {"QN": 0}),
    ("DFFLQNx1_ASAP7_75t_R", "CLK0_D0_IQN0", "CLK", {"QN": 0}),   # rising captures nothing
    ("DFFLQNx1_ASAP7_75t_R", "CLK1_D1_IQN0", "D", {"QN": 0}),
    ("DFFLQx4_ASAP7_75t_R", "CLK1_D1_IQ0", "CLK", {"Q": 1}),
    ("DFFLQx4_ASAP7_75t_R", "CLK0_D1_IQ0", "CLK", {"Q": 0}),
    ("DFFHQx4_ASAP7_75t_R", "CLK0_D1_IQ0", "CLK", {"Q": 1}),
    ("DFFHQx4_ASAP7_75t_R", "CLK1_D1_IQ0", "CLK", {"Q": 0}),
    ("SDFLx1_ASAP7_75t_R", "CLK1_SE1_D0_SI1_IQN1", "CLK", {"QN": 0}),  # scan in captured
    ("SDFLx1_ASAP7_75t_R", "CLK1_SE0_D0_SI1_IQN0", "CLK", {"QN": 1}),  # data captured
])
def test_negative_and_true_output_flops_after_edge(cell, name, pin, after):
    assert cells.after_edge(cells.find_state(cell, name), pin).outputs == after


def test_latch_follows_data_only_while_open():
    open_state = cells.find_state("DHLx1_ASAP7_75t_SL", "CLK1_D0_IQ0")
    closed = cells.find_state("DHLx1_ASAP7_75t_SL", "CLK0_D0_IQ0")
    assert cells.output_switches(open_state, "D")
    assert not cells.output_switches(closed, "D")
    # opening the latch with data unlike the bit
    assert cells.output_switches(cells.find_state("DHLx1_ASAP7_75t_SL", "CLK0_D1_IQ0"), "CLK")


def test_clock_gate_output_follows_clock_when_enabled():
    enabled = cells.find_state("ICGx3_ASAP7_75t_R", "ENA1_SE0_CLK0_IQ1")
    disabled = cells.find_state("ICGx3_ASAP7_75t_R", "ENA0_SE0_CLK0_IQ0")
    assert cells.after_edge(enabled, "CLK").outputs == {"GCLK": 1}
    assert not cells.output_switches(disabled, "CLK")


def test_asynchronous_release_and_assert():
    cell = "DFFASRHQNx1_ASAP7_75t_SL"
    both = cells.find_state(cell, "CLK0_D0_RESETN0_SETN0_IQN0")
    # releasing SETN leaves RESETN asserted, which presets IQN
    assert cells.after_edge(both, "SETN").variables == {"IQN": 1, "IQNN": 0}
    # releasing RESETN leaves SETN asserted, which clears IQN
    assert cells.after_edge(both, "RESETN").variables == {"IQN": 0, "IQNN": 1}
    free = cells.find_state(cell, "CLK0_D0_RESETN1_SETN1_IQN1")
    assert cells.after_edge(free, "SETN").outputs == {"QN": 0}
    assert not cells.output_switches(free, "RESETN")


# ------------------------------------------------------------------------------
# The drop
# ------------------------------------------------------------------------------
FAMILY_STATES = {"DFFHQN": 8, "DFFLQN": 8, "DFFHQ": 8, "DFFLQ": 8, "DFFASRHQN": 20,
                 "SDFH": 32, "SDFL": 32, "DHL": 6, "DLL": 6, "ICG": 12}


def test_drop_state_and_transient_counts():
    # free transients run at each of the 9 characterization slews, held ones
    # at every slew where the edge switches an output and once elsewhere
    states = pairs = switching = 0
    switches = {}
    for cell in DROP:
        family_name, family = cells.family_of(cell)
        found = cells.states(cell)
        assert len(found) == FAMILY_STATES[family_name], cell
        assert len({state.name for state in found}) == len(found), cell
        states += len(found)
        pins = cells.input_pins(family)
        pairs += len(found) * len(pins)
        # the edges of a family do not depend on the drive strength
        if family_name not in switches:
            switches[family_name] = sum(cells.output_switches(state, pin)
                                        for state in found for pin in pins)
        switching += switches[family_name]
    assert (states, pairs, switching) == (1488, 4992, 576)
    assert pairs * 9 + switching * 9 + (pairs - switching) == 54528


def test_clock_gates_of_both_port_orders_share_their_states():
    plain = [state.name for state in cells.states("ICGx3_ASAP7_75t_R")]
    assert [state.name for state in cells.states("ICGx4DC_ASAP7_75t_R")] == plain
    assert plain[0].startswith("ENA0_SE0_CLK0_")


def source_levels(deck, vdd):
    """Last level (0 or 1) of each PWL source of a deck, by the node it drives."""
    levels = {}
    for line in deck.splitlines():
        match = re.match(r"^V(\S+) (\S+) 0 PWL\((.*)\)$", line)
        if match:
            assert match.group(1) == match.group(2), line
            volts = float(match.group(3).split()[-1])
            levels[match.group(2)] = round(volts / vdd)
    return levels


@pytest.mark.parametrize("cell, ports", [
    ("ICGx3_ASAP7_75t_R", "VSS VDD ENA SE CLK GCLK"),
    ("ICGx4DC_ASAP7_75t_R", "VSS VDD CLK ENA SE GCLK"),
    ("ICGx2p67DC_ASAP7_75t_SL", "VSS VDD CLK ENA SE GCLK"),
])
def test_preamble_deck_joins_pins_by_name(cell, ports):
    netlist = extract(cell)
    assert " ".join(netlist.ports) == ports
    for name in ("ENA1_SE0_CLK0_IQ1", "ENA0_SE1_CLK1_IQ0"):
        state = cells.find_state(cell, name)
        deck = cells.preamble_deck(netlist, state, "tt", 1.0)
        assert f"\nX1 {ports} {cell}\n" in deck
        levels = source_levels(deck, 0.7)
        assert {pin: levels[pin] for pin in state.levels} == state.levels, name
        assert levels["VDD"] == 1 and "CLGCLK GCLK 0 1f" in deck


@pytest.mark.parametrize("ports, message", [
    (["VSS", "VDD", "CLK", "EN", "SE", "GCLK"], r"netlist pins \['CLK', 'EN', 'SE', 'GCLK'\]"),
    (["VSS", "VDD", "CLK", "ENA", "SE"], "are not the family's"),
    (["VSS", "VDD", "CLK", "ENA", "SE", "GCLK", "TE"], "are not the family's"),
    (["VSS", "VSS", "CLK", "ENA", "SE", "GCLK"], "need one VDD and one VSS"),
])
def test_preamble_deck_fails_on_pins_unlike_the_family(ports, message):
    cell = "ICGx4DC_ASAP7_75t_R"
    netlist = Cell(cell, ports, "", extract(cell).source)
    state = cells.find_state(cell, "ENA1_SE0_CLK0_IQ1")
    with pytest.raises(cells.StateError, match=message):
        cells.preamble_deck(netlist, state, "tt", 1.0)


# ------------------------------------------------------------------------------
# Method tables as make prerequisites
# ------------------------------------------------------------------------------
def test_section_file_is_rewritten_only_when_its_table_changes(tmp_path, monkeypatch):
    out = tmp_path / "method" / "paths.json"
    tables = {"paths": {"lead_ps": 20, "tail_ps": 80}, "spice": {"options": "x"}}
    monkeypatch.setattr(cells, "method", lambda: tables)
    assert cells.write_section("paths", out)
    os.utime(out, (1e9, 1e9))
    tables["spice"]["options"] = "y"
    assert not cells.write_section("paths", out)
    assert out.stat().st_mtime == 1e9
    tables["paths"]["tail_ps"] = 81
    assert cells.write_section("paths", out)
    assert json.loads(out.read_text()) == {"lead_ps": 20, "tail_ps": 81}
    with pytest.raises(cells.StateError, match=r"no \[receiver\] table"):
        cells.write_section("receiver", out)


# ------------------------------------------------------------------------------
# Sensitized states against each family's function
# ------------------------------------------------------------------------------
ALWAYS = ("clock", "async_set", "async_reset")


def reaches_storage(family, pin, levels):
    # an edge reaches a storage node where the latch or master fed by the pin
    # is open and the value it takes changes with the pin
    if family["pins"][pin] in ALWAYS:
        return True
    flipped = dict(levels, **{pin: 1 - levels[pin]})
    if family["group"] == "ff":
        if cells._forced(family, levels) is not None:
            return False
        return (not logic.evaluate(family["clocked_on"], levels)
                and logic.evaluate(family["next_state"], levels)
                != logic.evaluate(family["next_state"], flipped))
    return (bool(logic.evaluate(family["enable"], levels))
            and logic.evaluate(family["data_in"], levels)
            != logic.evaluate(family["data_in"], flipped))


@pytest.mark.parametrize("cell", DROP)
def test_sensitized_states_follow_the_function(cell):
    _, family = cells.family_of(cell)
    for pin in cells.input_pins(family):
        listed = set(cells.sensitized_states(cell, pin))
        derived = {state.name for state in cells.states(cell)
                   if reaches_storage(family, pin, state.levels)}
        assert listed == derived, f"{cell} {pin}"


def test_data_pin_of_a_rising_flop_is_sensitized_with_the_clock_low():
    names = cells.sensitized_states("DFFHQNx2_ASAP7_75t_R", "D")
    assert names and all(name.startswith("CLK0_") for name in names)


def test_sensitized_table_missing_or_without_the_pin_fails(monkeypatch):
    table = cells.families()
    family = {key: value for key, value in table["DHL"].items() if key != "sensitized"}
    monkeypatch.setattr(cells, "families", lambda: dict(table, DHL=family))
    with pytest.raises(cells.StateError, match="no sensitized table"):
        cells.sensitized_states("DHLx1_ASAP7_75t_SL", "D")
    partial = dict(table["DHL"], sensitized={"CLK": "1"})
    monkeypatch.setattr(cells, "families", lambda: dict(table, DHL=partial))
    with pytest.raises(cells.StateError, match="pin D has no sensitized condition"):
        cells.sensitized_states("DHLx1_ASAP7_75t_SL", "D")


# ------------------------------------------------------------------------------
# Preamble voltages of a state folder
# ------------------------------------------------------------------------------
def test_voltages_read_back(tmp_path):
    written = {"qn": 0.7, "x1.n_m5_g": -1e-9, "x1.#branch": 3}
    (tmp_path / "voltages.json").write_text(json.dumps(written))
    assert cells.state_voltages(tmp_path) == written


@pytest.mark.parametrize("text, message", [
    (None, "preamble voltages missing: {path}"),
    ('{"qn": 0.7', "{path}: garbled preamble voltages"),
    ("[0.7]", "{path}: garbled preamble voltages: not a table of nodes"),
    ("{}", "{path}: garbled preamble voltages: not a table of nodes"),
    ('{"qn": "0.7"}', "{path}: garbled preamble voltages: qn at '0.7'"),
    ('{"qn": true}', "{path}: garbled preamble voltages: qn at True"),
    ('{"qn": NaN}', "{path}: garbled preamble voltages: qn at nan"),
    ('{"qn": null}', "{path}: garbled preamble voltages: qn at None"),
])
def test_missing_or_garbled_voltages_fail_with_the_file(tmp_path, text, message):
    path = tmp_path / "voltages.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(cells.StateError) as raised:
        cells.state_voltages(tmp_path)
    assert str(raised.value).startswith(message.format(path=path))
