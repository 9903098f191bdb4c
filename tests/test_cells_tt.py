# ------------------------------------------------------------------------------
# test_cells_tt.py    Every static state of the sample written at tt
# ------------------------------------------------------------------------------
import pytest

from atterm import cells, shipped
from atterm.netlist import extract

SAMPLE = ["DFFHQNx2_ASAP7_75t_R", "SDFHx2_ASAP7_75t_L", "DHLx1_ASAP7_75t_SL",
          "DLLx2_ASAP7_75t_R", "ICGx3_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_SL"]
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
