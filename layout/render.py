import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = globals().get("cell", "dac")
GDS = os.path.join(ROOT, "build", "gds", f"{CELL}.gds")
PNG = os.path.join(ROOT, "doc", f"{CELL}_layout.png")
LAYERS = [("NWell", 31, 0x9fc5e8), ("Activ", 1, 0x38a838), ("GatPoly", 5, 0xd03030),
          ("Metal1", 8, 0x3060d0), ("Metal2", 10, 0xc08020), ("Metal3", 30, 0x8040c0),
          ("Metal4", 50, 0x20a0a0), ("Metal5", 67, 0x909090), ("TopMetal1", 126, 0xe0a0a0)]

view = lay.LayoutView()
view.load_layout(GDS, False)
view.clear_layers()
for name, number, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/0@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if name in ("Activ", "NWell", "TopMetal1") else 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(PNG, 800, 900, 0, 0, 0, view.box(), False)
print(f"render: wrote {os.path.relpath(PNG, ROOT)} from {os.path.relpath(GDS, ROOT)}")
