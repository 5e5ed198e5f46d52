# Netlist writer tests

import pytest

from esdualrail import cells, netlist
from esdualrail.cells import Device, Stack


def lines(name):
    return [line.split() for line in netlist.write(name).splitlines() if line.startswith("X")]


def test_true_tree_runs_from_the_node_to_the_foot():
    devices = lines("dr_and2")
    tree = [d for d in devices if d[2] in ("A_T", "B_T")]
    assert [d[1:4] for d in tree] == [["DYN_T", "A_T", "MID_T"], ["MID_T", "B_T", "FOOT"]]


def test_every_port_and_device_is_written():
    text = netlist.write("dr_and2")
    header = [line for line in text.splitlines() if line.startswith(".subckt")][0]
    assert header.split()[2:] == list(cells.load("dr_and2").PORTS)
    assert len(lines("dr_and2")) == 11


def test_bulk_follows_the_device_kind():
    for device in lines("dr_and2"):
        assert device[4] == ("VSS" if device[5] == "sg13_lv_nmos" else "VDD")


def test_tap_has_no_device():
    assert lines("dr_tap") == []


def test_unknown_cell_fails():
    with pytest.raises(KeyError):
        netlist.write("dr_nocell")


def test_wrong_inner_node_count_fails():
    stack = Stack("bad", "n", "DYN_T", "FOOT", (Device("A_T", 0.4), Device("B_T", 0.4)), ("M1", "M2"))
    with pytest.raises(ValueError):
        stack.inner_nodes()
