# Picture of a layout, run as: klayout -zz -r layout/snapshot.py -rd gds=FILE -rd png=FILE
import pya

# layer, datatype, colour, stipple (0 solid, 1 hollow, others hatched)
LAYERS = [
    (31, 0, 0xd8d8a0, 1),
    (1, 0, 0x3cb043, 0),
    (5, 0, 0xe03030, 0),
    (128, 0, 0xff9090, 0),
    (8, 0, 0x3050ff, 5),
    (10, 0, 0xc040c0, 9),
    (30, 0, 0xff8c00, 10),
    (50, 0, 0x20b0b0, 11),
    (67, 0, 0x8b5a2b, 12),
    (36, 0, 0x404040, 3),
    (126, 0, 0x909090, 13),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour, stipple in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    node.width = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view.active_cellview().cell.dbbox().enlarged(1, 1)
width = 1600
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
