# Liberty writer and reader tests

import os
from pathlib import Path

import pytest

from esdualrail import corners, libfile

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CORNER = corners.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLEWS = [20e-12, 200e-12]
LOADS = [1e-15, 10e-15]


def small_cell():
    """A buffer with one arc, in SI units: seconds, farads, joules and watts."""
    delay = [[101e-12, 102e-12], [111e-12, 112e-12]]
    slew = [[31e-12, 32e-12], [41e-12, 42e-12]]
    energy = [[1.5e-15, 2.5e-15], [3.5e-15, 4.5e-15]]
    return {"name": "small", "area": 12.5, "cell_leakage": 2e-11, "leakage": [("A", 3e-11), ("!A", 1e-11)],
            "pins": [{"name": "A", "direction": "input", "capacitance": 2.5e-15, "clock": True,
                      "min_pulse_width_low": 2.224e-9, "power": [{"rise_power": [1e-15, 2e-15]}]},
                     {"name": "X", "direction": "output", "function": "(A)", "max_capacitance": 3e-13,
                      "timing": [{"related": "A", "cell_rise": delay, "rise_transition": slew}],
                      "power": [{"related": "A", "rise_power": energy}]}]}


def written(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(libfile.write("small_typ", CORNER, [small_cell()], SLEWS, LOADS, "test library"))
    return path


# Round trip

def test_round_trip_of_a_small_cell(tmp_path):
    library = libfile.read(written(tmp_path))
    assert library.name == "small_typ"
    assert library.attributes["time_unit"] == "1ns"
    assert ("capacitive_load_unit", ["1", "pf"]) in library.complex
    cell = library.one("cell", "small")
    assert cell.numbers("area") == 12.5
    assert cell.numbers("cell_leakage_power") == pytest.approx(20.0)

    # check that seconds went in and nanoseconds came out
    clock = cell.one("pin", "A")
    assert clock.numbers("capacitance") == pytest.approx(0.0025)
    assert clock.numbers("min_pulse_width_low") == pytest.approx(2.224)
    arc = cell.one("pin", "X").all("timing")[0]
    assert arc.attributes["related_pin"] == "A"
    rise = arc.all("cell_rise")[0]
    assert rise.values("index_1") == pytest.approx([0.02, 0.2])
    assert rise.values("index_2") == pytest.approx([0.001, 0.01])
    assert rise.values("values") == pytest.approx([0.101, 0.102, 0.111, 0.112])
    assert arc.all("rise_transition")[0].values("values") == pytest.approx([0.031, 0.032, 0.041, 0.042])

    # check energy in picojoules, in both table shapes
    power = cell.one("pin", "X").all("internal_power")[0]
    assert power.all("rise_power")[0].values("values") == pytest.approx([0.0015, 0.0025, 0.0035, 0.0045])
    assert clock.all("internal_power")[0].all("rise_power")[0].values("values") == pytest.approx([0.001, 0.002])


def test_round_trip_keeps_the_leakage_states(tmp_path):
    cell = libfile.read(written(tmp_path)).one("cell", "small")
    states = {group.attributes["when"]: group.numbers("value") for group in cell.all("leakage_power")}
    assert states == pytest.approx({"A": 30.0, "!A": 10.0})


def static_cell():
    """A buffer with no clock whose arc has both edges, as a static cell has."""
    rise, fall = [[101e-12, 102e-12], [111e-12, 112e-12]], [[121e-12, 122e-12], [131e-12, 132e-12]]
    slew = [[31e-12, 32e-12], [41e-12, 42e-12]]
    energy = [[1.5e-15, 2.5e-15], [3.5e-15, 4.5e-15]]
    return {"name": "follower", "area": 12.5, "cell_leakage": 2e-11, "leakage": [("A", 3e-11), ("!A", 1e-11)],
            "pins": [{"name": "A", "direction": "input", "capacitance": 2.5e-15},
                     {"name": "X", "direction": "output", "function": "(A)", "max_capacitance": 3e-13,
                      "timing": [{"related": "A", "cell_rise": rise, "rise_transition": slew,
                                  "cell_fall": fall, "fall_transition": slew}],
                      "power": [{"related": "A", "rise_power": energy, "fall_power": energy}]}]}


def test_round_trip_of_both_edges_of_a_static_cell(tmp_path):
    path = tmp_path / "follower.lib"
    path.write_text(libfile.write("follower_typ", CORNER, [static_cell()], SLEWS, LOADS, "test library"))
    cell = libfile.read(path).one("cell", "follower")
    assert not cell.one("pin", "A").attributes.get("clock")
    arc = cell.one("pin", "X").all("timing")[0]
    assert arc.attributes["timing_sense"] == "positive_unate"
    assert [group.kind for group in arc.groups] == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    assert arc.all("cell_fall")[0].values("values") == pytest.approx([0.121, 0.122, 0.131, 0.132])
    power = cell.one("pin", "X").all("internal_power")[0]
    assert power.attributes["related_pin"] == "A"
    for kind in ("rise_power", "fall_power"):
        table = power.all(kind)[0]
        assert table.name == libfile.ENERGY_TEMPLATE
        assert table.values("values") == pytest.approx([0.0015, 0.0025, 0.0035, 0.0045])


def test_one_of_a_missing_cell_fails(tmp_path):
    with pytest.raises(libfile.LibertyError, match="0 groups cell"):
        libfile.read(written(tmp_path)).one("cell", "nokit")


# Bad files

def test_read_of_a_missing_file(tmp_path):
    with pytest.raises(libfile.LibertyError, match="No such file"):
        libfile.read(tmp_path / "missing.lib")


@pytest.mark.parametrize("content", [b"\x89PNG\r\n\x1a\n\x00\xff\xfe\x80library", b"\x00" * 64],
                         ids=["binary", "zeros"])
def test_read_of_a_binary_file(tmp_path, content):
    path = tmp_path / "binary.lib"
    path.write_bytes(content)
    with pytest.raises(libfile.LibertyError):
        libfile.read(path)


@pytest.mark.parametrize("name, problem", [
    ("liberty_unclosed.lib", "not closed"),
    ("liberty_trailing.lib", "text after the library group"),
    ("liberty_not_library.lib", "not library"),
    ("liberty_open_string.lib", "unreadable text"),
])
def test_read_of_a_garbled_file(name, problem):
    with pytest.raises(libfile.LibertyError, match=problem):
        libfile.read(CASES / name)


def test_values_of_a_garbled_table():
    library = libfile.read(CASES / "liberty_garbled_value.lib")
    arc = library.one("cell", "dr_and2").one("pin", "X_T").all("timing")[0]
    table = arc.all("cell_rise")[0]
    assert table.values("index_1") == [0.0186, 0.174]
    with pytest.raises(libfile.LibertyError, match="'none' is no number"):
        table.values("values")


def test_numbers_of_a_missing_attribute(tmp_path):
    with pytest.raises(libfile.LibertyError, match="no nokit"):
        libfile.read(written(tmp_path)).one("cell", "small").numbers("nokit")


# Kit library

def test_read_of_the_kit_liberty():
    library = libfile.read(Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY)
    assert library.attributes["time_unit"] == "1ns"
    cell = library.one("cell", "sg13g2_and2_1")
    assert cell.numbers("area") > 0
    assert {pin.name for pin in cell.all("pin")} == {"A", "B", "X"}


# Edge arcs, spacer setup and transition limits

def domino_cell():
    """A one-input domino cell: PC evaluates X on an edge arc and clears it on a clear arc, and A has a setup."""
    rise, fall = [[101e-12, 102e-12], [111e-12, 112e-12]], [[121e-12, 122e-12], [131e-12, 132e-12]]
    slew = [[31e-12, 32e-12], [41e-12, 42e-12]]
    return {"name": "stage", "area": 12.5, "cell_leakage": 2e-11, "leakage": [("!PC&A", 3e-11), ("!PC&!A", 1e-11)],
            "pins": [{"name": "PC", "direction": "input", "capacitance": 2.5e-15, "clock": True,
                      "min_pulse_width_low": 2.224e-9},
                     {"name": "A", "direction": "input", "capacitance": 1.5e-15,
                      "timing": [{"related": "PC", "type": "setup_rising", "fall_constraint": [-40e-12, 25e-12]}]},
                     {"name": "X", "direction": "output", "function": "(PC&A)", "max_capacitance": 3e-13,
                      "timing": [{"related": "PC", "type": "rising_edge", "cell_rise": rise, "rise_transition": slew},
                                 {"related": "PC", "type": "clear", "cell_fall": fall, "fall_transition": slew},
                                 {"related": "A", "cell_rise": rise, "rise_transition": slew}]}]}


def test_round_trip_of_edge_arcs_and_a_setup(tmp_path):
    path = tmp_path / "stage.lib"
    path.write_text(libfile.write("stage_typ", CORNER, [domino_cell()], SLEWS, LOADS, "test library", (20e-12, 150e-12)))
    library = libfile.read(path)
    assert library.numbers("default_max_transition") == pytest.approx(0.2)
    template = library.one("lu_table_template", libfile.SETUP_TEMPLATE)
    assert template.attributes["variable_1"] == "constrained_pin_transition"
    assert template.values("index_1") == pytest.approx([0.02, 0.15])
    cell = library.one("cell", "stage")
    for name in ("PC", "A", "X"):
        assert cell.one("pin", name).numbers("max_transition") == pytest.approx(0.2)

    # the edge arc has no sense, the clear and combinational arcs are positive unate
    arcs = cell.one("pin", "X").all("timing")
    assert [arc.attributes["timing_type"] for arc in arcs] == ["rising_edge", "clear", "combinational"]
    assert [arc.attributes.get("timing_sense") for arc in arcs] == [None, "positive_unate", "positive_unate"]
    assert [group.kind for group in arcs[0].groups] == ["cell_rise", "rise_transition"]
    assert [group.kind for group in arcs[1].groups] == ["cell_fall", "fall_transition"]

    # the setup is in nanoseconds on its own index, and negative where the rail may fall after PC rises
    setup = cell.one("pin", "A").all("timing")[0]
    assert setup.attributes == {"related_pin": "PC", "timing_type": "setup_rising"}
    table = setup.one("fall_constraint", libfile.SETUP_TEMPLATE)
    assert table.values("index_1") == pytest.approx([0.02, 0.15])
    assert table.values("values") == pytest.approx([-0.04, 0.025])


def test_setup_with_a_value_missing_fails():
    cell = domino_cell()
    cell["pins"][1]["timing"][0]["fall_constraint"] = [-40e-12]
    with pytest.raises(libfile.LibertyError, match="1 setup values for 2 slews"):
        libfile.write("stage_typ", CORNER, [cell], SLEWS, LOADS, "test library", (20e-12, 150e-12))
