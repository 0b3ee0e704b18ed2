# klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG [-rd lyp=LAYER_PROPERTIES]
import pya

gds = globals().get("gds")
png = globals().get("png")
lyp = globals().get("lyp", "")
if not gds or not png:
    raise SystemExit("layout_png.py needs -rd gds=FILE -rd png=FILE")

view = pya.LayoutView()
view.load_layout(gds, True)
if lyp:
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# long side 800 pixels, short side from the cell's aspect ratio
box = view.cellview(0).layout().top_cell().dbbox()
ratio = box.height() / box.width() if box.width() > 0 else 1.0
width = 800 if ratio <= 1 else int(800 / ratio)
height = int(width * ratio)
view.save_image(png, width, height)
