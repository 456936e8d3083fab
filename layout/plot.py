"""Picture of the core layout"""

import argparse

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser(description="Draw a GDS top cell to a PNG file.")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1200)
options = parser.parse_args()

# Size the picture to the cell's aspect ratio
layout = db.Layout()
layout.read(options.gds)
top = layout.top_cell()
box = top.dbbox()
height = max(1, round(options.width * box.height() / box.width()))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(options.gds, True)
view.max_hier()
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(options.png, options.width, height)
print(f"wrote {options.png}: {top.name}, {box.width():.1f} x {box.height():.1f} um")
