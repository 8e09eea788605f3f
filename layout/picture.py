# Picture of the CC-CFA core
import struct
import zlib

import pya

PNG = "doc/cccfa_layout.png"

view = pya.LayoutView()
view.load_layout("build/gds/cccfa.gds", True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 660, 800)

# Name the generator in a tEXt chunk after the header
data = open(PNG, "rb").read()
text = b"Comment\0Drawn by layout/picture.py from build/gds/cccfa.gds, written by layout/cccfa.py"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xffffffff)
header_end = 8 + 25
open(PNG, "wb").write(data[:header_end] + chunk + data[header_end:])
print("wrote %s" % PNG)
