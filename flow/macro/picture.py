# Render the macro's GDS to a PNG (KLayout -zz batch; Python because KLayout's
# API wants it): the cell picture's layers plus met2 spine/straps and met3 pins.
#   klayout -zz -r flow/macro/picture.py -rd gds=F -rd png=F -rd w=640
import pya
lv = pya.LayoutView()
lv.load_layout(gds, 0)
lv.max_hier()
colors = {(64,20): 0x40a040, (65,20): 0xd0a000, (66,20): 0xe04040, (67,20): 0x6060ff,
          (68,20): 0x40c0ff, (69,20): 0xff80ff, (70,20): 0x00a0a0}
lv.clear_layers()
for (l, d), c in colors.items():
    p = pya.LayerPropertiesNode()
    p.source = f"{l}/{d}@1"
    p.fill_color = c; p.frame_color = c
    p.dither_pattern = 5 if (l, d) in ((64,20), (68,20)) else 2
    lv.insert_layer(lv.end_layers(), p)
lv.zoom_fit()
lv.set_config("background-color", "#ffffff")
b = lv.cellview(0).layout().top_cell().dbbox()
w = int(globals().get("w", 640))
lv.save_image(png, w, int(w * b.height() / b.width()) + 8)
