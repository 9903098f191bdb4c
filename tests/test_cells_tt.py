# ------------------------------------------------------------------------------
# test_cells_tt.py    Every static state of the sample written at tt
# ------------------------------------------------------------------------------
import pytest

from atterm import cells, sample, shipped
from atterm.corners import corner
from atterm.netlist import extract

SAMPLE = sample.cells("tt")
STATES = [(cell, state.name) for cell in SAMPLE for state in cells.states(cell)]
SMALL = ("DFFHQNx2_ASAP7_75t_R", "CLK0_D0_IQN1")


def flipped(state):
    """The state with the other bit and the other outputs."""
    return cells.State(state.cell, state.levels,
                       {var: 1 - value for var, value in state.variables.items()},
                       {pin: 1 - value for pin, value in state.outputs.items()})


def judge(state, voltages, vdd):
    # outputs and storage nodes hold the state, and the other bit must not pass
    cells.check_levels(state, voltages, vdd, cells.method()["states"]["rail_share"])
    with pytest.raises(cells.StateError):
        cells.check_levels(flipped(state), voltages, vdd, 0.10)


@pytest.mark.parametrize("cell, name", STATES, ids=[f"{c}-{n}" for c, n in STATES])
def test_state_is_written(root, cell, name):
    folder = root / "build" / "runs" / "tt" / cell / name
    judge(cells.find_state(cell, name), cells.state_voltages(folder), corner("tt")["vdd"])


def test_preamble_writes_its_state(tmp_path):
    cell, name = SMALL
    state = cells.find_state(cell, name)
    voltages = cells.run_preamble(extract(cell), state, "tt", tmp_path,
                                  shipped.least_output_load(cell, "tt"))
    judge(state, voltages, corner("tt")["vdd"])
    assert cells.state_voltages(tmp_path) == voltages
    assert (tmp_path / "preamble.raw").is_file()

