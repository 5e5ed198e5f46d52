# Layout writer tests

import json
from pathlib import Path

import pytest

from esdualrail import cells, layout, rules, tcl, template
from esdualrail.layouts import domino

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def rule_table():
    return {"kit": rules.KIT, "rules": rules.read_rules(rules.kit_dir() / rules.RULES_FILE), "layers": {}}


def test_every_port_is_labelled_on_metal1(rule_table):
    for name in cells.CELLS:
        drawing = layout.drawing(name, rule_table)
        ports = {label.text for label in drawing.labels if label.port}
        assert ports == set(cells.load(name).PORTS)
        assert all(label.layer == "metal1" for label in drawing.labels)


def test_dynamic_nodes_are_labelled(rule_table):
    drawing = layout.drawing("dr_and2", rule_table)
    texts = [label.text for label in drawing.labels]
    assert texts.count("DYN_T") == 1 and texts.count("DYN_F") == 1


def test_shapes_stay_on_the_grid_and_inside_the_nwell_overhang(rule_table):
    drawing = layout.drawing("dr_and2", rule_table)
    for layer, rect in drawing.paints:
        for value in (rect.x0, rect.y0, rect.x1, rect.y1):
            assert abs(value / 0.005 - round(value / 0.005)) < 1e-6
        assert rect.x0 >= -template.NWELL_OVERHANG and rect.x1 <= drawing.width + template.NWELL_OVERHANG


def test_tcl_sets_the_abstract(rule_table):
    text = tcl.write(layout.drawing("dr_and2", rule_table), "a.gds", "a.lef")
    assert 'property LEFsite "DualRailSite"' in text
    assert 'property FIXED_BBOX "0.000 0.000 5.760 7.560"' in text
    assert text.splitlines()[-1] == "quit -noprompt"


def test_tree_finger_wider_than_the_ring_fails(rule_table, monkeypatch):
    cell = cells.load("dr_and2")
    wide = tuple(
        stack if not stack.name.startswith("tree") else
        cells.Stack(stack.name, stack.kind, stack.top, stack.bottom,
                    tuple(cells.Device(dev.gate, 0.45) for dev in stack.devices), stack.nodes)
        for stack in cell.STACKS)
    monkeypatch.setattr(cell, "STACKS", wide)
    with pytest.raises(domino.LayoutError):
        layout.drawing("dr_and2", rule_table)


def test_magic_error_fails(tmp_path):
    script = tmp_path / "bad.tcl"
    script.write_text("paint nolayer\nquit -noprompt\n")
    with pytest.raises(layout.LayoutError):
        layout.run_magic(script, tmp_path)


def test_missing_rule_table_fails(tmp_path, capsys):
    assert layout.main(["--rules", str(tmp_path / "none.json"), "--out", str(tmp_path), "dr_tap"]) == 1
    assert "error" in capsys.readouterr().err
