# Picture of the routed sequencer: klayout -zz -r doc/sequencer_routed.py, after make flow
import pya

layers = [("1/0", "#66bb6a", "Activ"), ("5/0", "#e53935", "GatPoly"), ("8/0", "#1e88e5", "Metal1"),
          ("10/0", "#8e24aa", "Metal2"), ("30/0", "#fb8c00", "Metal3"), ("50/0", "#00897b", "Metal4"),
          ("67/0", "#9e9e9e", "Metal5"), ("126/0", "#6d4c41", "TopMetal1"), ("134/0", "#455a64", "TopMetal2")]

view = pya.LayoutView()
view.load_layout("build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds", False)
view.clear_layers()
for source, colour, name in layers:
    layer = pya.LayerPropertiesNode()
    layer.source, layer.name = source, name
    layer.fill_color = layer.frame_color = int(colour[1:], 16)
    layer.dither_pattern = 5 if name.startswith("TopMetal") else 0
    view.insert_layer(view.end_layers(), layer)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options("doc/sequencer_routed.png", 640, 640, 0, 0, 0, pya.DBox(), False)
