# ------------------------------------------------------------------------------
# test_peer.py        CharLib peer report on made-up inputs
# ------------------------------------------------------------------------------
import pytest

from atterm import peer

CHARLIB_LIB = """library (peer) {
  capacitive_load_unit : "1pF";
  cell (CELLA) {
    area : 0;
    pin (A) {
      direction : input;
      capacitance : 0.000400;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
    }
    pin (Y) {
      direction : output;
      capacitance : 0.000000;
    }
  }
}
"""


def _own(capacitance):
    return {"capacitance": capacitance, "rise_capacitance": capacitance,
            "fall_capacitance": capacitance - 0.01,
            "rise_capacitance_range": (capacitance - 0.2, capacitance),
            "fall_capacitance_range": (capacitance - 0.21, capacitance - 0.01)}


# ------------------------------------------------------------------------------
# Differences
# ------------------------------------------------------------------------------
def test_differences_in_both_signs():
    values = {("CELLA", "A"): {"charlib": None, "replay": 0.40, "replay_error": None},
              ("CELLA", "B"): {"charlib": 0.70, "replay": 0.60, "replay_error": None}}
    atterm = {"CELLA": {"A": _own(0.50), "B": _own(0.50)}}
    shipped = {"CELLA": {"A": {"capacitance": 0.32}, "B": {"capacitance": 0.80}}}
    stand_in = {("CELLA", "A"): 0.41, ("CELLA", "B"): 0.65}
    rows = {row["pin"]: row for row in peer.compare(values, atterm, shipped, stand_in)}

    low, high = rows["A"], rows["B"]
    assert low["source"] == "replayed deck" and high["source"] == "CharLib"
    assert low["to_atterm"][0] == pytest.approx(-0.10)
    assert low["to_atterm"][1] == pytest.approx(-20.0)
    assert low["to_shipped"][0] == pytest.approx(+0.08)
    assert low["to_shipped"][1] == pytest.approx(+25.0)
    assert low["to_stand_in"][0] == pytest.approx(-0.01)
    assert high["to_atterm"][0] == pytest.approx(+0.20)
    assert high["to_atterm"][1] == pytest.approx(+40.0)
    assert high["to_shipped"][0] == pytest.approx(-0.10)
    assert high["to_shipped"][1] == pytest.approx(-12.5)
    assert low["position"] == "inside" and high["position"] == "above"


def test_no_peer_value_gives_no_difference():
    values = {("CELLA", "A"): {"charlib": None, "replay": None, "replay_error": "no op"}}
    rows = peer.compare(values, {"CELLA": {"A": _own(0.5)}},
                        {"CELLA": {"A": {"capacitance": 0.4}}}, {})
    assert rows[0]["to_atterm"] == (None, None)
    assert rows[0]["position"] == "none"


# ------------------------------------------------------------------------------
# CharLib Liberty
# ------------------------------------------------------------------------------
def test_charlib_liberty_in_ff(tmp_path):
    path = tmp_path / "peer.lib"
    path.write_text(CHARLIB_LIB)
    assert peer.charlib_capacitances(path) == {("CELLA", "A"): pytest.approx(0.4)}


def test_unitless_charlib_liberty_fails(tmp_path):
    path = tmp_path / "peer.lib"
    path.write_text(CHARLIB_LIB.replace('"1pF"', '"1"'))
    with pytest.raises(peer.PeerError, match="not a capacitance unit"):
        peer.charlib_capacitances(path)


def test_missing_charlib_liberty_fails(tmp_path):
    status = {"exit": 0}
    with pytest.raises(peer.PeerError, match="CharLib Liberty missing"):
        peer.charlib_value(status, tmp_path, "pins/CELLA/A", "CELLA", "A")


def test_failed_run_has_no_value(tmp_path):
    assert peer.charlib_value({"exit": 1}, tmp_path, "pins/CELLA/A", "CELLA", "A") is None


def test_garbled_charlib_liberty_fails_with_the_line(tmp_path):
    path = tmp_path / "peer.lib"
    path.write_text(CHARLIB_LIB.replace("    pin (A) {", "    pin (A) ", 1))
    with pytest.raises(peer.PeerError, match=r"cannot parse: .*line \d+"):
        peer.charlib_capacitances(path)


# ------------------------------------------------------------------------------
# Netlist order and run logs
# ------------------------------------------------------------------------------
def test_cell_block_moved_first():
    text = ("* kit\n.subckt PM_CELLA%A vss 1 2\nR1 1 2 1\n.ends\n"
            ".subckt CELLA VSS VDD A Y\nx1 VSS A N1 PM_CELLA%A\n.ends\n")
    lines = peer.cell_first(text, "CELLA").splitlines()
    assert lines[0] == ".subckt CELLA VSS VDD A Y"
    assert lines[2] == ".ends"
    assert sorted(lines) == sorted(text.splitlines())


def test_exception_line_and_its_text():
    stderr = ("Traceback (most recent call last):\n  File \"x.py\", line 1\n"
              "NameError: ngspice returned:\nError: circuit not parsed.\n")
    assert peer.exception(stderr) == ("NameError: ngspice returned:",
                                      ["Error: circuit not parsed."])
