# Spacer setup bench

import importlib.util
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from esdualrail import cells, corners, logic
from conftest import printed_figures as figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "spacer_setup.py"
TYPICAL = ROOT / "lib" / "esdualrail_typ_1p20V_25C.lib"
EXTRACTED = ROOT / "build" / "extracted" / "dr_and2.spice"
CORNER = "typ_1p20V_25C"
VDD = 1.2
STEP = 1e-3

specification = importlib.util.spec_from_file_location("spacer_setup", SCRIPT)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

AND2 = cells.load("dr_and2")
RUNS = [(rail, old, new, 0.0) for rail, old, new in bench.cases(AND2)]


def measured(**changes):
    values = {}
    for index in range(len(RUNS)):
        values.update({f"peak_{index}": 0.01, f"right_{index}": VDD, f"node_{index}": VDD})
    values.update(changes)
    return values


# Liberty

def test_typical_setups():
    setups, slew = bench.stated_setups(TYPICAL, AND2)
    assert slew == pytest.approx(0.6408)
    assert setups == pytest.approx({"A_T": -0.127, "A_F": -0.102, "B_T": -0.14, "B_F": -0.102})


@pytest.mark.parametrize("case, message", [
    ("spacer_setup_unstated.lib", "B_F has 0 setup_rising groups"),
    ("spacer_setup_twice.lib", "A_T has 2 setup_rising groups"),
    ("spacer_setup_short_table.lib", "2 values on 3 slews"),
    ("spacer_setup_garbled.lib", "is no number"),
    ("spacer_setup_picoseconds.lib", "not 1ns"),
    ("spacer_setup_long.lib", "outside 2 ns"),
    ("spacer_setup_nofile.lib", "No such file"),
])
def test_bad_lib(case, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.stated_setups(CASES / case, AND2)


# Cases

@pytest.mark.parametrize("name, count", [("dr_and2", 4), ("dr_xor2", 8)])
def test_cases_flip_one_pair(name, count):
    cell = cells.load(name)
    found = bench.cases(cell)
    assert len(found) == count
    assert Counter(rail for rail, _, _ in found) == {rail: count // 4 for rail in logic.data_rails(cell)}
    for rail, old, new in found:
        pair = next(pair for pair in cell.PAIRS if rail in pair)
        assert {pin for pin in old if old[pin] != new[pin]} == set(pair)
        assert (old[rail], new[rail]) == (1, 0)


# Judging

@pytest.mark.parametrize("name, value, works", [
    ("peak_1", 0.1 * VDD, True), ("peak_1", 0.1 * VDD + STEP, False),
    ("right_1", 0.9 * VDD, True), ("right_1", 0.9 * VDD - STEP, False),
])
def test_limit(name, value, works):
    verdict = bench.judge(RUNS, measured(**{name: value}), VDD)
    assert verdict.works is works
    assert verdict.failing == (set() if works else {RUNS[1][0]})


@pytest.mark.parametrize("worst", [0, 3])
def test_worst_case(worst):
    best = 3 - worst
    values = measured(**{f"peak_{worst}": 0.3, f"node_{worst}": 1.1, f"node_{best}": 0.7})
    verdict = bench.judge(RUNS, values, VDD)
    assert not verdict.works
    assert verdict.failing == {RUNS[worst][0]}
    assert (verdict.peak, verdict.node) == (0.3, 0.7)


@pytest.mark.parametrize("failing, fails", [
    ({"A_T", "A_F", "B_T", "B_F"}, 1),
    ({"A_T", "A_F", "B_T"}, 0),
])
def test_every_rail_must_fail_short(monkeypatch, capsys, tmp_path, failing, fails):
    calls = []

    def run(label, cell, setups, slew, vdd, header, netlist, folder, shift=0.0):
        calls.append((label, shift))
        if shift:
            return bench.Verdict(False, set(failing), 0.8, 0.3)
        return bench.Verdict(True, set(), 0.01, 1.1)

    monkeypatch.setattr(bench, "setting", lambda: (CORNER, VDD, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path))
    monkeypatch.setattr(bench, "run", run)
    assert bench.main([]) == 0
    found = figures(capsys.readouterr().out)
    assert calls == [("stated", 0.0), ("short", bench.SHORT_BY)]
    assert (found["works_at_setup"], found["fails_at_short"]) == (1, fails)
    assert found["rails_failing_at_short"] == len(failing)


# Deck

@pytest.mark.parametrize("setup", [4.0, -3.0])
def test_setup_outside_timeline(setup):
    runs = [(rail, old, new, setup) for rail, old, new, _ in RUNS]
    with pytest.raises(bench.BenchError, match="does not fit the timeline"):
        bench.deck(AND2, "h.spice", "n.spice", runs, 0.6408, VDD)


def test_deck_text():
    text, names = bench.deck(AND2, "h.spice", "n.spice", RUNS, 0.6408, VDD)
    instances = [line for line in text.splitlines() if line.startswith("X")]
    assert len(instances) == len(RUNS)
    assert all(line.endswith(" dr_and2") for line in instances)
    assert sorted(re.findall(r"^\.meas tran (\w+) ", text, re.MULTILINE)) == sorted(names) == sorted(measured())


# ngspice at the typical corner

def test_typical_run(tmp_path):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; run make first"
    header = tmp_path / "header.spice"
    header.write_text("\n".join(corners.model_lines(corners.typical())) + "\n")
    (tmp_path / ".spiceinit").write_text(corners.spiceinit())
    env = dict(os.environ, SIGNOFF_CORNER=CORNER, SIGNOFF_VDD=str(VDD), SIGNOFF_TEMP="25",
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(EXTRACTED),
               SPICE_USERINIT_DIR=str(tmp_path))

    print("simulating dr_and2 at the stated and the short setups")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert (found["works_at_setup"], found["fails_at_short"]) == (1, 1)
    assert found["peak_at_setup_v"] <= 0.1 * VDD
