import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as d


def strips(m):
    # source/drain strips left to right, as x centres
    out = []
    for i in range(len(m["s"]) + len(m["d"])):
        b = (m["s"] if i % 2 == 0 else m["d"])[i // 2]
        out.append((b[0] + b[2]) / 2)
    return out


def mid(b):
    return ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)


def draw(layout):
    c = layout.create_cell("integrator_amp")
    R, V, W = d.rect, d.via_stack, d.wire
    yn, yp, yt = 1.0, 3.8, 9.0          # nmos row, input pair, first pmos row
    pitch = 1.9                          # pmos rows
    x_pb, x_vdd, x_out, x_bst = -1.3, -0.6, 22.3, 23.0

    # ---- nmos row: mirror (dummies, m3, m4, m4, m3, dummies), output units, ph2 inverter n side
    mir = d.nmos(c, 0, yn, 0.5, 2, fingers=6)            # xm3 and xm4 as two 0.5 um fingers each
    m5 = d.nmos(c, 14.4, yn, 1, 2, fingers=5)            # xm5a..e
    xin = d.nmos(c, 26.6, yn, 0.42, 0.15)
    R(c, "nsdm", -0.125, yn - 0.125, 27.455, yn + 1.125)
    vss = d.ptap(c, -1.6, 0, 28.0, 0.41)
    ms, fs, ns = strips(mir), strips(m5), strips(xin)
    for x in (ms[2], ms[4], fs[0], fs[2], fs[4], ns[0]):
        R(c, "li1", x - 0.085, 0.12, x + 0.085, yn + 0.3)
    # mirror: every gate on n2, outer strips n2 (shorted dummies), s3 = n1
    ys = yn + 0.5 + 0.355
    for a, b, xc in ((ms[0], ms[1], ms[1]), (ms[5], ms[6], ms[5])):
        R(c, "li1", a - 0.085, yn + 0.3, b + 0.085, ys + 0.165)
        d._gate_contact(c, xc, ys)
    V(c, ms[1], ys, "li1", "met2")                       # n2 up to the pair
    V(c, ms[3], yn + 0.25, "li1", "met2")                # n1 up to the pair
    # output units: out strips on a met1 track, gates (n1) from the pair track
    ty = yn + 0.75
    for x in (fs[1], fs[3], fs[5]):
        d.cut(c, "mcon", x, ty)
    R(c, "met1", fs[1] - 0.16, ty - 0.16, fs[5] + 0.16, ty + 0.16)
    gx, gy = mid(m5["g"])
    V(c, gx, gy, "li1", "met2")

    # ---- input pair in its own nwell (tail): dummy A B B A dummy, w = 2 fingers
    pr = d.pmos(c, 3.0, yp, 2, 1, fingers=6, lvt=True,
                gate=["top", "bottom", "top", "top", "bottom", "top"])
    ps = strips(pr)
    pads = pr["g"]
    R(c, "nwell", 2.3, yp - 0.7, 11.7, yp + 3.6)
    tail_tap = d.ntap(c, 3.0, yp + 2.9, 10.98, yp + 3.31)
    # dummies: gate and both sides on n1
    for a, b in ((ps[0], ps[1]), (ps[5], ps[6])):
        R(c, "li1", a - 0.085, yp + 1.9, b + 0.085, yp + 2.52)
    # inn on top (fingers 2, 3), inp below (fingers 1, 4)
    R(c, "li1", pads[2][0], pads[2][1], pads[3][2], pads[3][3])
    R(c, "li1", pads[1][0], pads[1][1], pads[4][2], pads[4][3])
    t_n1, t_tail, t_n2 = yp + 0.4, yp + 1.0, yp + 1.6
    for x, t in zip(ps, (t_n1, t_n1, t_tail, t_n2, t_tail, t_n1, t_n1)):
        d.cut(c, "mcon", x, t)
    R(c, "met1", ps[0] - 0.16, t_n1 - 0.16, gx + 0.16, t_n1 + 0.16)
    R(c, "met1", ps[2] - 0.16, t_tail - 0.16, ps[4] + 0.16, t_tail + 0.16)
    R(c, "met1", ms[1] - 0.16, t_n2 - 0.16, ps[3] + 0.16, t_n2 + 0.16)
    # n2 and n1 from the mirror, n1 down to the output gates
    d.cut(c, "via", ms[1], t_n2)
    R(c, "met2", ms[1] - 0.16, ys, ms[1] + 0.16, t_n2)
    d.cut(c, "via", ms[3], t_n1)
    R(c, "met2", ms[3] - 0.16, yn + 0.25, ms[3] + 0.16, t_n1)
    d.cut(c, "via", gx, t_n1)
    R(c, "met2", gx - 0.16, gy, gx + 0.16, t_n1)
    # inputs out on met2 stubs: inp (vref) down past the mirror, inn (vg) up past the pmos rows
    xi, yi = mid(pads[1])
    d.cut(c, "mcon", 5.0, yi)
    d.cut(c, "via", 5.0, yi)
    R(c, "met2", 4.86, -0.45, 5.14, yi)
    d.label(c, "met2", 5.0, -0.31, "inp", 0.28)
    xi, yi = mid(pads[2])
    d.cut(c, "mcon", 7.0, yi)
    d.cut(c, "via", 7.0, yi)
    R(c, "met2", 6.86, yi, 7.14, 19.4)
    d.label(c, "met2", 7.0, 19.26, "inn", 0.28)

    # ---- pmos rows, all gates pb: tail (4 units), m6 (2 x 5), boost units (2 x 5)
    rows = []
    for k in range(5):
        y = yt + k * pitch
        rows.append(d.pmos(c, 0, y, 1, 4, fingers=4 if k == 0 else 5))
    top_tap = d.ntap(c, -1.6, yt + 4 * pitch + 1.9, 21.9, yt + 4 * pitch + 2.31)
    R(c, "nwell", -1.8, yt - 0.18, 28.9, yt + 4 * pitch + 2.5)
    for k, m in enumerate(rows):
        y = yt + k * pitch
        st = strips(m)
        lo, hi = y + 0.25, y + 0.75
        for i, x in enumerate(st):
            d.cut(c, "mcon", x, lo if i % 2 == 0 else hi)
        lo_net = "vdd" if k < 3 else "boost"
        hi_net = "tail" if k == 0 else "out"
        # lo track
        if lo_net == "vdd":
            x1 = 27.5 if k == 0 else st[-1] + 0.16
            R(c, "met1", x_vdd - 0.16, lo - 0.16, x1, lo + 0.16)
            d.cut(c, "via", x_vdd, lo)
        else:
            R(c, "met1", st[0] - 0.16, lo - 0.16, x_bst + 0.16, lo + 0.16)
            d.cut(c, "via", x_bst, lo)
        # hi track
        if hi_net == "out":
            R(c, "met1", st[1] - 0.16, hi - 0.16, x_out + 0.16, hi + 0.16)
            d.cut(c, "via", x_out, hi)
        else:
            R(c, "met1", st[1] - 0.16, hi - 0.16, st[3] + 0.16, hi + 0.16)
        # pb
        gx_, gy_ = mid(m["g"])
        d.cut(c, "mcon", gx_, gy_)
        R(c, "met1", x_pb - 0.145, gy_ - 0.145, gx_ + 0.145, gy_ + 0.145)
    R(c, "met1", x_pb - 0.145, yt + 1.355 - 0.145, x_pb + 0.145, yt + 4 * pitch + 1.355 + 0.145)
    R(c, "met1", -2.1, yt + 2 * pitch + 1.355 - 0.145, x_pb, yt + 2 * pitch + 1.355 + 0.145)
    d.label(c, "met1", -1.96, yt + 2 * pitch + 1.355, "pb", 0.28)
    ytop = mid(top_tap)[1]
    R(c, "met2", x_vdd - 0.16, yt + 0.25, x_vdd + 0.16, ytop)
    d.cut(c, "via", x_vdd, ytop)
    d.label(c, "met1", 10.0, ytop, "vdd", 0.29)
    # tail: tail row hi track down to the pair's tail track and its well tap
    xt = ps[2]
    d.cut(c, "via", xt, yt + 0.75)
    d.cut(c, "via", xt, mid(tail_tap)[1])
    d.cut(c, "via", xt, t_tail)
    R(c, "met2", xt - 0.16, t_tail, xt + 0.16, yt + 0.75)

    # ---- switch group in the vdd well: xmb0, xip (gates below), local well tap
    ysg = 5.6
    mb0 = d.pmos(c, 25.0, ysg, 2, 0.15, gate="bottom")
    ip = d.pmos(c, 26.6, ysg, 0.84, 0.15, gate="bottom")
    R(c, "nwell", 24.5, 4.9, 28.9, 8.9)
    sg_tap = d.ntap(c, 24.7, 8.0, 28.0, 8.41)
    bs, ips = strips(mb0), strips(ip)
    R(c, "li1", bs[0] - 0.085, ysg + 1, bs[0] + 0.085, 8.3)
    R(c, "li1", ips[0] - 0.085, ysg + 0.5, ips[0] + 0.085, 8.3)
    R(c, "met1", 27.2, mid(sg_tap)[1], 27.5, yt + 0.25)
    # boost
    d.cut(c, "mcon", bs[1], 6.6)
    R(c, "met1", x_bst - 0.16, 6.6 - 0.16, bs[1] + 0.16, 6.6 + 0.16)
    d.cut(c, "via", x_bst, 6.6)
    R(c, "met2", x_bst - 0.16, 6.6, x_bst + 0.16, yt + 4 * pitch + 0.25)
    # ph2b: xip and xin drains, xmb0 gate
    V(c, ips[1], ysg + 0.42, "li1", "met2")
    V(c, ns[1], yn + 0.21, "li1", "met2")
    R(c, "met2", ips[1] - 0.16, yn + 0.21, ips[1] + 0.16, ysg + 0.42)
    bx, by = mid(mb0["g"])
    V(c, bx, by, "li1", "met2")
    R(c, "met2", bx, by - 0.16, ips[1], by + 0.16)
    # ph2: both inverter gates, joined on li
    a, b = ip["g"], xin["g"]
    R(c, "li1", b[0], b[1], a[2], a[3])
    # ph2 out at the bottom, between the logic and the miller capacitor
    d.cut(c, "mcon", mid(a)[0], 3.5)
    R(c, "met1", mid(a)[0] - 0.145, 3.355, 28.7, 3.645)
    R(c, "met1", 28.4, -0.45, 28.7, 3.645)
    d.cut(c, "via", 28.55, -0.29)
    d.label(c, "met2", 28.55, -0.29, "ph2", 0.28)

    # ---- out: met2 line from the pmos rows to the output units, met3 to the miller cap
    R(c, "met2", x_out - 0.16, ty, x_out + 0.16, yt + 4 * pitch + 0.75)
    d.cut(c, "via", x_out, ty)
    # miller capacitor: capm (n1) on met4, met3 plate (out)
    xm = 30.3
    cap = d.mim(c, xm, 1.0)
    d.cut(c, "via2", x_out, 3.0)
    W(c, "met3", (x_out, 3.0), (xm - 0.5, 3.0), 0.5)
    # out also up to the top edge, for the array's x sheet
    R(c, "met3", 36.0, cap["bot"][3] - 0.5, 40.0, 19.4)
    d.label(c, "met3", 38.0, 19.2, "out")
    V(c, 21.2, t_n1, "met1", "met4")
    R(c, "met1", gx, t_n1 - 0.16, 21.2, t_n1 + 0.16)
    W(c, "met4", (21.2, t_n1), (cap["top"][0] + 0.3, t_n1), 0.5)
    d.label(c, "met1", mid(vss)[0], mid(vss)[1], "vss", 0.29)
    return c
