# klayout -zz -r layout/render.py: doc/sh_core_layout.png from build/layout/sh_core.gds
import pya

shown = {(68, 20): "metal1", (69, 20): "metal2", (70, 20): "metal3", (89, 44): "capm", (71, 20): "metal4", (65, 20): "diff", (66, 20): "poly"}
colours = {"metal1": 0x3050ff, "metal2": 0xff40c0, "metal3": 0x30c0c0, "capm": 0xffa000, "metal4": 0x40c040, "diff": 0x20a020, "poly": 0xd02020}

view = pya.LayoutView()
view.load_layout("build/layout/sh_core.gds", False)
view.max_hier()
for (layer, datatype), name in shown.items():
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}"
    properties.fill_color = colours[name]
    properties.frame_color = colours[name]
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
view.save_image("doc/sh_core_layout.png", 640, 420)
