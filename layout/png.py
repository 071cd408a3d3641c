import pya

gds = globals()["gds"]
png = globals()["png"]
window = globals().get("window")     # "x0,y0,x1,y1" in um, for a part of a long cell
width = int(globals().get("width", 480))

# layer, colour; drawn in this order
LAYERS = [((64, 20), 0x9999ff), ((65, 20), 0x33cc33), ((65, 44), 0x339933), ((66, 20), 0xff3333),
          ((86, 20), 0xcc66cc), ((67, 20), 0x996633), ((68, 20), 0x3366ff), ((69, 20), 0xff66cc),
          ((70, 20), 0x33cccc), ((89, 44), 0xffcc00), ((71, 20), 0x666666)]

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
if window:
    box = pya.DBox(*[float(value) for value in window.split(",")])
    view.zoom_box(box)
else:
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
view.save_image(png, width, int(width * box.height() / box.width()) + 20)
