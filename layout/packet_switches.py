import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as d


def cx(box):
    return (box[0] + box[2]) / 2


def cy(box):
    return (box[1] + box[3]) / 2


def draw(layout):
    c = layout.create_cell("packet_switches")
    gap = 0.4
    # nmos row, gates up: (name, w, left net, right net)
    row = [("ma2", 1.0, "vss", "a"), ("ma1", 1.0, "a", "vref"), ("mb1", 0.84, "vref", "b"),
           ("db1", 0.42, "b", "b"), ("mb2", 0.84, "b", "vg"), ("db2", 0.42, "vg", "vg"),
           ("in1", 0.42, "vss", "ph1eb"), ("in2", 0.42, "vss", "ph2eb")]
    m = {}
    x = 0.0
    for name, w, _, _ in row:
        m[name] = d.nmos(c, x, 0, w, 0.15)
        x += m[name]["length"] + gap
    xend = x - gap
    d.rect(c, "nsdm", -0.125, -0.125, xend + 0.125, 1.125)
    # substrate tap under the row, vss strips down to it
    ptap_m1 = d.ptap(c, -0.2, -0.95, xend + 0.2, -0.54)
    for name, w, ln, rn in row:
        for net, strip in ((ln, m[name]["s"][0]), (rn, m[name]["d"][0])):
            if net == "vss":
                d.rect(c, "li1", strip[0], -0.83, strip[2], strip[3])
    # li bridges between neighbouring strips of one net
    for (n0, _, _, r0), (n1, _, l1, _) in zip(row[:-1], row[1:]):
        if r0 == l1 and r0 != "vss":
            a, b = m[n0]["d"][0], m[n1]["s"][0]
            d.rect(c, "li1", a[0], 0, b[2], 0.42)
    for name in ("db1", "db2"):
        a, b = m[name]["s"][0], m[name]["d"][0]
        d.rect(c, "li1", a[0], 0, b[2], 0.17)
    # plate nets out on met2 stubs: a, b and vg below the row (towards the array),
    # vref up past the inverters, away from them
    ybot, ytop = -1.45, 6.4
    for net, strip in (("a", m["ma1"]["s"][0]), ("vref", m["mb1"]["s"][0]),
                       ("b", m["db1"]["s"][0]), ("vg", m["db2"]["s"][0])):
        x, y = cx(strip), 0.21
        d.cut(c, "mcon", x, y)
        d.cut(c, "via", x, y)
        ye = ytop if net == "vref" else ybot
        d.rect(c, "met2", x - 0.14, min(y, ye), x + 0.14, max(y, ye))
        d.label(c, "met2", x, ye - 0.14 if ye > 0 else ye + 0.14, net, 0.28)
    # ph1, ph2 drive one gate each: up from the gate pad on met2
    for net, name in (("ph1", "ma1"), ("ph2", "ma2")):
        g = m[name]["g"]
        d.cut(c, "mcon", cx(g), cy(g))
        d.cut(c, "via", cx(g), cy(g))
        d.rect(c, "met2", cx(g) - 0.14, cy(g), cx(g) + 0.14, ytop)
        d.label(c, "met2", cx(g), ytop - 0.14, net, 0.28)
    # pmos of the two inverters over the tracks, gate strap down
    yp = 4.3
    p = {}
    for name, nname in (("ip1", "in1"), ("ip2", "in2")):
        p[name] = d.pmos(c, m[nname]["box"][0], yp, 0.84, 0.15, gate="bottom")
    px0 = p["ip1"]["box"][0]
    px1 = p["ip2"]["box"][2]
    d.rect(c, "nwell", px0 - 0.4, yp - 0.18, px1 + 0.4, yp + 1.75)
    d.rect(c, "psdm", px0 - 0.125, yp - 0.125, px1 + 0.125, yp + 0.84 + 0.125)
    ntap_m1 = d.ntap(c, px0 - 0.2, yp + 1.14, px1 + 0.2, yp + 1.55)
    for name in ("ip1", "ip2"):
        s = p[name]["s"][0]
        d.rect(c, "li1", s[0], s[1], s[2], yp + 1.4)
    # gate tracks on met1, li stubs from the gate pads, met2 for the drains
    tracks = {"ph1e": 2.0, "ph2e": 2.5, "ph1eb": 3.0, "ph2eb": 3.5}
    taps = {"ph1e": [], "ph2e": [], "ph1eb": [], "ph2eb": []}
    for net, pads in (("ph1e", [m["mb1"]["g"], m["in1"]["g"], p["ip1"]["g"]]),
                      ("ph2e", [m["mb2"]["g"], m["in2"]["g"], p["ip2"]["g"]]),
                      ("ph1eb", [m["db1"]["g"]]), ("ph2eb", [m["db2"]["g"]])):
        ty = tracks[net]
        for g in pads:
            d.rect(c, "li1", g[0], min(g[1], ty - 0.165), g[2], max(g[3], ty + 0.165))
            d.cut(c, "mcon", cx(g), ty)
            taps[net].append(cx(g))
    for net, nname, pname in (("ph1eb", "in1", "ip1"), ("ph2eb", "in2", "ip2")):
        sn, sp = m[nname]["d"][0], p[pname]["d"][0]
        xx = cx(sn)
        d.via_stack(c, xx, 0.21, "li1", "met2")
        d.via_stack(c, xx, yp + 0.42, "li1", "met2")
        d.rect(c, "met2", xx - 0.16, 0.05, xx + 0.16, yp + 0.58)
        d.cut(c, "via", xx, tracks[net])
        taps[net].append(xx)
    for net, ty in tracks.items():
        d.rect(c, "met1", min(taps[net]) - 0.16, ty - 0.16, max(taps[net]) + 0.16, ty + 0.16)
    # early phases up from their tracks on met2, beside vref
    for net, x in (("ph1e", 3.2), ("ph2e", 5.2)):
        d.cut(c, "via", x, tracks[net])
        d.rect(c, "met2", x - 0.14, tracks[net], x + 0.14, ytop)
        d.label(c, "met2", x, ytop - 0.14, net, 0.28)
    d.label(c, "met1", cx(ptap_m1), cy(ptap_m1), "vss", 0.29)
    d.label(c, "met1", cx(ntap_m1), cy(ntap_m1), "vdd", 0.29)
    return c
