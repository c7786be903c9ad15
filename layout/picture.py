import pya

view = pya.LayoutView()
index = view.load_layout(gds, 'sg13g2')
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0),
         (31, 0), (36, 0), (128, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    layer.next()

bbox = view.cellview(index).layout().top_cell().dbbox().enlarged(2.0, 2.0)
width = int(globals().get('width', 600))
height = int(width * bbox.height() / bbox.width())
view.resize(width, height)
view.zoom_box(bbox)
view.save_image(png, width, height)
