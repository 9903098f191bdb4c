# ------------------------------------------------------------------------------
# test_shipped.py     The shipped capacitance convention
# ------------------------------------------------------------------------------
import json

import pytest

from atterm import shipped

SAMPLE = ["DFFHQNx2_ASAP7_75t_R", "SDFHx2_ASAP7_75t_L", "DHLx1_ASAP7_75t_SL",
          "DLLx2_ASAP7_75t_R", "ICGx3_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_SL"]
GOOD = {"capacitance": 0.5, "rise_capacitance": 0.5, "fall_capacitance": 0.45,
        "rise_capacitance_range": (0.35, 0.5), "fall_capacitance_range": (0.3, 0.45)}


@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
@pytest.mark.parametrize("cell", SAMPLE)
def test_shipped_cells_keep_the_convention(cell, corner):
    assert shipped.convention_breaks(shipped.pin_capacitances(cell, corner)) == []


def test_clean_pin_passes():
    assert shipped.convention_breaks({"CLK": GOOD}) == []


@pytest.mark.parametrize("rise, fall", [(0.5, 0.45), (0.45, 0.5)])
def test_capacitance_must_be_the_larger_edge(rise, fall):
    entry = dict(GOOD, rise_capacitance=rise, fall_capacitance=fall,
                 rise_capacitance_range=(0.3, rise), fall_capacitance_range=(0.3, fall))
    assert shipped.convention_breaks({"D": entry}) == []
    entry["capacitance"] = min(rise, fall)
    assert "not the larger" in shipped.convention_breaks({"D": entry})[0]


def test_just_past_the_tolerance():
    inside = dict(GOOD, capacitance=0.5 * (1 + 0.9e-6))
    outside = dict(GOOD, capacitance=0.5 * (1 + 1.1e-6))
    assert shipped.convention_breaks({"D": inside}) == []
    assert shipped.convention_breaks({"D": outside})


def test_scalar_below_its_range_and_backwards_range():
    assert "greatest of its range" in shipped.convention_breaks(
        {"D": dict(GOOD, rise_capacitance_range=(0.35, 0.52))})[0]
    assert "backwards" in shipped.convention_breaks(
        {"D": dict(GOOD, fall_capacitance_range=(0.45, 0.3))})[0]


def test_missing_attribute_is_a_break():
    entry = dict(GOOD)
    del entry["fall_capacitance_range"]
    assert "no fall_capacitance_range" in shipped.convention_breaks({"SE": entry})[0]


# ------------------------------------------------------------------------------
# Header and one cell cut from the text
# ------------------------------------------------------------------------------
def test_cut_parse_equals_the_whole_parse():
    # the second way: the whole library parsed as one, against each cell cut out
    path = shipped.library_path("DFFHQNx2_ASAP7_75t_R", "tt")
    whole = shipped.read_liberty(path)
    assert [str(item) for item in shipped.load_part(path).attributes] == \
        [str(item) for item in whole.attributes]
    names = [str(group.args[0]) for group in whole.get_groups("cell")]
    assert len(names) == 33
    for name in names:
        assert str(shipped.load_part(path, name).get_groups("cell", name)[0]) == \
            str(whole.get_groups("cell", name)[0]), name


LIBRARY = """library (made_up) {
  nom_voltage : 0.7;
  cell (A_x1) {
    area : 1.5;
    pin (X) { direction : input; capacitance : 0.5; }
  }
  cell (B_x2) {
    area : 3;
  }
}
"""


def test_cut_of_a_made_up_library(tmp_path):
    path = tmp_path / "made_up.lib"
    path.write_text(LIBRARY)
    assert float(shipped.load_part(path)["nom_voltage"]) == 0.7
    assert shipped.load_part(path).get_groups("cell") == []
    assert float(shipped.load_part(path, "B_x2").get_groups("cell", "B_x2")[0]["area"]) == 3
    part = shipped.load_part(path, "A_x1")
    assert [str(group.args[0]) for group in part.get_groups("cell")] == ["A_x1"]
    with pytest.raises(shipped.ShippedError, match="C_x1 not in"):
        shipped.load_part(path, "C_x1")


@pytest.mark.parametrize("text, match", [
    (None, "shipped Liberty missing"),
    ("library (x) {\n  nom_voltage : 0.7;\n}\n", "no cell group"),
    (LIBRARY.replace("    area : 3;\n  }\n}\n", "    area : 3;\n"), "B_x2 is not closed"),
    (LIBRARY.replace("area : 1.5;", "area : 1.5 :;"), "cannot parse cell A_x1"),
])
def test_missing_or_garbled_library_fails(tmp_path, text, match):
    path = tmp_path / "garbled.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(shipped.ShippedError, match=match):
        shipped.load_part(path, "A_x1" if "A_x1" in match else "B_x2")


# ------------------------------------------------------------------------------
# Facts of a cell kept beside the build
# ------------------------------------------------------------------------------
CELL = "DFFHQNx2_ASAP7_75t_R"


@pytest.fixture
def facts_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("ATTERM_SHIPPED_CACHE", str(tmp_path))
    shipped.cell_facts.cache_clear()
    yield tmp_path
    shipped.cell_facts.cache_clear()


def test_kept_facts_equal_the_parse(facts_folder, monkeypatch):
    direct = (shipped._read_header(CELL, "tt"), shipped._read_input_slews(CELL, "tt"),
              shipped._read_least_output_load(CELL, "tt"), shipped._read_area(CELL, "tt"))
    assert (shipped.header(CELL, "tt"), shipped.input_slews(CELL, "tt"),
            shipped.least_output_load(CELL, "tt"), shipped.area(CELL, "tt")) == direct
    assert (facts_folder / "tt" / f"{CELL}.json").is_file()

    # a second process reads the file and parses nothing
    shipped.cell_facts.cache_clear()

    def refused(*args):
        raise AssertionError("parsed again")
    monkeypatch.setattr(shipped, "_read_header", refused)
    assert shipped.header(CELL, "tt") == direct[0]


def test_facts_of_other_code_are_written_anew(facts_folder):
    shipped.header(CELL, "tt")
    path = facts_folder / "tt" / f"{CELL}.json"
    data = json.loads(path.read_text())
    data["key"]["code"] = "0" * 64
    data["facts"]["area"] = 99.0
    path.write_text(json.dumps(data))
    shipped.cell_facts.cache_clear()
    assert shipped.area(CELL, "tt") == shipped._read_area(CELL, "tt") != 99.0
    assert json.loads(path.read_text())["key"]["code"] == shipped.CODE


@pytest.mark.parametrize("text", ["{", "[]", '{"key": {}}'])
def test_garbled_facts_fail_naming_the_file(facts_folder, text):
    path = facts_folder / "tt" / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(shipped.ShippedError, match=f"{path}: garbled facts"):
        shipped.header(CELL, "tt")
