import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as d

SPICE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "pulse_gen.spice")
SD = 0.34      # source/drain strip: a li stub passes a 0.5 um gate's contact pad by 0.17
GAP = 0.3      # diffusion break
PITCH = 0.46   # met1 tracks and met2 columns
EDGE = 0.4     # rail tap to diffusion

# rows in pairs, bottom to top, each pair facing one channel: (lower row, upper row, slots);
# the last row faces a channel of its own. a row is (kind, side its gates face); a slot is
# (chains of the lower row, chains of the upper row), both starting at one x; a chain
# alternates nets and devices along one diffusion
PAIRS = [
    (("p", "up"), ("n", "down"), [
        (["vdd xst1 trig_p xst2 trig_n", "trig_p xst5 vss"],
         ["vss xst4 trig_m xst3 trig_n", "trig_m xst6 vdd"]),
        (["trig_s xit1 vdd xsa2 set_n xsa5 set_p xsa1 vdd"], ["trig_s xit2 vss xsa4 set_m xsa6 set_n xsa3 set_m"]),
        (["busy_n xbn1 vdd xbb1 busy"], ["busy_n xbn2 vss xbb2 busy"]),
        (["vdd xlc2 vdd xsc3 vdd"], ["vss xlc1 vss"]),
        (["vdd xpb4 pbias", "refr_sense xrs2 vdd xpb1 pbias"],
         ["pbias_m xpb2 pbias", "arm_m xar3 vss xsd3 start_m xsd4 vss xsd5 start_m xsd6 vss"]),
        (["arm_ramp xar1 vdd xar7 armed"], ["arm_m xar2 arm_ramp", "vss xar8 armed"]),
        (["start_ramp xsd1 vdd xsd8 start", "vdd xsn1 start_n"],
         ["start_m xsd2 start_ramp", "vss xsd9 start", "vss xsn2 start_n"]),
    ]),
    (("n", "up"), ("p", "down"), [
        (["pbias_m xpb3 vss xwr3 width_m", "refr_ramp xrr3 vss"],
         ["vdd xrr1 refr_ramp"]),
        (["busy_s xrs6 vss",
          "refr_sense xrs1 vss xld3 lead_m xld4 vss xld5 lead_m xld6 vss xws1 width_sense"],
         ["busy_s xrs5 vdd", "vdd xrs3 keep_p xrs4 refr_sense"]),
    ]),
    (("p", "up"), ("n", "down"), [
        9.0,
        (["ph1e xo11 vdd xo21 ph1"], ["ph1e xo12 vss xo22 ph1"]),
        (["p2e_n xo31 vdd xo33 ph2e"], ["p2e_n xo32 vss xo34 ph2e"]),
        (["p2_n xo41 vdd xo43 ph2"], ["p2_n xo42 vss xo44 ph2"]),
        (["spike_n xo51 vdd xo53 spike"], ["spike_n xo52 vss xo54 spike"]),
        (["vdd xsc1 vdd"], ["vss xsc2 vss"]),
        (["p2e xpe2 p2e_p xpe1 vdd xpt1 p2_p xpt2 p2"], ["vss xpe4 p2e xpe3 vss xpt3 p2 xpt4 vss"]),
        (["vdd xop1 open_p xop2 open"], ["vss xop3 open xop4 vss"]),
        (["early_ramp xea1 vdd xea11 early_done"], ["early_m xea2 early_ramp", "vss xea12 early_done"]),
        (["gap_ramp xgp1 vdd xgp7 gap_done"], ["gap_m xgp2 gap_ramp", "vss xgp8 gap_done"]),
        (["lead_ramp xld1 vdd xld7 lead_done"], ["lead_m xld2 lead_ramp", "vss xld8 lead_done"]),
        (["width_sense xws2 vdd", "vdd xws5 width_sense_n", "vdd xws7 width_done",
          "width_sense xws4 width_fb xws3 vdd xwr1 width_ramp"],
         ["width_sense_n xws6 vss xws8 width_done", "width_m xwr2 width_ramp"]),
    ]),
    (("n", "up"), ("p", "down"), [
        (["vss xea3 early_m xea4 vss xea5 early_m xea6 vss xea7 early_m xea8 vss xea9 early_m xea10 vss "
          "xgp3 gap_m xgp4 vss xgp5 gap_m xgp6 vss"], []),
    ]),
]
PROBES = ["busy", "busy_n", "set_n", "refr_sense", "armed", "start"]


def netlist():
    # devices of the schematic: name -> kind, terminals, w, l
    dev = {}
    for line in open(SPICE):
        t = line.split("$")[0].split()
        if not t or not t[0].startswith("x"):
            continue
        kv = dict(a.split("=") for a in t if "=" in a)
        if "fet" in t[5]:
            dev[t[0]] = {"kind": "p" if "pfet" in t[5] else "n", "d": t[1], "g": t[2], "s": t[3],
                         "w": float(kv["w"]), "l": float(kv["l"])}
        else:
            dev[t[0]] = {"kind": "mim", "top": t[1], "bot": t[2], "w": float(kv["w"]), "l": float(kv["l"])}
    return dev


def lay_chain(dev, row, chain, x):
    # strips and gates of one diffusion from x; returns its right end
    tok = chain.split()
    nets, names = tok[0::2], tok[1::2]
    ch = {"x0": x, "w": dev[names[0]]["w"], "strips": [], "gates": []}
    for i, name in enumerate(names):
        m = dev.pop(name)
        assert m["kind"] == row["kind"] and m["w"] == ch["w"], name
        assert sorted((nets[i], nets[i + 1])) == sorted((m["d"], m["s"])), name
        ch["strips"].append({"x": x + SD / 2, "net": nets[i]})
        ch["gates"].append({"x0": x + SD, "x1": x + SD + m["l"], "x": x + SD + m["l"] / 2, "net": m["g"]})
        x += SD + m["l"]
    ch["strips"].append({"x": x + SD / 2, "net": nets[-1]})
    ch["x1"] = x + SD
    row["chains"].append(ch)
    return ch["x1"]


def place(dev):
    rows, chans = [], []
    for lo, hi, slots in PAIRS:
        pair = [{"kind": k, "side": s, "chains": [], "rail": "vdd" if k == "p" else "vss"} for k, s in (lo, hi)]
        x = 0.0
        for slot in slots:
            if not isinstance(slot, tuple):
                x += slot
                continue
            ends = []
            for row, chains in zip(pair, slot):
                xx = x
                for chain in chains:
                    xx = lay_chain(dev, row, chain, xx) + GAP
                ends.append(xx)
            x = max(ends)
        rows += pair
        chans.append({"lo": pair[0], "hi": pair[1]})
    return rows, chans


def hooks(rows, chans):
    # terminals that meet a channel track: gates, and strips whose net goes elsewhere
    count = {}
    for r in rows:
        for ch in r["chains"]:
            for t in ch["strips"] + ch["gates"]:
                count[t["net"]] = count.get(t["net"], 0) + 1
    for c in chans:
        c["hooks"] = []
        for side, r in (("bot", c["lo"]), ("top", c["hi"])):
            for ch in r["chains"]:
                for t in ch["gates"]:
                    c["hooks"].append((t["x"], side, t["net"]))
                for t in ch["strips"]:
                    t["rail"] = t["net"] == r["rail"]
                    t["hook"] = not t["rail"] and count[t["net"]] > 1
                    if t["hook"]:
                        c["hooks"].append((t["x"], side, t["net"]))


def tracks(c, cols):
    # left-edge packing under vertical constraints: a top terminal's net takes a track above
    # the net of any bottom terminal whose li stub it would meet
    spans = {}
    for x, _, net in c["hooks"]:
        a = spans.setdefault(net, [x, x])
        a[0], a[1] = min(a[0], x), max(a[1], x)
    for net, a in spans.items():
        if net in cols:
            a[0], a[1] = min(a[0], cols[net]), max(a[1], cols[net])
        if a[1] - a[0] < 0.4:
            a[1] = a[0] + 0.4
    above = {n: set() for n in spans}
    for xt, st, nt in c["hooks"]:
        for xb, sb, nb in c["hooks"]:
            if st == "top" and sb == "bot" and nt != nb and abs(xt - xb) < SD - 1e-6:
                above[nb].add(nt)
    below = {n: {m for m in spans if n in above[m]} for n in spans}
    depth = {}

    def deep(n):
        if n not in depth:
            depth[n] = 1 + max((deep(m) for m in below[n]), default=0)
        return depth[n]

    best = None
    # two orders, the better kept: from the left, or nets heading longer chains first
    for key in (lambda n: spans[n][0], lambda n: (-deep(n), spans[n][0])):
        track, left, k = {}, set(spans), 0
        while left:
            ready = [n for n in left if above[n] <= set(track)]
            assert ready, ("constraint cycle", sorted(left))
            taken = []
            for n in sorted(ready, key=key):
                a0, a1 = spans[n]
                if all(a1 + 0.6 < b0 or b1 + 0.6 < a0 for b0, b1 in taken):
                    track[n] = k
                    taken.append((a0, a1))
                    left.discard(n)
            k += 1
        if best is None or k < best[1]:
            best = (track, k)
    track, k = best
    c["spans"], c["track"], c["n"] = spans, track, k


def columns(chans, ramps, xmax):
    # met2 columns in free slots near their hooks: nets met in two channels, supplies met in a
    # channel, and the mim nets
    where = {"vdd": {}, "vss": {}}
    for i, c in enumerate(chans):
        for x, _, net in c["hooks"]:
            where.setdefault(net, {}).setdefault(i, []).append(x)
    cols, used = {}, set()
    for net, chs in sorted(where.items()):
        if len(chs) < 2 and net not in ramps and net not in ("vdd", "vss"):
            continue
        xs = sorted(x for v in chs.values() for x in v) or [0.3]
        # a mim net's column at its rightmost hook, nearest the mims
        want = round(((xs[-1] if net in ramps else xs[len(xs) // 2]) - 0.3) / PITCH)
        k = min((k for k in range(int(xmax / PITCH)) if k not in used), key=lambda k: abs(k - want))
        used.add(k)
        cols[net] = 0.3 + k * PITCH
    return cols


def stack(rows, chans):
    # y of rails, rows and tracks, bottom to top
    order = [("rail", "vdd"), ("row", 0), ("chan", 0), ("row", 1), ("rail", "vss"), ("row", 2),
             ("chan", 1), ("row", 3), ("rail", "vdd"), ("row", 4), ("chan", 2), ("row", 5), ("rail", "vss"),
             ("row", 6), ("chan", 3)]
    y, prev, rails = 0.0, None, []
    for kind, v in order:
        if kind == "rail":
            y += EDGE if prev == "row" else 0
            rails.append((v, y + 0.205))
            y += 0.41
        elif kind == "row":
            r = rows[v]
            h = max(ch["w"] for ch in r["chains"])
            if r["side"] == "up":
                y += EDGE
                r["far"], r["edge"], r["rail_y"] = y, y + h, rails[-1][1]
                y += h + 0.52
            else:
                r["edge"], r["far"] = y + 0.52, y + 0.52 + h
                r["rail_y"] = r["far"] + EDGE + 0.205
                y = r["far"]
        else:
            c = chans[v]
            top = y + 0.6 + (c["n"] - 1) * PITCH
            c["ty"] = {net: top - 0.3 - k * PITCH for net, k in c["track"].items()}
            y = top
        prev = kind
    return rails, y


def hook(c, x, y0, y1):
    # li stub from a terminal to its track, mcon there
    d.rect(c, "li1", x - 0.085, y0, x + 0.085, y1 + (0.085 if y1 > y0 else -0.085))
    d.cut(c, "mcon", x, y1)


def draw_row(c, r, ty):
    s = 1 if r["side"] == "up" else -1
    e = r["edge"]
    for ch in r["chains"]:
        w = ch["w"]
        lo, hi = min(e, e - s * w), max(e, e - s * w)
        d.rect(c, "diff", ch["x0"], lo, ch["x1"], hi)
        cys = d._cuts_along(lo, hi, 0.17, 0.17, 0.06)
        gy = e + s * 0.355
        for g in ch["gates"]:
            d.rect(c, "poly", g["x0"], e - s * (w + 0.13), g["x1"], e + s * 0.52)
            d.rect(c, "licon", g["x"] - 0.085, gy - 0.085, g["x"] + 0.085, gy + 0.085)
            d.rect(c, "npc", g["x"] - 0.185, gy - 0.185, g["x"] + 0.185, gy + 0.185)
            d.rect(c, "li1", g["x"] - 0.165, gy - 0.165, g["x"] + 0.165, gy + 0.165)
            hook(c, g["x"], gy, ty[g["net"]])
        for t in ch["strips"]:
            for yy in cys:
                d.rect(c, "licon", t["x"] - 0.085, yy - 0.085, t["x"] + 0.085, yy + 0.085)
            a, b = min(cys[0] - 0.165, lo), max(cys[-1] + 0.165, hi)
            if t["rail"]:
                a, b = min(a, r["rail_y"] - 0.085), max(b, r["rail_y"] + 0.085)
            d.rect(c, "li1", t["x"] - 0.085, a, t["x"] + 0.085, b)
            if t["hook"]:
                hook(c, t["x"], e - s * 0.1, ty[t["net"]])
    x0, x1 = r["chains"][0]["x0"], max(ch["x1"] for ch in r["chains"])
    y0, y1 = sorted((r["far"], r["edge"]))
    d.rect(c, "nsdm" if r["kind"] == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


def legs(c, mims, cols, xr):
    # mims right of the logic, on one vss plate but the vdd one: a column of 4 um units beside
    # the logic, the large ones beyond (name: capm x, y, leg y). each top plate's met4 leg runs
    # left over the logic to its net's column, with via3 and via2 down to it (met2 pad narrow
    # across, to pass a neighbour column's via). returns the leg y of each net and the mims' x
    xc = xr + 2.0
    place = {"xsd7": (xc, 1.0, 4.5), "xld9": (xc, 15.3, 18.6), "xea13": (xc, 20.5, 22.7),
             "xgp9": (xc, 25.7, 26.1), "xwr4": (xc + 6.4, 1.9, 7.0), "xar9": (xc + 6.4, 9.3, 9.7),
             "xrr4": (xc + 6.4, 16.7, 19.9)}
    ys = {}
    for name, (x, y, yl) in place.items():
        m = mims.pop(name)
        top = d.mim(c, x, y, m["w"], m["l"])["top"]
        xcol = cols[m["top"]]
        d.rect(c, "met4", xcol - 0.25, yl - 0.2, top[0] + 0.5, yl + 0.2)
        d.rect(c, "via2", xcol - 0.1, yl - 0.1, xcol + 0.1, yl + 0.1)
        d.rect(c, "met2", xcol - 0.14, yl - 0.185, xcol + 0.14, yl + 0.185)
        d.cut(c, "via3", xcol, yl)
        ys[m["top"]] = yl
    assert not mims, mims
    # vss sheet under all but the vdd unit, 1.4 um from its capm
    d.rect(c, "met3", xc + 5.4, 0.0, xc + 19.9, 6.4)
    d.rect(c, "met3", xc - 1, 6.4, xc + 19.9, 30.7)
    return ys, xc


def draw(layout):
    dev = netlist()
    rows, chans = place(dev)
    mims = {k: v for k, v in dev.items() if v["kind"] == "mim"}
    assert len(mims) == len(dev), sorted(set(dev) - set(mims))
    hooks(rows, chans)
    xmax = max(ch["x1"] for r in rows for ch in r["chains"])
    ramps = [m["top"] for m in mims.values()]
    cols = columns(chans, ramps, xmax)
    for ch in chans:
        tracks(ch, cols)
    rails, _ = stack(rows, chans)
    c = layout.create_cell("pulse_gen")
    xl, xr = -0.2, xmax + 0.5

    # rails, wells, rows
    for net, y in rails:
        d.tap(c, "n" if net == "vdd" else "p", xl, y - 0.205, xr, y + 0.205)
    for i, r in enumerate(rows):
        if not r["chains"]:
            continue
        draw_row(c, r, chans[i // 2]["ty"])
        if r["kind"] == "p":
            far = r["rail_y"] - 0.385 if r["side"] == "up" else r["rail_y"] + 0.385
            d.rect(c, "nwell", xl - 0.18, far, xr + 0.18, r["edge"] + (0.18 if r["side"] == "up" else -0.18))

    # tracks on met1, columns on met2 with a via at each track and rail of their net
    ylegs, xc = legs(c, mims, cols, xr)
    for ch in chans:
        for net, ty in ch["ty"].items():
            a, b = ch["spans"][net]
            d.rect(c, "met1", a - 0.16, ty - 0.145, b + 0.16, ty + 0.145)
    for net, x in cols.items():
        ys = [ch["ty"][net] for ch in chans if net in ch["ty"]]
        ys += [y for n, y in rails if n == net]
        for y in ys:
            d.cut(c, "via", x, y)
        ys += [ylegs[net]] if net in ylegs else []
        d.rect(c, "met2", x - 0.1, min(ys) - 0.16, x + 0.1, max(ys) + 0.16)

    # vdd unit's plate to the bottom vdd rail, the vss sheet to both vss rails
    for net, y in rails[:2] + rails[3:]:
        d.via_stack(c, xr - 0.3, y, "met1", "met3")
        d.rect(c, "met3", xr - 0.55, y - 0.25, xc, y + 0.25)

    # ports and probed nets on their tracks or columns
    for net in ["trig", "ph1", "ph1e", "ph2", "ph2e", "spike", "nb"] + PROBES:
        ch = next(ch for ch in chans if net in ch["ty"])
        a, b = ch["spans"][net]
        d.label(c, "met1", a, ch["ty"][net], net, 0.29)
    d.label(c, "met1", xl + 0.5, rails[0][1], "vdd", 0.29)
    d.label(c, "met1", xl + 0.5, rails[1][1], "vss", 0.29)
    return c
