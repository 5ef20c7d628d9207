import pya

NAMES = {'sculpin_amp': 'doc/layout_amp.png', 'sculpin_bias': 'doc/layout_bias.png'}

# LAYERS SHOWN, BOTTOM TO TOP
LAYERS = [
    ((31, 0), 0xc8c8ff, 'NWell'),
    ((1, 0), 0x00b050, 'Activ'),
    ((5, 0), 0xe02020, 'GatPoly'),
    ((128, 0), 0xff6060, 'PolyRes'),
    ((8, 0), 0x2060ff, 'Metal1'),
    ((10, 0), 0xc000c0, 'Metal2'),
    ((30, 0), 0xff8000, 'Metal3'),
    ((50, 0), 0x008080, 'Metal4'),
    ((67, 0), 0x808000, 'Metal5'),
    ((36, 0), 0x604020, 'MIM'),
    ((126, 0), 0x606060, 'TopMetal1'),
]

view = pya.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
index = view.load_layout('build/gds/%s.gds' % cell, 'sg13g2')
view.clear_layers()
for (layer, datatype), colour, name in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = '%d/%d@%d' % (layer, datatype, index + 1)
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.width = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()

box = view.cellview(index).layout().top_cell().dbbox().enlarged(2.0, 2.0)
width = 1000
height = int(width * box.height() / box.width())
view.save_image_with_options(NAMES[cell], width, height, 0, 0, 0, box, False)
