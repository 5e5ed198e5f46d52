# Thesis method bench

import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from esdualrail import corners, libfile
from conftest import printed_figures as figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "thesis.py"
EXTRACTED = ROOT / "build" / "extracted"
LIB = ROOT / "lib" / "esdualrail_typ_1p20V_25C.lib"
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CORNER = "typ_1p20V_25C"
VDD = 1.2
STEP = 1e-3
PICO = 1e-12
FEMTO = 1e-15

specification = importlib.util.spec_from_file_location("thesis", SCRIPT)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

AND2 = bench.PAIRS[0]


def environment(folder, netlist=None, header=None, **changes):
    """The variables that signoff sets, with a dummy header and the switch model of dr_and2."""
    if header is None:
        header = folder / "header.spice"
        header.write_text(f".param vdd={VDD}\n")
    values = dict(os.environ, SIGNOFF_CORNER=CORNER, SIGNOFF_VDD=str(VDD), SIGNOFF_TEMP="25",
                  SIGNOFF_DIR=str(folder / "run"), SIGNOFF_HEADER=str(header),
                  SIGNOFF_NETLIST=str(netlist or CASES / "thesis_switch_dr_and2.spice"))
    values.update(changes)
    return values


def switch_kit(folder):
    """A folder of extracted netlists holding the switch model of sg13g2_and2_1."""
    extracted = folder / "extracted"
    extracted.mkdir(exist_ok=True)
    shutil.copy(CASES / "thesis_switch_sg13g2_and2_1.spice", extracted / "sg13g2_and2_1.spice")
    return extracted


def fake_ngspice(folder, domino=None, kit=None, status=0):
    """A folder holding an ngspice that prints a stored log for each kind of deck and exits with status."""
    binary = folder / "bin"
    binary.mkdir()
    lines = ["#!/bin/sh", 'case "$2" in', f'  *_kit.sp) {f"cat {kit}" if kit else "true"} ;;',
             f'  *) {f"cat {domino}" if domino else "true"} ;;', "esac", f"exit {status}"]
    (binary / "ngspice").write_text("\n".join(lines) + "\n")
    (binary / "ngspice").chmod(0o755)
    return f"{binary}{os.pathsep}{os.environ['PATH']}"


def script(env, extracted, pairs=("and2",)):
    """The bench on the chosen pairs; the switch models stand in for dr_and2 and sg13g2_and2_1 only."""
    print(f"running the bench with netlist {Path(env.get('SIGNOFF_NETLIST', 'unset')).name}")
    chosen = [argument for name in pairs for argument in ("--pair", name)]
    return subprocess.run([sys.executable, str(SCRIPT), "--extracted", str(extracted), *chosen], cwd=ROOT, env=env,
                          capture_output=True, text=True)


# Energy per transition and the ratios

DOMINO = {"series": (100 * PICO, 20 * FEMTO, 70 * PICO, 45 * PICO),
          "parallel": (80 * PICO, 30 * FEMTO, 60 * PICO, 40 * PICO)}
KIT = {"rise_delay": 60 * PICO, "fall_delay": 40 * PICO, "rise_slew": 90 * PICO, "fall_slew": 65 * PICO,
       "rise_liberty_slew": 50 * PICO, "fall_liberty_slew": 40 * PICO, "cycle_energy": 40 * FEMTO}


def test_kit_energy_is_half_its_cycle():
    found = bench.figures(AND2, DOMINO, KIT)
    assert found["and2_kit_cycle_energy_fj"] == pytest.approx(40)
    assert found["and2_kit_energy_fj"] == pytest.approx(20)


def test_known_ratios():
    found = bench.figures(AND2, DOMINO, KIT)
    assert found["and2_domino_delay_ps"] == pytest.approx(90)
    assert found["and2_kit_delay_ps"] == pytest.approx(50)
    assert found["and2_domino_energy_fj"] == pytest.approx(25)

    # 90 / 50, and 25 / 20; a kit energy over 1 or 4 gives 0.625 or 2.5, the inverse 0.8
    assert found["and2_delay_ratio"] == pytest.approx(1.8)
    assert found["and2_energy_ratio"] == pytest.approx(1.25)


def test_ratios_put_the_domino_cell_on_top():
    slow = {label: (2 * delay, 2 * energy, slew, liberty) for label, (delay, energy, slew, liberty) in DOMINO.items()}
    fast = {label: (delay / 4, energy / 4, slew, liberty) for label, (delay, energy, slew, liberty) in DOMINO.items()}
    assert bench.figures(AND2, slow, KIT)["and2_delay_ratio"] == pytest.approx(3.6)
    assert bench.figures(AND2, slow, KIT)["and2_energy_ratio"] == pytest.approx(2.5)
    assert bench.figures(AND2, fast, KIT)["and2_delay_ratio"] == pytest.approx(0.45)
    assert bench.figures(AND2, fast, KIT)["and2_energy_ratio"] == pytest.approx(0.3125)


def test_raw_figures_keep_their_cases():
    found = bench.figures(AND2, DOMINO, KIT)
    assert (found["and2_series_delay_ps"], found["and2_parallel_delay_ps"]) == pytest.approx((100, 80))
    assert (found["and2_series_energy_fj"], found["and2_parallel_energy_fj"]) == pytest.approx((20, 30))
    assert (found["and2_series_slew_ps"], found["and2_parallel_liberty_slew_ps"]) == pytest.approx((70, 40))
    assert (found["and2_kit_rise_delay_ps"], found["and2_kit_fall_delay_ps"]) == pytest.approx((60, 40))
    assert (found["and2_kit_rise_slew_ps"], found["and2_kit_fall_liberty_slew_ps"]) == pytest.approx((90, 40))


def test_case_order_does_not_matter():
    swapped = dict(reversed(list(DOMINO.items())))
    assert bench.figures(AND2, swapped, KIT) == bench.figures(AND2, DOMINO, KIT)


# Judging

def domino_values(**changes):
    values = {"slew": 70 * PICO, "liberty_slew": 45 * PICO, "delay": 130 * PICO, "charge": -20 * FEMTO / VDD,
              "evaluated": VDD, "stray": 0.01, "output_end": 0.0, "node_t_end": VDD, "node_f_end": VDD}
    values.update(changes)
    return values


def kit_values(**changes):
    values = {"rise_slew": 95 * PICO, "fall_slew": 65 * PICO, "rise_liberty_slew": 50 * PICO,
              "fall_liberty_slew": 40 * PICO, "rise_delay": 104 * PICO, "fall_delay": 86 * PICO,
              "charge": -28 * FEMTO / VDD, "high": VDD, "output_end": 0.0}
    values.update(changes)
    return values


@pytest.mark.parametrize("quantity, value, works", [
    ("evaluated", 0.9 * VDD + STEP, True), ("evaluated", 0.9 * VDD - STEP, False),
    ("stray", 0.1 * VDD - STEP, True), ("stray", 0.1 * VDD + STEP, False),
    ("output_end", 0.1 * VDD - STEP, True), ("output_end", 0.1 * VDD + STEP, False),
    ("node_t_end", 0.9 * VDD + STEP, True), ("node_t_end", 0.9 * VDD - STEP, False),
    ("node_f_end", 0.9 * VDD + STEP, True), ("node_f_end", 0.9 * VDD - STEP, False),
    ("delay", 1e-15, True), ("delay", 0.0, False), ("delay", -1e-12, False),
    ("slew", 1e-15, True), ("slew", 0.0, False),
    ("liberty_slew", 1e-15, True), ("liberty_slew", 0.0, False),
    ("charge", -1e-20, True), ("charge", 0.0, False), ("charge", 1e-15, False),
])
def test_domino_limit(quantity, value, works):
    values = domino_values(**{quantity: value})
    if works:
        bench.judge_domino("case", values, VDD)
    else:
        with pytest.raises(bench.BenchError, match="case: "):
            bench.judge_domino("case", values, VDD)


@pytest.mark.parametrize("quantity, value, works", [
    ("high", 0.9 * VDD + STEP, True), ("high", 0.9 * VDD - STEP, False),
    ("output_end", 0.1 * VDD - STEP, True), ("output_end", 0.1 * VDD + STEP, False),
    ("rise_delay", 1e-15, True), ("rise_delay", 0.0, False),
    ("fall_delay", 1e-15, True), ("fall_delay", -1e-12, False),
    ("rise_slew", 1e-15, True), ("rise_slew", 0.0, False),
    ("fall_slew", 1e-15, True), ("fall_slew", 0.0, False),
    ("rise_liberty_slew", 1e-15, True), ("rise_liberty_slew", 0.0, False),
    ("fall_liberty_slew", 1e-15, True), ("fall_liberty_slew", 0.0, False),
    ("charge", -1e-20, True), ("charge", 0.0, False), ("charge", 1e-15, False),
])
def test_kit_limit(quantity, value, works):
    values = kit_values(**{quantity: value})
    if works:
        bench.judge_kit("kit", values, VDD)
    else:
        with pytest.raises(bench.BenchError, match="kit: "):
            bench.judge_kit("kit", values, VDD)


@pytest.mark.parametrize("node_t, node_f", [(0.5, VDD), (VDD, 0.5)])
def test_least_restored_node(node_t, node_f):
    with pytest.raises(bench.BenchError, match="at 0.500 V"):
        bench.judge_domino("case", domino_values(node_t_end=node_t, node_f_end=node_f), VDD)


def test_judged_figures():
    delay, energy, slew, liberty_slew = bench.judge_domino("case", domino_values(), VDD)
    assert (delay, slew, liberty_slew) == (130 * PICO, 70 * PICO, 45 * PICO)
    assert energy == pytest.approx(20 * FEMTO)
    kit = bench.judge_kit("kit", kit_values(), VDD)
    assert kit["cycle_energy"] == pytest.approx(28 * FEMTO)
    assert (kit["rise_delay"], kit["fall_delay"]) == (104 * PICO, 86 * PICO)


# Stages

def test_domino_stage_lines():
    ports = ["PC", "A_T", "A_F", "B_T", "B_F", "X_T", "X_F", "VDD", "VSS"]
    cell = AND2.domino
    assert bench.domino_line(cell, 1, ports) == "X1 pc up_in down_in valid 0 up_out down_out vdd 0 dr_and2"
    assert bench.domino_line(cell, 0, ports) == "X1 pc down_in up_in valid 0 down_out up_out vdd 0 dr_and2"


def test_kit_stage_line():
    assert bench.kit_line(AND2.kit, ["X", "A", "B", "VDD", "VSS"]) == "X1 out in high vdd 0 sg13g2_and2_1"


@pytest.mark.parametrize("ports, message", [
    (["X", "A", "B", "C", "VDD", "VSS"], "no net for port C"),
    (["X", "A", "VDD", "VSS"], "no port b"),
])
def test_kit_stage_ports_must_match(ports, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.kit_line(AND2.kit, ports)


def test_ports_of_netlist():
    assert bench.ports(CASES / "thesis_switch_sg13g2_and2_1.spice", "sg13g2_and2_1") == ["X", "A", "B", "VDD", "VSS"]
    with pytest.raises(bench.BenchError, match="no subcircuit dr_and2"):
        bench.ports(CASES / "thesis_switch_sg13g2_and2_1.spice", "dr_and2")


def test_startup_keeps_signoff_lines(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set numdgt=10\nosdi /kit/psp103.osdi\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert bench.startup() == "set numdgt=10\nosdi /kit/psp103.osdi\nset num_threads=1\n"


def test_startup_without_signoff(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    lines = bench.startup().splitlines()
    assert lines[-1] == "set num_threads=1"
    assert any(line.startswith("osdi ") and line.endswith("psp103.osdi") for line in lines)


def test_template_needs_each_line_once(tmp_path):
    template = tmp_path / "template.sp"
    template.write_text(bench.DOMINO_TEMPLATE.read_text().replace("X1 cell\n", ""))
    with pytest.raises(bench.BenchError, match="0 lines match X1 cell"):
        bench.deck(template, "header.spice", "cell.spice", "X1 pc dr_and2")


# ngspice logs

def test_good_logs():
    domino = bench.measures((CASES / "thesis_domino_good.out").read_text(), bench.DOMINO_MEASURES)
    kit = bench.measures((CASES / "thesis_kit_good.out").read_text(), bench.KIT_MEASURES)
    assert domino["delay"] == pytest.approx(1.360336e-10)
    assert kit["charge"] == pytest.approx(-2.33153e-14)


@pytest.mark.parametrize("case, message", [
    ("thesis_domino_garbled.out", "no number"),
    ("thesis_domino_truncated.out", "no value for evaluated"),
])
def test_bad_log(case, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.measures((CASES / case).read_text(), bench.DOMINO_MEASURES)


def test_measure_printed_twice():
    log = (CASES / "thesis_domino_good.out").read_text()
    with pytest.raises(bench.BenchError, match="delay twice"):
        bench.measures(log + "delay = 1e-10\n", bench.DOMINO_MEASURES)


@pytest.mark.parametrize("domino, kit, status, message", [
    ("thesis_domino_garbled.out", "thesis_kit_good.out", 0, "no number"),
    ("thesis_domino_truncated.out", "thesis_kit_good.out", 0, "no value for evaluated"),
    ("thesis_domino_failed.out", "thesis_kit_good.out", 0, "failed"),
    ("thesis_domino_unevaluated.out", "thesis_kit_good.out", 0, "stage 6 reached 0.600 V"),
    ("thesis_domino_good.out", "thesis_kit_nan.out", 0, "rise_delay = nan"),
    ("thesis_domino_good.out", None, 0, "no value for rise_slew"),
    (None, "thesis_kit_good.out", 0, "no value for slew"),
    ("thesis_domino_good.out", "thesis_kit_good.out", 1, "exited with 1"),
])
def test_script_fails_on_bad_output(tmp_path, domino, kit, status, message):
    path = fake_ngspice(tmp_path, domino and CASES / domino, kit and CASES / kit, status)
    result = script(environment(tmp_path, PATH=path), switch_kit(tmp_path))
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_script_reads_good_output(tmp_path):
    path = fake_ngspice(tmp_path, CASES / "thesis_domino_good.out", CASES / "thesis_kit_good.out")
    result = script(environment(tmp_path, PATH=path), switch_kit(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)

    # Both domino cases read the same log, so each mean is that log's figure
    assert found["and2_domino_delay_ps"] == pytest.approx(136.0336, rel=1e-5)
    assert found["and2_domino_energy_fj"] == pytest.approx(1.2 * 20.1262, rel=1e-5)
    assert found["and2_kit_delay_ps"] == pytest.approx((104.2732 + 86.00734) / 2, rel=1e-5)
    assert found["and2_kit_cycle_energy_fj"] == pytest.approx(1.2 * 23.3153, rel=1e-5)
    assert found["and2_kit_energy_fj"] == pytest.approx(1.2 * 23.3153 / 2, rel=1e-5)
    assert found["and2_energy_ratio"] == pytest.approx(20.1262 / (23.3153 / 2), rel=1e-5)


# Missing inputs

@pytest.mark.parametrize("variable", ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_script_needs_each_variable(tmp_path, variable):
    path = fake_ngspice(tmp_path, CASES / "thesis_domino_good.out", CASES / "thesis_kit_good.out")
    env = environment(tmp_path, PATH=path)
    del env[variable]
    result = script(env, switch_kit(tmp_path))
    assert result.returncode != 0
    assert f"{variable} is not set" in result.stderr


@pytest.mark.parametrize("netlist, kit, message", [
    ("missing", True, "missing.spice: no such file"),
    ("kit", True, "no subcircuit dr_and2"),
    (None, False, "sg13g2_and2_1.spice: no such file"),
])
def test_script_fails_on_missing_netlist(tmp_path, netlist, kit, message):
    path = fake_ngspice(tmp_path, CASES / "thesis_domino_good.out", CASES / "thesis_kit_good.out")
    chosen = {"missing": tmp_path / "missing.spice", "kit": CASES / "thesis_switch_sg13g2_and2_1.spice"}.get(netlist)
    extracted = switch_kit(tmp_path) if kit else tmp_path / "empty"
    result = script(environment(tmp_path, netlist=chosen, PATH=path), extracted)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_listed_cell_without_netlist_fails(tmp_path, monkeypatch, capsys):
    """A pair whose domino cell has no extracted netlist stops the bench; it is never left out."""
    path = fake_ngspice(tmp_path, CASES / "thesis_domino_good.out", CASES / "thesis_kit_good.out")
    for name, value in environment(tmp_path, PATH=path).items():
        monkeypatch.setenv(name, value)
    assert bench.main(["--extracted", str(switch_kit(tmp_path))]) == 1
    captured = capsys.readouterr()
    assert "dr_xor2.spice: no such file" in captured.err
    assert captured.out == ""


# ngspice with switch models of known capacitance

@pytest.fixture(scope="module")
def switched(tmp_path_factory):
    folder = tmp_path_factory.mktemp("thesis_switch")
    print("simulating the switch models")
    result = script(environment(folder), switch_kit(folder))
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def test_switch_energies(switched):
    """Each cycle charges the dynamic node and the loaded output of the domino cell, and the kit cell's
    loaded output once, from the cell's own supply.

    The domino cell switches 4 fF of node, 2 fF of output and four 2 fF inputs, so 14 fF at 1.2 V is
    20.16 fJ a cycle. The kit cell switches 3 fF and four 1.5 fF inputs, 12.96 fJ a cycle and 6.48 fJ a
    transition. Ideal switches turn only at a time point, so the charge is good to a few percent, far
    inside the factor of 2 that a wrong divisor makes.
    """
    assert switched["and2_series_energy_fj"] == pytest.approx(20.16, rel=0.03)
    assert switched["and2_parallel_energy_fj"] == pytest.approx(20.16, rel=0.03)
    assert switched["and2_kit_cycle_energy_fj"] == pytest.approx(12.96, rel=0.03)
    assert switched["and2_kit_energy_fj"] == pytest.approx(6.48, rel=0.03)
    assert switched["and2_energy_ratio"] == pytest.approx(20.16 / 6.48, rel=0.05)


def test_switch_delays_and_slews(switched):
    """Delays are ln 2 times the RC of each path, slews ln 9 (10 to 90) and ln 4 (20 to 80) times the output's.

    A switch turns at the first time point past 0.6 V, so a delay may miss by up to the deck's largest
    step of 10 ps.
    """
    output = 10e3 * 10e-15
    series, parallel, kit = math.log(2) * (3 * 10e3 * 4e-15 + output), math.log(2) * (2 * 10e3 * 4e-15 + output), \
        math.log(2) * 10e3 * 9e-15
    assert switched["and2_series_delay_ps"] == pytest.approx(series / PICO, abs=10)
    assert switched["and2_parallel_delay_ps"] == pytest.approx(parallel / PICO, abs=10)
    assert switched["and2_kit_rise_delay_ps"] == pytest.approx(kit / PICO, abs=10)
    assert switched["and2_kit_fall_delay_ps"] == pytest.approx(kit / PICO, abs=10)
    for case in ("series", "parallel"):
        assert switched[f"and2_{case}_slew_ps"] == pytest.approx(math.log(9) * output / PICO, rel=0.02)
        assert switched[f"and2_{case}_liberty_slew_ps"] == pytest.approx(math.log(4) * output / PICO, rel=0.02)
    for edge in ("rise", "fall"):
        assert switched[f"and2_kit_{edge}_slew_ps"] == pytest.approx(math.log(9) * 10e3 * 9e-15 / PICO, rel=0.02)


# Liberty at the typical corner

def interpolate(table, slew, load):
    """Bilinear value of a Liberty table at slew and load in its own units, inside its grid."""
    slews, loads = np.array(table.values("index_1")), np.array(table.values("index_2"))
    values = np.array(table.values("values")).reshape(len(slews), len(loads))
    assert slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1], (slew, load)
    row = min(np.searchsorted(slews, slew, side="right") - 1, len(slews) - 2)
    column = min(np.searchsorted(loads, load, side="right") - 1, len(loads) - 2)
    across = (slew - slews[row]) / (slews[row + 1] - slews[row])
    down = (load - loads[column]) / (loads[column + 1] - loads[column])
    corners_of = values[row:row + 2, column:column + 2]
    return float((1 - across) * ((1 - down) * corners_of[0, 0] + down * corners_of[0, 1])
                 + across * ((1 - down) * corners_of[1, 0] + down * corners_of[1, 1]))


def liberty_delay(lib, cell, pin, related, kind, slew_ps, load_pin):
    """Delay in ps of an arc at a slew in ps and a load of four inputs load_pin of the same cell."""
    group = lib.one("cell", cell)
    timing = [timing for timing in group.one("pin", pin).all("timing")
              if timing.attributes.get("related_pin") == related]
    assert len(timing) == 1, f"{cell} {pin}: {len(timing)} arcs from {related}"
    table = [table for table in timing[0].groups if table.kind == kind]
    assert len(table) == 1
    load = 4 * group.one("pin", load_pin).numbers("capacitance")
    return 1000 * interpolate(table[0], slew_ps / 1000, load)


def test_interpolate_corners_and_middle():
    lib = libfile.read(LIB)
    table = [group for group in lib.one("cell", "dr_and2").one("pin", "X_T").all("timing")
             if group.attributes["related_pin"] == "A_T"][0].groups[0]
    values = table.values("values")
    assert interpolate(table, 0.0186, 0.001) == pytest.approx(values[0])
    assert interpolate(table, 2.5074, 0.3) == pytest.approx(values[-1])
    assert interpolate(table, 0.0186, (0.001 + 0.0234) / 2) == pytest.approx((values[0] + values[1]) / 2)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """The bench on the extracted dr_and2 and kit cell at the typical corner."""
    folder = tmp_path_factory.mktemp("thesis_typical")
    netlist = EXTRACTED / "dr_and2.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract"
    assert (EXTRACTED / "sg13g2_and2_1.spice").is_file(), "build/extracted/sg13g2_and2_1.spice is missing; run make extract"
    header = folder / "header.spice"
    header.write_text("\n".join(corners.model_lines(corners.find(CORNER))) + "\n")
    print("simulating dr_and2 and sg13g2_and2_1 at the typical corner")
    result = script(environment(folder, netlist=netlist, header=header), EXTRACTED)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


# The Liberty tables take a linear ramp of the same 20 to 80 percent slew and a
# lumped load of four times the pin capacitance, where the chain has a real
# stage-5 edge and four gates whose charge moves as they switch. A tolerance of
# 15 percent covers that and the table's linear interpolation, and it still
# fails a factor of 2, a domino delay timed on the precharge edges (close to
# zero, because PC drops both stages together) and the kit cell's rise and fall
# swapped (they differ by about 20 percent at this corner).
TOLERANCE = 0.15


@pytest.mark.parametrize("case, rail, related", [("series", "X_T", "A_T"), ("parallel", "X_F", "A_F")])
def test_domino_delay_matches_liberty(typical, case, rail, related):
    expected = liberty_delay(libfile.read(LIB), "dr_and2", rail, related, "cell_rise",
                             typical[f"and2_{case}_liberty_slew_ps"], related)
    measured = typical[f"and2_{case}_delay_ps"]
    print(f"dr_and2 {related} to {rail}: bench {measured:.1f} ps, Liberty {expected:.1f} ps")
    assert measured == pytest.approx(expected, rel=TOLERANCE)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_kit_delay_matches_liberty(typical, edge):
    lib = libfile.read(corners.kit_dir() / KIT_LIB)
    expected = liberty_delay(lib, "sg13g2_and2_1", "X", "A", f"cell_{edge}",
                             typical[f"and2_kit_{edge}_liberty_slew_ps"], "A")
    measured = typical[f"and2_kit_{edge}_delay_ps"]
    print(f"sg13g2_and2_1 A to X {edge}: bench {measured:.1f} ps, Liberty {expected:.1f} ps")
    assert measured == pytest.approx(expected, rel=TOLERANCE)


def test_typical_ratios(typical):
    """The printed ratios follow from the printed figures, which carry six digits."""
    delay = typical["and2_domino_delay_ps"] / typical["and2_kit_delay_ps"]
    energy = typical["and2_domino_energy_fj"] / typical["and2_kit_energy_fj"]
    assert typical["and2_delay_ratio"] == pytest.approx(delay, rel=1e-5)
    assert typical["and2_energy_ratio"] == pytest.approx(energy, rel=1e-5)
    assert typical["and2_kit_energy_fj"] == pytest.approx(typical["and2_kit_cycle_energy_fj"] / 2, rel=1e-5)


def test_unknown_pair_fails(tmp_path):
    result = script(environment(tmp_path), switch_kit(tmp_path), pairs=("noxor",))
    assert result.returncode != 0
    assert "invalid choice" in result.stderr
