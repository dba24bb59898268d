# KLayout (klayout -b -r flow/macro/lu.py -rd gds=... -rd top=... -rd dist=15.0 -rd out=...):
# latch-up tap distance (LU.2 / LU.3): every diffusion (65/20) of the flattened
# layout lies within dist um of a tap (65/44, ptap or ntap).  Also writes the
# smallest distance on a 0.25 um grid for which this holds (the farthest
# diffusion from a tap, rounded up).  Output: one line "PASS|FAIL ...".
import pya
ly = pya.Layout()
ly.read(gds)
top_cell = ly.cell(top)
dbu = ly.dbu
diff = pya.Region(top_cell.begin_shapes_rec(ly.layer(65, 20)))
tap = pya.Region(top_cell.begin_shapes_rec(ly.layer(65, 44)))
diff.merge(); tap.merge()
d = float(dist)
def outside(x):
    return diff - tap.sized(int(round(x / dbu)))
bad = outside(d)
need = None
x = 0.25
while x <= d + 1e-9:
    if outside(x).is_empty():
        need = x
        break
    x += 0.25
with open(out, "w") as f:
    if bad.is_empty() and diff.count() > 0 and tap.count() > 0:
        f.write("PASS latch-up: every diffusion within %.2f um of a tap (%d diffusion, %d tap shapes; farthest <= %.2f um)\n" % (d, diff.count(), tap.count(), need))
    else:
        f.write("FAIL latch-up: %d diffusion shapes farther than %.2f um from a tap (%d diffusion, %d tap shapes)\n" % (bad.count(), d, diff.count(), tap.count()))
