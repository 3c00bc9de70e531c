import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as d

# named tracks: met1 rows (y) and met2 columns (x)
Y = {
    "vss_b": -6.745,     # bottom vss rail, the port
    "rz": -6.0,          # nulling resistor row (diffusion bottom)
    "rz_g": -5.225,      # its gate strap, to vdd
    "o_g": -4.255,       # output row gate strap (n1)
    "out": -3.65,        # output drains
    "o": -3.9,           # output row (diffusion bottom)
    "vss_a": -1.995,     # vss rail between output row and mirror
    "m": -1.2,           # mirror row (diffusion bottom)
    "m_n1": -0.25,       # mirror n1 strip
    "m_n2": 0.45,        # mirror n2 strips and gate
    "p": 2.4,            # input pair (diffusion bottom)
    "p_n1": 2.75,
    "p_tail": 3.9,
    "p_n2": 5.05,
    "sg": 5.6,           # boost switch and ph2 inverter p side
    "pmos": 9.0,         # first w = 1, l = 4 pmos row
}
X = {
    "pb": -1.3, "vdd": -0.6, "n1_rz": -0.355, "inp": 5.0, "inn": 7.0, "tail": 9.0,
    "n2": 10.0, "n1": 12.49, "out": 22.3, "bst": 23.0, "vdd_rz": 24.0, "ph2": 28.55,
    "vss_r": 27.6, "vss_l": -1.45, "mim": 29.56,
}
PITCH = 1.9                # pmos rows
BOTTOM = -7.1


def strips(m):
    # source/drain strips left to right, as x centres
    out = []
    for i in range(len(m["s"]) + len(m["d"])):
        b = (m["s"] if i % 2 == 0 else m["d"])[i // 2]
        out.append((b[0] + b[2]) / 2)
    return out


def mid(b):
    return ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)


def hline(c, y, x0, x1, layer="met1"):
    d.rect(c, layer, x0 - 0.16, y - 0.16, x1 + 0.16, y + 0.16)


def vline(c, x, y0, y1, layer="met2"):
    d.rect(c, layer, x - 0.16, y0, x + 0.16, y1)


def draw(layout):
    c = layout.create_cell("integrator_amp")
    R, V, W = d.rect, d.via_stack, d.wire

    # ---- input pair in its own nwell (tail): D A B B A | tap | A B B A D, A = xm1 (inp, n1),
    # B = xm2 (inn, n2), dummies shorted to n1; A gates below, B gates above; the well tap
    # in the middle keeps every pdiff within 15 um of it
    yp = Y["p"]
    h1 = d.pmos(c, -1.4, yp, 4, 2, fingers=5, gate=["top", "bottom", "top", "top", "bottom"])
    h2 = d.pmos(c, 11.31, yp, 4, 2, fingers=5, gate=["bottom", "top", "top", "bottom", "top"])
    tail_tap = d.ntap(c, 10.6, yp, 11.01, yp + 4, met1=False)
    R(c, "nwell", -1.58, yp - 0.18, 23.19, yp + 4.18)
    ps, pads = strips(h1) + strips(h2), h1["g"] + h2["g"]
    nets = ["n1", "n1", "tail", "n2", "tail", "n1", "n1", "tail", "n2", "tail", "n1", "n1"]
    for a, b, g in ((ps[0], ps[1], pads[0]), (ps[10], ps[11], pads[9])):
        R(c, "li1", a - 0.085, yp + 3.9, b + 0.085, g[3])
    R(c, "li1", pads[2][0], pads[2][1], pads[7][2], pads[7][3])      # inn
    R(c, "li1", pads[1][0], pads[1][1], pads[8][2], pads[8][3])      # inp
    for x, n in zip(ps, nets):
        d.cut(c, "mcon", x, Y["p_" + n])
    d.cut(c, "mcon", mid(tail_tap)[0], Y["p_tail"])
    hline(c, Y["p_n1"], ps[0], ps[11])
    hline(c, Y["p_tail"], ps[2], ps[9])
    hline(c, Y["p_n2"], ps[3], ps[8])
    # inputs out on met2: inp down to the bottom edge, inn up to the top edge
    yi = mid(pads[1])[1]
    V(c, X["inp"], yi, "li1", "met2")
    vline(c, X["inp"], BOTTOM, yi)
    d.label(c, "met2", X["inp"], BOTTOM + 0.16, "inp", 0.28)
    yi = mid(pads[2])[1]
    V(c, X["inn"], yi, "li1", "met2")
    vline(c, X["inn"], yi, 19.4)
    d.label(c, "met2", X["inn"], 19.26, "inn", 0.28)

    # ---- mirror: D B A A B D, B = xm3 (diode, n2), A = xm4 (n1), dummies shorted to n2,
    # every gate on n2 by one strap above
    ym = Y["m"]
    mir = d.nmos(c, -0.5, ym, 2, 4, fingers=6)
    ms = strips(mir)
    for x in (ms[0], ms[1], ms[5], ms[6]):
        d.cut(c, "mcon", x, Y["m_n2"])
    hline(c, Y["m_n2"], ms[0], ms[6])
    gx, gy = mid(mir["g"])
    d.cut(c, "mcon", gx, gy)
    R(c, "met1", gx - 0.145, Y["m_n2"], gx + 0.145, gy + 0.145)
    for x in (ms[2], ms[4]):
        R(c, "li1", x - 0.085, Y["vss_a"] - 0.05, x + 0.085, ym + 0.2)
    d.cut(c, "mcon", ms[3], Y["m_n1"])

    # ---- output row: 7 units, drains (odd strips) on out, sources down to the rail
    yo = Y["o"]
    o = d.nmos(c, 7.86, yo, 0.5, 1, fingers=7, gate="bottom")
    os_ = strips(o)
    for i, x in enumerate(os_):
        if i % 2:
            d.cut(c, "mcon", x, Y["out"])
        else:
            R(c, "li1", x - 0.085, yo + 0.3, x + 0.085, Y["vss_a"] + 0.05)
    hline(c, Y["out"], os_[1], X["out"])
    d.cut(c, "via", X["out"], Y["out"])

    # ---- nulling resistor: two l = 18.5 triode units in series, n1 - nzm - nz, gates on vdd
    rz = d.nmos(c, -0.5, Y["rz"], 0.42, 18.5, fingers=2)
    rs = strips(rz)
    yc = Y["rz"] + 0.21
    V(c, rs[0], yc, "li1", "met2")                          # n1
    V(c, rs[2], yc, "li1", "met4")                          # nz, up to the capacitor's top plate
    rgx, rgy = mid(rz["g"])
    d.cut(c, "mcon", rgx, rgy)
    hline(c, rgy, rgx, X["vdd_rz"])
    d.cut(c, "via", X["vdd_rz"], rgy)

    # ---- vss: rail a between output row and mirror, rail b at the bottom (the port)
    rail_a = d.ptap(c, -1.6, Y["vss_a"] - 0.205, 27.9, Y["vss_a"] + 0.205)
    rail_b = d.ptap(c, -1.6, Y["vss_b"] - 0.205, 27.9, Y["vss_b"] + 0.205)
    for x in (X["vss_l"], X["vss_r"]):
        R(c, "met1", x - 0.15, Y["vss_b"], x + 0.15, Y["vss_a"])
    d.label(c, "met1", 14.0, Y["vss_b"], "vss", 0.29)

    # ---- n1: pair drains, mirror drain, output gates (met2 column), nulling resistor (left column)
    ogx, ogy = mid(o["g"])
    V(c, X["n1"], ogy, "li1", "met2")
    d.cut(c, "via", X["n1"], Y["m_n1"])
    d.cut(c, "via", X["n1"], Y["p_n1"])
    vline(c, X["n1"], ogy, Y["p_n1"])
    d.cut(c, "via", X["n1_rz"], Y["p_n1"])
    vline(c, X["n1_rz"], yc, Y["p_n1"])
    # n2: pair drains down to the mirror
    d.cut(c, "via", X["n2"], Y["p_n2"])
    d.cut(c, "via", X["n2"], Y["m_n2"])
    vline(c, X["n2"], Y["m_n2"], Y["p_n2"])

    # ---- pmos rows, all gates pb: tail (4), pull-up (4, then 3 and one boost unit),
    # boost units (2 x 5); lo strips on vdd or boost, hi strips on tail or out
    yt = Y["pmos"]
    rows = [d.pmos(c, 0, yt + k * PITCH, 1, 4, fingers=f) for k, f in enumerate((4, 4, 4, 5, 5))]
    top_tap = d.ntap(c, -1.6, yt + 4 * PITCH + 1.9, 21.9, yt + 4 * PITCH + 2.31)
    R(c, "nwell", -1.8, yt - 0.18, 28.9, yt + 4 * PITCH + 2.5)
    for k, m in enumerate(rows):
        y = yt + k * PITCH
        st = strips(m)
        lo, hi = y + 0.25, y + 0.75
        for i, x in enumerate(st):
            d.cut(c, "mcon", x, lo if i % 2 == 0 else hi)
        if k < 3:
            x1 = 27.5 if k == 0 else st[2] + 0.16 if k == 2 else st[-1] + 0.16
            R(c, "met1", X["vdd"] - 0.16, lo - 0.16, x1, lo + 0.16)
            d.cut(c, "via", X["vdd"], lo)
        if k == 2:
            hline(c, lo, st[4], X["bst"])                   # the one boost unit of the row
            d.cut(c, "via", X["bst"], lo)
        if k > 2:
            hline(c, lo, st[0], X["bst"])
            d.cut(c, "via", X["bst"], lo)
        if k == 0:
            hline(c, hi, st[1], st[3])
        else:
            hline(c, hi, st[1], X["out"])
            d.cut(c, "via", X["out"], hi)
        gx_, gy_ = mid(m["g"])
        d.cut(c, "mcon", gx_, gy_)
        R(c, "met1", X["pb"] - 0.145, gy_ - 0.145, gx_ + 0.145, gy_ + 0.145)
    R(c, "met1", X["pb"] - 0.145, yt + 1.355 - 0.145, X["pb"] + 0.145, yt + 4 * PITCH + 1.355 + 0.145)
    R(c, "met1", -2.1, yt + 2 * PITCH + 1.355 - 0.145, X["pb"], yt + 2 * PITCH + 1.355 + 0.145)
    d.label(c, "met1", -1.96, yt + 2 * PITCH + 1.355, "pb", 0.28)
    ytop = mid(top_tap)[1]
    vline(c, X["vdd"], yt + 0.25, ytop)
    d.cut(c, "via", X["vdd"], ytop)
    d.label(c, "met1", 10.0, ytop, "vdd", 0.29)
    # vdd down to the nulling resistor's gates
    d.cut(c, "via", X["vdd_rz"], yt + 0.25)
    vline(c, X["vdd_rz"], rgy, yt + 0.25)
    # tail: the pair's tail track up to the tail row
    d.cut(c, "via", X["tail"], Y["p_tail"])
    d.cut(c, "via", X["tail"], yt + 0.75)
    vline(c, X["tail"], Y["p_tail"], yt + 0.75)

    # ---- switch group in the vdd well: xmb0, xip (gates below), local well tap; xin
    # beside the mirror
    ysg = Y["sg"]
    mb0 = d.pmos(c, 25.0, ysg, 2, 0.15, gate="bottom")
    ip = d.pmos(c, 26.6, ysg, 0.84, 0.15, gate="bottom")
    xin = d.nmos(c, 26.6, ym, 0.42, 0.15)
    R(c, "nwell", 24.5, 4.9, 28.9, 8.9)
    sg_tap = d.ntap(c, 24.7, 8.0, 28.0, 8.41)
    bs, ips, ns = strips(mb0), strips(ip), strips(xin)
    R(c, "li1", bs[0] - 0.085, ysg + 1, bs[0] + 0.085, 8.3)
    R(c, "li1", ips[0] - 0.085, ysg + 0.5, ips[0] + 0.085, 8.3)
    R(c, "met1", 27.2, mid(sg_tap)[1], 27.5, yt + 0.25)
    R(c, "li1", ns[0] - 0.085, Y["vss_a"] - 0.05, ns[0] + 0.085, ym + 0.2)
    # boost
    d.cut(c, "mcon", bs[1], 6.6)
    R(c, "met1", X["bst"] - 0.16, 6.6 - 0.16, bs[1] + 0.16, 6.6 + 0.16)
    d.cut(c, "via", X["bst"], 6.6)
    vline(c, X["bst"], 6.6, yt + 4 * PITCH + 0.25)
    # ph2b: xip and xin drains, xmb0 gate
    V(c, ips[1], ysg + 0.42, "li1", "met2")
    V(c, ns[1], ym + 0.21, "li1", "met2")
    R(c, "met2", ips[1] - 0.16, ym + 0.21, ips[1] + 0.16, ysg + 0.42)
    bx, by = mid(mb0["g"])
    V(c, bx, by, "li1", "met2")
    R(c, "met2", bx, by - 0.16, ips[1], by + 0.16)
    # ph2: both inverter gates, joined on li, out at the bottom edge
    a, b = ip["g"], xin["g"]
    R(c, "li1", b[0], b[1], a[2], a[3])
    d.cut(c, "mcon", mid(a)[0], 3.5)
    R(c, "met1", mid(a)[0] - 0.145, 3.355, 28.7, 3.645)
    R(c, "met1", 28.4, BOTTOM + 0.01, 28.7, 3.645)
    d.cut(c, "via", X["ph2"], BOTTOM + 0.17)
    d.label(c, "met2", X["ph2"], BOTTOM + 0.17, "ph2", 0.28)

    # ---- out: met2 column from the output row to the pmos rows, met3 to the miller cap
    vline(c, X["out"], Y["out"], yt + 4 * PITCH + 0.75)
    xm = X["mim"]
    cap = d.mim(c, xm, 1.0, 16.4, 16.4)
    d.cut(c, "via2", X["out"], 3.0)
    W(c, "met3", (X["out"], 3.0), (xm - 0.5, 3.0), 0.5)
    # out also up to the top edge, for the array's x sheet
    R(c, "met3", 36.0, cap["bot"][3] - 0.5, 40.0, 19.4)
    d.label(c, "met3", 38.0, 19.2, "out")
    # nz: the resistor's far end straight up into the capacitor's top plate ring
    W(c, "met4", (rs[2], yc), (rs[2], cap["top"][1] + 0.3), 0.6)
    return c
