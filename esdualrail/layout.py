# Layout build

import argparse
import importlib
import re
import subprocess
import sys
from pathlib import Path

from esdualrail import cells, rules, tcl, template
from esdualrail.draw import Drawing, Shapes

MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
BAD_OUTPUT = re.compile(r"error|unknown|not found|can't|cannot|ambiguous|invalid", re.IGNORECASE)
LEF_HEADER = "# Written by Magic's lef write through esdualrail.layout from esdualrail/layouts/{name}.py; do not edit.\n"


class LayoutError(Exception):
    pass


def drawing(name, rule_table):
    cell = cells.load(name)
    width = round(cell.SITES * template.SITE_WIDTH, 3)
    d = Drawing(name, width, rule_table, ports=list(cell.PORTS))
    source = importlib.import_module(f"esdualrail.layouts.{name}")
    source.draw(d, Shapes(d), cell)
    return d


def run_magic(script, workdir):
    rc = rules.kit_dir() / MAGICRC
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (workdir / (script.stem + ".out")).write_text(output)
    bad = [line for line in output.splitlines() if BAD_OUTPUT.search(line)]
    if result.returncode != 0 or bad:
        raise LayoutError(f"magic on {script.name} failed: " + "; ".join(bad[:5] or [f"exit {result.returncode}"]))


def build(name, rule_table, out):
    d = drawing(name, rule_table)
    magic_dir, gds_dir, lef_dir = out / "magic", out / "gds", out / "lef"
    for folder in (magic_dir, gds_dir, lef_dir):
        folder.mkdir(parents=True, exist_ok=True)
    gds, lef = gds_dir / f"{name}.gds", lef_dir / f"{name}.lef"
    for stale in (gds, lef, magic_dir / f"{name}.mag"):
        stale.unlink(missing_ok=True)

    # write and run the Tcl
    script = magic_dir / f"{name}.tcl"
    script.write_text(tcl.write(d, f"../gds/{name}.gds", f"../lef/{name}.lef"))
    run_magic(script, magic_dir)
    if not gds.is_file() or not lef.is_file():
        raise LayoutError(f"magic wrote no GDS or LEF for {name}")

    # mark the LEF as generated
    lef.write_text(LEF_HEADER.format(name=name) + lef.read_text())
    return gds, lef


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m esdualrail.layout")
    parser.add_argument("--rules", default="build/rules.json")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*", default=list(cells.CELLS))
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        rule_table = rules.load(args.rules)
        for name in args.cells:
            print(f"layout: {name}", flush=True)
            build(name, rule_table, out)
        (out / "lef").mkdir(parents=True, exist_ok=True)
        (out / "lef" / "esdualrail_site.lef").write_text(template.site_lef())
    except (LayoutError, rules.RuleError, KeyError, ValueError) as error:
        print(f"layout: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
