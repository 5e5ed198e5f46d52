# Leakage power tests

import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from esdualrail import cells, corners, libfile, ngspice

ROOT = Path(__file__).resolve().parents[1]
LIBRARIES = {name: ROOT / "build" / "lib" / f"esdualrail_{name}.lib" for name in ("typ_1p20V_25C", "slow_1p08V_125C")}
TYPICAL = "typ_1p20V_25C"
SCHEMATIC = ROOT / "netlists" / "dr_and2.spice"
DOMINO = ("dr_and2", "dr_xor2", "dr_ao21")
LEAKAGE_UNIT = 1e-12

# Liberty prints 6 significant digits, so a mean of printed values and the printed mean can differ by 1e-5
ROUNDING = 1e-5

# Agreement of the hand check with the library. The off devices miss the gate leakage of the devices that are
# on, about a fifth of the supply, so their sum must lie between 0.6 and 1.0 of the stated value; a library off
# by a factor of 2 either way then fails. The same deck's supply must agree with the library within 10 percent.
OFF_SHARE = (0.6, 1.0)
SUPPLY_AGREEMENT = 0.1

# PSP reports PMOS terminal currents with the NMOS sign, so they are negated to give the current into a terminal
POLARITY = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
TERMINALS = ("d", "g", "s", "b")
KCL = 1e-3


class PickError(Exception):
    pass


# Liberty reading

def library(name):
    path = LIBRARIES[name]
    if not path.is_file():
        raise PickError(f"{path}: no built library")
    return libfile.read(path)


def leakage_states(cell):
    """(when, value) of every leakage_power group of a cell group, in the library's unit."""
    found = []
    for group in cell.all("leakage_power"):
        if "when" not in group.attributes:
            raise PickError(f"cell {cell.name}: a leakage_power group without when")
        found.append((group.attributes["when"], group.numbers("value")))
    if not found:
        raise PickError(f"cell {cell.name}: no leakage_power group")
    return found


def state_of(when, pins):
    """{pin: level} of a when string that names every pin of pins exactly once."""
    levels = {}
    for term in when.split("&"):
        match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", term)
        if not match:
            raise PickError(f"when {when!r}: {term!r} is no pin")
        if match[2] not in pins or match[2] in levels:
            raise PickError(f"when {when!r}: {match[2]} is unknown or named twice")
        levels[match[2]] = 0 if match[1] else 1
    if set(levels) != set(pins):
        raise PickError(f"when {when!r}: no level for {', '.join(sorted(set(pins) - set(levels)))}")
    return levels


def precharge_states(states):
    found = [(when, value) for when, value in states if when.startswith("!PC")]
    if not found:
        raise PickError("no state with PC low")
    return found


# Library checks

def test_typical_leaks_less_than_slow():
    typical, slow = library(TYPICAL), library("slow_1p08V_125C")
    compared, wrong = 0, []
    for cell in typical.all("cell"):
        typical_value = cell.numbers("cell_leakage_power")
        slow_value = slow.one("cell", cell.name).numbers("cell_leakage_power")
        if typical_value == 0 or slow_value == 0:
            continue
        print(f"{cell.name}: {typical_value:g} pW typical, {slow_value:g} pW slow")
        if typical_value >= slow_value:
            wrong.append(f"{cell.name} typical {typical_value:g} pW, slow {slow_value:g} pW")
        compared += 1
    assert compared >= len(DOMINO), f"only {compared} cells leak at both corners"
    assert not wrong, "typical leakage is not below slow: " + "; ".join(wrong)


@pytest.mark.parametrize("name", LIBRARIES)
@pytest.mark.parametrize("cell_name", DOMINO)
def test_domino_cell_states_only_precharge(name, cell_name):
    assert cells.load(cell_name).CLOCK == "PC"
    states = leakage_states(library(name).one("cell", cell_name))
    high = [when for when, _ in states if not when.startswith("!PC")]
    print(f"{name} {cell_name}: {len(states)} states, {len(high)} with PC high")
    assert not high, f"{name} {cell_name}: {len(high)} states with PC high, the first {high[0]}"


@pytest.mark.parametrize("name", LIBRARIES)
def test_cell_leakage_is_the_mean_of_its_states(name):
    for cell in library(name).all("cell"):
        total = cell.numbers("cell_leakage_power")
        if cell.name not in DOMINO and not cell.all("leakage_power"):
            continue
        values = [value for _, value in leakage_states(cell)]
        mean = sum(values) / len(values)
        print(f"{name} {cell.name}: {total:g} pW against a mean of {mean:g} pW over {len(values)} states")
        assert math.isclose(total, mean, rel_tol=ROUNDING), \
            f"{name} {cell.name}: cell_leakage_power {total:g} pW is not the mean {mean:g} pW of its states"


# Schematic netlist reading

@dataclass(frozen=True)
class Transistor:
    label: str
    model: str
    nodes: dict  # terminal: node


def schematic(text):
    """(ports, [Transistor]) of the one subcircuit of a schematic netlist."""
    ports, devices, inside = None, [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None or len(words) < 3:
                raise PickError(f"line {number}: a second or empty .subckt")
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif keyword.startswith("x") and inside:
            if len(words) < 6 or words[5] not in POLARITY:
                raise PickError(f"line {number}: {line.strip()!r} is no sg13_lv transistor")
            devices.append(Transistor(words[0], words[5], dict(zip(TERMINALS, words[1:5]))))
        else:
            raise PickError(f"line {number}: {line.strip()!r} is not understood")
    if ports is None or inside or not devices:
        raise PickError("the netlist holds no closed subcircuit with transistors")
    return ports, devices


# Hand check of dr_and2

def hand_deck(ports, devices, states, corner):
    """A deck with one instance per state, and the names it prints for each instance."""
    lines = [f"dr_and2 leakage by device at {corner.name}", *corners.model_lines(corner), f".include {SCHEMATIC}"]
    control, names = [], []
    internal = sorted({node for device in devices for node in device.nodes.values()} - set(ports))
    for index, state in enumerate(states):
        top = {port: "0" if port == "VSS" else f"{port.lower()}_{index}" for port in ports}
        lines += [f"X{index} {' '.join(top[port] for port in ports)} dr_and2",
                  f"Vvdd_{index} {top['VDD']} 0 {corner.vdd:g}"]
        lines += [f"V{top[pin]} {top[pin]} 0 {corner.vdd * level:g}" for pin, level in state.items()]
        volts = {port: f"v({top[port]})" for port in ports if port != "VSS"}
        volts |= {node: f"v(x{index}.{node.lower()})" for node in internal}
        found = {f"supply{index}": f"-i(Vvdd_{index})"}
        found |= {f"v{index}_{node.lower()}": vector for node, vector in volts.items()}
        for device in devices:
            label = device.label.lower()
            path = f"@n.x{index}.{label}.n{device.model}"
            found |= {f"i{index}_{label}_{terminal}": f"{path}[i{terminal}e]" for terminal in TERMINALS}
            found[f"t{index}_{label}"] = f"{path}[vth]"
        for name, vector in found.items():
            control += [f"let {name} = {vector}", f"print {name}"]
        names += list(found)
    lines += [".control", "op", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines), names


def volts_of(node, index, found):
    return 0.0 if node == "VSS" else found[f"v{index}_{node.lower()}"]


def current_into(device, terminal, index, found):
    return POLARITY[device.model] * found[f"i{index}_{device.label.lower()}_{terminal}"]


def is_off(device, index, found):
    gate = volts_of(device.nodes["g"], index, found)
    ends = [volts_of(device.nodes[terminal], index, found) for terminal in ("d", "s")]
    threshold = abs(found[f"t{index}_{device.label.lower()}"])
    if device.model == "sg13_lv_nmos":
        return gate - min(ends) < threshold
    return max(ends) - gate < threshold


def off_current(devices, index, found):
    """Current out of VDD or into VSS through the rail terminal of every off device, and their labels."""
    total, counted = 0.0, []
    for device in devices:
        if not is_off(device, index, found):
            continue
        for terminal in ("d", "s"):
            if device.nodes[terminal] == "VSS":
                total -= current_into(device, terminal, index, found)
            elif device.nodes[terminal] == "VDD":
                total += current_into(device, terminal, index, found)
            else:
                continue
            counted.append(device.label)
            break
    return total, counted


def kcl_at_vdd(devices, index, found):
    return sum(current_into(device, terminal, index, found)
               for device in devices for terminal in TERMINALS if device.nodes[terminal] == "VDD")


def problems(liberty, total, supply):
    """What is wrong with a stated leakage against the off devices' sum and the supply of the same deck, in W."""
    found = []
    if liberty <= 0 or not OFF_SHARE[0] * liberty <= total <= OFF_SHARE[1] * liberty:
        found.append(f"the off devices give {total / LEAKAGE_UNIT:.4g} pW, outside {OFF_SHARE[0]} to {OFF_SHARE[1]} "
                     f"of the stated {liberty / LEAKAGE_UNIT:.4g} pW")
    if not abs(supply - liberty) <= SUPPLY_AGREEMENT * liberty:
        found.append(f"the supply gives {supply / LEAKAGE_UNIT:.4g} pW, more than {SUPPLY_AGREEMENT:.0%} from the "
                     f"stated {liberty / LEAKAGE_UNIT:.4g} pW")
    if total > supply * (1 + KCL):
        found.append(f"the off devices give {total / LEAKAGE_UNIT:.4g} pW, more than the supply's "
                     f"{supply / LEAKAGE_UNIT:.4g} pW")
    return found


def test_hand_check_of_dr_and2_leakage(tmp_path):
    # The hand check of dr_and2 sums, for each precharge state, the current of every device that the operating
    # point shows off (gate-source voltage below its own threshold) and that has its drain or source on a rail.
    # An off NMOS is counted by the current it delivers into VSS and an off PMOS by the current it draws out of
    # VDD. With PC low that is the foot device, which carries every tree current to VSS, and the output pull-ups,
    # which leak into outputs held low by their on pull-downs. The tree devices sit between the dynamic node and
    # the foot, so they are left out to avoid counting the stack twice. Bulk currents and the gate leakage of the
    # on devices (precharge PMOS into the PC driver, output NMOS) are left out as well, so the sum must come out
    # somewhat below the supply current of the deck.

    # pick the corner and the stated states
    matches = [corner for corner in corners.load(corners.LIMITS) if corner.name == TYPICAL]
    assert len(matches) == 1, f"{corners.LIMITS}: {len(matches)} corners {TYPICAL}"
    corner = matches[0]
    assert SCHEMATIC.is_file(), f"{SCHEMATIC}: no schematic netlist"
    ports, devices = schematic(SCHEMATIC.read_text())
    stated = precharge_states(leakage_states(library(TYPICAL).one("cell", "dr_and2")))
    inputs = [port for port in ports if cells.load("dr_and2").DIRECTIONS[port] == "input"]
    states = [state_of(when, inputs) for when, _ in stated]

    # run every state in one operating point
    deck, names = hand_deck(ports, devices, states, corner)
    print(f"hand check: {len(states)} states of dr_and2 at {corner.name} in {tmp_path}")
    found = ngspice.values(ngspice.run(deck, tmp_path, "hand").log, names)

    # compare each state
    for index, (when, value) in enumerate(stated):
        supply = found[f"supply{index}"]
        total, counted = off_current(devices, index, found)
        liberty = value * LEAKAGE_UNIT
        print(f"{when}: Liberty {value:.4g} pW, off devices {total * corner.vdd / LEAKAGE_UNIT:.4g} pW "
              f"({' '.join(counted)}), supply {supply * corner.vdd / LEAKAGE_UNIT:.4g} pW")

        # check the PMOS sign on the currents into VDD, then the stated value, and that half or twice it fails
        assert math.isclose(kcl_at_vdd(devices, index, found), supply, rel_tol=KCL), \
            f"{when}: the device currents at VDD do not add up to the supply current {supply:.4g} A"
        watts = (total * corner.vdd, supply * corner.vdd)
        assert not problems(liberty, *watts), f"{when}: " + "; ".join(problems(liberty, *watts))
        assert problems(liberty / 2, *watts) and problems(liberty * 2, *watts), \
            f"{when}: the check passes a library off by a factor of 2"


# Helpers

def test_state_of_a_when_string():
    assert state_of("!PC&A_T&!A_F", ("PC", "A_T", "A_F")) == {"PC": 0, "A_T": 1, "A_F": 0}


@pytest.mark.parametrize("when, problem", [
    ("!PC&A_T", "no level for A_F"),
    ("!PC&A_T&A_F&A_T", "named twice"),
    ("!PC&A_T&B_T", "unknown"),
    ("!PC&&A_T&A_F", "no pin"),
    ("!PC|A_T&A_F", "no pin"),
], ids=["missing", "twice", "unknown", "empty", "operator"])
def test_state_of_a_garbled_when_fails(when, problem):
    with pytest.raises(PickError, match=problem):
        state_of(when, ("PC", "A_T", "A_F"))


def test_precharge_states_pick_pc_low():
    states = [("PC&A_T", 5.0), ("!PC&A_T", 1.0), ("!PC&!A_T", 2.0)]
    assert precharge_states(states) == [("!PC&A_T", 1.0), ("!PC&!A_T", 2.0)]
    with pytest.raises(PickError, match="no state"):
        precharge_states(states[:1])


def test_leakage_states_of_a_cell():
    text = ('library (x) { cell (c) { cell_leakage_power : 2; leakage_power () { when : "!PC"; value : 1.5; } '
            'leakage_power () { when : "PC"; value : 2.5; } } }')
    assert leakage_states(libfile.read_text(text).one("cell", "c")) == [("!PC", 1.5), ("PC", 2.5)]


@pytest.mark.parametrize("body, problem", [
    ("cell_leakage_power : 2;", "no leakage_power"),
    ("leakage_power () { value : 1; }", "without when"),
    ('leakage_power () { when : "!PC"; }', "no value"),
    ('leakage_power () { when : "!PC"; value : lots; }', "no number"),
], ids=["none", "no when", "no value", "word"])
def test_leakage_states_of_a_garbled_cell_fail(body, problem):
    cell = libfile.read_text(f"library (x) {{ cell (c) {{ {body} }} }}").one("cell", "c")
    with pytest.raises((PickError, libfile.LibertyError), match=problem):
        leakage_states(cell)


def test_library_that_is_not_built_fails(monkeypatch, tmp_path):
    monkeypatch.setitem(LIBRARIES, "nokit", tmp_path / "esdualrail_nokit.lib")
    with pytest.raises(PickError, match="no built library"):
        library("nokit")


def test_schematic_of_dr_and2():
    ports, devices = schematic(SCHEMATIC.read_text())
    assert ports[-2:] == ["VDD", "VSS"] and len(devices) == 11
    assert devices[4] == Transistor("XN5", "sg13_lv_nmos", {"d": "FOOT", "g": "PC", "s": "VSS", "b": "VSS"})


@pytest.mark.parametrize("text, problem", [
    ("* nothing\n", "no closed subcircuit"),
    ("XN1 a b c d sg13_lv_nmos\n", "not understood"),
    (".subckt c A VDD VSS\nXN1 a b c sg13_lv_nmos\n.ends\n", "no sg13_lv transistor"),
    (".subckt c A VDD VSS\nXN1 a b c d nokit_nmos w=1u\n.ends\n", "no sg13_lv transistor"),
    (".subckt c A VDD VSS\nR1 a b 1k\n.ends\n", "not understood"),
    (".subckt c A VDD VSS\nXN1 a A VSS VSS sg13_lv_nmos\n", "no closed subcircuit"),
], ids=["empty", "outside", "short", "model", "resistor", "open"])
def test_schematic_that_is_garbled_fails(text, problem):
    with pytest.raises(PickError, match=problem):
        schematic(text)


def device_values(index, label, **values):
    return {f"i{index}_{label}_{terminal}": values.get(terminal, 0.0) for terminal in TERMINALS} | \
        {f"t{index}_{label}": values.get("vth", 0.4)}


def test_off_current_counts_one_device_per_stack():
    inverter_p = Transistor("XP1", "sg13_lv_pmos", {"d": "OUT", "g": "DYN", "s": "VDD", "b": "VDD"})
    inverter_n = Transistor("XN2", "sg13_lv_nmos", {"d": "OUT", "g": "DYN", "s": "VSS", "b": "VSS"})
    tree = Transistor("XN3", "sg13_lv_nmos", {"d": "DYN", "g": "A", "s": "FOOT", "b": "VSS"})
    foot = Transistor("XN4", "sg13_lv_nmos", {"d": "FOOT", "g": "PC", "s": "VSS", "b": "VSS"})
    found = {"v0_out": 0.0, "v0_dyn": 1.2, "v0_a": 0.0, "v0_foot": 0.1, "v0_pc": 0.0, "v0_vdd": 1.2}
    found |= device_values(0, "xp1", s=-3e-11, d=3e-11) | device_values(0, "xn2", d=-3e-11, s=3e-11)
    found |= device_values(0, "xn3", d=2e-11, s=-2e-11) | device_values(0, "xn4", d=2e-11, s=-2e-11)
    total, counted = off_current([inverter_p, inverter_n, tree, foot], 0, found)
    assert counted == ["XP1", "XN4"] and math.isclose(total, 5e-11)


def test_off_current_of_a_missing_value_fails():
    foot = Transistor("XN4", "sg13_lv_nmos", {"d": "FOOT", "g": "PC", "s": "VSS", "b": "VSS"})
    with pytest.raises(KeyError):
        off_current([foot], 0, {"v0_foot": 0.1, "v0_pc": 0.0})


@pytest.mark.parametrize("liberty, total, supply, passes", [
    (160, 123, 165, True),
    (160, 0.6 * 160 - 0.1, 165, False),
    (160, 160, 165, True),
    (160, 160.2, 161, False),
    (160, 123, 176.1, False),
    (160, 123, 143.9, False),
    (80, 123, 165, False),
    (320, 123, 165, False),
    (160, 170, 165, False),
    (0, 0, 0, False),
], ids=["stated", "off share low", "off share at 1", "off share high", "supply high", "supply low", "half", "twice",
        "over the supply", "nothing"])
def test_problems_just_past_each_limit(liberty, total, supply, passes):
    pw = LEAKAGE_UNIT
    assert (not problems(liberty * pw, total * pw, supply * pw)) is passes
