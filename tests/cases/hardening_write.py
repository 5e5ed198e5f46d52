# Hardening case writer

import json
import sys
from pathlib import Path

import klayout.db as db


def write(description, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(description["cell"])
    layers = {name: layout.layer(*pair) for name, pair in description["layers"].items()}

    # draw into a child cell placed at the offset, when one is given
    offset = description.get("offset")
    if offset:
        child = layout.create_cell(description["cell"] + "_core")
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*offset))))
        cell = child

    # draw boxes and labels in um
    for name, x0, y0, x1, y1 in description["boxes"]:
        cell.shapes(layers[name]).insert(db.DBox(x0, y0, x1, y1))
    for text, x, y in description["labels"]:
        cell.shapes(layers["Metal1.text"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))


def write_all(cases, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, description in cases.items():
        write(description, folder / f"{name}.gds")
        print(f"hardening_write: {name}.gds", flush=True)


# run under klayout -b -r with -rd cases=FILE.json -rd out=FOLDER
if __name__ == "__main__":
    try:
        write_all(json.loads(Path(cases).read_text()), out)  # noqa: F821
    except Exception as error:
        print(f"hardening_write: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
