# Verilog model and specify writer tests

import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from esdualrail import corners, libfile, verilog

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "verilog"
FAULT = ROOT / "tests" / "faults" / "outputs_swapped.patch"
CORNER = corners.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLEWS = [10e-12, 30e-12, 100e-12, 300e-12, 1000e-12]
LOADS = [1e-15, 3e-15, 10e-15, 30e-15, 100e-15]
PORTS = ("PC", "A_T", "A_F", "B_T", "B_F")

# Each table steps by 10 ps a slew and 1 ps a load, so a wrong grid point shows.
ARCS = {
    ("PC", "X_T"): (123.456e-12, 61.5e-12),
    ("A_T", "X_T"): (88.1e-12, None),
    ("B_T", "X_T"): (90.2e-12, None),
    ("PC", "X_F"): (131.0e-12, 67.25e-12),
    ("A_F", "X_F"): (84.4e-12, None),
    ("B_F", "X_F"): (86.6e-12, None),
}
EXPECTED = {
    ("PC", "X_T"): "(0.1345, 0.0725)",
    ("A_T", "X_T"): "0.0991",
    ("B_T", "X_T"): "0.1012",
    ("PC", "X_F"): "(0.142, 0.07825)",
    ("A_F", "X_F"): "0.0954",
    ("B_F", "X_F"): "0.0976",
}


def grid(base):
    return [[base + 10e-12 * row + 1e-12 * column for column in range(len(LOADS))] for row in range(len(SLEWS))]


def timing(related, output):
    """The arcs of one path, as the library writes them: PC's rise on an edge arc and its fall on a clear arc."""
    rise, fall = ARCS[related, output]
    arc = {"related": related, "cell_rise": grid(rise), "rise_transition": grid(40e-12)}
    if fall is None:
        return [arc]
    return [{**arc, "type": "rising_edge"},
            {"related": related, "type": "clear", "cell_fall": grid(fall), "fall_transition": grid(30e-12)}]


def and2_cell():
    inputs = [{"name": name, "direction": "input", "capacitance": 3e-15} for name in PORTS]
    inputs[0]["clock"] = True
    for pin in inputs[1:]:
        pin["timing"] = [{"related": "PC", "type": "setup_rising", "fall_constraint": [-50e-12, 20e-12]}]
    outputs = [{"name": output, "direction": "output", "function": function, "max_capacitance": 3e-13,
                "timing": [arc for related, pin in ARCS if pin == output for arc in timing(related, pin)]}
               for output, function in (("X_T", "(PC&A_T&B_T)"), ("X_F", "(PC&(A_F|B_F))"))]
    return {"name": "dr_and2", "area": 43.5456, "cell_leakage": 1e-10, "pins": inputs + outputs}


def write_lib(path, cells):
    path.write_text(libfile.write("esdualrail_typ_1p20V_25C", CORNER, cells, SLEWS, LOADS, "test library",
                                  (SLEWS[0], SLEWS[-1])))
    return path


@pytest.fixture
def lib(tmp_path):
    tap = {"name": "dr_tap", "area": 10.8864, "cell_leakage": 0.0}
    return write_lib(tmp_path / "typ.lib", [and2_cell(), tap])


def run(*args):
    print("run: python -m esdualrail.verilog", *args)
    return subprocess.run([sys.executable, "-m", "esdualrail.verilog", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def state_table(model, folder, module, inputs):
    """Every input state of a model with two outputs, as its input bits with the two simulated outputs."""
    bench = folder / f"{module}_bench.v"
    ports = ", ".join(f"state[{bit}]" for bit in reversed(range(inputs)))
    bench.write_text(f"""`timescale 1ns/1ps
module bench;
  reg [{inputs - 1}:0] state;
  wire first, second;
  integer count;
  {module} model ({ports}, first, second);
  initial begin
    for (count = 0; count < {2 ** inputs}; count = count + 1) begin
      state = count;
      #10 $display("%b %b %b", state, first, second);
    end
    $finish;
  end
endmodule
""")
    program = folder / f"{module}_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(program), str(bench), str(model)],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout
    rows = [line.split() for line in output.splitlines() if re.fullmatch(rf"[01]{{{inputs}}} [01xz] [01xz]", line)]
    return {tuple(int(bit) for bit in state): (first, second) for state, first, second in rows}


def truth_table(model, folder):
    """Every input state of dr_and2 as (PC, A_T, A_F, B_T, B_F) with the simulated X_T and X_F."""
    return state_table(model, folder, "dr_and2", 5)


def mismatches(model, folder):
    table = truth_table(model, folder)
    assert len(table) == 32
    wrong = []
    for pc, a_true, a_false, b_true, b_false in itertools.product((0, 1), repeat=5):
        expected = (str(pc & a_true & b_true), str(pc & (a_false | b_false)))
        found = table[pc, a_true, a_false, b_true, b_false]
        if found != expected:
            wrong.append(f"PC={pc} A=({a_true},{a_false}) B=({b_true},{b_false}): {found}, expected {expected}")
    return wrong


def test_and2_model_follows_the_formulas(tmp_path):
    print("simulate verilog/dr_and2.v over 32 states")
    assert mismatches(MODELS / "dr_and2.v", tmp_path) == []


def test_precharge_and_illegal_codes(tmp_path):
    table = truth_table(MODELS / "dr_and2.v", tmp_path)
    assert all(table[(0, *rails)] == ("0", "0") for rails in itertools.product((0, 1), repeat=4))
    assert table[1, 1, 1, 1, 0] == ("1", "1")
    assert table[1, 1, 1, 0, 0] == ("0", "1")


def test_swapped_outputs_fault_is_found(tmp_path):
    (tmp_path / "verilog").mkdir()
    shutil.copy(MODELS / "dr_and2.v", tmp_path / "verilog")
    print("apply", FAULT.name)
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    wrong = mismatches(tmp_path / "verilog" / "dr_and2.v", tmp_path)
    print(f"{len(wrong)} mismatches")
    assert wrong


def test_swapped_outputs_patch_fits_a_built_model(tmp_path, lib):
    assert verilog.main(["--lib", str(lib), "--source", str(MODELS), "--out", str(tmp_path / "verilog"), "dr_and2"]) == 0
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    print(applied.stdout)
    assert applied.returncode == 0 and "fuzz" not in applied.stdout


def test_every_arc_gets_its_grid_value(tmp_path, lib):
    result = run("--lib", lib, "--out", tmp_path / "out", "dr_and2", "dr_tap")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out" / "dr_and2.v").read_text()
    found = dict(((related, output), delay) for related, output, delay
                 in re.findall(r"\((\w+) => (\w+)\) = ([^;]+);", text))
    assert found == EXPECTED
    assert "input slew 0.03 ns, load 0.003 pF" in text


def test_built_model_compiles_and_keeps_its_function(tmp_path, lib):
    assert verilog.main(["--lib", str(lib), "--source", str(MODELS), "--out", str(tmp_path), "dr_and2"]) == 0
    assert mismatches(tmp_path / "dr_and2.v", tmp_path) == []


def test_built_model_delays_the_clock_rise(tmp_path, lib):
    assert verilog.main(["--lib", str(lib), "--source", str(MODELS), "--out", str(tmp_path), "dr_and2"]) == 0
    bench = tmp_path / "clock.v"
    bench.write_text("""`timescale 1ns/1ps
module clock;
  reg pc = 0;
  wire x_true, x_false;
  dr_and2 model (pc, 1'b1, 1'b0, 1'b1, 1'b0, x_true, x_false);
  initial begin
    #1 pc = 1;
    @(posedge x_true) $display("rise %0.4f", $realtime - 1.0);
    $finish;
  end
endmodule
""")
    program = tmp_path / "clock.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(program), str(bench), str(tmp_path / "dr_and2.v")],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout
    print(output.strip())
    delay = float(re.search(r"rise ([\d.]+)", output)[1])

    # allow the 1 ps precision of the timescale
    assert abs(delay - 0.134456) < 0.0006


def test_rebuild_of_a_built_model_is_unchanged(tmp_path, lib):
    first, second = tmp_path / "first", tmp_path / "second"
    assert verilog.main(["--lib", str(lib), "--source", str(MODELS), "--out", str(first), "dr_and2", "dr_tap"]) == 0
    assert verilog.main(["--lib", str(lib), "--source", str(first), "--out", str(second), "dr_and2", "dr_tap"]) == 0
    assert (first / "dr_and2.v").read_text() == (second / "dr_and2.v").read_text()


def test_tap_is_copied_unchanged(tmp_path, lib):
    assert verilog.main(["--lib", str(lib), "--source", str(MODELS), "--out", str(tmp_path), "dr_tap"]) == 0
    assert (tmp_path / "dr_tap.v").read_bytes() == (MODELS / "dr_tap.v").read_bytes()


def test_tap_outside_the_lib_is_copied(tmp_path):
    lib = write_lib(tmp_path / "and2.lib", [and2_cell()])
    assert verilog.main(["--lib", str(lib), "--source", str(MODELS), "--out", str(tmp_path / "out"), "dr_tap"]) == 0


def test_missing_lib_fails(tmp_path):
    result = run("--lib", tmp_path / "none.lib", "--out", tmp_path / "out")
    print(result.stderr)
    assert result.returncode == 1 and "none.lib" in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("garble", ["cut", "word", "binary"])
def test_garbled_lib_fails(tmp_path, lib, garble):
    text = lib.read_text()
    if garble == "cut":
        lib.write_text(text[:len(text) // 2])
    elif garble == "word":
        lib.write_text(text.replace("cell_rise (delay_5x5) {", "cell_rise (delay_5x5) { {", 1))
    else:
        lib.write_bytes(b"\xff\xfe\x00library" + bytes(range(256)))
    result = run("--lib", lib, "--out", tmp_path / "out")
    print(result.stderr)
    assert result.returncode == 1 and result.stderr.startswith("verilog: error:")


def test_garbled_table_fails(tmp_path, lib):
    text = lib.read_text()
    short = re.sub(r'(cell_rise \(delay_5x5\) \{\s*index_1 \("[^"]*"\);\s*)index_2 \("[^"]*"\)',
                   r'\1index_2 ("0.001, 0.003, 0.01")', text, count=1)
    assert short != text
    lib.write_text(short)
    with pytest.raises(verilog.VerilogError, match="values for"):
        verilog.build("dr_and2", (MODELS / "dr_and2.v").read_text(), verilog.read_lib(lib))


def test_lib_without_the_cell_fails(tmp_path):
    lib = write_lib(tmp_path / "tap.lib", [{"name": "dr_tap", "area": 10.8864, "cell_leakage": 0.0}])
    assert verilog.main(["--lib", str(lib), "--source", str(MODELS), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


def test_arcs_without_markers_fail(tmp_path, lib):
    source = (MODELS / "dr_and2.v").read_text()
    source = source.replace(verilog.BEGIN, "").replace(verilog.END, "")
    (tmp_path / "dr_and2.v").write_text(source)
    with pytest.raises(verilog.VerilogError, match="no specify markers"):
        verilog.build("dr_and2", source, verilog.read_lib(lib))
    assert verilog.main(["--lib", str(lib), "--source", str(tmp_path), "--out", str(tmp_path / "out"), "dr_and2"]) == 1


def test_one_marker_alone_fails(lib):
    source = (MODELS / "dr_and2.v").read_text().replace(verilog.END, "")
    with pytest.raises(verilog.VerilogError, match="needs one"):
        verilog.build("dr_and2", source, verilog.read_lib(lib))


def test_default_lib_is_the_typical_corner(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert verilog.default_lib() == "build/lib/esdualrail_typ_1p20V_25C.lib"


# dr_chk2, the static completion and error checker

CHK2_RAILS = ("A_T", "A_F", "B_T", "B_F")

# Each arc's rise and fall differ, so a swapped pair shows.
CHK2_ARCS = {(rail, output): ((150 + 10 * number + 40 * (output == "ERR")) * 1e-12,
                              (210 + 10 * number + 40 * (output == "ERR")) * 1e-12)
             for number, rail in enumerate(CHK2_RAILS) for output in ("DONE", "ERR")}


def chk2_cell():
    inputs = [{"name": name, "direction": "input", "capacitance": 3.5e-15} for name in CHK2_RAILS]
    outputs = []
    for output, function in (("DONE", "((A_F|A_T)&(B_F|B_T))"), ("ERR", "(A_F&A_T|B_F&B_T)")):
        arcs = []
        for rail in CHK2_RAILS:
            rise, fall = CHK2_ARCS[rail, output]
            arcs.append({"related": rail, "cell_rise": grid(rise), "rise_transition": grid(40e-12),
                         "cell_fall": grid(fall), "fall_transition": grid(30e-12)})
        outputs.append({"name": output, "direction": "output", "function": function, "max_capacitance": 3e-13,
                        "timing": arcs})
    return {"name": "dr_chk2", "area": 32.6592, "cell_leakage": 2e-10, "pins": inputs + outputs}


@pytest.fixture
def chk2_lib(tmp_path):
    return write_lib(tmp_path / "chk2.lib", [chk2_cell()])


def chk2_truth_table(model, folder):
    """Every input state of dr_chk2 as (A_T, A_F, B_T, B_F) with the simulated DONE and ERR."""
    return state_table(model, folder, "dr_chk2", 4)


def chk2_mismatches(model, folder):
    table = chk2_truth_table(model, folder)
    states = list(itertools.product((0, 1), repeat=4))

    # cover the illegal code on one pair with the spacer on the other, both ways round
    assert (1, 1, 0, 0) in states and (0, 0, 1, 1) in states
    assert sorted(table) == states
    wrong = []
    for a_true, a_false, b_true, b_false in states:
        done = (a_false | a_true) & (b_false | b_true)
        err = (a_false & a_true) | (b_false & b_true)
        found = table[a_true, a_false, b_true, b_false]
        print(f"A=({a_true},{a_false}) B=({b_true},{b_false}): DONE {found[0]} ERR {found[1]}")
        if found != (str(done), str(err)):
            wrong.append(f"A=({a_true},{a_false}) B=({b_true},{b_false}): {found}, expected {(str(done), str(err))}")
    return wrong


def test_chk2_model_follows_the_formulas(tmp_path):
    print("simulate verilog/dr_chk2.v over 16 states")
    assert chk2_mismatches(MODELS / "dr_chk2.v", tmp_path) == []


def test_chk2_flags_the_illegal_code_beside_the_spacer(tmp_path):
    table = chk2_truth_table(MODELS / "dr_chk2.v", tmp_path)
    assert table[1, 1, 0, 0] == ("0", "1") and table[0, 0, 1, 1] == ("0", "1")
    assert table[0, 0, 0, 0] == ("0", "0") and table[1, 0, 0, 1] == ("1", "0")


def test_chk2_model_has_specify_markers():
    lines = (MODELS / "dr_chk2.v").read_text().split("\n")
    begin, end = verilog.markers(lines, "dr_chk2")
    assert begin < end


def test_chk2_built_model_takes_rise_and_fall_of_every_arc(tmp_path, chk2_lib):
    assert verilog.main(["--lib", str(chk2_lib), "--source", str(MODELS), "--out", str(tmp_path), "dr_chk2"]) == 0
    text = (tmp_path / "dr_chk2.v").read_text()
    found = dict(((related, output), delay) for related, output, delay
                 in re.findall(r"\((\w+) => (\w+)\) = ([^;]+);", text))
    expected = {key: f"({rise / 1e-9 + 0.011:.4g}, {fall / 1e-9 + 0.011:.4g})" for key, (rise, fall) in CHK2_ARCS.items()}
    print(found)
    assert found == expected
    assert chk2_mismatches(tmp_path / "dr_chk2.v", tmp_path) == []


@pytest.mark.parametrize("rail, side, output", [
    ("A_T", "1'b0, 1'b0, 1'b1", "DONE"),
    ("A_T", "1'b1, 1'b0, 1'b0", "ERR"),
])
def test_chk2_built_model_delays_both_edges(tmp_path, chk2_lib, rail, side, output):
    assert verilog.main(["--lib", str(chk2_lib), "--source", str(MODELS), "--out", str(tmp_path), "dr_chk2"]) == 0
    bench = tmp_path / "edges.v"
    bench.write_text(f"""`timescale 1ns/1ps
module edges;
  reg moving = 0;
  realtime start;
  wire done, err;
  dr_chk2 model (moving, {side}, done, err);
  initial begin
    #1 moving = 1;
    start = $realtime;
    @(posedge {output.lower()}) $display("rise %0.4f", $realtime - start);
    #5 moving = 0;
    start = $realtime;
    @(negedge {output.lower()}) $display("fall %0.4f", $realtime - start);
    $finish;
  end
endmodule
""")
    program = tmp_path / "edges.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(program), str(bench), str(tmp_path / "dr_chk2.v")],
                   check=True, capture_output=True, text=True)
    printed = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout
    print(printed.strip())
    rise = float(re.search(r"rise ([\d.]+)", printed)[1])
    fall = float(re.search(r"fall ([\d.]+)", printed)[1])
    expected_rise, expected_fall = (value / 1e-9 + 0.011 for value in CHK2_ARCS[rail, output])

    # allow the 1 ps precision of the timescale
    assert abs(rise - expected_rise) < 0.0006 and abs(fall - expected_fall) < 0.0006


def test_two_rises_from_one_pin_fail(tmp_path):
    cell = and2_cell()
    x_t = cell["pins"][-2]
    x_t["timing"].append({"related": "PC", "type": "rising_edge", "cell_rise": grid(1e-10), "rise_transition": grid(4e-11)})
    lib = write_lib(tmp_path / "and2.lib", [cell])
    with pytest.raises(verilog.VerilogError, match="a second cell_rise from PC"):
        verilog.paths(verilog.read_lib(lib).one("cell", "dr_and2"))


def test_clear_arc_alone_fails(tmp_path):
    cell = and2_cell()
    x_t = cell["pins"][-2]
    x_t["timing"] = [arc for arc in x_t["timing"] if arc.get("type") != "rising_edge"]
    lib = write_lib(tmp_path / "and2.lib", [cell])
    with pytest.raises(verilog.VerilogError, match="X_T from PC: no cell_rise"):
        verilog.paths(verilog.read_lib(lib).one("cell", "dr_and2"))
