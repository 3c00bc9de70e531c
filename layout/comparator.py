import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as d

GAP = 0.4     # diffusion to diffusion or tap across a break
PITCH = 0.5   # met1 tracks in a channel

# rows of fingers, left to right: (device, gate, left strip, right strip, w, l).
# neighbours share a strip where their nets agree; a dummy has every terminal on one net

# lvt loads of the nmos pair, 0.42 x 8 units, in two rows: each row alternates the two
# sides' drains and the upper row is the lower with a and b swapped, so a and b share
# one centroid. dummies on the supply end each row, across a break where the end strip
# is a drain
CD1 = [
    ("dum", "vdd", "vdd", "vdd", 0.42, 8),
    ("xpax1", "b", "a", "vdd", 0.42, 8),
    ("xpbd1", "b", "vdd", "b", 0.42, 8),
    ("xpbx1", "a", "b", "vdd", 0.42, 8),
    ("xpad1", "a", "vdd", "a", 0.42, 8),
    ("xpax2", "b", "a", "vdd", 0.42, 8),
    ("xpbd2", "b", "vdd", "b", 0.42, 8),
    ("xpbx2", "a", "b", "vdd", 0.42, 8),
    ("dum", "vdd", "vdd", "vdd", 0.42, 8),
]
CD2 = [
    ("dum", "vdd", "vdd", "vdd", 0.42, 8),
    ("xpbx3", "a", "b", "vdd", 0.42, 8),
    ("xpad2", "a", "vdd", "a", 0.42, 8),
    ("xpax3", "b", "a", "vdd", 0.42, 8),
    ("xpbd3", "b", "vdd", "b", 0.42, 8),
    ("xpbx4", "a", "b", "vdd", 0.42, 8),
    ("xpad3", "a", "vdd", "a", 0.42, 8),
    ("xpax4", "b", "a", "vdd", 0.42, 8),
    ("dum", "vdd", "vdd", "vdd", 0.42, 8),
]

# lvt pmos mirrors, the same units: the copies of a and b, the e diode and its copy
P1 = [
    ("dum", "vdd", "vdd", "vdd", 0.42, 8),
    ("xpf1", "b", "f", "vdd", 0.42, 8),
    ("xpe1", "e", "vdd", "e", 0.42, 8),
    ("xpe2", "e", "e", "vdd", 0.42, 8),
    ("xpoa1", "a", "vdd", "o", 0.42, 8),
    ("xpoe1", "e", "o", "vdd", 0.42, 8),
    ("dum", "vdd", "vdd", "vdd", 0.42, 8),
]
P2 = [
    ("dum", "vdd", "vdd", "vdd", 0.42, 8),
    ("xpoa2", "a", "vdd", "o", 0.42, 8),
    ("xpoe2", "e", "o", "vdd", 0.42, 8),
    ("xpf2", "b", "vdd", "f", 0.42, 8),
    ("xpf3", "b", "f", "vdd", 0.42, 8),
    ("xpoa3", "a", "vdd", "o", 0.42, 8),
    ("dum", "vdd", "vdd", "vdd", 0.42, 8),
]

# nmos tail
F = [
    ("xtn1", "nb", "vss", "tn", 1, 4),
    ("xtn2", "nb", "tn", "vss", 1, 4),
    ("xtn3", "nb", "vss", "tn", 1, 4),
    ("xtn4", "nb", "tn", "vss", 1, 4),
]

# the pairs (nmos lvt, pmos plain), common centroid (1 2 2 1 in finger pairs) between dummies
G = [
    ("dum", "tn", "tn", "tn", 1.5, 2),
    ("xmn1", "inp", "tn", "a", 1.5, 2),
    ("xmn1", "inp", "a", "tn", 1.5, 2),
    ("xmn2", "inn", "tn", "b", 1.5, 2),
    ("xmn2", "inn", "b", "tn", 1.5, 2),
    ("xmn2", "inn", "tn", "b", 1.5, 2),
    ("xmn2", "inn", "b", "tn", 1.5, 2),
    ("xmn1", "inp", "tn", "a", 1.5, 2),
    ("xmn1", "inp", "a", "tn", 1.5, 2),
    ("dum", "tn", "tn", "tn", 1.5, 2),
]
H = [
    ("dum", "tp", "tp", "tp", 1.5, 2),
    ("xmp1", "inp", "tp", "c", 1.5, 2),
    ("xmp1", "inp", "c", "tp", 1.5, 2),
    ("xmp2", "inn", "tp", "d", 1.5, 2),
    ("xmp2", "inn", "d", "tp", 1.5, 2),
    ("xmp2", "inn", "tp", "d", 1.5, 2),
    ("xmp2", "inn", "d", "tp", 1.5, 2),
    ("xmp1", "inp", "tp", "c", 1.5, 2),
    ("xmp1", "inp", "c", "tp", 1.5, 2),
    ("dum", "tp", "tp", "tp", 1.5, 2),
]

# pmos tail, pull-up and output pmos
E = [
    ("xtp1", "pb", "vdd", "tp", 1, 4),
    ("xtp2", "pb", "tp", "vdd", 1, 4),
    ("xtp3", "pb", "vdd", "tp", 1, 4),
    ("xtp4", "pb", "tp", "vdd", 1, 4),
    ("xp3", "pb", "vdd", "p", 1, 4),
    ("xpi", "p", "vdd", "out", 0.84, 1),
]

# nmos mirrors (the c and d copies are the 0.6 x 2 load unit), then the pull-down and
# the output nmos
B1 = [
    ("dum", "vss", "vss", "vss", 1.2, 2),
    ("xnf1", "f", "f", "vss", 1.2, 2),
    ("xne1", "d", "vss", "e", 0.6, 2),
    ("xne2", "d", "e", "vss", 0.6, 2),
    ("xnof1", "f", "vss", "o", 1.2, 2),
    ("xnoc1", "c", "o", "vss", 0.6, 2),
    ("dum", "vss", "vss", "vss", 1.2, 2),
]
B2 = [
    ("dum", "vss", "vss", "vss", 1.2, 2),
    ("xnof2", "f", "vss", "o", 1.2, 2),
    ("xnoc2", "c", "o", "vss", 0.6, 2),
    ("xnf2", "f", "vss", "f", 1.2, 2),
    ("xnf3", "f", "f", "vss", 1.2, 2),
    ("xnof3", "f", "vss", "o", 1.2, 2),
    ("dum", "vss", "vss", "vss", 1.2, 2),
    ("xn3", "o", "vss", "p", 1, 1),
    ("xni", "p", "vss", "out", 0.42, 1),
]

# nmos loads of the pmos pair, 0.6 x 2 units, placed as the pmos loads
A1 = [
    ("dum", "vss", "vss", "vss", 0.6, 2),
    ("xncx1", "d", "c", "vss", 0.6, 2),
    ("xndd1", "d", "vss", "d", 0.6, 2),
    ("xndx1", "c", "d", "vss", 0.6, 2),
    ("xncd1", "c", "vss", "c", 0.6, 2),
    ("xncx2", "d", "c", "vss", 0.6, 2),
    ("xndd2", "d", "vss", "d", 0.6, 2),
    ("xndx2", "c", "d", "vss", 0.6, 2),
    ("xncd2", "c", "vss", "c", 0.6, 2),
    ("xncx3", "d", "c", "vss", 0.6, 2),
    ("xndd3", "d", "vss", "d", 0.6, 2),
    ("xndx3", "c", "d", "vss", 0.6, 2),
    ("dum", "vss", "vss", "vss", 0.6, 2),
]
A2 = [
    ("dum", "vss", "vss", "vss", 0.6, 2),
    ("xndx4", "c", "d", "vss", 0.6, 2),
    ("xncd3", "c", "vss", "c", 0.6, 2),
    ("xncx4", "d", "c", "vss", 0.6, 2),
    ("xndd4", "d", "vss", "d", 0.6, 2),
    ("xndx5", "c", "d", "vss", 0.6, 2),
    ("xncd4", "c", "vss", "c", 0.6, 2),
    ("xncx5", "d", "c", "vss", 0.6, 2),
    ("xndd5", "d", "vss", "d", 0.6, 2),
    ("xndx6", "c", "d", "vss", 0.6, 2),
    ("xncd5", "c", "vss", "c", 0.6, 2),
    ("xncx6", "d", "c", "vss", 0.6, 2),
    ("dum", "vss", "vss", "vss", 0.6, 2),
]


# met1 tracks of each channel, named from the row outwards (None an empty track, to
# keep nets that swing apart or a gate and its drain from neighbours); a joined row's
# far side uses the tracks of the row below it
TRACKS = {
    ("A1", "gate"): ["c", None, "d"],
    ("A2", "strip"): ["vss"],
    ("B1", "gate"): ["p", None, "c", "e", "d", "f", None, "o", "out"],
    ("B1", "strip"): ["vss"],
    ("B2", "strip"): ["vss"],
    ("E", "gate"): ["pb", "p"],
    ("E", "strip"): ["vdd", "tp", "p", "out"],
    ("H", "gate"): ["inp", "inn"],
    ("H", "strip"): ["c", "tp", "d"],
    ("G", "gate"): ["inp", "inn"],
    ("G", "strip"): ["a", "tn", "b", "vss"],
    ("F", "gate"): ["nb"],
    ("F", "strip"): ["vss", "tn"],
    ("P1", "gate"): ["a", "e", "b", "f", None, "o"],
    ("P1", "strip"): ["vdd"],
    ("P2", "strip"): ["vdd"],
    ("CD1", "gate"): ["a", None, "b"],
    ("CD1", "strip"): ["vdd"],
}


def plan(units, x):
    # x positions of the strips and gates of a row of fingers starting at x
    strips, gates, prev = [], [], None
    for name, g, left, right, w, l in units:
        if prev and prev["net"] == left:
            sd = 0.28 if abs(prev["w"] - w) < 1e-6 else 0.48   # wider strip where w steps
            strips.append({"x0": prev["x1"], "x1": prev["x1"] + sd, "net": left, "w": (prev["w"], w)})
        else:
            if prev:
                end = prev["x1"] + 0.29
                strips.append({"x0": prev["x1"], "x1": end, "net": prev["net"], "w": (prev["w"],)})
                x = end + GAP
            strips.append({"x0": x, "x1": x + 0.29, "net": left, "w": (w,)})
        x0 = strips[-1]["x1"]
        gates.append({"name": name, "net": g, "x0": x0, "x1": x0 + l, "w": w, "l": l,
                      "ls": strips[-1], "x": x0 + l / 2})
        prev = {"net": right, "w": w, "x1": x0 + l}
    strips.append({"x0": prev["x1"], "x1": prev["x1"] + 0.29, "net": prev["net"], "w": (prev["w"],)})
    for g in gates:
        g["rs"] = strips[strips.index(g["ls"]) + 1]
    for s in strips:
        s["x"] = (s["x0"] + s["x1"]) / 2
    return {"strips": strips, "gates": gates, "x0": strips[0]["x0"], "x1": strips[-1]["x1"],
            "h": max(g["w"] for g in gates)}


def draw_row(c, kind, r, y, side, lvt=False):
    # diffusion, gates with their contact straps on one side, contacted strips
    sy0 = y + r["h"] + 0.19 if side == "top" else y - 0.52
    r["sy"] = (sy0, sy0 + 0.33)
    for g in r["gates"]:
        ls, rs, w = g["ls"], g["rs"], g["w"]
        # the taller side of a stepped strip stops 0.2 short of the shorter gate
        x0 = ls["x0"] + (0.2 if min(ls["w"]) < w else 0)
        x1 = rs["x1"] - (0.2 if min(rs["w"]) < w else 0)
        d.rect(c, "diff", x0, y, x1, y + w)
        # full length over the diffusion and its end caps, a neck out to the contact
        cx, cy = g["x"], sy0 + 0.165
        d.rect(c, "poly", g["x0"], y - 0.13, g["x1"], y + w + 0.13)
        if side == "top":
            d.rect(c, "poly", cx - 0.165, y + w, cx + 0.165, sy0 + 0.33)
        else:
            d.rect(c, "poly", cx - 0.165, sy0, cx + 0.165, y)
        d.rect(c, "licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        d.rect(c, "npc", cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
        g["pad"] = d.rect(c, "li1", cx - 0.165, sy0, cx + 0.165, sy0 + 0.33)
    for s in r["strips"]:
        top = y + min(s["w"])
        n = int((top - y - 0.12 + 0.17) / 0.34 + 1e-9)
        cys = [d.snap((y + top) / 2 + (i - (n - 1) / 2) * 0.34) for i in range(n)]
        for yy in cys:
            d.rect(c, "licon", s["x"] - 0.085, yy - 0.085, s["x"] + 0.085, yy + 0.085)
        s["lo"], s["hi"] = min(cys[0] - 0.165, y), max(cys[-1] + 0.165, top)
        d.rect(c, "li1", s["x"] - 0.085, s["lo"], s["x"] + 0.085, s["hi"])
    imp = "nsdm" if kind == "n" else "psdm"
    d.rect(c, imp, r["x0"] - 0.125, y - 0.125, r["x1"] + 0.125, y + r["h"] + 0.125)
    if lvt:
        lo = sy0 if side == "bottom" else y - 0.18
        hi = sy0 + 0.33 if side == "top" else y + r["h"] + 0.18
        d.rect(c, "lvtn", r["x0"] - 0.18, lo, r["x1"] + 0.18, hi)


def terms(row):
    # every strip and tap of a row, and every gate
    return row["plan"]["strips"] + row["taps"], row["plan"]["gates"]


def hooks(row):
    # (band side, net, x) of each terminal that meets a track
    strips, gates = terms(row)
    out = [("gate", g["net"], g["x"]) for g in gates if g["net"] in row["gate"]]
    for s in strips:
        # a strip joined to its own gate meets the track through that gate
        own = any(s in (g["ls"], g["rs"]) and g["net"] == s["net"] for g in gates)
        if s["net"] in row["strip"]:
            out.append(("strip", s["net"], s["x"]))
        elif s["net"] in row["gate"] and not own:
            out.append(("gate", s["net"], s["x"]))
        else:
            # a supply strip runs to its rail tap
            assert own or s["net"] == row.get("rail"), s
    return out


def connect(c, row, ys, rail_y=None):
    # li from each terminal to its track (mcon there), and diode and dummy jumpers at the strap
    strips, gates = terms(row)
    sy0, sy1 = row["plan"]["sy"]
    for g in gates:
        for s in (g["ls"], g["rs"]):
            if s["net"] == g["net"]:
                d.rect(c, "li1", min(s["x"], g["x"]) - 0.085, sy0, max(s["x"], g["x"]) + 0.085, sy1)
                s["lo"], s["hi"] = min(s["lo"], sy0), max(s["hi"], sy1)
    for g in gates:
        if g["net"] in row["gate"]:
            ty = ys["gate"][g["net"]]
            d.rect(c, "li1", g["x"] - 0.085, min(ty - 0.085, sy0), g["x"] + 0.085, max(ty + 0.085, sy1))
            d.cut(c, "mcon", g["x"], ty)
    for s in strips:
        lo, hi = s["lo"], s["hi"]
        ty = ys["strip"].get(s["net"], ys["gate"].get(s["net"]))
        if ty is not None:
            lo, hi = min(lo, ty - 0.085), max(hi, ty + 0.085)
            d.cut(c, "mcon", s["x"], ty)
        elif s["net"] == row.get("rail"):
            lo, hi = min(lo, rail_y), max(hi, rail_y)
        d.rect(c, "li1", s["x"] - 0.085, lo, s["x"] + 0.085, hi)


def place(c, row, y):
    # draw a row and its side taps with diffusion bottom at y
    row["y"] = y
    draw_row(c, row["kind"], row["plan"], y, row["side"], row["lvt"])
    for t in row["taps"]:
        box = d.tap(c, t["kind"], t["x0"], y, t["x1"], y + row["h"], met1=False)
        t["lo"], t["hi"] = box[1], box[3]


def tap_at(row, kind, net, x):
    row["taps"].append({"kind": kind, "net": net, "x0": x, "x1": x + 0.41, "x": x + 0.205})
    return x + 0.41


def row(name, units, kind, side, gate, strip, tap=None, rail=None, lvt=False, join=False, shift=0.0):
    # a row with side taps of net tap at both ends, or else a rail tap along it;
    # gate and strip: the nets met on tracks at the gates' side and at the strips' side;
    # join: the row's lower side uses the tracks of the row below, and shift keeps the two
    # rows' terminals apart in x
    r = {"name": name, "kind": kind, "side": side, "gate": set(gate), "strip": set(strip), "rail": rail,
         "taps": [], "lvt": lvt, "join": join}
    x = tap_at(r, "n" if kind == "p" else "p", tap, shift) + GAP if tap else shift
    r["plan"] = plan(units, x)
    r["h"] = r["plan"]["h"]
    if tap:
        tap_at(r, "n" if kind == "p" else "p", tap, r["plan"]["x1"] + GAP)
    return r


def draw(layout):
    c = layout.create_cell("comparator")
    # rows bottom to top; gates face one channel and strips the other ("top": gates up)
    rows = [
        row("A1", A1, "n", "top", ["c", "d"], [], rail="vss", shift=0.81),
        row("A2", A2, "n", "bottom", ["c", "d"], ["vss"], tap="vss", join=True, shift=0.57),
        row("B1", B1, "n", "top", ["c", "d", "e", "f", "o"], ["vss"], tap="vss"),
        row("B2", B2, "n", "bottom", ["c", "f", "o", "p", "out"], ["vss"], tap="vss", join=True, shift=0.12),
        row("E", E, "p", "top", ["pb", "p"], ["tp", "vdd", "p", "out"], tap="vdd"),
        row("H", H, "p", "top", ["inp", "inn"], ["c", "d", "tp"], tap="tp"),
        row("G", G, "n", "bottom", ["inp", "inn"], ["a", "b", "tn", "vss"], tap="vss", lvt=True),
        row("F", F, "n", "top", ["nb"], ["tn", "vss"], tap="vss"),
        row("P1", P1, "p", "top", ["a", "b", "e", "f", "o"], ["vdd"], tap="vdd", lvt=True),
        row("P2", P2, "p", "bottom", ["a", "b", "e", "f", "o"], ["vdd"], tap="vdd", join=True, shift=0.12, lvt=True),
        row("CD1", CD1, "p", "top", ["a", "b"], ["vdd"], tap="vdd", lvt=True),
        row("CD2", CD2, "p", "bottom", ["a", "b"], [], rail="vdd", join=True, shift=1.38, lvt=True),
    ]
    x1 = max(max([r["plan"]["x1"]] + [t["x1"] for t in r["taps"]]) for r in rows) + 0.2

    # met2 columns join a net's tracks across channels; x by hand, clear of each other
    col = {"tp": 1.6, "a": 3.6, "c": 5.6, "inp": 7.6, "vss": 9.6, "vdd": 11.6, "b": 13.6, "inn": 15.4,
           "d": 17.2, "tn": 19.0, "o": 21.0, "e": 23.0, "f": 25.0, "p": 27.0, "out": 29.0}

    # every band's terminals and columns, on the tracks of TRACKS
    def up(i):
        return "gate" if rows[i]["side"] == "top" else "strip"

    def key(i, side):
        # the tracks a row's side meets: its own, or the lower row's if it joins them
        if rows[i]["join"] and side != up(i):
            return key(i - 1, up(i - 1))
        return (i, side)

    spans = {}
    for i, r in enumerate(rows):
        for side, net, xx in hooks(r):
            spans.setdefault(key(i, side), {}).setdefault(net, []).append(xx)
    for band in spans.values():
        for net in band:
            if net in col:
                band[net].append(col[net])
    slots = {}
    for k in spans:
        nets = TRACKS[rows[k[0]]["name"], k[1]]
        assert set(spans[k]) <= set(nets), (k, set(spans[k]) - set(nets))
        slots[k] = ({n: j for j, n in enumerate(nets) if n}, len(nets))
    ys = {k: {} for k in spans}

    # a channel between two rows: the lower row's tracks upwards, then the upper row's downwards
    place(c, rows[0], 0.81)
    for i, (lo, hi) in enumerate(zip(rows[:-1], rows[1:])):
        klo = (i, up(i))
        khi = (i + 1, "strip" if hi["side"] == "top" else "gate")
        base = lo["plan"]["sy"][1] + 0.35 if lo["side"] == "top" else lo["y"] + lo["h"] + 0.45
        drop = 0.45 if hi["side"] == "top" else 0.87
        n = slots[klo][1] + (0 if hi["join"] else slots[khi][1])
        place(c, hi, base + (n - 1) * PITCH + drop)
        for net, k in slots[klo][0].items():
            ys[klo][net] = base + k * PITCH
        if hi["join"]:
            # li from the two rows must not cross: a lower terminal's track below an upper one's
            for s0, n0, xa in hooks(lo):
                for s1, n1, xb in hooks(hi):
                    assert s0 != up(i) or s1 == up(i + 1) or abs(xa - xb) > 0.35 or \
                        n0 != n1 and slots[klo][0][n0] < slots[klo][0][n1], (i, n0, n1, xa)
            continue
        for net, k in slots[khi][0].items():
            ys[khi][net] = hi["y"] - drop - k * PITCH
    # the last row's strips run up to the well tap
    last = rows[-1]
    ytap = last["y"] + last["h"] + 0.45

    # rails: substrate tap under the first row, well tap over the last; wells of the pmos rows
    vss = d.ptap(c, -0.2, 0.0, x1, 0.41)
    vdd = d.ntap(c, -0.2, ytap, x1, ytap + 0.41)
    rail = {"vss": 0.205, "vdd": ytap + 0.205}
    for i, r in enumerate(rows):
        bands = {"gate": ys.get(key(i, "gate"), {}), "strip": ys.get(key(i, "strip"), {})}
        connect(c, r, bands, rail.get(r["rail"]))
        if r["kind"] == "p" and r["taps"]:
            d.rect(c, "nwell", r["taps"][0]["x0"] - 0.18, r["y"] - 0.18, r["taps"][-1]["x1"] + 0.18,
                   r["y"] + r["h"] + 0.18)
    d.rect(c, "nwell", -0.38, rows[8]["y"] - 0.18, x1 + 0.18, ytap + 0.59)

    # tracks on met1, columns on met2 with a via at each of their tracks
    for k, band in spans.items():
        for net, xs in band.items():
            ty = ys[k][net]
            d.rect(c, "met1", min(xs) - 0.145, ty - 0.145, max(xs) + 0.145, ty + 0.145)
    drawn = []
    for net, xx in col.items():
        pts = [ys[k][net] for k in ys if net in ys[k]] + ([rail[net]] if net in rail else [])
        lo, hi = min(pts), max(pts)
        assert all(abs(xx - x2) > 0.7 or lo > b + 0.7 or hi < a - 0.7 for x2, a, b in drawn), net
        drawn.append((xx, lo, hi))
        d.rect(c, "met2", xx - 0.1, lo, xx + 0.1, hi)
        for yy in pts:
            d.cut(c, "via", xx, yy)

    # ports
    for net in ("inp", "inn"):
        d.label(c, "met2", col[net], ys[5, "gate"][net], net, 0.2)
    d.label(c, "met2", col["out"], ys[key(3, "gate")]["out"], "out", 0.2)
    d.label(c, "met1", min(spans[4, "gate"]["pb"]), ys[4, "gate"]["pb"], "pb", 0.29)
    d.label(c, "met1", min(spans[7, "gate"]["nb"]), ys[7, "gate"]["nb"], "nb", 0.29)
    d.label(c, "met1", (vdd[0] + vdd[2]) / 2, rail["vdd"], "vdd", 0.29)
    d.label(c, "met1", (vss[0] + vss[2]) / 2, rail["vss"], "vss", 0.29)
    return c
