# Corner and model section tests

import os
import re
from pathlib import Path

import pytest

from esdualrail import corners

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / corners.LIMITS
KIT = 'kit = "ihp-sg13g2"\n'
TYPICAL = KIT + '[[corner]]\nname = "typ_1p20V_25C"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# Corners of the limits

def test_load_of_the_project_limits():
    typical, slow = corners.load(LIMITS)
    assert typical == corners.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
    assert slow == corners.Corner("slow_1p08V_125C", "ss", 1.08, 125.0, res="wcs", cap="wcs")
    assert corners.typical(LIMITS) == typical
    assert corners.find("slow_1p08V_125C", LIMITS) == slow


def test_load_of_a_missing_file(tmp_path):
    with pytest.raises(corners.CornerError, match="No such file"):
        corners.load(tmp_path / "limits.toml")


@pytest.mark.parametrize("text, problem", [
    (KIT + 'kind = "cells"\n', "no corner"),
    ("", "the kit is None"),
    (TYPICAL.replace("ihp-sg13g2", "nokit"), "the kit is 'nokit'"),
    ('[[corner]\nname = "typ"\n', "limits.toml"),
    (TYPICAL.replace("vdd = 1.2\n", ""), "lacks vdd"),
    (TYPICAL.replace('process = "tt"\n', ""), "lacks process"),
    (TYPICAL.replace('"tt"', '"nokit"'), "does not have"),
    (TYPICAL + 'res = "nokit"\n', "does not have"),
    (TYPICAL.replace("vdd = 1.2", 'vdd = "high"'), "vdd"),
], ids=["no corner", "empty", "kit nokit", "garbled", "no vdd", "no process", "process nokit", "res nokit", "vdd a word"])
def test_load_of_bad_limits_fails(tmp_path, text, problem):
    with pytest.raises(corners.CornerError, match=problem):
        corners.load(limits(tmp_path, text))


def test_find_of_an_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="no corner nokit"):
        corners.find("nokit", LIMITS)


def test_typical_needs_a_tt_corner(tmp_path):
    path = limits(tmp_path, TYPICAL.replace('"tt"', '"ss"'))
    with pytest.raises(corners.CornerError, match="no typical corner"):
        corners.typical(path)


# Kit folder

def test_kit_dir_under_an_empty_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(corners.CornerError, match="kit folder not found"):
        corners.kit_dir()


def test_kit_dir_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(corners.CornerError, match="PDK_ROOT is not set"):
        corners.kit_dir()


def test_kit_dir_of_this_machine():
    assert corners.kit_dir() == Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


# Model sections

def test_model_lines_of_the_slow_corner():
    slow = corners.find("slow_1p08V_125C", LIMITS)
    lines = corners.model_lines(slow)
    sections = [line.split()[-1] for line in lines if line.startswith(".lib ")]
    assert sections == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_typ", "dio_ss"]
    assert lines[-2:] == [".temp 125", ".param vdd=1.08"]


def test_model_lines_of_the_typical_corner():
    sections = [line.split()[-1] for line in corners.model_lines(corners.typical(LIMITS)) if line.startswith(".lib ")]
    assert sections == ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]


@pytest.mark.parametrize("name", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_model_lines_name_sections_that_the_kit_holds(name):
    for line in corners.model_lines(corners.find(name, LIMITS)):
        words = line.split()
        if words[0] in (".lib", ".include"):
            path = Path(words[1])
            assert path.is_file(), line
        if words[0] == ".lib":
            headings = re.findall(r"^\.lib\s+(\S+)", path.read_text(), re.IGNORECASE | re.MULTILINE)
            assert words[2] in headings, line


def test_model_lines_under_an_empty_root_fail(tmp_path):
    with pytest.raises(corners.CornerError, match="kit folder not found"):
        corners.model_lines(corners.typical(LIMITS), pdk_root=tmp_path)


# ngspice start-up file

def test_spiceinit_loads_the_compiled_models():
    lines = corners.spiceinit().splitlines()
    assert lines[0] == "set num_threads=1"
    assert any(line.startswith("osdi ") and line.endswith("/psp103.osdi") for line in lines)


def test_spiceinit_without_compiled_models_fails(tmp_path):
    (tmp_path / corners.KIT / corners.OSDI).mkdir(parents=True)
    with pytest.raises(corners.CornerError, match="no compiled models"):
        corners.spiceinit(tmp_path)
