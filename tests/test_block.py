# Block demonstrator: the routed slice in Icarus Verilog over all 512 words

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from esdualrail import block, corners, libfile

ROOT = Path(__file__).resolve().parents[1]
ROUTED = ROOT / "build" / "block" / "final.v"
MODELS = sorted((ROOT / "verilog").glob("*.v"))
KIT_MODELS = "libs.ref/sg13g2_stdcell/verilog"

# Each word: a precharge of PRECHARGE ns with every input at the spacer, then the word, then PC's rise, and every
# pair, DONE and ERR sampled SAMPLE ns after PC rises (second review, case S2).
PRECHARGE = 10
SETTLE = 2
SAMPLE = 10
WORDS = 1 << (2 * block.BITS + 1)

BENCH = """`timescale 1ns/1ps
module bench;
  reg pc = 0;
  reg [3:0] a_t = 0, a_f = 0, b_t = 0, b_f = 0;
  reg ci_t = 0, ci_f = 0;
  wire [3:0] s_t, s_f;
  wire co_t, co_f, done, err;
  integer word, a, b, ci, sum, wrong_sums = 0, missing_done = 0, false_errors = 0, unprecharged = 0;
  integer illegal_flagged = 0, illegal_missed = 0, spacer_missed = 0, pair, code;
  reg forcing = 0;  // a forced pair cannot precharge, so the precharge is not judged then
  reg [3:0] low;
  reg carry;

  cla4 dut (.PC_IN(pc), .A_T(a_t), .A_F(a_f), .B_T(b_t), .B_F(b_f), .CI_T(ci_t), .CI_F(ci_f),
            .S_T(s_t), .S_F(s_f), .CO_T(co_t), .CO_F(co_f), .DONE(done), .ERR(err));

  // hold a checked pair (S0 to S3, then CO) at the illegal code (code 0) or the spacer (code 1)
  task force_pair(input integer which, input integer code);
    forcing = 1;
    case (which)
      0: begin force dut.S_T[0] = !code; force dut.S_F[0] = !code; end
      1: begin force dut.S_T[1] = !code; force dut.S_F[1] = !code; end
      2: begin force dut.S_T[2] = !code; force dut.S_F[2] = !code; end
      3: begin force dut.S_T[3] = !code; force dut.S_F[3] = !code; end
      4: begin force dut.CO_T = !code; force dut.CO_F = !code; end
    endcase
  endtask

  task release_pair(input integer which);
    case (which)
      0: begin release dut.S_T[0]; release dut.S_F[0]; end
      1: begin release dut.S_T[1]; release dut.S_F[1]; end
      2: begin release dut.S_T[2]; release dut.S_F[2]; end
      3: begin release dut.S_T[3]; release dut.S_F[3]; end
      4: begin release dut.CO_T; release dut.CO_F; end
    endcase
    forcing = 0;
  endtask

  // one precharge and evaluation: spacer on every input while PC is low, then the word, then PC rises
  task cycle(input [3:0] at, input [3:0] af, input [3:0] bt, input [3:0] bf, input ct, input cf);
    begin
      pc = 0; a_t = 0; a_f = 0; b_t = 0; b_f = 0; ci_t = 0; ci_f = 0;
      #{precharge};
      if (!forcing && ({{s_t, s_f, co_t, co_f, done}} !== 0 || err !== 0)) unprecharged = unprecharged + 1;
      a_t = at; a_f = af; b_t = bt; b_f = bf; ci_t = ct; ci_f = cf;
      #{settle} pc = 1;
      #{sample};
    end
  endtask

  initial begin
    for (word = 0; word < {words}; word = word + 1) begin
      a = word % 16; b = (word / 16) % 16; ci = word / 256;
      cycle(a, ~a, b, ~b, ci, !ci);
      sum = a + b + ci;
      low = sum % 16;
      carry = sum / 16;
      if (s_t !== low || s_f !== ~low || co_t !== carry || co_f !== !carry) begin
        wrong_sums = wrong_sums + 1;
        if (wrong_sums <= 5) $display("wrong word %0d: S_T %b S_F %b CO %b%b, expected sum %0d", word, s_t, s_f, co_t, co_f, sum);
      end
      if (done !== 1) missing_done = missing_done + 1;
      if (err !== 0) false_errors = false_errors + 1;
    end

    // the illegal code on the carry-in must raise ERR
    cycle(4'd5, ~4'd5, 4'd3, ~4'd3, 1, 1);
    if (err === 1) illegal_flagged = 1;

    // and so must it with S0 held valid, so that only the checker of the carries can see it
    forcing = 1; force dut.S_T[0] = 1'b1; force dut.S_F[0] = 1'b0;
    cycle(4'd5, ~4'd5, 4'd3, ~4'd3, 1, 1);
    if (err !== 1) begin illegal_missed = illegal_missed + 1; $display("illegal carry-in missed with S0 valid"); end
    release dut.S_T[0]; release dut.S_F[0]; forcing = 0;

    // every checked pair, forced to the illegal code and to the spacer in turn on a valid word, must raise ERR
    // and lower DONE; each force reaches one checker only
    for (pair = 0; pair < 5; pair = pair + 1) begin
      for (code = 0; code < 2; code = code + 1) begin
        force_pair(pair, code);
        cycle(4'd5, ~4'd5, 4'd3, ~4'd3, 0, 1);
        if (code == 0 && err !== 1) begin illegal_missed = illegal_missed + 1; $display("illegal pair %0d missed", pair); end
        if (code == 1 && done !== 0) begin spacer_missed = spacer_missed + 1; $display("spacer on pair %0d missed", pair); end
        release_pair(pair);
      end
    end

    $display("words = %0d", {words});
    $display("wrong_sums = %0d", wrong_sums);
    $display("missing_done = %0d", missing_done);
    $display("false_errors = %0d", false_errors);
    $display("unprecharged = %0d", unprecharged);
    $display("illegal_flagged = %0d", illegal_flagged);
    $display("illegal_missed = %0d", illegal_missed);
    $display("spacer_missed = %0d", spacer_missed);
    $finish;
  end
endmodule
"""

FIGURES = ("words", "wrong_sums", "missing_done", "false_errors", "unprecharged", "illegal_flagged", "illegal_missed",
           "spacer_missed")


class IcarusError(Exception):
    pass


def read_figures(output):
    """{figure: count} of the bench's output; each figure must be there exactly once."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (-?\d+)$", output, re.M):
        if name in FIGURES:
            if name in found:
                raise IcarusError(f"the bench printed {name} twice")
            found[name] = int(value)
    if missing := [name for name in FIGURES if name not in found]:
        raise IcarusError(f"the bench printed no {', '.join(missing)}")
    return found


def simulate(netlist, folder, precharge=PRECHARGE, sample=SAMPLE):
    """Compile the routed netlist with the project's and the kit's models and run the bench, with precharge and
    sample in ns."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise IcarusError(f"{tool} is not on PATH")
    if not netlist.is_file():
        raise IcarusError(f"{netlist}: no routed netlist (run make block)")
    kit = corners.kit_dir() / KIT_MODELS
    kit_models = [kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]
    if missing := [str(path) for path in kit_models if not path.is_file()]:
        raise IcarusError(f"missing {', '.join(missing)}")
    bench = folder / "bench.v"
    bench.write_text(BENCH.format(precharge=precharge, settle=SETTLE, sample=sample, words=WORDS))
    program = folder / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(program), str(bench), str(netlist),
                               *map(str, MODELS), *map(str, kit_models)], capture_output=True, text=True)
    if compiled.returncode:
        raise IcarusError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    if ran.returncode:
        raise IcarusError(f"vvp failed: {ran.stderr.strip()[:400]}")
    print(ran.stdout)
    return read_figures(ran.stdout)


def test_routed_slice_adds_every_word(tmp_path):
    found = simulate(ROUTED, tmp_path)
    assert found["words"] == 512
    assert (found["wrong_sums"], found["missing_done"], found["false_errors"]) == (0, 0, 0), found
    assert found["unprecharged"] == 0, found
    assert found["illegal_flagged"] == 1, found
    assert (found["illegal_missed"], found["spacer_missed"]) == (0, 0), found


def report_figure(text, name):
    values = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    if len(values) != 1:
        raise IcarusError(f"the block report holds {len(values)} values of {name}")
    return float(values[0])


def test_routed_slice_adds_every_word_at_its_timed_period(tmp_path):
    # the models carry the project's specify delays at one table point; the kit's gates have none
    text = (ROOT / "build" / "block" / "report.txt").read_text()
    evaluation = report_figure(text, "sta_typ_1p20V_25C_evaluation_ns")
    width = report_figure(text, "sta_typ_1p20V_25C_width_ns")
    found = simulate(ROUTED, tmp_path, precharge=width, sample=evaluation)
    assert (found["wrong_sums"], found["missing_done"], found["false_errors"]) == (0, 0, 0), found


def test_figures_of_a_garbled_output_fail():
    good = "\n".join(f"{name} = 0" for name in FIGURES)
    assert read_figures(good)["words"] == 0
    with pytest.raises(IcarusError, match="no spacer_missed"):
        read_figures(good.replace("spacer_missed = 0", "spacer_missed = x"))
    with pytest.raises(IcarusError, match="twice"):
        read_figures(good + "\nwords = 512")
    with pytest.raises(IcarusError, match="no words"):
        read_figures("")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(IcarusError, match="no routed netlist"):
        simulate(tmp_path / "final.v", tmp_path)


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(IcarusError, match="not on PATH"):
        simulate(ROUTED, tmp_path)


def test_netlist_holds_the_plan():
    text = block.netlist()
    counts = {cell: len(re.findall(rf"^  {cell} ", text, re.M)) for cell in
              ("dr_xor2", "dr_and2", "dr_ao21", "dr_chk2", "dr_pcdrv", "sg13g2_and3_1", "sg13g2_or3_1")}
    assert counts == {"dr_xor2": 8, "dr_and2": 5, "dr_ao21": 5, "dr_chk2": 3, "dr_pcdrv": 2,
                      "sg13g2_and3_1": 1, "sg13g2_or3_1": 1}

    # each driver takes at most 16 PC pins
    loads = re.findall(r"\.PC\((pc\d)\)", text)
    assert len(loads) == 18 and max(loads.count(net) for net in set(loads)) <= 16


def pc_drivers(text):
    """{PC net: driving cell} and [(instance, PC net)] of every domino instance in a Verilog netlist."""
    instances = re.findall(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);", text, re.M | re.S)
    drivers, loads = {}, []
    for cell, name, body in instances:
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", body))
        if cell == "dr_pcdrv":
            drivers[pins["X"].strip()] = cell
        elif "PC" in pins:
            loads.append((name, pins["PC"].strip()))
    return drivers, loads


def test_routed_pc_pins_are_driven_by_the_precharge_drivers():
    # review E2: no clock tree or resizer may stand between a dr_pcdrv and the PC pins
    if not ROUTED.is_file():
        raise IcarusError(f"{ROUTED}: no routed netlist (run make block)")
    drivers, loads = pc_drivers(ROUTED.read_text())
    assert len(drivers) == 2 and len(loads) == 18
    assert all(net in drivers for _, net in loads), [load for load in loads if load[1] not in drivers]
    assert max(sum(net == driver for _, net in loads) for driver in drivers) <= 16


def test_pc_drivers_of_a_buffered_netlist():
    text = ("dr_pcdrv d0 (.A(PC_IN), .X(pc0));\nsg13g2_buf_8 cts (.A(pc0), .X(pc_tree));\n"
            "dr_and2 u1 (.PC(pc_tree), .A_T(a), .A_F(b), .B_T(c), .B_F(d), .X_T(e), .X_F(f));\n")
    drivers, loads = pc_drivers(text)
    assert drivers == {"pc0": "dr_pcdrv"} and loads == [("u1", "pc_tree")]


# The block script's readers

FLOW_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0195] Start 1st optimization iteration.
esdualrail: placement passed
Total wire length = 2871 um.
esdualrail: router violations 0
Design area 1437 um^2 25% utilization.
esdualrail: cells dr_and2 5
esdualrail: under VDD chk0 dr_chk2 MX 4.22
esdualrail: under VSS c4_ao dr_ao21 MX 3.86
esdualrail: under VSS g1_and dr_and2 R0 0.5
"""


def test_figures_of_a_flow_log():
    found = block.figures(FLOW_LOG)
    assert found["router_violations"] == 0 and found["router_iterations"] == 2
    assert found["utilisation_pct"] == 25 and found["wire_length_um"] == 2871.0
    assert (found["cells_under_vdd_straps"], found["cells_under_vss_straps"], found["cells_under_straps"]) == (1, 2, 3)
    assert found["cells"] == {"dr_and2": 5}


@pytest.mark.parametrize("cut, problem", [
    ("esdualrail: router violations 0\n", "no router violation count"),
    ("esdualrail: placement passed\n", "placement passed"),
    ("Design area 1437 um^2 25% utilization.\n", "no design area"),
    ("Total wire length = 2871 um.\n", "no wire length"),
    ("esdualrail: cells dr_and2 5\n", "no cell count"),
])
def test_figures_of_a_cut_flow_log_fail(cut, problem):
    with pytest.raises(block.BlockError, match=problem):
        block.figures(FLOW_LOG.replace(cut, ""))


def sta_log(evaluation, precharge, widths):
    lines = [f"esdualrail: path {start} {end} {slack}" for start, end, slack in evaluation + precharge]
    lines += ["Pin                                    Width   Width   Slack",
              "------------------------------------------------------------"]
    lines += [f"{pin} (low)                        3.3800   {10 - slack:.4f}   {slack:.4f} (MET)" for pin, slack in widths]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [1, -1], ids=["slowest first", "slowest last"])
def test_sta_figures_take_the_slowest_of_each_kind(order):
    evaluation = [("PC_IN", "DONE", "8.5"), ("a_t", "S_T[3]", "8.9")][::order]
    precharge = [("PC_IN", "s1_xor/B_T", "9.7"), ("PC_IN", "c2_ao/A2_F", "9.9")][::order]
    widths = [("p0_xor/PC", 6.6), ("c1_ao/PC", 6.62)][::order]
    (worst, start, end), (charge, _, charge_end), width = block.sta_figures(
        sta_log(evaluation, precharge, widths), "typ_1p20V_25C")
    assert (round(worst, 6), start, end) == (1.5, "PC_IN", "DONE")
    assert (round(charge, 6), charge_end) == (0.3, "s1_xor/B_T")
    assert round(width, 6) == 3.4


@pytest.mark.parametrize("evaluation, precharge, widths, problem", [
    ([], [], [("p0_xor/PC", 6.6)], "no path"),
    ([("PC_IN", "DONE", "8.5")], [], [("p0_xor/PC", 6.6)], "0 precharge paths"),
    ([("PC_IN", "DONE", "8.5")], [("PC_IN", "s1_xor/B_T", "9.7")], [], "no PC width"),
    ([("PC_IN", "DONE", "INF")], [("PC_IN", "s1_xor/B_T", "9.7")], [("p0_xor/PC", 6.6)], "INF"),
], ids=["nothing", "no precharge", "no width", "garbled slack"])
def test_sta_figures_of_a_garbled_run_fail(evaluation, precharge, widths, problem):
    with pytest.raises(block.BlockError, match=problem):
        block.sta_figures(sta_log(evaluation, precharge, widths), "typ_1p20V_25C")


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_precharge_driver_slew_stays_inside_the_tables(corner):
    # dr_pcdrv drives 16 PC pins and 30 fF of wiring; its slew there must lie inside the domino cells' PC tables
    lib = libfile.read(ROOT / "build" / "lib" / f"esdualrail_{corner}.lib")
    pc = lib.one("cell", "dr_and2").one("pin", "PC")
    load = 16 * max(lib.one("cell", name).one("pin", "PC").numbers("capacitance")
                    for name in ("dr_and2", "dr_xor2", "dr_ao21")) + 0.030
    rise = pc.all("internal_power")[0].all("rise_power")[0].values("index_1")
    for kind in ("rise_transition", "fall_transition"):
        table = lib.one("cell", "dr_pcdrv").one("pin", "X").all("timing")[0].all(kind)[0]
        slews, loads = table.values("index_1"), table.values("index_2")
        values = np.array(table.values("values")).reshape(len(slews), len(loads))
        worst = max(float(np.interp(load, loads, row)) for row in values)
        print(f"{corner} {kind}: {worst:.3f} ns at {load * 1000:.1f} fF")
        assert worst <= max(rise)
