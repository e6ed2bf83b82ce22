#------------------------------------------------------------------------------
# lna_core_picture.py    Picture of the drawn core for the docs
#------------------------------------------------------------------------------

# Run from the project's root after the layout is built:
#   klayout -zz -r layout/lna_core_picture.py
# The picture is drawn by KLayout's LayoutView with the kit's layer colours.

import os
import struct
import zlib

import pya

root     = os.getcwd()
gds      = os.path.join(root, "build", "layout", "lna_core.gds")
picture  = os.path.join(root, "doc", "lna_core_layout.png")
colours  = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                        "klayout", "tech", "sky130A.lyp")
width    = 1200
height   = 1000

if not os.path.exists(gds):
    raise SystemExit("no layout at " + gds + ": build it first")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(picture, width, height)

# generator note
with open(picture, "rb") as stream:
    data = stream.read()
text  = b"Software\0klayout -zz -r layout/lna_core_picture.py (make picture)"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text
chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xffffffff)
with open(picture, "wb") as stream:
    stream.write(data[:33] + chunk + data[33:])
print("wrote " + picture)
