# Picture of the krimo_int1 layout for the design notes
# usage: klayout -zz -rd gds=GDS -rd png=PNG -r layout/png.py

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# drawing layers and their colours, bottom to top
colours = {
    (31, 0): 0xd0e8d0,   # NWell
    (1, 0): 0x2e8b57,    # Activ
    (5, 0): 0xd62728,    # GatPoly
    (8, 0): 0x1f77b4,    # Metal1
    (10, 0): 0x9467bd,   # Metal2
    (30, 0): 0xff7f0e,   # Metal3
    (50, 0): 0x17becf,   # Metal4
    (67, 0): 0xbcbd22,   # Metal5
    (36, 0): 0x8c564b,   # MIM
    (126, 0): 0x7f7f7f,  # TopMetal1
    (134, 0): 0xe377c2,  # TopMetal2
}
layout = view.cellview(0).layout()
view.clear_layers()
for (layer, datatype), colour in colours.items():
    index = layout.find_layer(layer, datatype)
    if index is None:
        continue
    node = pya.LayerPropertiesNode()
    node.source = "%d/%d@1" % (layer, datatype)
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5 if (layer, datatype) in ((126, 0), (134, 0), (67, 0)) else 0
    view.insert_layer(view.end_layers(), node)

view.zoom_fit()
view.save_image(png, 560, 1400)
