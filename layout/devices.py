import klayout.db as db

# kit layers (sky130A.map): drawing purpose 20 for li1 and metals, 44 for cuts
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "capm": (89, 44),
}
LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut stack: name -> (cut, lower layer, upper layer, cut size, lower pad, upper pad)
# pads are squares wide enough for the enclosure and area rules of both decks
CUTS = {
    "licon": ("licon", None, "li1", 0.17, None, 0.33),
    "mcon": ("mcon", "li1", "met1", 0.17, 0.17, 0.29),
    "via": ("via", "met1", "met2", 0.15, 0.32, 0.32),
    "via2": ("via2", "met2", "met3", 0.2, 0.37, 0.5),
    "via3": ("via3", "met3", "met4", 0.2, 0.5, 0.5),
}
ORDER = ["li1", "met1", "met2", "met3", "met4"]
GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    # a box in um on a kit layer
    lay = cell.layout().layer(*LAYERS[layer])
    cell.shapes(lay).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                    snap(max(x0, x1)), snap(max(y0, y1))))
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def wire(cell, layer, p0, p1, w):
    # straight manhattan wire of width w between two points, ends extended by w/2
    (x0, y0), (x1, y1) = p0, p1
    h = w / 2
    if abs(y1 - y0) < 1e-9:
        return rect(cell, layer, min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h)
    if abs(x1 - x0) < 1e-9:
        return rect(cell, layer, x0 - h, min(y0, y1) - h, x0 + h, max(y0, y1) + h)
    raise ValueError("wire must be horizontal or vertical")


def path(cell, layer, pts, w):
    # manhattan polyline
    for a, b in zip(pts[:-1], pts[1:]):
        wire(cell, layer, a, b, w)


def label(cell, layer, x, y, text, size=0.3):
    # port text on the metal's label purpose, over a drawing square of that metal
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    lay = cell.layout().layer(*LABEL[layer])
    cell.shapes(lay).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def cut(cell, name, x, y):
    # one cut centred at (x, y) with its upper pad (and lower pad for metal cuts)
    c, lo, hi, s, plo, phi = CUTS[name]
    rect(cell, c, x - s / 2, y - s / 2, x + s / 2, y + s / 2)
    if lo:
        rect(cell, lo, x - plo / 2, y - plo / 2, x + plo / 2, y + plo / 2)
    rect(cell, hi, x - phi / 2, y - phi / 2, x + phi / 2, y + phi / 2)


def via_stack(cell, x, y, lo, hi):
    # cuts from metal lo up to metal hi at (x, y), e.g. via_stack(c, x, y, "li1", "met3")
    names = ["mcon", "via", "via2", "via3"]
    for i in range(ORDER.index(lo), ORDER.index(hi)):
        cut(cell, names[i], x, y)


def _cuts_along(a0, a1, size, space, enc):
    # centres of as many cuts as fit between a0 and a1, centred
    n = max(1, int((a1 - a0 - 2 * enc + space) / (size + space) + 1e-9))
    span = n * size + (n - 1) * space
    s0 = (a0 + a1) / 2 - span / 2 + size / 2
    return [snap(s0 + i * (size + space)) for i in range(n)]


def _gate_contact(cell, cx, cy):
    rect(cell, "licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    rect(cell, "npc", cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
    return rect(cell, "li1", cx - 0.165, cy - 0.165, cx + 0.165, cy + 0.165)


def mos(cell, kind, x, y, w, l, fingers=1, lvt=False, gate="top"):
    # transistor with diffusion from (x, y), gates vertical, one gate strap above (gate="top")
    # or below; or gate = a list of "top"/"bottom", one pad a finger (l >= 0.33);
    # returns li1 boxes: g (strap pad, or a list of pads), s and d (strips, s on the even ones)
    sd_end, sd_in = 0.29, 0.28
    xs = [x]
    for i in range(fingers):
        xs.append(xs[-1] + (sd_end if i == 0 else sd_in) + l)
    length = xs[-1] + sd_end - x
    rect(cell, "diff", x, y, x + length, y + w)
    imp = "nsdm" if kind == "n" else "psdm"
    rect(cell, imp, x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)
    sides = gate if isinstance(gate, list) else [gate] * fingers
    band = {"top": (y + w + 0.19, y + w + 0.52), "bottom": (y - 0.52, y - 0.19)}
    gx = []
    pads = []
    for i in range(fingers):
        g0 = xs[i + 1] - l
        gx.append((g0, g0 + l))
        sy0, sy1 = band[sides[i]]
        if sides[i] == "top":
            rect(cell, "poly", g0, y - 0.13, g0 + l, sy1)
        else:
            rect(cell, "poly", g0, sy0, g0 + l, y + w + 0.13)
        if isinstance(gate, list):
            c0 = g0 + l / 2
            rect(cell, "poly", min(g0, c0 - 0.165), sy0, max(g0 + l, c0 + 0.165), sy1)
            pads.append(_gate_contact(cell, c0, (sy0 + sy1) / 2))
    if isinstance(gate, list):
        g = pads
        sy0, sy1 = band["top"]
    else:
        sy0, sy1 = band[gate]
        cx = (gx[0][0] + gx[-1][1]) / 2
        rect(cell, "poly", min(gx[0][0], cx - 0.165), sy0, max(gx[-1][1], cx + 0.165), sy1)
        g = _gate_contact(cell, cx, (sy0 + sy1) / 2)
    # source and drain strips
    cys = _cuts_along(y, y + w, 0.17, 0.17, 0.06)
    lo = min(cys[0] - 0.085 - 0.08, y)
    hi = max(cys[-1] + 0.085 + 0.08, y + w)
    s, d = [], []
    for i in range(fingers + 1):
        if i == 0:
            mx = x + 0.06 + 0.085
        elif i == fingers:
            mx = x + length - 0.06 - 0.085
        else:
            mx = xs[i] + 0.14
        for yy in cys:
            rect(cell, "licon", mx - 0.085, yy - 0.085, mx + 0.085, yy + 0.085)
        (s if i % 2 == 0 else d).append(rect(cell, "li1", mx - 0.085, lo, mx + 0.085, hi))
    if kind == "p":
        rect(cell, "nwell", x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)
    if lvt:
        rect(cell, "lvtn", x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)
    return {"g": g, "s": s, "d": d, "box": (x, y, x + length, y + w), "length": length}


def nmos(cell, x, y, w, l, fingers=1, lvt=False, gate="top"):
    return mos(cell, "n", x, y, w, l, fingers, lvt, gate)


def pmos(cell, x, y, w, l, fingers=1, lvt=False, gate="top"):
    return mos(cell, "p", x, y, w, l, fingers, lvt, gate)


def tap(cell, kind, x0, y0, x1, y1, met1=True):
    # horizontal or vertical tap strip: kind "p" (ptap, to vss) or "n" (nwell tap, to vdd)
    # the box should be at least 0.41 across; returns its li1 (or met1) box
    horiz = (x1 - x0) >= (y1 - y0)
    rect(cell, "tap", x0, y0, x1, y1)
    imp = "psdm" if kind == "p" else "nsdm"
    rect(cell, imp, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "n":
        rect(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    if horiz:
        cy = (y0 + y1) / 2
        xs = _cuts_along(x0, x1, 0.17, 0.17, 0.12)
        for xx in xs:
            rect(cell, "licon", xx - 0.085, cy - 0.085, xx + 0.085, cy + 0.085)
        box = rect(cell, "li1", xs[0] - 0.165, cy - 0.085, xs[-1] + 0.165, cy + 0.085)
        if met1:
            ms = _cuts_along(xs[0] - 0.165, xs[-1] + 0.165, 0.17, 0.19, 0.0)
            for xx in ms:
                rect(cell, "mcon", xx - 0.085, cy - 0.085, xx + 0.085, cy + 0.085)
            box = rect(cell, "met1", ms[0] - 0.145, cy - 0.145, ms[-1] + 0.145, cy + 0.145)
    else:
        cx = (x0 + x1) / 2
        ys = _cuts_along(y0, y1, 0.17, 0.17, 0.12)
        for yy in ys:
            rect(cell, "licon", cx - 0.085, yy - 0.085, cx + 0.085, yy + 0.085)
        box = rect(cell, "li1", cx - 0.085, ys[0] - 0.165, cx + 0.085, ys[-1] + 0.165)
        if met1:
            ms = _cuts_along(ys[0] - 0.165, ys[-1] + 0.165, 0.17, 0.19, 0.0)
            for yy in ms:
                rect(cell, "mcon", cx - 0.085, yy - 0.085, cx + 0.085, yy + 0.085)
            box = rect(cell, "met1", cx - 0.145, ms[0] - 0.145, cx + 0.145, ms[-1] + 0.145)
    return box


def ptap(cell, x0, y0, x1, y1, met1=True):
    return tap(cell, "p", x0, y0, x1, y1, met1)


def ntap(cell, x0, y0, x1, y1, met1=True):
    return tap(cell, "n", x0, y0, x1, y1, met1)


def mim(cell, x, y, w=15.66, l=15.66, m3=1.0):
    # cap_mim_m3_1: capm (top plate, first terminal) at (x, y), met3 bottom plate m3 beyond (>= 0.14),
    # via3 squares along a met4 ring just inside capm; returns met4 (top) and met3 (bottom) boxes.
    # a ring, not a full met4 sheet: magic counts met4 over capm as wiring to met3 (84 aF/um2)
    rect(cell, "capm", x, y, x + w, y + l)
    bot = rect(cell, "met3", x - m3, y - m3, x + w + m3, y + l + m3)
    i0, i1 = 0.15, 0.65
    for xx in _cuts_along(x + i0, x + w - i0, 0.2, 0.4, 0.15):
        for yy in (y + 0.4, y + l - 0.4):
            rect(cell, "via3", xx - 0.1, yy - 0.1, xx + 0.1, yy + 0.1)
    for yy in _cuts_along(y + i1, y + l - i1, 0.2, 0.4, 0.2):
        for xx in (x + 0.4, x + w - 0.4):
            rect(cell, "via3", xx - 0.1, yy - 0.1, xx + 0.1, yy + 0.1)
    rect(cell, "met4", x + i0, y + i0, x + w - i0, y + i1)
    rect(cell, "met4", x + i0, y + l - i1, x + w - i0, y + l - i0)
    rect(cell, "met4", x + i0, y + i0, x + i1, y + l - i0)
    rect(cell, "met4", x + w - i1, y + i0, x + w - i0, y + l - i0)
    top = (x + i0, y + i0, x + w - i0, y + l - i0)
    return {"top": top, "bot": bot}


def write_gds(cell, path):
    cell.layout().write(path)


def new_layout():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly
