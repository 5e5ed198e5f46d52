# Picture of a routed block, for the documents

"""Run under KLayout: klayout -zz -rd gds=FILE -rd lyp=FILE -rd png=FILE -rd note=TEXT -r esdualrail/render.py

Draws every level of the GDS with the platform's layer colours and writes a PNG whose first text chunk
says how it was made."""

import struct
import sys
import zlib

import pya

WIDTH, HEIGHT = 1000, 760


def with_note(data, note):
    """The PNG data with a tEXt chunk (key Comment) right after its header chunk."""
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise ValueError("KLayout wrote no PNG")
    body = b"Comment\x00" + note.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    return data[:end] + chunk + data[end:]


def main():
    for key in ("gds", "lyp", "png", "note"):
        if key not in globals():
            print(f"render: -rd {key}=... is missing", file=sys.stderr)
            return 1
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    with open(png, "rb") as handle:
        data = handle.read()
    with open(png, "wb") as handle:
        handle.write(with_note(data, note))
    print(f"render: wrote {png}")
    return 0


sys.exit(main())
