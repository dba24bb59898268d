# Render a cell's GDS to a small PNG (KLayout, -zz batch).  Python because
# KLayout's API wants it.   klayout -zz -r flow/picture.py -rd gds=F -rd png=F -rd w=400
import pya
lv = pya.LayoutView()
lv.load_layout(gds, 0)
lv.max_hier()
colors = {(64,20): 0x40a040, (65,20): 0xd0a000, (66,20): 0xe04040, (66,44): 0x202020,
          (67,20): 0x6060ff, (67,44): 0x000000, (68,20): 0x40c0ff, (69,20): 0xff80ff}
lv.clear_layers()
for (l, d), c in colors.items():
    p = pya.LayerPropertiesNode()
    p.source = f"{l}/{d}@1"
    p.fill_color = c; p.frame_color = c
    p.dither_pattern = 5 if (l, d) in ((64,20), (68,20)) else 2
    lv.insert_layer(lv.end_layers(), p)
lv.zoom_fit()
lv.set_config("background-color", "#ffffff")
w = int(globals().get("w", 400))
lv.save_image(png, w, int(w * 1.1))
