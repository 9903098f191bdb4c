# ------------------------------------------------------------------------------
# test_matrix_sample.py  Matrix checks on the CI sample states
# ------------------------------------------------------------------------------
import json

import pytest

from atterm import cells, sample, shipped
from atterm.corners import corner

SAMPLE_CELLS = sample.cells("tt")
CHECKS = ("ac_symmetry", "signs_charge", "signs_energy", "signs_ac",
          "charge_energy", "charge_ac", "column_sums_charge",
          "column_sums_energy", "column_sums_ac", "frequency")


def sample_states(cell):
    # as the Makefile's matrix sample: the first and the last state at tt
    names = [state.name for state in cells.states(cell)]
    return [names[0], names[-1]]


PARAMS = [pytest.param("tt", cell, id=f"tt-{cell}", marks=pytest.mark.miss(f"matrix:{cell}:tt"))
          for cell in SAMPLE_CELLS]


@pytest.mark.parametrize("corner, cell", PARAMS)
def test_sample_states_pass_every_check(root, corner, cell):
    problems = []
    for name in sample_states(cell):
        path = root / "build" / "runs" / corner / cell / name / "matrix.json"
        assert path.is_file(), f"{path} missing, run make matrix-sample"
        result = json.loads(path.read_text())
        if "error" in result:
            problems.append(f"{name}: the run failed: {result['error']}")
            continue
        records = result["matrix"]["checks"]
        assert sorted(records) == sorted(CHECKS), f"{path}: checks {sorted(records)}"
        for check in CHECKS:
            record = records[check]
            if not record["passed"]:
                worst = record["worst"]
                problems.append(f"{name}: {check} at {worst['row']},{worst['col']} "
                                f"{worst['value_ff']:.4g} fF against {worst['bound_ff']:.4g} fF")
    assert not problems, "\n".join(problems)


# ------------------------------------------------------------------------------
# Positive output-to-rail element by a second simulation
# ------------------------------------------------------------------------------
def test_output_rail_element_is_channel_transcapacitance(root, tmp_path):
    # QN of DFFHQNx2_ASAP7_75t_R in CLK1_D1_IQN1 is held high by NM24 and NM25,
    # each joining VDD to QN with its gate low. The two alone, biased as in the
    # cell, must give most of the cell's positive C(VDD,QN).
    import numpy as np

    from atterm import matrix
    from atterm.corners import model_card

    folder = root / "build/runs/tt/DFFHQNx2_ASAP7_75t_R/CLK1_D1_IQN1"
    path = folder / "matrix.json"
    assert path.is_file(), f"{path} missing, run make matrix-sample"
    solved = json.loads(path.read_text())["matrix"]
    ports = solved["ports"]
    cell_value = solved["charge_ff"][ports.index("VDD")][ports.index("QN")]

    netlist = (folder / "cell.sp").read_text().splitlines()
    lines = {line.split()[0]: line.split() for line in netlist
             if line.split() and line.split()[0] in ("NM24", "NM25")}
    assert sorted(lines) == ["NM24", "NM25"], "NM24 and NM25 not found in cell.sp"
    gates = {}
    for line in (folder / "nodeset.inc").read_text().splitlines():
        words = line.replace("=", " ").replace("(", " ").replace(")", " ").split()
        if len(words) == 4 and words[2] in ("x1.n_m24_g", "x1.n_m25_g"):
            gates[words[2]] = float(words[3])
    assert len(gates) == 2 and all(abs(volts) < 0.01 for volts in gates.values()), gates
    devices = "".join(f"{name} d g s b {' '.join(w for w in words[5:] if not w.startswith('$'))}\n"
                      for name, words in sorted(lines.items()))
    assert all(words[2] == f"N_{name[1:]}_g" and words[3] == "VDD" and words[5] == "pmos_rvt"
               for name, words in lines.items()), lines
    device = matrix.Device(name="OUTP", text=f".subckt OUTP d g s b\n{devices}.ends\n",
                           ports=["d", "g", "s", "b"],
                           levels={"d": 0.7, "g": 0.0, "s": 0.7, "b": 0.7},
                           model=str(model_card("tt")), temp=25.0)
    alone = np.array(matrix.solve(device, tmp_path, record=True)["charge_ff"])
    value = alone[2][0]
    assert cell_value > 0.02 and value > 0
    assert value == pytest.approx(alone[0][2], rel=0.01)
    assert 0.85 * cell_value <= value <= cell_value


# ------------------------------------------------------------------------------
# DC points one sweep step from the held state
# ------------------------------------------------------------------------------
def test_raised_point_is_solved_from_the_held_state(root, tmp_path):
    # DHLx1_ASAP7_75t_SL CLK0_D0_IQ0 at ss, VSS raised by 10 mV: an operating
    # point solved afresh from the state's nodesets lands on the latch's
    # metastable point, and one DC sweep step from the held levels keeps it
    from atterm import matrix
    from atterm.netlist import extract

    # CI builds no state of this cell at ss, so its preamble runs here
    cell = "DHLx1_ASAP7_75t_SL"
    state = cells.find_state(cell, "CLK0_D0_IQ0")
    folder = tmp_path / "state"
    netlist = extract(cell)
    voltages = cells.run_preamble(netlist, state, "ss", folder,
                                  shipped.least_output_load(cell, "ss"))
    cells.write_start(folder, netlist, state, voltages, corner("ss")["vdd"])
    device = matrix.state_device(netlist, state, "ss", folder, voltages)
    settings = matrix.constants()
    raised = matrix._settings(device, (0,), 1.0)
    steps = [{"params": raised + ["sweep=1"], "analyses": [matrix._op("fresh.raw", device)]},
             {"params": raised, "analyses": [{"command": matrix._sweep(1.0), "raw": "swept.raw",
                                              "vectors": matrix._vectors(device)}]}]
    matrix._write_deck(device, "probe", steps, tmp_path, 10, settings)
    with pytest.raises(matrix.MatrixError, match="x1.n_m5_g"):
        matrix._dc(tmp_path, "fresh.raw", device)
    rise = matrix._dc_rise(tmp_path, "swept.raw", device, (0,), 1, 1.0, settings["delta_v"])
    # VSS raised drives current into the VSS port and out of Q, which the
    # on channel to VSS holds low
    assert rise[device.ports.index("VSS")] > 1e-6
    assert rise[device.ports.index("Q")] < -1e-6


# ------------------------------------------------------------------------------
# Both asynchronous pins asserted: the node that carries the misses
# ------------------------------------------------------------------------------
def test_both_asserted_misses_sit_on_the_stack_node_of_nm2_and_nm3(root, tmp_path):
    # DFFASRHQNx1_ASAP7_75t_SL CLK0_D0_RESETN0_SETN0_IQN0 at tt: holding the
    # node between NM2 and NM3 at its DC voltage takes away the asymmetry and
    # the frequency dependence of C(VDD,D) and keeps most of the element;
    # holding the net that rests between the rails changes neither
    from atterm import matrix, sweep
    from atterm.netlist import extract

    cell, name = "DFFASRHQNx1_ASAP7_75t_SL", "CLK0_D0_RESETN0_SETN0_IQN0"
    folder = root / "build/runs/tt" / cell / name
    assert (folder / "result.json").is_file(), f"{folder} has no state, run make states"
    result = json.loads((folder / "result.json").read_text())
    voltages = {pin.lower(): volts for pin, volts in result["output_levels_v"].items()}
    device = matrix.state_device(extract(cell, path=folder / "cell.sp"),
                                 cells.find_state(cell, name), "tt", folder, voltages)
    node_volts = sweep.nodeset_volts(folder / "nodeset.inc")
    base, holds = sweep.hold_scan(device, tmp_path, ["N_M2_d", "N_M4_d"], node_volts,
                                  ("VDD", "D"))
    stack, middle = holds["N_M2_d"], holds["N_M4_d"]
    assert base["asymmetry_ff"] > 0.05 and base["frequency_ff"] > 0.05
    assert stack["asymmetry_ff"] < 0.1 * base["asymmetry_ff"]
    assert stack["frequency_ff"] < 0.1 * base["frequency_ff"]
    assert abs(stack["value_ff"]) > 0.5 * abs(base["value_ff"])
    for measure in ("asymmetry_ff", "frequency_ff"):
        assert middle[measure] == pytest.approx(base[measure], rel=0.05)
