# Picture of a drawn block, after make layout:
# klayout -zz -rd gds=build/layout/core.gds -rd png=doc/core_layout.png -rd size=900x620 -r doc/layout_picture.py
import pya

layers = [("31/0", "#c8e6c9", "NWell"), ("1/0", "#66bb6a", "Activ"), ("5/0", "#e53935", "GatPoly"),
          ("8/0", "#1e88e5", "Metal1"), ("10/0", "#8e24aa", "Metal2"), ("30/0", "#fb8c00", "Metal3"),
          ("50/0", "#00897b", "Metal4"), ("67/0", "#9e9e9e", "Metal5"), ("36/0", "#fdd835", "MIM"),
          ("126/0", "#6d4c41", "TopMetal1")]

width, height = (int(side) for side in size.split("x"))
view = pya.LayoutView()
view.load_layout(gds, False)
for source, colour, name in layers:
    layer = pya.LayerPropertiesNode()
    layer.source, layer.name = source, name
    layer.fill_color = layer.frame_color = int(colour[1:], 16)
    layer.dither_pattern = 5 if name in ("NWell", "Metal5", "TopMetal1", "MIM") else 0
    view.insert_layer(view.end_layers(), layer)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
