# Block demonstrator: the 4-bit dual-rail carry-lookahead slice

"""Write the slice's structural Verilog and an OpenROAD script, run the flow, and stream the routed block.

The netlist is the plan's (Block demonstrator): P and G of each bit from dr_xor2 and dr_and2, the carries from a
Sklansky tree of dr_ao21 and dr_and2 with the carry-in as G of position -1, the sums from dr_xor2, three dr_chk2
over the sums, the carry-out and the carry-in, merged by kit gates into DONE and ERR, and two dr_pcdrv on PC."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from esdualrail import cells
from esdualrail.template import SITE_WIDTH

BITS = 4
TOP = "cla4"
KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
ROW_CELLS = list(cells.CELLS)
LOGIC_CELLS = [name for name in ROW_CELLS if name != "dr_tap"]
FILL = ("sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8")

# Floorplan in um: 96 um of core width puts three TopMetal1 straps (VDD, VSS, VDD) of the platform's grid over
# it, and 60.48 um, 16 kit rows, is the least height over the 53.6 um that the TopMetal2 straps need.
DIE = (0, 0, 133.44, 98.28)
CORE = (18.72, 18.9, 114.72, 79.38)
DENSITY = 0.5
TAP_DISTANCE = 20
ROUTE_SEED = 42
THREADS = 2
# each further instance of a cell kind takes its strap this many sites further along the cell
OFFSET_STEP = 3


class BlockError(Exception):
    pass


# Netlist

class Netlist:
    """Instances of the slice, each as (cell, name, {pin: net}), in the order they are written."""

    def __init__(self):
        self.instances, self.wires = [], []
        self.loads = []  # the pins of every domino instance, whose PC is dealt to the drivers

    def wire(self, *names):
        self.wires += [name for name in names if name not in self.wires]

    def pair(self, name):
        """The (true, false) nets of a dual-rail signal, declared as wires."""
        self.wire(f"{name}_t", f"{name}_f")
        return f"{name}_t", f"{name}_f"

    def add(self, cell, name, pins):
        self.instances.append((cell, name, pins))

    def domino(self, cell, name, inputs, output):
        """A domino cell on inputs {pin prefix: (true, false)} driving the pair output; PC is dealt later."""
        pins = {"PC": None}
        for prefix, (true, false) in inputs.items():
            pins[f"{prefix}_T"], pins[f"{prefix}_F"] = true, false
        pins["X_T"], pins["X_F"] = output
        self.add(cell, name, pins)
        self.loads.append(pins)

    def text(self, ports):
        lines = [f"// {TOP}: written by esdualrail.block; do not edit.", "",
                 f"module {TOP} ({', '.join(name for name, _, _ in ports)});"]
        for name, direction, width in ports:
            lines.append(f"  {direction} {'' if width == 1 else f'[{width - 1}:0] '}{name};")
        lines += [f"  wire {name};" for name in self.wires]
        for cell, name, pins in self.instances:
            joined = ", ".join(f".{pin}({net})" for pin, net in pins.items())
            lines.append(f"  {cell} {name} ({joined});")
        lines += ["endmodule", ""]
        return "\n".join(lines)


def bit(name, index):
    return f"{name}[{index}]"


def netlist():
    """The Verilog text of the slice."""
    n = Netlist()
    a = [(bit("A_T", i), bit("A_F", i)) for i in range(BITS)]
    b = [(bit("B_T", i), bit("B_F", i)) for i in range(BITS)]
    carry_in = ("CI_T", "CI_F")

    # propagate and generate of each bit
    p, g = [], []
    for i in range(BITS):
        p.append(n.pair(f"p{i}"))
        g.append(n.pair(f"g{i}"))
        n.domino("dr_xor2", f"p{i}_xor", {"A": a[i], "B": b[i]}, p[i])
        n.domino("dr_and2", f"g{i}_and", {"A": a[i], "B": b[i]}, g[i])

    # Sklansky tree over positions -1 to 3, the carry-in as G of position -1: c[i] is G of i-1 down to -1,
    # and the last is the carry-out
    c = [carry_in] + [n.pair(f"c{i}") for i in range(1, BITS)] + [("CO_T", "CO_F")]
    g21, p21 = n.pair("g21"), n.pair("p21")
    n.domino("dr_ao21", "c1_ao", {"A1": p[0], "A2": c[0], "B1": g[0]}, c[1])
    n.domino("dr_ao21", "g21_ao", {"A1": p[2], "A2": g[1], "B1": g[2]}, g21)
    n.domino("dr_and2", "p21_and", {"A": p[2], "B": p[1]}, p21)
    n.domino("dr_ao21", "c2_ao", {"A1": p[1], "A2": c[1], "B1": g[1]}, c[2])
    n.domino("dr_ao21", "c3_ao", {"A1": p21, "A2": c[1], "B1": g21}, c[3])
    n.domino("dr_ao21", "c4_ao", {"A1": p[3], "A2": c[3], "B1": g[3]}, c[4])

    # sums
    s = [(bit("S_T", i), bit("S_F", i)) for i in range(BITS)]
    for i in range(BITS):
        n.domino("dr_xor2", f"s{i}_xor", {"A": p[i], "B": c[i]}, s[i])

    # checkers over S0 to S3, the carry-out and the carry-in, merged by kit gates
    checked = [(s[0], s[1]), (s[2], s[3]), (("CO_T", "CO_F"), carry_in)]
    n.wire(*[f"done{k}" for k in range(3)], *[f"err{k}" for k in range(3)])
    for k, (first, second) in enumerate(checked):
        n.add("dr_chk2", f"chk{k}", {"A_T": first[0], "A_F": first[1], "B_T": second[0], "B_F": second[1],
                                     "DONE": f"done{k}", "ERR": f"err{k}"})
    n.add("sg13g2_and3_1", "done_merge", {"A": "done0", "B": "done1", "C": "done2", "X": "DONE"})
    n.add("sg13g2_or3_1", "error_merge", {"A": "err0", "B": "err1", "C": "err2", "X": "ERR"})

    # two precharge drivers, the domino cells dealt to them in turn
    n.wire("pc0", "pc1")
    for k in range(2):
        n.add("dr_pcdrv", f"pc_drv{k}", {"A": "PC_IN", "X": f"pc{k}"})
    for index, pins in enumerate(n.loads):
        pins["PC"] = f"pc{index % 2}"

    ports = [("PC_IN", "input", 1)]
    ports += [(name, "input", BITS) for name in ("A_T", "A_F", "B_T", "B_F")]
    ports += [("CI_T", "input", 1), ("CI_F", "input", 1)]
    ports += [("S_T", "output", BITS), ("S_F", "output", BITS), ("CO_T", "output", 1), ("CO_F", "output", 1)]
    ports += [("DONE", "output", 1), ("ERR", "output", 1)]
    return n.text(ports)


# Flow

def flow_script(root, out, platform):
    """The OpenROAD script of the flow, with absolute paths."""
    lib_dir = root / "build" / "lib"
    lef_dir = root / "build" / "lef"
    lines = [
        f"# {TOP} flow: written by esdualrail.block; do not edit.",
        f"set_thread_count {THREADS}",
        f"read_lef {{{platform / 'lef' / 'sg13g2_tech.lef'}}}",
        f"read_lef {{{platform / 'lef' / 'sg13g2_stdcell.lef'}}}",
        f"read_lef {{{lef_dir / 'esdualrail_site.lef'}}}",
        *[f"read_lef {{{lef_dir / f'{name}.lef'}}}" for name in ROW_CELLS],
        f"read_liberty {{{platform / 'lib' / 'sg13g2_stdcell_typ_1p20V_25C.lib'}}}",
        f"read_liberty {{{lib_dir / 'esdualrail_typ_1p20V_25C.lib'}}}",
        f"read_verilog {{{out / f'{TOP}.v'}}}",
        f"link_design {TOP}",
        "",
        "# floorplan with an even number of kit rows, so that every double row starts on a VSS rail",
        f"initialize_floorplan -die_area {{{' '.join(map(str, DIE))}}} -core_area {{{' '.join(map(str, CORE))}}} "
        "-site CoreSite -additional_sites DualRailSite",
        f"source {{{platform / 'make_tracks.tcl'}}}",
        "place_pins -hor_layers Metal3 -ver_layers Metal2",
        f"tapcell -tapcell_master dr_tap -distance {TAP_DISTANCE} -tap_prefix TAP_",
        "",
        "# the platform's grid, unchanged, with no placement blockage",
        f"source {{{platform / 'pdn.tcl'}}}",
        "pdngen",
        "",
        "# put every logic row cell under a TopMetal1 strap, the instances of a kind under VDD and VSS in turn and",
        "# at their own run of offsets, so that the routed check sees the grid's via stacks over many places of",
        "# every cell under both nets",
        "set block [ord::get_db_block]",
        "set core [$block getCoreArea]",
        "set site [expr {round(" + f"{SITE_WIDTH}" + " * 1000)}]",
        "# the upright TopMetal1 straps over the core, as {net x0 x1}",
        "proc straps {block core} {",
        "  set found {}",
        "  foreach net_name {VDD VSS} {",
        "    foreach swire [[$block findNet $net_name] getSWires] {",
        "      foreach box [$swire getWires] {",
        '        if {[$box isVia] || [[$box getTechLayer] getName] ne "TopMetal1"} { continue }',
        "        if {[$box getDX] >= [$box getDY] || [$box xMin] < [$core xMin] || [$box xMax] > [$core xMax]} { continue }",
        "        lappend found [list $net_name [$box xMin] [$box xMax]]",
        "      }",
        "    }",
        "  }",
        "  return [lsort -unique -integer -index 1 $found]",
        "}",
        "set straps [straps $block $core]",
        f"set logic_cells {{{' '.join(LOGIC_CELLS)}}}",
        'if {[llength $straps] < 2} { error "esdualrail: [llength $straps] TopMetal1 straps over the core" }',
        "set rows {}",
        "foreach row [$block getRows] {",
        '  if {[[$row getSite] getName] eq "DualRailSite"} { lappend rows $row }',
        "}",
        "set slots {}",
        "foreach row $rows { foreach strap $straps { lappend slots [list $strap $row] } }",
        "proc occupied {block row x0 x1} {",
        "  set rbox [$row getBBox]",
        "  foreach inst [$block getInsts] {",
        "    if {![$inst isPlaced]} { continue }",
        "    set ibox [$inst getBBox]",
        "    if {[$ibox yMin] >= [$rbox yMax] || [$ibox yMax] <= [$rbox yMin]} { continue }",
        "    if {[$ibox xMin] < $x1 && [$ibox xMax] > $x0} { return 1 }",
        "  }",
        "  return 0",
        "}",
        "set names {}",
        "foreach inst [$block getInsts] {",
        "  if {[lsearch $logic_cells [[$inst getMaster] getName]] >= 0} {",
        "    lappend names [$inst getName]",
        "  }",
        "}",
        "set seen [dict create]",
        "set next 0",
        "# take the kinds in turn, first instances first, so that every kind finds free places under both nets",
        "set kinds [dict create]",
        "foreach name [lsort $names] { dict lappend kinds [[[$block findInst $name] getMaster] getName] $name }",
        "set order {}",
        "for {set k 0} {[llength $order] < [llength $names]} {incr k} {",
        "  foreach cell [lsort [dict keys $kinds]] {",
        "    set list [dict get $kinds $cell]",
        "    if {$k < [llength $list]} { lappend order [lindex $list $k] }",
        "  }",
        "}",
        "foreach name $order {",
        "  set inst [$block findInst $name]",
        "  set cell [[$inst getMaster] getName]",
        "  set sites [expr {[[$inst getMaster] getWidth] / $site}]",
        "  dict incr seen $cell",
        "  set shift [expr {([dict get $seen $cell] * " + f"{OFFSET_STEP}" + ") % $sites}]",
        "  # the instances of a kind take the strap nets in turn, VDD first",
        "  set want [expr {[dict get $seen $cell] % 2 ? {VDD} : {VSS}}]",
        "  set placed 0",
        "  for {set try 0} {$try < 2 * [llength $slots] && !$placed} {incr try} {",
        "    lassign [lindex $slots [expr {($next + $try) % [llength $slots]}]] strap row",
        "    lassign $strap net sx0 sx1",
        "    if {$try < [llength $slots] && $net ne $want} { continue }",
        "    set x [expr {($sx0 + $sx1) / 2 - $shift * $site - $site / 2}]",
        "    set x [expr {[$core xMin] + round(double($x - [$core xMin]) / $site) * $site}]",
        "    set x1 [expr {$x + [[$inst getMaster] getWidth]}]",
        "    if {$x < [$core xMin] || $x1 > [$core xMax] || [occupied $block $row $x $x1]} { continue }",
        "    place_inst -name $name -location [list [expr {$x / 1000.0}] [expr {[[$row getBBox] yMin] / 1000.0}]] "
        "-orientation [$row getOrient] -status FIRM",
        '    puts "esdualrail: placed $name $cell under $net, strap from [expr {($sx0 - $x) / 1000.0}] to [expr {($sx1 - $x) / 1000.0}] um of the cell"',
        "    set next [expr {($next + $try + 1) % [llength $slots]}]",
        "    set placed 1",
        "  }",
        '  if {!$placed} { puts "esdualrail: no free place under a strap for $name, left to the placer" }',
        "}",
        "",
        "# placement of the rest",
        f"global_placement -density {DENSITY}",
        "detailed_placement",
        "check_placement -verbose",
        f"filler_placement {{{' '.join(FILL)}}}",
        "global_connect",
        "check_placement -verbose",
        'puts "esdualrail: placement passed"',
        "",
        "# routing",
        "set_routing_layers -signal Metal2-Metal5",
        "global_route",
        f"detailed_route -output_drc {{{out / 'route_drc.rpt'}}} -or_seed {ROUTE_SEED} -verbose 1",
        'puts "esdualrail: router violations [detailed_route_num_drvs]"',
        "",
        "# results and figures",
        f"write_db {{{out / 'final.odb'}}}",
        f"write_def {{{out / 'final.def'}}}",
        f"write_verilog {{{out / 'final.v'}}}",
        "report_design_area",
        "set counts [dict create]",
        "foreach inst [$block getInsts] { dict incr counts [[$inst getMaster] getName] }",
        'foreach cell [lsort [dict keys $counts]] { puts "esdualrail: cells $cell [dict get $counts $cell]" }',
        'puts "esdualrail: core [expr {[$core dx] / 1000.0}] by [expr {[$core dy] / 1000.0}] um"',
        "",
        "# the row cells under each TopMetal1 strap of the grid, with the strap's offset in the cell",
        "foreach strap $straps {",
        "  lassign $strap net_name sx0 sx1",
        "  foreach inst [$block getInsts] {",
        "    set cell [[$inst getMaster] getName]",
        "    if {[lsearch $logic_cells $cell] < 0} { continue }",
        "    set ibox [$inst getBBox]",
        "    if {[$ibox xMax] <= $sx0 || [$ibox xMin] >= $sx1} { continue }",
        '    puts "esdualrail: under $net_name [$inst getName] $cell [$inst getOrient] [expr {($sx0 - [$ibox xMin]) / 1000.0}]"',
        "  }",
        "}",
        "",
        "# parasitics of the routed block for the timing runs, after the database and DEF are written",
        "define_process_corner -ext_model_index 0 X",
        f"extract_parasitics -ext_model_file {{{platform / 'rcx_patterns.rules'}}}",
        f"write_spef {{{out / 'final.spef'}}}",
        "",
    ]
    return "\n".join(lines)


# Timing, by the recipe of doc/liberty.rst: the clock on PC_IN, propagated; every word arrives at PC's rise and
# is captured at PC's fall, so the high phase must cover the slowest evaluation path; the low phase must cover
# PC's min_pulse_width_low and every precharge path, from PC's fall to a spacer setup at the next rise.
STA_PERIOD = 20.0
STA_HIGH = 10.0
STA_INPUT_SLEW = 0.1
STA_LOAD = 0.01
KIT_LIBERTY = {"typ_1p20V_25C": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow_1p08V_125C": "sg13g2_stdcell_slow_1p08V_125C.lib"}


def sta_script(root, out, platform, corner):
    return "\n".join([
        f"# {TOP} timing at {corner}: written by esdualrail.block; do not edit.",
        f"read_liberty {{{platform / 'lib' / KIT_LIBERTY[corner]}}}",
        f"read_liberty {{{root / 'build' / 'lib' / f'esdualrail_{corner}.lib'}}}",
        f"read_verilog {{{out / 'final.v'}}}",
        f"link_design {TOP}",
        f"read_spef {{{out / 'final.spef'}}}",
        f"create_clock -name pc -period {STA_PERIOD} -waveform {{0 {STA_HIGH}}} [get_ports PC_IN]",
        "set_propagated_clock [all_clocks]",
        f"set_input_transition {STA_INPUT_SLEW} [all_inputs]",
        f"set_load {STA_LOAD} [all_outputs]",
        "set data [lsearch -all -inline -not [all_inputs] [get_ports PC_IN]]",
        "set_input_delay 0 -clock pc $data",
        "set_output_delay 0 -clock pc -clock_fall [all_outputs]",
        "set sta_preset_clear_arcs_enabled 1",
        "foreach path [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1] {",
        "  set end [get_property $path endpoint]",
        '  puts "esdualrail: path [get_full_name [get_property $path startpoint]] [get_full_name $end] '
        '[get_property $path slack]"',
        "}",
        "report_check_types -min_pulse_width -max_count 100 -digits 4",
        "report_checks -path_delay max -format full_clock_expanded -fields {slew cap}",
        "",
    ])


def sta_figures(text, corner):
    """((ns, start, end) of the slowest evaluation, (ns, start, end) of the slowest precharge path, width ns)
    from one timing run's output.

    A path that ends at an output port is an evaluation, captured at PC's fall; one that ends at a cell pin
    is a precharge path, checked by a spacer setup at PC's next rise."""
    paths = re.findall(r"^esdualrail: path (\S+) (\S+) (\S+)$", text, re.M)
    if not paths:
        raise BlockError(f"the timing run at {corner} printed no path")
    evaluation, precharge = [], []
    for start, end, slack in paths:
        try:
            value = float(slack)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BlockError(f"the timing run at {corner} gave the slack {slack!r}")
        (precharge if "/" in end else evaluation).append((STA_HIGH - value, start, end))
    if not evaluation or not precharge:
        raise BlockError(f"the timing run at {corner} found {len(evaluation)} evaluation and "
                         f"{len(precharge)} precharge paths")
    widths = re.findall(r"^\S+/PC \(low\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((?:MET|VIOLATED)\)$", text, re.M)
    if not widths:
        raise BlockError(f"the timing run at {corner} reported no PC width")
    width = max(STA_PERIOD - STA_HIGH - float(slack) for _, _, slack in widths)
    return max(evaluation), max(precharge), width


def stream_tech(platform, lefs, out):
    """KLayout's technology file of the platform with absolute LEF paths, so that every macro has its size."""
    tech = (platform / "sg13g2.lyt").read_text()
    lef_lines = "\n".join(f"   <lef-files>{path}</lef-files>" for path in lefs)
    tech, count = re.subn(r"\s*<lef-files>\s*</lef-files>", "\n" + lef_lines, tech)
    if count != 1:
        raise BlockError(f"{platform / 'sg13g2.lyt'}: {count} empty lef-files entries, expected 1")
    tech = tech.replace("<read-lef-with-def>true</read-lef-with-def>", "<read-lef-with-def>false</read-lef-with-def>")
    tech = tech.replace("<map-file>sg13g2.map</map-file>", f"<map-file>{platform / 'sg13g2.map'}</map-file>")
    path = out / "block.lyt"
    path.write_text(tech)
    return path


def run(command, log, cwd):
    """Run a tool with its output in log; return its CPU seconds, and fail on a non-zero exit."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise BlockError(f"{command[0]} exited with {code}; see {log}")
    return usage.ru_utime + usage.ru_stime


def figures(log_text):
    """Figures of the flow's log: router violations and iterations, cell counts, area and wirelength."""
    found = {}
    violations = re.findall(r"^esdualrail: router violations (\d+)$", log_text, re.M)
    if len(violations) != 1:
        raise BlockError("the flow's log holds no router violation count")
    found["router_violations"] = int(violations[0])
    found["router_iterations"] = len(re.findall(r"Start (\d+)(?:st|nd|rd|th) optimization iteration", log_text))
    if "esdualrail: placement passed" not in log_text:
        raise BlockError("the flow's log does not show that placement passed")
    area = re.search(r"^Design area ([\d.]+) um\^2 (\d+)% utilization", log_text, re.M)
    if not area:
        raise BlockError("the flow's log holds no design area")
    found["design_area_um2"], found["utilisation_pct"] = float(area[1]), int(area[2])
    wire = re.findall(r"Total wire length = ([\d.]+) um", log_text)
    if not wire:
        raise BlockError("the flow's log holds no wire length")
    found["wire_length_um"] = float(wire[-1])
    under = re.findall(r"^esdualrail: under (VDD|VSS) (\S+) (\S+) (\S+) (\S+)$", log_text, re.M)
    for net in ("VDD", "VSS"):
        found[f"cells_under_{net.lower()}_straps"] = sum(entry[0] == net for entry in under)
    found["cells_under_straps"] = len({entry[1] for entry in under})
    found["cells"] = {cell: int(count) for cell, count in re.findall(r"^esdualrail: cells (\S+) (\d+)$", log_text, re.M)}
    if not found["cells"]:
        raise BlockError("the flow's log holds no cell count")
    return found


def report(found, cpu):
    lines = [f"{TOP} block report, written by esdualrail.block", ""]
    for key, value in found.items():
        if key != "cells":
            lines.append(f"{key} = {value}")
    lines += [f"cells {cell} = {count}" for cell, count in sorted(found["cells"].items())]
    lines += [f"cpu_seconds_{step} = {seconds:.1f}" for step, seconds in cpu.items()]
    lines += [f"cpu_minutes = {sum(cpu.values()) / 60:.2f}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m esdualrail.block")
    parser.add_argument("--out", default="build/block")
    args = parser.parse_args(argv)
    root = Path.cwd().resolve()
    out = Path(args.out).resolve()
    try:
        flow_home, pdk_root = os.environ.get("FLOW_HOME"), os.environ.get("PDK_ROOT")
        if not flow_home or not pdk_root:
            raise BlockError("FLOW_HOME and PDK_ROOT must be set")
        platform = Path(flow_home) / "platforms" / "ihp-sg13g2"
        lefs = [platform / "lef" / "sg13g2_tech.lef", platform / "lef" / "sg13g2_stdcell.lef",
                root / "build" / "lef" / "esdualrail_site.lef"] + [root / "build" / "lef" / f"{name}.lef" for name in ROW_CELLS]
        gds = [Path(pdk_root) / KIT_LIBRARY / "gds" / "sg13g2_stdcell.gds"]
        gds += [root / "build" / "gds" / f"{name}.gds" for name in ROW_CELLS]
        needed = lefs + gds + [root / "build" / "lib" / f"esdualrail_{corner}.lib" for corner in KIT_LIBERTY]
        needed += [platform / "lib" / name for name in KIT_LIBERTY.values()]
        needed += [platform / name for name in ("rcx_patterns.rules", "pdn.tcl", "make_tracks.tcl", "sg13g2.lyt",
                                                "sg13g2.map", "sg13g2.lyp")]
        needed += [Path(flow_home) / "util" / "def2stream.py"]
        if missing := [str(path) for path in needed if not path.is_file()]:
            raise BlockError(f"missing {', '.join(missing)}")
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{TOP}.v").write_text(netlist())
        (out / "flow.tcl").write_text(flow_script(root, out, platform))

        cpu = {}
        print(f"block: openroad flow.tcl in {out}", flush=True)
        cpu["openroad"] = run(["openroad", "-exit", "-no_init", "-no_splash", str(out / "flow.tcl")], out / "flow.log", out)
        found = figures((out / "flow.log").read_text())
        if found["router_violations"]:
            raise BlockError(f"the router left {found['router_violations']} violations")

        print("block: klayout def2stream.py", flush=True)
        tech = stream_tech(platform, lefs, out)
        command = ["klayout", "-zz", "-rd", f"design_name={TOP}", "-rd", f"in_def={out / 'final.def'}",
                   "-rd", f"in_files={' '.join(str(path) for path in gds)}", "-rd", f"out_file={out / 'final.gds'}",
                   "-rd", f"tech_file={tech}", "-rd", f"layer_map={platform / 'sg13g2.map'}", "-rd", "seal_file=",
                   "-r", str(Path(flow_home) / "util" / "def2stream.py")]
        cpu["klayout"] = run(command, out / "stream.log", out)
        stream_log = (out / "stream.log").read_text()
        if "ERROR" in stream_log or not (out / "final.gds").is_file():
            raise BlockError(f"KLayout did not stream final.gds cleanly; see {out / 'stream.log'}")
        print("block: klayout render.py", flush=True)
        note = f"{TOP}: written by esdualrail.render from build/block/final.gds; do not edit."
        cpu["render"] = run(["klayout", "-zz", "-rd", f"gds={out / 'final.gds'}", "-rd", f"lyp={platform / 'sg13g2.lyp'}",
                             "-rd", f"png={out / 'final.png'}", "-rd", f"note={note}",
                             "-r", str(root / "esdualrail" / "render.py")], out / "render.log", out)

        for corner in KIT_LIBERTY:
            script = out / f"sta_{corner}.tcl"
            script.write_text(sta_script(root, out, platform, corner))
            print(f"block: sta {script.name}", flush=True)
            cpu[f"sta_{corner}"] = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], out / f"sta_{corner}.log", out)
            evaluation, precharge, width = sta_figures((out / f"sta_{corner}.log").read_text(), corner)
            low = max(precharge[0], width)
            found[f"sta_{corner}_evaluation_ns"] = round(evaluation[0], 4)
            found[f"sta_{corner}_slowest_path"] = f"{evaluation[1]} to {evaluation[2]}"
            found[f"sta_{corner}_precharge_path_ns"] = round(precharge[0], 4)
            found[f"sta_{corner}_slowest_precharge"] = f"{precharge[1]} to {precharge[2]}"
            found[f"sta_{corner}_width_ns"] = round(width, 4)
            found[f"sta_{corner}_period_ns"] = round(evaluation[0] + low, 4)
        text = report(found, cpu)
        (out / "report.txt").write_text(text)
        print(text, flush=True)
    except (BlockError, OSError) as error:
        print(f"block: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
