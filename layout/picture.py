#!/usr/bin/env python3
"""Picture of the rutlev_input layout for the docs, drawn without a display."""

import os

import klayout.lay as lay

GDS = "build/gds/rutlev_input.gds"
PNG = "doc/rutlev_input_layout.png"
WIDTH = 800

# HVI covers the whole cell and the implants follow the diffusion, so they only hide the devices
HIDDEN = {(75, 20), (93, 44), (94, 20), (95, 20), (66, 44), (67, 44), (68, 44), (69, 44)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in HIDDEN:
        node.visible = False
    layers.next()
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, WIDTH, height)
print(f"wrote {PNG} ({WIDTH} x {height})")
