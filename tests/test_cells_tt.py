# ------------------------------------------------------------------------------
# test_cells_tt.py    Every static state of the sample written at tt
# ------------------------------------------------------------------------------
import pytest

from atterm import cells, sample, shipped
from atterm.netlist import extract

SAMPLE = sample.cells("tt")
STATES = [(cell, state.name) for cell in SAMPLE for state in cells.states(cell)]


@pytest.mark.parametrize("cell, name", STATES, ids=[f"{c}-{n}" for c, n in STATES])
def test_state_is_written(cell, name, tmp_path):
    state = cells.find_state(cell, name)
    load = shipped.least_output_load(cell, "tt")
    voltages = cells.run_preamble(extract(cell), state, "tt", tmp_path, load)
    # run_preamble checks outputs and storage nodes; the other bit must not pass
    flipped = cells.State(cell, state.levels,
                          {var: 1 - value for var, value in state.variables.items()},
                          {pin: 1 - value for pin, value in state.outputs.items()})
    with pytest.raises(cells.StateError):
        cells.check_levels(flipped, voltages, 0.7, 0.10)
