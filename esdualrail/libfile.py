# Liberty writer and reader

import re
from pathlib import Path
from dataclasses import dataclass, field

# Kit units and thresholds
TIME_UNIT = 1e-9
CAP_UNIT = 1e-12
ENERGY_UNIT = 1e-12
LEAKAGE_UNIT = 1e-12
THRESHOLDS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
}

DELAY_TEMPLATE = "delay_5x5"
ENERGY_TEMPLATE = "energy_5x5"
PIN_ENERGY_TEMPLATE = "energy_5"
SETUP_TEMPLATE = "setup_3"


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


def table(lines, indent, kind, template, values, slews, loads=None):
    pad = " " * indent
    lines.append(f"{pad}{kind} ({template}) {{")
    lines.append(f'{pad}  index_1 ("{row(s / TIME_UNIT for s in slews)}");')
    if loads is None:
        scale = TIME_UNIT if "constraint" in kind else ENERGY_UNIT
        lines.append(f'{pad}  values ("{row(v / scale for v in values)}");')
    else:
        lines.append(f'{pad}  index_2 ("{row(c / CAP_UNIT for c in loads)}");')
        scale = ENERGY_UNIT if "power" in kind else TIME_UNIT
        body = ", \\\n".join(f'{pad}    "{row(v / scale for v in line)}"' for line in values)
        lines.append(f"{pad}  values ( \\\n{body} \\\n{pad}  );")
    lines.append(f"{pad}}}")


def write(library, corner, cells, slews, loads, header, setup_slews=()):
    """Liberty text for one corner. Every figure in cells is in SI units. Every pin may take the largest
    slew of the tables and no more, so that OpenSTA flags a slew beyond them."""
    lines = [f"/* {header} */", f"library ({library}) {{", "  delay_model : table_lookup;",
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
             '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1pW";',
             "  capacitive_load_unit (1, pf);"]
    lines += [f"  {key} : {value};" for key, value in THRESHOLDS.items()]
    lines += ["  slew_derate_from_library : 1;", "  nom_process : 1;",
              f"  nom_voltage : {number(corner.vdd)};", f"  nom_temperature : {number(corner.temp)};",
              f"  operating_conditions ({corner.name}) {{", "    process : 1;",
              f"    temperature : {number(corner.temp)};", f"    voltage : {number(corner.vdd)};", "  }",
              f"  default_operating_conditions : {corner.name};",
              f"  voltage_map (VDD, {number(corner.vdd)});", "  voltage_map (VSS, 0);",
              f"  default_max_transition : {number(max(slews) / TIME_UNIT)};"]

    # table templates
    lines += [f"  lu_table_template ({DELAY_TEMPLATE}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{row(s / TIME_UNIT for s in slews)}");',
              f'    index_2 ("{row(c / CAP_UNIT for c in loads)}");', "  }",
              f"  power_lut_template ({ENERGY_TEMPLATE}) {{", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{row(s / TIME_UNIT for s in slews)}");',
              f'    index_2 ("{row(c / CAP_UNIT for c in loads)}");', "  }",
              f"  power_lut_template ({PIN_ENERGY_TEMPLATE}) {{", "    variable_1 : input_transition_time;",
              f'    index_1 ("{row(s / TIME_UNIT for s in slews)}");', "  }"]
    if setup_slews:
        lines += [f"  lu_table_template ({SETUP_TEMPLATE}) {{", "    variable_1 : constrained_pin_transition;",
                  f'    index_1 ("{row(s / TIME_UNIT for s in setup_slews)}");', "  }"]

    for cell in cells:
        write_cell(lines, cell, slews, loads, setup_slews)
    lines += ["}", ""]
    return "\n".join(lines)


def write_cell(lines, cell, slews, loads, setup_slews=()):
    lines.append(f"  cell ({cell['name']}) {{")
    lines.append(f"    area : {number(cell['area'])};")
    lines.append(f"    cell_leakage_power : {number(cell['cell_leakage'] / LEAKAGE_UNIT)};")
    for flag in cell.get("flags", ()):
        lines.append(f"    {flag} : true;")
    for when, watts in cell.get("leakage", ()):
        lines += ["    leakage_power () {", f'      when : "{when}";',
                  f"      value : {number(watts / LEAKAGE_UNIT)};", "    }"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    for pin in cell.get("pins", ()):
        write_pin(lines, pin, slews, loads, setup_slews)
    lines.append("  }")


def write_pin(lines, pin, slews, loads, setup_slews=()):
    lines += [f"    pin ({pin['name']}) {{", f"      direction : {pin['direction']};",
              "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
    if pin.get("clock"):
        lines.append("      clock : true;")
    if "capacitance" in pin:
        lines.append(f"      capacitance : {number(pin['capacitance'] / CAP_UNIT)};")
    if "min_pulse_width_low" in pin:
        lines.append(f"      min_pulse_width_low : {number(pin['min_pulse_width_low'] / TIME_UNIT)};")
    if "function" in pin:
        lines.append(f'      function : "{pin["function"]}";')
    if "max_capacitance" in pin:
        lines.append(f"      max_capacitance : {number(pin['max_capacitance'] / CAP_UNIT)};")
    if pin["direction"] in ("input", "output"):
        lines.append(f"      max_transition : {number(max(slews) / TIME_UNIT)};")
    for arc in pin.get("timing", ()):
        # an edge arc has no sense; a combinational or clear arc is positive unate
        kind_of = arc.get("type", "combinational")
        lines += ["      timing () {", f'        related_pin : "{arc["related"]}";']
        if kind_of in ("combinational", "clear"):
            lines.append("        timing_sense : positive_unate;")
        lines.append(f"        timing_type : {kind_of};")
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if kind in arc:
                table(lines, 8, kind, DELAY_TEMPLATE, arc[kind], slews, loads)
        if "fall_constraint" in arc:
            if len(arc["fall_constraint"]) != len(setup_slews):
                raise LibertyError(f"pin {pin['name']}: {len(arc['fall_constraint'])} setup values for "
                                   f"{len(setup_slews)} slews")
            table(lines, 8, "fall_constraint", SETUP_TEMPLATE, arc["fall_constraint"], setup_slews)
        lines.append("      }")
    for power in pin.get("power", ()):
        lines.append("      internal_power () {")
        if "related" in power:
            lines.append(f'        related_pin : "{power["related"]}";')
        for kind in ("rise_power", "fall_power"):
            if kind in power and "related" in power:
                table(lines, 8, kind, ENERGY_TEMPLATE, power[kind], slews, loads)
            elif kind in power:
                table(lines, 8, kind, PIN_ENERGY_TEMPLATE, power[kind], slews)
        lines.append("      }")
    lines.append("    }")


# Reader

@dataclass
class Group:
    kind: str
    name: str = ""
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name):
        found = [group for group in self.groups if group.kind == kind and group.name == name]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} groups {kind} ({name})")
        return found[0]

    def numbers(self, key):
        if key not in self.attributes:
            raise LibertyError(f"{self.kind} {self.name}: no {key}")
        return float_of(self.attributes[key], f"{self.kind} {self.name} {key}")

    def values(self, key):
        """The numbers of a complex attribute such as index_1 or values."""
        found = [args for name, args in self.complex if name == key]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} {key}")
        text = ",".join(found[0])
        return [float_of(word, f"{self.kind} {self.name} {key}") for word in re.split(r"[,\s]+", text.strip()) if word]


def float_of(text, where):
    try:
        return float(str(text).strip().strip('"'))
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is no number") from None


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def tokens(text):
    text = text.replace("\\\n", " ")
    at = 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            if text[at:].strip() == "":
                return
            raise LibertyError(f"unreadable text at character {at}: {text[at:at + 30]!r}")
        at = match.end()
        if match[1]:
            continue
        yield match[2] or match[3] or match[4]


def read_text(text):
    """The library group of a Liberty text."""
    stream = list(tokens(text))
    group, at = parse_group(stream, 0)
    if at != len(stream):
        raise LibertyError(f"text after the library group: {' '.join(stream[at:at + 5])}")
    if group.kind != "library":
        raise LibertyError(f"the file starts with {group.kind}, not library")
    return group


def read(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LibertyError(f"{path}: not a text file") from None
    return read_text(text)


class Parser:
    def __init__(self, stream):
        self.stream, self.at = stream, 0

    def take(self, expected=None):
        if self.at >= len(self.stream):
            raise LibertyError("the text ends inside a group")
        word = self.stream[self.at]
        if expected and word != expected:
            raise LibertyError(f"expected {expected!r}, found {word!r}")
        self.at += 1
        return word

    def peek(self):
        return self.stream[self.at] if self.at < len(self.stream) else None

    def arguments(self):
        self.take("(")
        found = []
        while self.peek() != ")":
            word = self.take()
            if word != ",":
                found.append(word.strip('"'))
        self.take(")")
        return found

    def group(self, kind, args):
        self.take("{")
        group = Group(kind, " ".join(args))
        while self.peek() != "}":
            if self.peek() is None:
                raise LibertyError(f"group {kind} ({group.name}) is not closed")
            name = self.take()
            if self.peek() == ":":
                self.take(":")
                group.attributes[name] = self.take().strip('"')
                self.take(";")
            elif self.peek() == "(":
                inner = self.arguments()
                if self.peek() == "{":
                    group.groups.append(self.group(name, inner))
                else:
                    if self.peek() == ";":
                        self.take(";")
                    group.complex.append((name, inner))
            else:
                raise LibertyError(f"after {name!r} came {self.peek()!r}")
        self.take("}")
        return group


def parse_group(stream, at):
    parser = Parser(stream)
    parser.at = at
    kind = parser.take()
    group = parser.group(kind, parser.arguments())
    return group, parser.at
