# Stream-level abutment test layout (Python because KLayout's API wants it).
# Built from the cell GDS files alone -- pure GDS instancing, no Magic -- so
# what Magic adds when it writes a hierarchy plays no part: each cell's own
# stream must abut cleanly, as it does when KLayout, OpenROAD/ORFS
# def2stream or any other tool merges our GDS.
#
#   klayout -b -r flow/abut.py -rd mode=build -rd gds="A.gds B.gds ..." \
#       -rd out=abut.gds -rd top=abut -rd place=abut.place \
#       [-rd tap=acrosync_hv__tap] [-rd tapgap=12.0] [-rd rowlen=150] \
#       [-rd damage="CELL LAYER/DATATYPE PULL"]
#   klayout -b -r flow/abut.py -rd mode=explain -rd place=abut.place \
#       -rd report=abut.xml -rd out=pairs.txt
#
# Rows (one top cell, every row sharing its rails with the next: even rows
# as drawn, odd rows mirrored MX):
#   part A  every ordered pair (a, b) of cells side by side, both as drawn
#           (an Euler circuit of the complete digraph with loops: each cell
#           beside itself and beside every cell, tap included);
#   part B  every unordered pair in both flipped contacts: a(N)|b(FN) puts
#           the right edges together, a(FN)|b(N) the left edges (an Euler
#           circuit of the complete graph with loops, laid out twice with
#           alternating N/FN orientation, the second time starting flipped).
# In the MX rows the same contacts appear as FS|S and S|FS.  A row starts and
# ends with a tap and has a tap at least every TAPGAP um (the template's tap
# distance); where a tap breaks a pair (a, b), a is repeated after the tap so
# the pair still abuts.  Cells wider than TAPGAP stand between taps alone or
# beside one neighbour (they carry tap columns of their own).
# damage: the named cell's LAYER cut back PULL um from both vertical cell
# edges (a generated layer pulled in, the fault this check exists for).
import pya
import json

BOUND = (235, 4)   # Magic's cell boundary (FIXED_BBOX) layer


def arg(name, default=None):
    g = globals()
    return g[name] if name in g else default


def cell_width(ly, cell):
    li = ly.find_layer(*BOUND)
    if li is None:
        raise RuntimeError(f"{cell.name}: no boundary layer {BOUND} in its GDS")
    return pya.Region(cell.begin_shapes_rec(li)).bbox()


def euler(nodes, directed):
    # Hierholzer on the complete (di)graph with loops; deterministic
    n = len(nodes)
    if directed:
        adj = {i: [j for j in range(n)] for i in range(n)}
    else:
        adj = {i: [] for i in range(n)}
        for i in range(n):
            for j in range(i, n):
                adj[i].append(j)
                if j != i:
                    adj[j].append(i)
        # K_n with loops: every degree is n+1; for an even n, double a
        # perfect matching so every degree is even (a circuit exists)
        if n % 2 == 0:
            for i in range(0, n, 2):
                adj[i].append(i + 1)
                adj[i + 1].append(i)
        for i in adj:
            adj[i].sort(reverse=True)
    stack, path = [0], []
    while stack:
        v = stack[-1]
        if adj[v]:
            u = adj[v].pop()
            if not directed and u != v:
                adj[u].remove(v)
            stack.append(u)
        else:
            path.append(stack.pop())
    path.reverse()
    return [nodes[i] for i in path]


def rows_of(seq, width, tap, tapgap, rowlen):
    # seq: list of (cell, orient) in abutment order -> rows of (cell, orient)
    rows = []
    row = [(tap, "N")]
    seg = 0.0
    rowx = width[tap]
    prev = None
    for item in seq:
        w = width[item[0]]
        if prev is not None and (seg + w > tapgap + 1e-9 or rowx > rowlen):
            if rowx > rowlen:
                row.append((tap, "N"))
                rows.append(row)
                row = [(tap, "N")]
                rowx = width[tap]
            else:
                row.append((tap, "N"))
                rowx += width[tap]
            # repeat prev so (prev, item) still abuts
            row.append(prev)
            seg = width[prev[0]]
            rowx += seg
        row.append(item)
        seg += w
        rowx += w
        prev = item
    row.append((tap, "N"))
    rows.append(row)
    return rows


def build():
    paths = gds.split()
    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(arg("top", "abut"))
    width = {}
    cells = {}
    h = None
    dmg = arg("damage", "")
    dmg = dmg.split() if dmg else []
    for p in paths:
        src = pya.Layout()
        src.read(p)
        st = src.top_cell()
        bb = cell_width(src, st)
        if bb.left != 0 or bb.bottom != 0:
            raise RuntimeError(f"{st.name}: boundary does not start at the origin")
        c = ly.create_cell(st.name)
        c.copy_tree(st)
        if dmg and st.name.endswith("__" + dmg[0]):
            l, d = (int(x) for x in dmg[1].split("/"))
            li = ly.find_layer(l, d)
            if li is None:
                raise RuntimeError(f"damage: {st.name} has no layer {dmg[1]}")
            pull = int(round(float(dmg[2]) / ly.dbu))
            r = pya.Region(c.begin_shapes_rec(li))
            keep = r & pya.Region(pya.Box(pull, r.bbox().bottom, bb.right * src.dbu / ly.dbu - pull, r.bbox().top))
            if (r - keep).is_empty():
                raise RuntimeError(f"damage: pulling {dmg[1]} of {st.name} in changed nothing")
            c.flatten(True)
            c.shapes(li).clear()
            c.shapes(li).insert(keep)
            print(f"abut: damage {st.name} {dmg[1]} pulled {dmg[2]} um in from both edges")
        width[st.name] = int(round(bb.right * src.dbu / ly.dbu))
        hh = int(round(bb.top * src.dbu / ly.dbu))
        if h is not None and hh != h:
            raise RuntimeError(f"{st.name}: height {hh} differs from {h}")
        h = hh
        cells[st.name] = c
    tap = arg("tap", "acrosync_hv__tap")
    if tap not in cells:
        raise RuntimeError(f"the tap cell {tap} is not among the GDS files")
    tapgap = int(round(float(arg("tapgap", "12.0")) / ly.dbu))
    rowlen = int(round(float(arg("rowlen", "150")) / ly.dbu))
    names = sorted(cells)
    seq_a = [(c, "N") for c in euler(names, True)]
    cyc = euler(names, False)
    seq_b = []
    for start in (0, 1):
        seq_b += [(c, "FN" if (i + start) % 2 else "N") for i, c in enumerate(cyc)]
    rows = rows_of(seq_a, width, tap, tapgap, rowlen) + rows_of(seq_b, width, tap, tapgap, rowlen)
    place = {"dbu": ly.dbu, "h": h, "rows": []}
    for k, row in enumerate(rows):
        y = k * h
        mx = k % 2 == 1
        x = 0
        pr = []
        for name, o in row:
            w = width[name]
            if not mx:
                t = pya.Trans(pya.Trans.R0, x, y) if o == "N" else pya.Trans(pya.Trans.M90, x + w, y)
            else:
                t = pya.Trans(pya.Trans.M0, x, y + h) if o == "N" else pya.Trans(pya.Trans.R180, x + w, y + h)
            top.insert(pya.CellInstArray(cells[name].cell_index(), t))
            ro = {("N", False): "N", ("FN", False): "FN", ("N", True): "FS", ("FN", True): "S"}[(o, mx)]
            pr.append([name.split("__", 1)[-1], ro, x, x + w])
            x += w
        place["rows"].append({"y": y, "cells": pr})
    ly.write(out)
    with open(arg("place"), "w") as f:
        json.dump(place, f)
    npairs = sum(len(r["cells"]) - 1 for r in place["rows"])
    print(f"abut: {len(rows)} rows, {sum(len(r['cells']) for r in place['rows'])} instances, "
          f"{npairs} abutments of {len(names)} cells")


def explain():
    # each DRC marker -> the abutment it lies at (nearest cell boundary of its row)
    with open(place) as f:
        pl = json.load(f)
    dbu, h = pl["dbu"], pl["h"]
    db = pya.ReportDatabase("")
    db.load(report)
    tally = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name()
        box = pya.DBox()
        for v in item.each_value():
            if v.is_box():
                box += v.box()
            elif v.is_polygon():
                box += v.polygon().bbox()
            elif v.is_edge_pair():
                box += v.edge_pair().bbox()
            elif v.is_edge():
                box += v.edge().bbox()
        cx, cy = box.center().x / dbu, box.center().y / dbu
        k = min(max(int(cy // h), 0), len(pl["rows"]) - 1)
        cells = pl["rows"][k]["cells"]
        best = None
        for i in range(len(cells) - 1):
            d = abs(cells[i][3] - cx)
            if best is None or d < best[0]:
                best = (d, f"{cells[i][0]}[{cells[i][1]}]|{cells[i + 1][0]}[{cells[i + 1][1]}]")
        where = best[1] if best and best[0] * dbu < 1.0 else "inside a cell"
        key = (cat, where)
        tally[key] = tally.get(key, 0) + 1
    lines = [f"{n:4d} {cat:14s} {where}" for (cat, where), n in sorted(tally.items(), key=lambda kv: (-kv[1], kv[0]))]
    with open(out, "w") as f:
        f.write("\n".join(lines) + ("\n" if lines else ""))
    for l in lines[:20]:
        print(l)


if arg("mode", "build") == "explain":
    explain()
else:
    build()
