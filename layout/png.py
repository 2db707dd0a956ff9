"""Picture of a built layout for the datasheet: png.py CELL.gds OUT.png"""

import os
import struct
import sys
import zlib

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def draw(gds, png, width=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(png, width, max(1, round(width * box.height() / box.width())))
    note(png, f"drawn by layout/png.py from build/layout/{os.path.basename(gds)}")


def note(png, text):
    """Add a tEXt comment after the header chunk, so the file names its generator."""
    data = open(png, "rb").read()
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    open(png, "wb").write(data[:end] + chunk + data[end:])


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2])
