import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as d
import cap_array
import comparator
import integrator_amp
import packet_switches
import pulse_gen

LEAVES = [comparator, pulse_gen, packet_switches, integrator_amp, cap_array]
WS = {"met1": 0.3, "met2": 0.3, "met3": 0.4, "met4": 0.6}   # signal wires
WP = 0.8                                                    # supply straps and trunks
CH_IS, CH_SP, CH_AC = 5.0, 5.0, 3.5                         # channels between leaves


class Leaf:
    # an instance of a drawn leaf: its pins (labels) and shapes in core coordinates
    def __init__(self, top, cell, rot):
        self.cell, self.top = cell, top
        self.t = db.DTrans(rot)
        self.bb = cell.dbbox().transformed(self.t)

    def place(self, left=None, right=None, bottom=None, top=None):
        dx = left - self.bb.left if left is not None else right - self.bb.right if right is not None else 0
        dy = bottom - self.bb.bottom if bottom is not None else top - self.bb.top if top is not None else 0
        self.t = db.DTrans(db.DVector(dx, dy)) * self.t
        self.bb = self.cell.dbbox().transformed(self.t)
        self.top.insert(db.DCellInstArray(self.cell.cell_index(), self.t))
        return self

    def pin(self, net, layer=None):
        # (layer, x, y) of a port label of the leaf
        ly = self.cell.layout()
        for name, lp in d.LABEL.items():
            if layer and name != layer:
                continue
            li = ly.find_layer(*lp)
            if li is None:
                continue
            for s in self.cell.shapes(li).each():
                if s.is_text() and s.text_string == net:
                    p = self.t * db.DPoint(s.dtext.x, s.dtext.y)
                    return name, p.x, p.y
        raise KeyError(self.cell.name + "." + net)

    def region(self, layer):
        ly = self.cell.layout()
        li = ly.find_layer(*d.LAYERS[layer])
        r = db.Region(self.cell.begin_shapes_rec(li)) if li is not None else db.Region()
        return r.merged().transformed(self.t.to_itype(ly.dbu))

    def poly(self, net, layer="met1"):
        # the merged metal under a label (a rail or a track), and the label's point
        _, x, y = self.pin(net, layer)
        p = db.Point(round(x * 1000), round(y * 1000))
        for poly in self.region(layer).each():
            if poly.inside(p):
                return poly, x, y
        raise KeyError(self.cell.name + "." + net)

    def shape(self, net, layer="met1"):
        return self.poly(net, layer)[0].bbox().to_dtype(0.001)

    def access(self, net):
        # a point on a met1 track of the leaf, clear of its other met1, its met2 and met3,
        # for a via stack to met3
        lay, x, y = self.pin(net)
        if lay != "met1":
            return x, y
        poly, x, y = self.poly(net)
        own = db.Region(poly)
        other1 = self.region("met1") - own
        m2, m3 = self.region("met2"), self.region("met3")
        box = poly.bbox().to_dtype(0.001)
        cands = []
        for i in range(int(box.width() / 0.05) + 1):
            xx = d.snap(box.left + i * 0.05)
            b = lambda h: db.Region(db.DBox(xx - h, y - h, xx + h, y + h).to_itype(0.001))
            if not (b(0.145) - own).is_empty():
                continue
            if other1.interacting(b(0.16 + 0.14)).is_empty() and \
               m2.interacting(b(0.185 + 0.15)).is_empty() and m3.interacting(b(0.25 + 0.3)).is_empty():
                cands.append((abs(xx - x), xx, y))
        assert cands, self.cell.name + "." + net
        return min(cands)[1:]


def W(c, layer, pts, w=None):
    d.path(c, layer, pts, w or WS[layer])


def up(c, x, y, lo, hi):
    if lo != hi:
        d.via_stack(c, x, y, lo, hi)


def draw(layout):
    cells = {m.__name__: m.draw(layout) for m in LEAVES}
    c = layout.create_cell("encoder_core")
    R0, R180, M90 = db.DTrans.R0, db.DTrans.R180, db.DTrans.M90

    # ---- floorplan: supply trunks at the bottom; a row of integrator (mirrored), switches
    # (turned, a b vg towards the array) and pulse generator; the array over the integrator
    # and switches with b straight over its switch; the comparator (mirrored) beside the array
    y_vss, y_vdd, yp = 0.8, 2.3, 4.6
    P = Leaf(c, cells["pulse_gen"], R0)
    T = yp + P.bb.height() + 3.0                         # top of the row
    I = Leaf(c, cells["integrator_amp"], M90).place(left=0, top=T)
    S = Leaf(c, cells["packet_switches"], R180).place(left=I.bb.right + CH_IS, top=T)
    P.place(left=S.bb.right + CH_SP, bottom=yp)
    A = Leaf(c, cells["cap_array"], R0)
    _, bx, _ = S.pin("b")
    _, abx, _ = A.pin("b")
    A.place(left=A.bb.left + bx - abx, bottom=T + 3.5)
    C = Leaf(c, cells["comparator"], M90).place(left=A.bb.right + CH_AC, bottom=T + 0.5)
    xr = max(C.bb.right, P.bb.right)            # right edge of the leaves

    # ---- vg: array to the switches' vg and the integrator's inn on met4, above the row
    yv = T + 1.8
    _, gx, gy = A.pin("vg")
    _, ix, iy = I.pin("inn")
    _, sx, sy = S.pin("vg")
    for x, y in ((ix, iy), (sx, sy)):
        up(c, x, y, "met2", "met4")
    W(c, "met4", [(ix, iy), (ix, yv), (sx, yv), (sx, sy)])
    W(c, "met4", [(gx, gy), (gx, yv)])
    d.label(c, "met4", (ix + sx) / 2, yv, "vg")

    # ---- b: straight down from the array to the switches
    _, ax, ay = A.pin("b")
    _, sx, sy = S.pin("b")
    up(c, sx, sy, "met2", "met4")
    W(c, "met4", [(ax, ay), (sx, sy)])

    # ---- a: met2 down the array's gap, across and down to the switches, one pin beyond b
    _, ax, ay = A.pin("a")
    _, sx, sy = S.pin("a")
    W(c, "met2", [(ax, ay), (ax, yv), (sx, yv), (sx, sy)])

    # ---- x: the integrator's output up into the array's met3 sheet; over to the comparator
    _, ox, oy = I.pin("out", "met3")
    d.rect(c, "met3", ox - 1.0, oy - 0.2, ox + 1.0, A.bb.bottom + 1.5)
    d.label(c, "met3", ox, (oy + A.bb.bottom) / 2, "x")
    _, nx, ny = C.pin("inn")
    up(c, nx, ny, "met2", "met3")
    W(c, "met3", [(A.bb.right - 1.0, ny), (nx, ny)])

    # ---- in, pb_comp, nb_comp: comparator pins out to the right edge on met3
    xe = xr + 4.5
    ys = sorted([ny] + [C.pin(n)[2] for n in ("inp", "pb", "nb", "out")])
    assert all(b - a > 0.45 for a, b in zip(ys, ys[1:])), ys
    for net, port in (("inp", "in"), ("pb", "pb_comp"), ("nb", "nb_comp")):
        lay, x, y = C.pin(net)
        x, y = C.access(net)
        up(c, x, y, lay, "met3")
        W(c, "met3", [(x, y), (xe, y)])
        d.label(c, "met3", xe - 0.3, y, port)

    # ---- trig: comparator out, down beside the array, left above the pulse generator,
    # down the channel between switches and pulse generator to its trig pin
    yt = T - 1.5
    x_sp = S.bb.right + 1.2                     # spike, trig, vss in that channel
    x_tr = S.bb.right + 2.4
    x_pv = S.bb.right + 3.7
    _, ox, oy = C.pin("out")
    up(c, ox, oy, "met2", "met3")
    xa = A.bb.right + CH_AC / 2
    W(c, "met3", [(ox, oy), (xa, oy), (xa, yt), (x_tr, yt)])
    up(c, x_tr, yt, "met2", "met3")
    tx, ty = P.access("trig")
    up(c, tx, ty, "met1", "met3")
    W(c, "met3", [(tx, ty), (x_tr, ty)])
    up(c, x_tr, ty, "met2", "met3")
    W(c, "met2", [(x_tr, ty), (x_tr, yt)])

    # ---- phases and spike: from the pulse generator's pins down to lanes, left under the
    # switches and up into them; ph2 on to the integrator under it, vref likewise
    nets = ["ph1", "ph1e", "ph2", "ph2e", "spike"]
    acc = {n: P.access(n) for n in nets}
    order = sorted(nets, key=lambda n: acc[n][0])
    xs = [acc[n][0] for n in order]
    assert all(b - a > 0.8 for a, b in zip(xs, xs[1:])), acc
    y0 = min(min(acc[n][1] for n in nets) - 1.0, S.bb.bottom - 1.5)
    lane = {n: y0 - k * 1.0 for k, n in enumerate(order)}
    y_vr = I.bb.bottom - 1.5
    y_p2 = I.bb.bottom - 4.5
    assert min(lane.values()) > y_vr + 1.0 and P.bb.left < min(xs), (lane, y_vr)
    for n in nets:
        x, y = acc[n]
        up(c, x, y, "met1", "met3")
        if n == "spike":
            W(c, "met3", [(x, y), (x, lane[n]), (x_sp, lane[n])])
            up(c, x_sp, lane[n], "met2", "met3")
            W(c, "met2", [(x_sp, lane[n]), (x_sp, 0.15)])
            d.label(c, "met2", x_sp, 0.3, "spike")
            continue
        _, sx, sy = S.pin(n)
        W(c, "met3", [(x, y), (x, lane[n]), (sx, lane[n])])
        up(c, sx, lane[n], "met2", "met3")
        W(c, "met2", [(sx, sy), (sx, y_p2 if n == "ph2" else lane[n])])
    _, sx, _ = S.pin("ph2")
    _, ix, iy = I.pin("ph2")
    up(c, sx, y_p2, "met2", "met3")
    W(c, "met3", [(sx, y_p2), (ix, y_p2)])
    up(c, ix, y_p2, "met2", "met3")
    W(c, "met2", [(ix, y_p2), (ix, iy)])
    _, sx, sy = S.pin("vref")
    _, ix, iy = I.pin("inp")
    W(c, "met2", [(sx, sy), (sx, y_vr)])
    up(c, sx, y_vr, "met2", "met3")
    W(c, "met3", [(sx, y_vr), (0.0, y_vr)])
    up(c, ix, y_vr, "met2", "met3")
    W(c, "met2", [(ix, y_vr), (ix, iy)])
    d.label(c, "met3", 0.3, y_vr, "vref")

    # ---- nb_pg: the pulse generator's bias, straight down to the bottom edge
    x, y = P.access("nb")
    x_nb = x
    up(c, x, y, "met1", "met3")
    yb = P.bb.bottom - 0.6
    W(c, "met3", [(x, y), (x, yb)])
    up(c, x, yb, "met2", "met3")
    W(c, "met2", [(x, yb), (x, 0.15)])
    d.label(c, "met2", x, 0.3, "nb_pg")

    # ---- pb_int: the integrator's bias, out at its side and down to the bottom edge
    _, x, y = I.pin("pb")
    xb = I.bb.right + 0.8
    W(c, "met1", [(x, y), (xb, y)])
    up(c, xb, y, "met1", "met2")
    W(c, "met2", [(xb, y), (xb, 0.15)])
    d.label(c, "met2", xb, 0.3, "pb_int")

    # ---- supplies: met3 trunks along the bottom, met2 straps up the channels, met1 stubs
    # from every leaf's rails
    x_is_dd, x_is_ss = I.bb.right + 2.0, I.bb.right + 3.6
    x_r_dd, x_r_ss = xr + 1.2, xr + 2.6
    b = I.shape("vss")
    xv = b.left + 0.6 * b.width()           # the integrator's vss, straight down
    xl = xv - 1.0
    for y, net in ((y_vss, "vss"), (y_vdd, "vdd")):
        W(c, "met3", [(xl, y), (x_r_ss + 0.5, y)], WP)
        d.label(c, "met3", xl + 0.5, y, net)

    def strap(x, y, net):
        W(c, "met2", [(x, y), (x, y_vss if net == "vss" else y_vdd)], WP)
        up(c, x, y_vss if net == "vss" else y_vdd, "met2", "met3")

    def stub(leaf, net, x):
        # met1 from the rail's nearer end to a strap at x, via to met2 there
        b = leaf.shape(net)
        y = leaf.pin(net, "met1")[2]
        W(c, "met1", [(b.left + 0.3 if x < b.left else b.right - 0.3, y), (x, y)], 0.29)
        d.cut(c, "via", x, y)
        return y

    # integrator and switches: straps in the channel between them
    y1 = stub(I, "vdd", x_is_dd)
    y2 = stub(S, "vdd", x_is_dd)
    strap(x_is_dd, max(y1, y2), "vdd")
    y1 = stub(S, "vss", x_is_ss)
    strap(x_is_ss, y1, "vss")
    W(c, "met1", [(xv, I.pin("vss", "met1")[2]), (xv, y_vss)], 0.5)
    up(c, xv, y_vss, "met1", "met3")
    # pulse generator: vss to a strap beside it, vdd (the bottom rail) straight down
    y1 = stub(P, "vss", x_pv)
    strap(x_pv, y1, "vss")
    b, yr = P.shape("vdd"), P.pin("vdd", "met1")[2]
    assert yr < P.bb.bottom + 1.0, "pulse_gen's vdd label is not on its bottom rail"
    for f in (0.05, 0.3, 0.7):
        xv = b.left + f * b.width()
        xv = xv if abs(xv - x_nb) > 2.0 else x_nb + 2.0
        W(c, "met1", [(xv, yr), (xv, y_vdd)], 0.5)
        up(c, xv, y_vdd, "met1", "met3")
    # comparator: both rails to straps at the right edge
    y1 = stub(C, "vdd", x_r_dd)
    strap(x_r_dd, y1, "vdd")
    y1 = stub(C, "vss", x_r_ss)
    strap(x_r_ss, y1, "vss")
    return c
