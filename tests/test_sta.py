# OpenSTA on the typical library

import os
import re
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

import pytest

from esdualrail import corners, libfile

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests" / "cases" / "sta_two_cells.v"
LIBRARY = ROOT / os.environ.get("ESDUALRAIL_STA_LIB", "build/lib/esdualrail_typ_1p20V_25C.lib")
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
OUTPUTS = {"u2/X_T", "u2/X_F", "u3/DONE", "u3/ERR"}
CLOCK = "create_clock -name pc -period 2 -waveform {0 1} [get_ports pc]"
WIDTHS = "report_check_types -min_pulse_width -digits 6"

Check = namedtuple("Check", "pin limit actual slack violated")
Step = namedtuple("Step", "delay time edge text")


class StaError(Exception):
    pass


def run(folder, constraints, reports, top="two_cells", library=None, kit=False):
    """The output of each named report, from one sta run on the case netlist."""
    binary = shutil.which("sta")
    if binary is None:
        raise StaError("sta is not on PATH")
    libraries = [Path(library or LIBRARY)] + ([corners.kit_dir() / KIT_LIB] if kit else [])
    for path in libraries:
        if not path.is_file():
            raise StaError(f"{path}: no such library")

    # Write the script
    lines = [f"read_liberty {{{path}}}" for path in libraries]
    lines += [f"read_verilog {{{NETLIST}}}", f"link_design {top}", *constraints]
    for name, command in reports.items():
        lines += [f'puts "@@ {name}"', command]
    (folder / "script.tcl").write_text("\n".join(lines) + "\n")

    # Run sta and refuse any complaint
    print(f"running sta on {top} with {libraries[0].name}")
    result = subprocess.run([binary, "-no_init", "-no_splash", "-exit", "script.tcl"], cwd=folder,
                            capture_output=True, text=True)
    for line in (result.stdout + result.stderr).splitlines():
        if "Warning" in line or "Error" in line:
            raise StaError(f"sta: {line}")
    if result.returncode:
        raise StaError(f"sta exited with {result.returncode}")
    return sections(result.stdout, list(reports))


# Parsing

NUMBER = r"-?\d+\.\d+"
ROW = re.compile(rf"(\S+)(?: \((?:low|high)\))?\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)")
TITLE = re.compile(r"\s*(Required\s+Actual|max capacitance)?\s*")
STEP = re.compile(rf"\s*(?:({NUMBER})\s+)?({NUMBER}) ([v^ ]) (\S.*)")
LABEL = re.compile(r"(Startpoint|Endpoint|Path Group|Path Type|Pin|Check): (.+)")
FRAME = re.compile(r"\s*(Delay\s+Time\s+Description|-+)?\s*")
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")


def sections(text, names):
    """The text after each marker line, which must come in the given order."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("@@ "):
            name = line[3:]
            found[name] = []
        elif name is not None:
            found[name].append(line)
        elif line.strip():
            raise StaError(f"output before the first report: {line!r}")
    if list(found) != names:
        raise StaError(f"reports {list(found)}, expected {names}")
    return {name: "\n".join(lines).strip() for name, lines in found.items()}


def table(text):
    """The rows of a width or capacitance check table."""
    lines = text.splitlines()
    heads = [number for number, line in enumerate(lines) if line.startswith("Pin ")]
    if len(heads) != 1 or heads[0] + 1 >= len(lines) or not re.fullmatch(r"-+", lines[heads[0] + 1]):
        raise StaError(f"no check table in {text[:60]!r}")
    for line in lines[:heads[0]]:
        if not TITLE.fullmatch(line):
            raise StaError(f"unexpected line above the table: {line!r}")

    rows = []
    for line in lines[heads[0] + 2:]:
        if not line.strip():
            continue
        match = ROW.fullmatch(line)
        if not match:
            raise StaError(f"unreadable table row: {line!r}")
        rows.append(Check(match[1], float(match[2]), float(match[3]), float(match[4]), match[5] == "VIOLATED"))
    if not rows:
        raise StaError("a check table without rows")
    return {row.pin: row for row in rows}


def reports(text, key):
    """The steps of each verbose check or path, by the value of its Pin or Endpoint line."""
    found, name = {}, None
    for line in text.splitlines():
        label, step = LABEL.fullmatch(line), STEP.fullmatch(line)
        if label and label[1] == key:
            name = label[2]
            found[name] = []
        elif step and name is not None:
            delay = float(step[1]) if step[1] else None
            found[name].append(Step(delay, float(step[2]), step[3].strip(), step[4]))
        elif not (label or FRAME.fullmatch(line)):
            raise StaError(f"unexpected line in a report: {line!r}")
    if not found:
        raise StaError(f"no {key} line in {text[:60]!r}")
    for name, steps in found.items():
        if not steps or not re.fullmatch(r"slack \((MET|VIOLATED)\)", steps[-1].text):
            raise StaError(f"{name}: the report ends without a slack")
    return found


def power(text):
    """The total power of each group of report_power."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in GROUPS:
            if len(words) != 6 or not words[5].endswith("%"):
                raise StaError(f"unreadable power row: {line!r}")
            try:
                found[words[0]] = float(words[4])
            except ValueError:
                raise StaError(f"unreadable power row: {line!r}") from None
    if set(found) != set(GROUPS):
        raise StaError(f"power groups {sorted(found)}, expected {list(GROUPS)}")
    return found


def step(steps, text, edge=None):
    found = [item for item in steps if item.text == text and edge in (None, item.edge)]
    assert found, f"no step {edge or ''} {text}"
    return found[0]


@pytest.fixture(scope="module")
def width():
    """dr_and2's min_pulse_width_low in ns, from the library that sta reads."""
    pin = libfile.read(LIBRARY).one("cell", "dr_and2").one("pin", "PC")
    return pin.numbers("min_pulse_width_low")


# Pulse width of PC

def test_short_low_phase(tmp_path, width):
    found = table(run(tmp_path, [CLOCK], {"width": f"{WIDTHS} -violators"})["width"])
    assert set(found) == {"u1/PC", "u2/PC"}
    for check in found.values():
        assert check.violated
        assert check.limit == pytest.approx(width, rel=1e-6)
        assert check.actual == pytest.approx(1.0)


@pytest.mark.parametrize("shortfall, violated", [(None, False), (0.01, True)])
def test_width_limit(tmp_path, width, shortfall, violated):
    # Add one part per million to the tie, because sta holds times as 32-bit floats and an exact tie
    # falls either way by one rounding step
    low = width * (1 + 1e-6) if shortfall is None else width - shortfall
    clock = f"create_clock -name pc -period {1 + low:.9g} -waveform {{0 1}} [get_ports pc]"
    output = run(tmp_path, [clock], {"violators": f"{WIDTHS} -violators", "all": f"{WIDTHS} -max_count 10"})

    found = table(output["all"])
    assert set(found) == {"u1/PC", "u2/PC"}
    assert all(check.violated is violated for check in found.values())
    assert all(check.actual == pytest.approx(low, rel=1e-6) for check in found.values())
    if violated:
        assert set(table(output["violators"])) == {"u1/PC", "u2/PC"}
    else:
        assert output["violators"] == ""


def test_propagated_clock_through_kit_buffer(tmp_path, width):
    constraints = [CLOCK.replace("get_ports pc", "get_ports clock"), "set_propagated_clock [all_clocks]"]
    output = run(tmp_path, constraints, {"width": f"{WIDTHS} -violators -verbose"}, top="buffered_clock", kit=True)

    found = reports(output["width"], "Pin")
    assert set(found) == {"core/u1/PC", "core/u2/PC"}
    for steps in found.values():
        assert step(steps, "clock network delay (propagated)").delay > 0
        assert step(steps, "required pulse width (low)").time == pytest.approx(width, rel=1e-6)
        assert steps[-1].text == "slack (VIOLATED)"


# Checks beside the clock

def test_output_capacitance_with_clock(tmp_path):
    constraints = [CLOCK, "set_load 0.5 [all_outputs]"]
    found = table(run(tmp_path, constraints, {"cap": "report_check_types -max_capacitance -violators"})["cap"])
    assert set(found) == OUTPUTS
    assert all(check.violated and check.actual == pytest.approx(0.5) for check in found.values())


def test_precharge_path(tmp_path):
    command = "report_checks -path_delay max -format full_clock_expanded"
    output = run(tmp_path, [CLOCK], {"default": command,
                                     "clear": f"set sta_preset_clear_arcs_enabled 1\n{command}"})
    assert output["default"] == "No paths found."

    found = reports(output["clear"], "Endpoint")
    assert list(found) == ["u2 (rising edge-triggered flip-flop clocked by pc)"]
    steps = found["u2 (rising edge-triggered flip-flop clocked by pc)"]
    assert (steps[0].text, steps[0].time) == ("clock pc (fall edge)", 1.0)
    falling = [item.text for item in steps if item.edge == "v"]
    assert falling[1] in {"u1/X_F (dr_and2)", "u1/X_T (dr_and2)"}
    assert falling[2] in {"u2/A_F (dr_and2)", "u2/A_T (dr_and2)"}
    assert step(steps, "clock pc (rise edge)").time == 2.0
    step(steps, "u2/PC (dr_and2)", "^")
    step(steps, "library setup time")


def test_evaluation_capture(tmp_path):
    constraints = [CLOCK, "set_output_delay 0.2 -clock pc -clock_fall [all_outputs]"]
    command = "report_checks -path_delay max -format full_clock_expanded -group_path_count 4"
    found = reports(run(tmp_path, constraints, {"paths": command})["paths"], "Endpoint")
    assert {name.split()[0] for name in found} == {"y_t", "y_f", "done", "err"}
    for steps in found.values():
        assert (steps[0].text, steps[0].time) == ("clock pc (rise edge)", 0.0)
        step(steps, "u1/PC (dr_and2)", "^")
        assert step(steps, "clock pc (fall edge)").time == 1.0
        assert step(steps, "output external delay").delay == pytest.approx(-0.2)


def test_power_not_all_clock(tmp_path):
    found = power(run(tmp_path, [CLOCK], {"power": "report_power"})["power"])
    assert found["Total"] > 0
    assert found["Clock"] < found["Total"]


# Failures

def test_sta_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="not on PATH"):
        run(tmp_path, [CLOCK], {"width": WIDTHS})


def test_library_missing(tmp_path):
    with pytest.raises(StaError, match="no such library"):
        run(tmp_path, [CLOCK], {"width": WIDTHS}, library=tmp_path / "missing.lib")
    with pytest.raises(libfile.LibertyError):
        libfile.read(tmp_path / "missing.lib")


@pytest.mark.parametrize("command, message", [
    ("get_pins nokit/PC", "Warning"),
    ("nokit_command", "Error"),
])
def test_complaint(tmp_path, command, message):
    with pytest.raises(StaError, match=message):
        run(tmp_path, [CLOCK], {"bad": command})


# Parsers

GARBLED_TABLE = """Pin                                    Width   Width   Slack
------------------------------------------------------------
u1/PC (low)                             3.26    x.00   -2.26 (VIOLATED)"""
BARE_TABLE = """Pin                                    Width   Width   Slack
------------------------------------------------------------"""
TRUNCATED_PATH = """Endpoint: u2 (rising edge-triggered flip-flop clocked by pc)
   1.00    1.00   clock pc (fall edge)"""


@pytest.mark.parametrize("text", ["", "No paths found.", BARE_TABLE, GARBLED_TABLE])
def test_table_refuses(text):
    with pytest.raises(StaError):
        table(text)


@pytest.mark.parametrize("text", ["", "No paths found.", TRUNCATED_PATH, GARBLED_TABLE])
def test_reports_refuse(text):
    with pytest.raises(StaError):
        reports(text, "Endpoint")


@pytest.mark.parametrize("text", ["", "Clock 1e-5 2e-5 0 3e-5 10.0%", "Total x y z w 100.0%"])
def test_power_refuses(text):
    with pytest.raises(StaError):
        power(text)


@pytest.mark.parametrize("text", ["", "junk\n@@ width\n", "@@ other\n"])
def test_sections_refuse(text):
    with pytest.raises(StaError):
        sections(text, ["width"])
