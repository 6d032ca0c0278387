# Layout picture

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: render.py LAYOUT.gds LAYER_PROPERTIES.lyp PICTURE.png")
layout, properties, picture = (Path(name) for name in sys.argv[1:])
for path in (layout, properties):
    if not path.is_file():
        sys.exit(f"render.py: {path} is missing")

# Draw every level with the kit's colours on white
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(str(layout), True)
view.load_layer_props(str(properties))
view.max_hier()
view.zoom_fit()

# Keep the picture small, with the cell's own aspect ratio
box = view.active_cellview().cell.dbbox()
height = 700
width = max(200, round(height * box.width() / box.height()))
view.save_image(str(picture), width, height)
print(f"render.py: wrote {picture} ({width} x {height})")
