# KLayout (klayout -b -r flow/orfs_pins.py -rd gds=IN -rd out=OUT [-rd box=L/D,x0,y0,x1,y1]):
# a copy of an ORFS GDS.  Without box: every pin shape (datatype 16 of
# met1..met5, li1) also on its drawing layer (datatype 20) -- ORFS writes the
# DEF pins on datatype 16 only, and parts of them lie outside the drawn route.
# With box (um): one rectangle added to the top cell (a damaged copy).
import pya
ly = pya.Layout()
ly.read(gds)
top = ly.top_cell()
try:
    box
except NameError:
    box = ""
if box:
    ld, x0, y0, x1, y1 = box.replace("{", "").replace("}", "").replace(",", " ").split()
    l, d = (int(v) for v in ld.split("/"))
    top.shapes(ly.layer(l, d)).insert(pya.DBox(float(x0), float(y0), float(x1), float(y1)))
    print("box %s on %d/%d" % (box, l, d))
else:
    n = 0
    for m in (67, 68, 69, 70, 71, 72):
        li16 = ly.find_layer(m, 16)
        if li16 is None:
            continue
        li20 = ly.layer(m, 20)
        for c in ly.each_cell():
            s = c.shapes(li16)
            n += s.size()
            c.shapes(li20).insert(s)
    print("%d pin shapes copied to their drawing layers" % n)
ly.write(out)
