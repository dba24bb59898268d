# KLayout XOR of our cells against every standard cell of the kit's libraries
# (Python because KLayout's API wants it).  For each pair and each of four
# orientations, the layers below are aligned on their bounding boxes and
# XORed; an empty XOR on all layers means the cell is a copy.
#   klayout -b -r flow/xor.py -rd ours="a.gds b.gds[:CELL]" -rd kit="x.gds y.gds" -rd out=report.txt
# The report's first line starts "ours N cells, kit M cells": N counts our
# cells read with a shape on these layers (one per GDS given), so the caller
# can require N = the number of GDS.
import pya
# diff, tap, poly, licon1, li1, met1.  Not HVI (75/20): every cell of ours has
# it and no hd/hdll cell does, so with it no pair could ever XOR empty, and a
# copied kit cell with HVI added would pass.
LAYERS = [(65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (68, 20)]
ORIENTS = [("R0", pya.Trans.R0), ("MX", pya.Trans.M0), ("MY", pya.Trans.M90), ("R180", pya.Trans.R180)]

skipped = []   # our cells without a shape on LAYERS (not counted in "ours N")
# a Region read from a layout can keep referring to it: once the layout is
# freed it reads empty (KLayout 0.30, seen on a layer of one box), so keep them
layouts = []

def cells_of(path, only_top):
    # PATH or PATH:CELL (one named cell of a library)
    name = None
    if ":" in path:
        path, name = path.split(":", 1)
    ly = pya.Layout()
    layouts.append(ly)
    ly.read(path)
    idx = {l: ly.find_layer(*l) for l in LAYERS}
    out = []
    if name:
        cells = [ly.cell(name)]
    else:
        cells = [ly.top_cell()] if only_top else list(ly.each_cell())
    for c in cells:
        regs = {}
        for l, li in idx.items():
            r = pya.Region()
            if li is not None:
                r = pya.Region(c.begin_shapes_rec(li))
            r.merge()
            regs[l] = r
        if all(r.is_empty() for r in regs.values()):
            if only_top:
                skipped.append(c.name)
            continue
        out.append((c.name, ly.dbu, regs))
    return out

def norm(regs, trans):
    t = {l: r.transformed(trans) for l, r in regs.items()}
    box = pya.Box()
    for r in t.values():
        box += r.bbox()
    shift = pya.Trans(-box.left, -box.bottom)
    return {l: r.transformed(shift) for l, r in t.items()}, box.width(), box.height()

ours = [c for p in ours.split() for c in cells_of(p, True)]
kit = [c for p in kit.split() for c in cells_of(p, False)]
lines = []
pairs = 0; xors = 0; equal = []
kitn = [(n, dbu, norm(r, pya.Trans.R0)) for n, dbu, r in kit]
for name, dbu, regs in ours:
    for oname, tr in ORIENTS:
        mine, w, h = norm(regs, tr)
        for kname, kdbu, (kr, kw, kh) in kitn:
            pairs += 1
            if kdbu != dbu or kw != w or kh != h:
                continue
            xors += 1
            if all((mine[l] ^ kr[l]).is_empty() for l in LAYERS):
                equal.append(f"{name} {oname} == {kname}")
lines.append(f"ours {len(ours)} cells, kit {len(kit)} cells, {pairs} oriented pairs, {xors} XORed (same bounding box; a pair whose boxes differ cannot XOR empty), {len(equal)} equal"
             + (f"; not counted (no shape on the compared layers): {' '.join(skipped)}" if skipped else ""))
lines += equal
with open(out, "w") as f:
    f.write("\n".join(lines) + "\n")
print(lines[0])
