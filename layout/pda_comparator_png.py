# ==============================================================================
# pda_comparator_png.py : PDA comparator layout picture
# ==============================================================================

import os
import struct
import zlib

import pya

gds = globals().get("gds", "build/layout/pda_comparator.gds")
png = globals().get("png", "doc/pda_comparator_layout.png")
width, height = 1400, 520

# ------------------------------------------------------------------------------
# Render
# ------------------------------------------------------------------------------

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)

# ------------------------------------------------------------------------------
# Generator note
# ------------------------------------------------------------------------------
# A tEXt chunk after the header names the script that drew the picture.

with open(png, "rb") as handle:
    data = handle.read()
payload = b"Software\0layout/pda_comparator_png.py from " + gds.encode()
chunk = struct.pack(">I", len(payload)) + b"tEXt" + payload
chunk += struct.pack(">I", zlib.crc32(b"tEXt" + payload) & 0xffffffff)
header_end = 8 + 25
with open(png, "wb") as handle:
    handle.write(data[:header_end] + chunk + data[header_end:])
print("%s %d bytes" % (png, len(data) + len(chunk)))
