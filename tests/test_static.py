# Static half drawer tests

import dataclasses

import pytest

from esdualrail import cells, layout, rules, template
from esdualrail.cells import Device, Stack
from esdualrail.draw import Drawing, Shapes
from esdualrail.layouts import dr_chk2, static

# ERR as an AND of ORs, the form of the planted fault
OR_ERR_HALF = dataclasses.replace(dr_chk2.ERR_HALF, nmos=("ERR_N", "VSS", "ERR_N", "ERR_B", "ERR_N"),
                                  pmos=("VDD", "ERR_P1", "ERR_B", "ERR_P2", "VDD"))
OR_ERR_STACKS = (
    Stack("err_na", "n", "ERR_N", "VSS", (Device("A_F", 0.42),)),
    Stack("err_nb", "n", "ERR_N", "VSS", (Device("A_T", 0.42),)),
    Stack("err_nc", "n", "ERR_B", "ERR_N", (Device("B_T", 0.42),)),
    Stack("err_nd", "n", "ERR_B", "ERR_N", (Device("B_F", 0.42),)),
    Stack("err_pa", "p", "ERR_B", "VDD", (Device("A_T", 0.70), Device("A_F", 0.70)), ("ERR_P1",)),
    Stack("err_pb", "p", "ERR_B", "VDD", (Device("B_T", 0.70), Device("B_F", 0.70)), ("ERR_P2",)),
)
HALVES = (dr_chk2.DONE_HALF, dr_chk2.ERR_HALF)


@pytest.fixture(scope="module")
def rule_table():
    return {"kit": rules.KIT, "rules": rules.read_rules(rules.kit_dir() / rules.RULES_FILE), "layers": {}}


@pytest.fixture
def cell():
    return cells.load("dr_chk2")


def draw(rule_table, cell, halves=HALVES, columns=dr_chk2.COLUMNS):
    d = Drawing(cell.NAME, round(cell.SITES * template.SITE_WIDTH, 3), rule_table, ports=list(cell.PORTS))
    static.draw(d, Shapes(d), cell, columns, halves)
    return d


def port_labels(drawing):
    return {label.text for label in drawing.labels if label.port}


def fails(rule_table, cell, match, **table):
    with pytest.raises(static.LayoutError, match=match) as error:
        draw(rule_table, cell, **table)
    print(f"refused: {error.value}")


def test_chk2_labels_every_port_on_metal1(rule_table, cell):
    drawing = layout.drawing("dr_chk2", rule_table)
    print(f"dr_chk2: {len(drawing.paints)} shapes on {cell.SITES} sites")
    assert port_labels(drawing) == set(cell.PORTS)
    assert all(label.layer == "metal1" for label in drawing.labels)

    # each input is labelled once, and the inverted nets are named
    texts = [label.text for label in drawing.labels]
    assert all(texts.count(gate) == 1 for gate in dr_chk2.COLUMNS)
    assert texts.count("DONE_B") == 1 and texts.count("ERR_B") == 1
    for _, rect in drawing.paints:
        for value in (rect.x0, rect.y0, rect.x1, rect.y1):
            assert abs(value / 0.005 - round(value / 0.005)) < 1e-6


def test_and_of_ors_err_table_draws(rule_table, cell, monkeypatch):
    kept = tuple(stack for stack in cell.STACKS if not stack.name.startswith(("err_n", "err_p")))
    monkeypatch.setattr(cell, "STACKS", kept + OR_ERR_STACKS)
    drawing = draw(rule_table, cell, halves=(dr_chk2.DONE_HALF, OR_ERR_HALF))
    print(f"AND-of-ORs ERR: {len(drawing.paints)} shapes")
    assert port_labels(drawing) == set(cell.PORTS)

    # the ERR_N row lies in the upper half
    rows = [label.rect for label in drawing.labels if label.text == "ERR_N"]
    assert len(rows) == 1 and rows[0].y0 > template.HALF_HEIGHT


@pytest.mark.parametrize("nmos, net", [
    (("DONE_N", "VSS", "DONE_N", "DONE_B", "DONE_X"), "DONE_X"),
    (("DONE_N", "VSS", "DONE_N", "DONE_B", "DONE_P1"), "DONE_P1"),
    (("DONE_N", "VSS", "DONE_B", "VSS", "DONE_N"), "DONE_B"),
])
def test_net_that_cannot_be_wired_fails(rule_table, cell, nmos, net):
    half = dataclasses.replace(dr_chk2.DONE_HALF, nmos=nmos)
    fails(rule_table, cell, f"dr_chk2: cannot wire net {net} ", halves=(half, dr_chk2.ERR_HALF))


def test_column_count_that_differs_from_the_strips_fails(rule_table, cell):
    fails(rule_table, cell, "dr_chk2: the nmos strip of the DONE half names 5 diffusion nets, and 3 gate columns",
          columns=dr_chk2.COLUMNS[:3])
    half = dataclasses.replace(dr_chk2.ERR_HALF, pmos=dr_chk2.ERR_HALF.pmos[:4])
    fails(rule_table, cell, "dr_chk2: the pmos strip of the ERR half names 4 diffusion nets",
          halves=(dr_chk2.DONE_HALF, half))


def test_device_missing_from_the_cell_file_fails(rule_table, cell, monkeypatch):
    monkeypatch.setattr(cell, "STACKS", tuple(stack for stack in cell.STACKS if stack.name != "done_nd"))
    fails(rule_table, cell, "dr_chk2: the cell file has no nmos device on B_F between DONE_B and DONE_N")


def test_device_the_table_leaves_out_fails(rule_table, cell, monkeypatch):
    extra = Stack("done_ne", "n", "DONE_B", "VSS", (Device("A_T", 0.42),))
    monkeypatch.setattr(cell, "STACKS", cell.STACKS + (extra,))
    fails(rule_table, cell, "dr_chk2: stack done_ne has a device on A_T that the layout table does not draw")


def test_narrow_cell_fails(rule_table, cell, monkeypatch):
    monkeypatch.setattr(cell, "SITES", cell.SITES - 1)
    fails(rule_table, cell, "dr_chk2: 3.84 um is too narrow, the layout needs 4.01 um")
