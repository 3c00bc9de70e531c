import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as d

U = 15.66   # unit capm side, 0.5 pF
E = 0.7     # met3 plates 0.7 um beyond capm: room for the a via2 at the centre
G = 2.1     # capm to capm: magic wants 1.34 um from a capm to another net's met3 (capm.11)
HOLE = 1.4  # x sheet kept this far from the packet units' capm
P = U + G
DW = 2.0    # dummy ring strips: the edge and spacing that a unit sees, in an eighth of its area
COLS, ROWS = 6, 4
CS = [(2, 2), (3, 1)]      # packet units on one diagonal of the central 2 x 2
SPARE = [(3, 2), (2, 1)]   # the other diagonal: dummies tied to x


def dummy(c, x, y, w, l, side):
    # capm with both plates on x: via3 in the margin on the given side, met4 tab to it
    u = d.mim(c, x, y, w, l, E)
    t = u["top"]
    mx, my = (t[0] + t[2]) / 2, (t[1] + t[3]) / 2
    vx, vy = {"l": (x - 0.55, my), "r": (x + w + 0.55, my),
              "b": (mx, y - 0.55), "t": (mx, y + l + 0.55)}[side]
    d.cut(c, "via3", vx, vy)
    ex, ey = {"l": (t[0] + 0.25, vy), "r": (t[2] - 0.25, vy), "b": (vx, t[1] + 0.25), "t": (vx, t[3] - 0.25)}[side]
    d.rect(c, "met4", min(vx, ex) - 0.25, min(vy, ey) - 0.25, max(vx, ex) + 0.25, max(vy, ey) + 0.25)


def draw(layout):
    c = layout.create_cell("cap_array")
    x0 = y0 = DW + G
    W = x0 + COLS * P + DW
    H = y0 + ROWS * P + DW
    ux = lambda i: x0 + i * P
    uy = lambda j: y0 + j * P
    kinds = {}
    for i in range(COLS):
        for j in range(ROWS):
            kinds[(i, j)] = "b" if (i, j) in CS else "x" if (i, j) in SPARE else "vg"
    # units: active ones drawn by d.mim, spares as dummies
    tops = {}
    for (i, j), k in kinds.items():
        if k == "x":
            dummy(c, ux(i), uy(j), U, U, "r" if i == 3 else "l")
        else:
            tops[(i, j)] = d.mim(c, ux(i), uy(j), m3=E)["top"]
    # dummy ring
    xs = [(0, DW)] + [(ux(i), ux(i) + U) for i in range(COLS)] + [(W - DW, W)]
    ys = [(0, DW)] + [(uy(j), uy(j) + U) for j in range(ROWS)] + [(H - DW, H)]
    for a, (xa, xb) in enumerate(xs):
        for b, (ya, yb) in enumerate(ys):
            if 0 < a < len(xs) - 1 and 0 < b < len(ys) - 1:
                continue
            side = "l" if a == 0 else "r" if a == len(xs) - 1 else "b" if b == 0 else "t"
            dummy(c, xa, ya, xb - xa, yb - ya, side)
    # met3: one x sheet, holes for the two a plates
    sheet = db.Region(db.Box(-1000, -1000, int((W + 1) * 1000), int((H + 1) * 1000)))
    for (i, j) in CS:
        h = db.DBox(ux(i) - HOLE, uy(j) - HOLE, ux(i) + U + HOLE, uy(j) + U + HOLE)
        sheet -= db.Region(h.to_itype(0.001))
    c.shapes(layout.layer(*d.LAYERS["met3"])).insert(sheet)
    # vg: met4 straps between neighbouring c units, none across the b wire
    cx, cy = ux(3) - G / 2, uy(2) - G / 2
    for (i, j), k in kinds.items():
        if k != "vg":
            continue
        t = tops[(i, j)]
        if kinds.get((i + 1, j)) == "vg" and not (i == 2 and j == 0):
            n = tops[(i + 1, j)]
            d.rect(c, "met4", t[2] - 0.5, uy(j) + U / 2 - 2, n[0] + 0.5, uy(j) + U / 2 + 2)
        if kinds.get((i, j + 1)) == "vg":
            n = tops[(i, j + 1)]
            d.rect(c, "met4", ux(i) + U / 2 - 2, t[3] - 0.5, ux(i) + U / 2 + 2, n[1] + 0.5)
    # vg out at the bottom, down the gap between columns 1 and 2
    gx = ux(2) - G / 2
    d.rect(c, "met4", gx - 0.4, -1, gx + 0.4, uy(0) + U / 2)
    d.label(c, "met4", gx, -0.5, "vg")
    # b: met4 on the centre line, tabs to both packet units, out at the bottom beside vg
    tl, br = tops[CS[0]], tops[CS[1]]
    d.rect(c, "met4", cx - 0.4, -1, cx + 0.4, cy + 2.6)
    d.rect(c, "met4", tl[2] - 0.3, cy + 1.6, cx, cy + 2.6)
    d.rect(c, "met4", cx, cy - 2.6, br[0] + 0.3, cy - 1.6)
    d.label(c, "met4", cx, -0.5, "b")
    # a: met3 plates of the packet units, joined on met2 across the centre; out from the
    # lower unit's far corner, down the next gap, one column away from b
    d.cut(c, "via2", cx - 0.65, cy + 0.65)
    d.cut(c, "via2", cx + 0.65, cy - 0.65)
    d.path(c, "met2", [(cx - 0.65, cy + 0.65), (cx, cy + 0.65), (cx, cy - 0.65), (cx + 0.65, cy - 0.65)], 0.4)
    ax, ay = ux(3) + U + 0.4, uy(1) - 0.4
    gx4 = ux(4) - G / 2
    d.cut(c, "via2", ax, ay)
    d.path(c, "met2", [(ax, ay), (gx4, ay), (gx4, -0.8)], 0.4)
    d.label(c, "met2", gx4, -0.5, "a")
    d.label(c, "met3", -0.5, H / 2, "x")
    return c
