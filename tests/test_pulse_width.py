# PC pulse width bench

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from esdualrail import corners
from conftest import printed_figures as figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "pulse_width.py"
EXTRACTED = ROOT / "build" / "extracted" / "dr_and2.spice"
CORNER = "typ_1p20V_25C"
VDD = 1.2
STEP = 1e-3

specification = importlib.util.spec_from_file_location("pulse_width", SCRIPT)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def instance(**changes):
    values = {"node_t": VDD, "node_f": VDD, "output_t": 0.0, "output_f": 0.0, "right1": VDD, "wrong1": 0.0,
              "right2": VDD, "wrong2": 0.0, "peak1": 0.01, "peak2": 0.01}
    values.update(changes)
    return values


def environment(folder, **changes):
    """The variables that signoff sets, with a dummy header and netlist."""
    header, netlist = folder / "header.spice", folder / "dr_and2.spice"
    header.write_text(f".param vdd={VDD}\n")
    netlist.write_text(".subckt dr_and2 PC A_T A_F B_T B_F X_T X_F VDD VSS\n.ends\n")
    values = dict(os.environ, SIGNOFF_CORNER=CORNER, SIGNOFF_VDD=str(VDD), SIGNOFF_TEMP="25",
                  SIGNOFF_DIR=str(folder / "run"), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    values.update(changes)
    return values


def fake_ngspice(folder, log=None, status=0):
    """A folder holding an ngspice that prints a stored log and exits with status."""
    binary = folder / "bin"
    binary.mkdir()
    lines = ["#!/bin/sh"] + ([f'cat "{log}"'] if log else []) + [f"exit {status}"]
    (binary / "ngspice").write_text("\n".join(lines) + "\n")
    (binary / "ngspice").chmod(0o755)
    return f"{binary}{os.pathsep}{os.environ['PATH']}"


def script(lib, env):
    print(f"running the bench on {Path(lib).name}")
    return subprocess.run([sys.executable, str(SCRIPT), "--lib", str(lib)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


# Judging

@pytest.mark.parametrize("quantity, value, works", [
    ("node_t", 0.9 * VDD + STEP, True), ("node_t", 0.9 * VDD - STEP, False),
    ("node_f", 0.9 * VDD + STEP, True), ("node_f", 0.9 * VDD - STEP, False),
    ("output_t", 0.1 * VDD - STEP, True), ("output_t", 0.1 * VDD + STEP, False),
    ("output_f", 0.1 * VDD - STEP, True), ("output_f", 0.1 * VDD + STEP, False),
    ("right1", 0.9 * VDD + STEP, True), ("right1", 0.9 * VDD - STEP, False),
    ("right2", 0.9 * VDD + STEP, True), ("right2", 0.9 * VDD - STEP, False),
    ("wrong1", 0.1 * VDD - STEP, True), ("wrong1", 0.1 * VDD + STEP, False),
    ("wrong2", 0.1 * VDD - STEP, True), ("wrong2", 0.1 * VDD + STEP, False),
    ("peak1", 0.5 * VDD - STEP, True), ("peak1", 0.5 * VDD + STEP, False),
    ("peak2", 0.5 * VDD - STEP, True), ("peak2", 0.5 * VDD + STEP, False),
])
def test_limit(quantity, value, works):
    runs = [instance(), instance(**{quantity: value}), instance(), instance()]
    assert bench.judge(runs, VDD).works is works


def test_precharge_alone_leaves_the_words_right():
    verdict = bench.judge([instance(node_t=0.5), instance()], VDD)
    assert not verdict.works
    assert verdict.right


@pytest.mark.parametrize("position", [0, 3])
def test_worst_instance(position):
    runs = [instance() for _ in range(4)]
    runs[position] = instance(node_f=0.3, output_t=0.9, peak2=0.8)
    verdict = bench.judge(runs, VDD)
    assert not verdict.works
    assert not verdict.right
    assert (verdict.node, verdict.output, verdict.peak) == (0.3, 0.9, 0.8)


def test_all_good():
    verdict = bench.judge([instance() for _ in range(4)], VDD)
    assert verdict.works and verdict.right
    assert (verdict.node, verdict.output, verdict.peak) == (VDD, 0.0, 0.01)


# ngspice logs

NAMES = [f"{quantity}_{order}" for order in bench.ORDERS for quantity in bench.QUANTITIES]


def test_good_log():
    values = bench.measures((CASES / "pulse_width_good.out").read_text(), NAMES)
    assert len(values) == 20
    assert values["peak2_10"] == pytest.approx(1.668047e-3)


@pytest.mark.parametrize("case, message", [
    ("pulse_width_garbled.out", "no number"),
    ("pulse_width_truncated.out", "no value for right1_10"),
])
def test_bad_log(case, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.measures((CASES / case).read_text(), NAMES)


def test_empty_log():
    with pytest.raises(bench.BenchError, match="no value"):
        bench.measures("", NAMES)


@pytest.mark.parametrize("case, status, message", [
    ("pulse_width_garbled.out", 0, "no number"),
    ("pulse_width_truncated.out", 0, "no value for"),
    ("pulse_width_failed.out", 0, "failed"),
    (None, 0, "no value for"),
    ("pulse_width_good.out", 1, "exited with 1"),
])
def test_script_fails_on_bad_output(tmp_path, case, status, message):
    path = fake_ngspice(tmp_path, case and CASES / case, status)
    result = script(CASES / "pulse_width_generous.lib", environment(tmp_path, PATH=path))
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_script_reads_good_output(tmp_path):
    path = fake_ngspice(tmp_path, CASES / "pulse_width_good.out")
    result = script(CASES / "pulse_width_generous.lib", environment(tmp_path, PATH=path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["width_ns"] == 6
    assert found["short_ns"] == pytest.approx(4.2)
    assert (found["works_at_width"], found["fails_at_short"], found["right_at_short"]) == (1, 0, 1)
    assert not any(name.startswith("pulse_width") for name in found)


# Liberty

@pytest.mark.parametrize("case, message", [
    (None, "No such file"),
    ("pulse_width_unstated.lib", "no min_pulse_width_low"),
    ("pulse_width_garbled.lib", "is no number"),
    ("pulse_width_picoseconds.lib", "not 1ns"),
])
def test_script_fails_on_bad_lib(tmp_path, case, message):
    lib = CASES / case if case else tmp_path / f"esdualrail_{CORNER}.lib"
    path = fake_ngspice(tmp_path, CASES / "pulse_width_good.out")
    result = script(lib, environment(tmp_path, PATH=path))
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_script_default_lib(tmp_path):
    path = fake_ngspice(tmp_path, CASES / "pulse_width_good.out")
    env = environment(tmp_path, PATH=path, SIGNOFF_CORNER="nocorner")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "lib/esdualrail_nocorner.lib" in result.stderr


# ngspice at the typical corner

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Bench runs on the generous and the tiny width, side by side."""
    folder = tmp_path_factory.mktemp("pulse_width")
    (folder / "header.spice").write_text("\n".join(corners.model_lines(corners.find(CORNER))) + "\n")
    (folder / ".spiceinit").write_text(corners.spiceinit())
    netlist = EXTRACTED
    if not netlist.is_file():
        print("extracting dr_and2")
        subprocess.run(["signoff", "extract", "signoff/esdualrail.toml", "dr_and2", "--to", str(folder)],
                       cwd=ROOT, check=True)
        netlist = folder / "dr_and2.spice"

    processes = {}
    for name in ("generous", "tiny"):
        env = dict(os.environ, SIGNOFF_CORNER=CORNER, SIGNOFF_VDD=str(VDD), SIGNOFF_TEMP="25",
                   SIGNOFF_DIR=str(folder / name), SIGNOFF_HEADER=str(folder / "header.spice"),
                   SIGNOFF_NETLIST=str(netlist), SPICE_USERINIT_DIR=str(folder))
        print(f"simulating the {name} width")
        processes[name] = subprocess.Popen([sys.executable, str(SCRIPT), "--lib", str(CASES / f"pulse_width_{name}.lib")],
                                           cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    results = {}
    for name, process in processes.items():
        stdout, stderr = process.communicate()
        results[name] = (process.returncode, stdout, stderr)
    return results


def test_generous_width_works(simulated):
    status, stdout, stderr = simulated["generous"]
    assert status == 0, stderr
    found = figures(stdout)
    assert found["works_at_width"] == 1
    assert found["node_at_width_v"] >= 0.9 * VDD
    assert found["output_at_width_v"] <= 0.1 * VDD


def test_tiny_width_fails(simulated):
    status, stdout, stderr = simulated["tiny"]
    assert status == 0, stderr
    found = figures(stdout)
    assert found["width_ns"] == pytest.approx(0.02)
    assert found["works_at_width"] == 0
    assert found["fails_at_short"] == 1
    assert found["right_at_short"] == 0


# Stage wiring of each cell

def test_xor_stages_pass_the_word_on():
    text = bench.deck(bench.TEMPLATE.read_text(), "h.spice", "n.spice", 3.0, 0.0186, "dr_xor2")
    assert "X1 pc t f 0 vdd x_t x_f vdd 0 dr_xor2" in text
    assert "X2 pc x_t x_f 0 vdd y_t y_f vdd 0 dr_xor2" in text
    assert "dr_and2\n" not in text


def test_unknown_cell_fails():
    with pytest.raises(bench.BenchError, match="no stage wiring for dr_nocell"):
        bench.deck(bench.TEMPLATE.read_text(), "h.spice", "n.spice", 3.0, 0.0186, "dr_nocell")
