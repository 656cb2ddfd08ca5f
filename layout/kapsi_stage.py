# ----------------------------------------------------------------------------
# kapsi_stage.py   layout of the output stage with the kit's SG13_dev PCells
# ----------------------------------------------------------------------------
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/kapsi_stage.py
# writes build/layout/kapsi_stage.gds (KAPSI_GDS overrides) and prints each source strap's
# drop at full scale. `make layout` runs it.
#
# The drawing is one column of device rows, NMOS below and PMOS above, with a spine field on
# its right. Each row has a channel below it, where every source and drain net of the row has
# its own Metal2 track, and a channel above it for the gate nets. Each strip or gate reaches
# its track on Metal1 and drops a Via1 there. A net that lies in more than one channel, and
# every port, has a vertical Metal3 spine in the field, with a Via2 on each of its tracks.
# Which device sits where, in which row and in what order, is the list in "placement" below;
# the nets of each device are read from the cells' SPICE files.

import os
import re
import sys
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.environ.get("KAPSI_GDS", os.path.join(ROOT, "build", "layout", "kapsi_stage.gds"))

# ---- netlist -----------------------------------------------------------------
# The stage's devices and nets, flattened from the cells that kapsi_stage instantiates. A
# subcircuit pin named in STRAPS keeps its own name here although the stage ties it to a rail:
# it is a source strap, drawn apart and joined to the rail at one point (design review R10).

CELLS = ["kapsi_stage", "kapsi_sink", "kapsi_source", "kapsi_mirror11", "kapsi_opamp_n",
         "kapsi_opamp_p", "kapsi_dischg"]
STRAPS = {"sn_ref", "sn_out", "sn_rep", "sp_ref", "sp_out", "sp_rep", "sp_copy"}
RAIL_OF = {"sn_ref": "vss", "sn_out": "vss", "sn_rep": "vss",
           "sp_ref": "vdd", "sp_out": "vdd", "sp_rep": "vdd", "sp_copy": "vdd"}


def read_subckts():
    subs = {}
    for cell in CELLS:
        lines = []
        for raw in open(os.path.join(ROOT, "cells", cell + ".spice")):
            s = raw.split("$")[0].rstrip()
            if not s.strip() or s.lstrip().startswith("*"):
                continue
            if s.startswith("+"):
                lines[-1] += " " + s[1:]
            else:
                lines.append(s)
        cur = None
        for line in lines:
            t = line.split()
            if t[0].lower() == ".subckt":
                cur = t[1]
                subs[cur] = {"pins": t[2:], "inst": []}
            elif t[0].lower() == ".ends":
                cur = None
            elif cur and t[0][0] in "xX":
                subs[cur]["inst"].append(t)
    return subs


def flatten(subs, sub, prefix, netmap, out):
    for t in subs[sub]["inst"]:
        name = t[0].lower()
        words = [x for x in t[1:] if "=" not in x]
        params = dict(x.lower().split("=") for x in t[1:] if "=" in x)
        model, nets = words[-1], words[:-1]
        local = lambda n: netmap.get(n, prefix + n)
        if model in subs:
            inner = {}
            for pin, net in zip(subs[model]["pins"], nets):
                inner[pin] = pin if pin in STRAPS else local(net)
            flatten(subs, model, prefix + name + ".", inner, out)
        else:
            out[prefix + name] = (model, [local(n) for n in nets], params)


def um(v):
    return float(re.sub("u$", "", v))


SUBS = read_subckts()
DEVS = {}
flatten(SUBS, "kapsi_stage", "", {p: p for p in SUBS["kapsi_stage"]["pins"]}, DEVS)
PORTS = SUBS["kapsi_stage"]["pins"]

# ---- layers --------------------------------------------------------------------

ly = pya.Layout()
ly.dbu = 0.001
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0),
          "ThickGateOx": (44, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25)}
LI = {k: ly.layer(*v) for k, v in LAYERS.items()}
top = ly.create_cell("kapsi_stage")


def box(layer, x1, y1, x2, y2):
    top.shapes(LI[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


# ---- rules used (um) -------------------------------------------------------------
CUT1 = 0.19        # Via1 .. Via3 size (V1.a)
CUTSP = 0.22       # via space (V1.b)
PAD = 0.31         # metal around a single via: 0.06 each side, above V1.c1 0.05
TRK = 0.40         # signal track width on Metal2, spine width on Metal3
TSP = 0.40         # track and spine space, above M2.b 0.21 and the wide-metal 0.22
CNT = 0.16         # contact size (Cnt.a); space 0.18 (Cnt.b)
GAPX = 1.50        # space between devices in a row: PCell wells and implants stay apart


def space(w1, w2):
    """Space between two parallel wires: 0.6 beside one wider than 5 um (M2.f, M3.f)."""
    return 0.7 if max(w1, w2) > 5.0 else TSP


def fit(w):
    """How many via cuts fit across a wire w wide, at the array pitch."""
    return max(1, int((w - PAD) / (CUT1 + 0.29) + 1e-6) + 1)


def via(kind, x, y, nx=1, ny=1):
    """nx by ny cuts of Via1 (1), Via2 (2) or Via3 (3) centred at x, y, with pads."""
    cut, lo, hi = {1: ("Via1", "Metal1", "Metal2"), 2: ("Via2", "Metal2", "Metal3"),
                   3: ("Via3", "Metal3", "Metal4")}[kind]
    p = CUT1 + (CUTSP if min(nx, ny) <= 3 else 0.29)      # V2.b1: arrays above 3 x 3
    w, h = (nx - 1) * p, (ny - 1) * p
    for i in range(nx):
        for j in range(ny):
            cx, cy = x - w / 2 + i * p, y - h / 2 + j * p
            box(cut, cx - CUT1 / 2, cy - CUT1 / 2, cx + CUT1 / 2, cy + CUT1 / 2)
    e = PAD / 2
    box(lo, x - w / 2 - e, y - h / 2 - e, x + w / 2 + e, y + h / 2 + e)
    box(hi, x - w / 2 - e, y - h / 2 - e, x + w / 2 + e, y + h / 2 + e)


# ---- devices ------------------------------------------------------------------
_pcells = {}


def pcell(model, w, l, ng):
    key = (model, w, l, ng)
    if key not in _pcells:
        name = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[model]
        c = ly.create_cell(name, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "ng": ng})
        h = w / ng
        strips = sorted((b.left, b.right) for b in
                        (s.dbox for s in c.shapes(ly.layer(8, 0)).each())
                        if abs(b.bottom) < 1e-6 and abs(b.top - h) < 1e-6)
        polys = sorted((b.left, b.right) for b in
                       (s.dbox for s in c.shapes(ly.layer(5, 0)).each()))
        assert len(strips) == ng + 1 and len(polys) == ng, (key, strips, polys)
        _pcells[key] = (c, h, strips, polys, c.dbbox())
    return _pcells[key]


class Pin:
    """A device terminal to be joined to its net's track: x of its Metal1 reach, the y where
    the reach starts, and whether it goes down (source or drain) or up (gate)."""
    def __init__(self, net, x, y, up, width):
        self.net, self.x, self.y, self.up, self.width = net, x, y, up, width


PLACED = {}       # device name -> centre of its gate area as placed in the drawing (um)


def place(model, w, l, ng, nets, x0, y0, name=None):
    """One PCell at x0, y0 (lower left of its active area), its gates joined by a poly bar
    with contacts above the active area. nets = (d, g, s). Returns its pins and its width.
    A named device's gate centre is read back from the placed instance into PLACED."""
    c, h, strips, polys, bb = pcell(model, w, l, ng)
    inst = top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x0, y0)))
    if name:
        gate = pya.DPoint((polys[0][0] + polys[-1][1]) / 2, h / 2)   # in the PCell's frame
        PLACED[name] = inst.dcplx_trans * gate
    d, g, s = nets
    pins = []
    for i, (a, b) in enumerate(strips):
        pins.append(Pin(s if i % 2 == 0 else d, x0 + (a + b) / 2, y0, False, b - a))
    # gate bar: 0.10 above the active area (Gat.d 0.07), contacts 0.20 above (Cnt.e 0.14)
    px1, px2 = x0 + polys[0][0], x0 + polys[-1][1]
    box("GatPoly", px1, y0 + h + 0.10, px2, y0 + h + 0.60)
    xs = []
    for a, b in polys:
        n = max(1, int(((b - a) - 0.14 + 0.20) // 0.36))
        span = (n - 1) * 0.36
        mid = x0 + (a + b) / 2
        xs += [mid - span / 2 + k * 0.36 for k in range(n)]
    for cx in xs:
        box("Cont", cx - CNT / 2, y0 + h + 0.30, cx + CNT / 2, y0 + h + 0.46)
    box("Metal1", min(xs) - 0.08, y0 + h + 0.25, max(xs) + 0.08, y0 + h + 0.51)
    gx = x0 + (polys[0][0] + polys[-1][1]) / 2
    if ng % 2 == 0:                   # over a middle strip there is no poly: use a finger
        gx = x0 + (polys[0][0] + polys[0][1]) / 2
    pins.append(Pin(g, gx, y0 + h + 0.38, True, PAD))
    return pins, bb.width(), h


# ---- rows and channels -----------------------------------------------------------
# A row is a list of entries: a device's instance path, ("dummy", model, w, l) for a unit
# whose every terminal is on the rail, ("tap",) for a tie on the rail inside the row, or
# ("gap", um). ng in FOLD draws a device as fingers
# (LVS merges them; the schematic gives the total width).

FOLD = {"xsnk.xnc": 2, "xsrc.xpc": 4, "xopp.xm6": 2, "xa11.xm6": 2,
        "xopn.xm1a": 3, "xopn.xm1b": 3, "xopn.xm2a": 3, "xopn.xm2b": 3}

tracks = {}      # net -> list of (track y, track width, pin x)
rows_box = []    # (x1, y1, x2, y2, polarity)
X0 = 0.0
XR = 0.0           # right edge of every row: the widest row's width, set before drawing


def track_plan(nets, wide):
    """Order of the tracks in a channel and their widths."""
    return [(n, wide.get(n, TRK)) for n in nets]


def row_items(entries, pol):
    """A row's entries as items: ("gap", um), ("tap",) or ("dev", model, w, l, ng, (d, g, s),
    instance path or None for a dummy)."""
    rail = "vss" if pol == "n" else "vdd"
    items = []
    for e in entries:
        if isinstance(e, tuple) and e[0] == "gap":
            items.append(("gap", e[1]))
            continue
        if isinstance(e, tuple) and e[0] == "tap":
            items.append(("tap",))
            continue
        if isinstance(e, tuple) and e[0] == "dummy":
            _, model, w, l = e
            items.append(("dev", model, w, l, 1, (rail, rail, rail), None))
            continue
        model, nets, p = DEVS[e]
        w, l = um(p["w"]), um(p["l"])
        ng = FOLD.get(e, int(p.get("ng", 1)))
        items.append(("dev", model, w, l, ng, (nets[0], nets[1], nets[2]), e))
    return items


def row_nets(entries, pol):
    """The nets of a row's lower (source and drain) and upper (gate) channels, in order."""
    rail = "vss" if pol == "n" else "vdd"
    items = row_items(entries, pol)
    low_nets, up_nets = ([rail], []) if any(i[0] == "tap" for i in items) else ([], [])
    for i in items:
        if i[0] == "dev":
            d, g, s = i[5]
            for n in (s, d):
                if n not in low_nets:
                    low_nets.append(n)
            if g not in up_nets:
                up_nets.append(g)
    return low_nets, up_nets


def row_width(entries, pol):
    items = row_items(entries, pol)
    return sum(i[1] for i in items if i[0] == "gap") + sum(
        0.6 + GAPX for i in items if i[0] == "tap") + sum(
        pcell(i[1], i[2], i[3], i[4])[4].width() + GAPX for i in items if i[0] == "dev")


def row(entries, y, wide=None, pol="n", chan=None):
    """Draws one row with its two channels from height y up; returns the next free y.
    chan = (lower nets, upper nets) gives the channels' tracks in place of the row's own nets,
    so that the rows of one array get the same channels whatever units each holds."""
    wide = wide or {}
    rail = "vss" if pol == "n" else "vdd"
    items = row_items(entries, pol)
    hmax = max(pcell(i[1], i[2], i[3], i[4])[1] for i in items if i[0] == "dev")
    low_nets, up_nets = row_nets(entries, pol)
    if chan:
        assert set(low_nets) <= set(chan[0]) and set(up_nets) <= set(chan[1]), (chan, entries)
        low_nets, up_nets = list(chan[0]), list(chan[1])
    low = track_plan(low_nets, wide)
    up = track_plan(up_nets, wide)
    low_h = sum(wd + space(0.0, wd) for _, wd in low) + 1.4
    y_dev = y + low_h
    width = row_width(entries, pol)
    x = XR - width                    # rows end at one right edge, next to the spine field
    pins = []
    for i in items:
        if i[0] == "gap":
            x += i[1]
            continue
        if i[0] == "tap":             # a tie inside the row, on its rail's track (LU.a)
            h = hmax
            box("Activ", x, y_dev, x + 0.6, y_dev + h)
            if pol == "n":
                box("pSD", x - 0.1, y_dev - 0.1, x + 0.7, y_dev + h + 0.1)
            for k in range(int((h - 0.3) // 0.4)):
                box("Cont", x + 0.22, y_dev + 0.22 + k * 0.4, x + 0.38, y_dev + 0.38 + k * 0.4)
            box("Metal1", x + 0.15, y_dev + 0.15, x + 0.45, y_dev + h - 0.15)
            pins.append(Pin(rail, x + 0.3, y_dev, False, 0.3))
            x += 0.6 + GAPX
            continue
        _, model, w, l, ng, nets, name = i
        ppins, dw, h = place(model, w, l, ng, nets, x - pcell(model, w, l, ng)[4].left, y_dev,
                             name)
        pins += ppins
        x += dw + GAPX
    x_end = x
    # lower channel: first track just under the devices
    ty = {}
    yy = y_dev - 0.8
    prev = 0.0
    for n, wd in low:
        yy -= space(prev, wd)
        ty[(n, False)] = (yy - wd / 2, wd)
        yy -= wd
        prev = wd
    yy = y_dev + hmax + 1.2
    prev = 0.0
    for n, wd in up:
        yy += space(prev, wd)
        ty[(n, True)] = (yy + wd / 2, wd)
        yy += wd
        prev = wd
    y_next = yy + 0.6
    for p in pins:
        tyy, wd = ty[(p.net, p.up)]
        if p.up:
            box("Metal1", p.x - PAD / 2, p.y - 0.13, p.x + PAD / 2, tyy)
        else:
            box("Metal1", p.x - p.width / 2, p.y + 0.2, p.x + p.width / 2, tyy)
        via(1, p.x, tyy, 1, fit(min(wd, 1.6)))   # every unit the same three cuts to its strap
        tracks.setdefault(p.net, []).append((tyy, wd, p.x))
    rows_box.append((XR - width, y, x_end, y_next, pol))
    return y_next, x_end


# ---- placement ------------------------------------------------------------------------
# N array and P array: 3 rows of 11 places each (design review R18), one dummy unit at each
# row's end. The maps below are drawn as the arrays stand, top row first; columns run -5 to 5
# and rows -1 to 1 about the centre place (0, 0).
#   R  the mirror's reference: N_ref at the centre of the N array, P_ref beside P_11
#   C  the 1:1 copy P_11, at the centre of the P array
#   P  the parking replica: beside N_ref; diagonally beside P_ref
#   L  the 5 low-range units: (0, 1) (1, 1) (0, -1) (1, -1) (-2, 0), centroid (0, 0)
#   H  the 15 further full-range units: (-1, 1) (-1, -1) (2, 0) plus six pairs point-symmetric
#      about the centre, centroid (0, 0); so the 20 of the full range also centre on (0, 0)
#   K  the 7 charge-return units (no ratio): the two that serve both ranges a symmetric pair
#   D  a dummy unit (every terminal on the rail)
# So each output group shares its centroid with N_ref (sink) and with P_11 (source), the pairs
# that set the balance (P_out N_ref) / (P_11 N_out); P_ref, which sets the source's full scale
# alone, and each replica sit one pitch from their partners. The rows stand apart, with their
# channels between them, and the three rows of an array get the same channels (the tracks of
# every net of the array, each row using its own), so the row pitch is one and every unit sees
# the same space above and below: the outer rows need no row of dummies.

PLAN = {"n": ["D H K H H L L K H K D",
              "H H H L K R P H H H H",
              "D K H K H L L H K H D"],
        "p": ["D H K H H L L P H K K",
              "H H H L K C R H H H H",
              "D K H K H L L H K H D"]}


def array_rows(side):
    """The array's rows from the bottom up, each with its end dummies."""
    s = {"n": "xsnk", "p": "xsrc"}[side]
    u = {"n": "xno", "p": "xpo"}[side]
    unit = {"n": ("sg13_hv_nmos", 10, 20), "p": ("sg13_hv_pmos", 10, 10)}[side]
    dummy = ("dummy",) + unit
    pool = {"R": [s + ".x%sr" % side], "P": [s + ".x%sp" % side],
            "L": [s + ".%s%02d" % (u, k) for k in range(1, 6)],
            "H": [s + ".%s%02d" % (u, k) for k in range(6, 21)],
            "K": [s + ".x%sk%d" % (side, k) for k in (1, 3, 4, 5, 6, 7, 2)],
            "C": ["xm11.xp11"] if side == "p" else []}
    rows = []
    for line in PLAN[side]:
        r = [dummy]
        for ch in line.split():
            r.append(dummy if ch == "D" else pool[ch].pop(0))
        r.append(dummy)
        rows.append(r)
    assert all(len(v) == 0 for v in pool.values()), pool
    return list(reversed(rows))


def array_channels(rows, pol):
    """One set of channels for all rows of an array: every net of its rows, in order."""
    low, up = [], []
    for r in rows:
        lo, hi = row_nets(r, pol)
        low += [n for n in lo if n not in low]
        up += [n for n in hi if n not in up]
    return low, up


# ---- centroid gate (R18) -------------------------------------------------------------------
# Each matched group's centroid against its reference's, from the gate centres of the placed
# instances (PLACED), in um and in the array's pitches (column and row spacing of its units as
# drawn). The balance pairs must share their centroid within a tenth of a pitch in each axis;
# the full-scale pairs (source outputs against P_ref) and the replicas within one pitch.

N_LOW = ["xsnk.xno%02d" % k for k in range(1, 6)]
N_ALL = ["xsnk.xno%02d" % k for k in range(1, 21)]
P_LOW = ["xsrc.xpo%02d" % k for k in range(1, 6)]
P_ALL = ["xsrc.xpo%02d" % k for k in range(1, 21)]
PAIRS = [  # (name, side, group, reference, bound in pitches, what the pair sets)
    ("N5/N_ref", "n", N_LOW, ["xsnk.xnr"], 0.1, "balance"),
    ("N20/N_ref", "n", N_ALL, ["xsnk.xnr"], 0.1, "balance"),
    ("P5/P_11", "p", P_LOW, ["xm11.xp11"], 0.1, "balance"),
    ("P20/P_11", "p", P_ALL, ["xm11.xp11"], 0.1, "balance"),
    ("P5/P_ref", "p", P_LOW, ["xsrc.xpr"], 1.0, "full scale"),
    ("P20/P_ref", "p", P_ALL, ["xsrc.xpr"], 1.0, "full scale"),
    ("N_rep/N_ref", "n", ["xsnk.xnp"], ["xsnk.xnr"], 1.0, "replica"),
    ("P_rep/P_ref", "p", ["xsrc.xpp"], ["xsrc.xpr"], 1.0, "replica"),
]


def centroid(names):
    ps = [PLACED[n] for n in names]
    return sum(p.x for p in ps) / len(ps), sum(p.y for p in ps) / len(ps)


def pitch(names):
    """Column and row spacing of an array's units as placed: the least step between them."""
    def step(vs):
        vs = sorted(set(round(v, 3) for v in vs))
        return min(b - a for a, b in zip(vs, vs[1:]))
    return step(PLACED[n].x for n in names), step(PLACED[n].y for n in names)


def centroid_offsets(units):
    """Each pair's offset (dx, dy in um and in pitches) and whether it meets its bound."""
    out = []
    for name, side, group, ref, bound, sets in PAIRS:
        px, py = pitch(units[side])
        (gx, gy), (rx, ry) = centroid(group), centroid(ref)
        dx, dy = gx - rx, gy - ry
        ok = abs(dx) / px <= bound + 1e-6 and abs(dy) / py <= bound + 1e-6
        dx, dy = (0.0 if abs(v) < 5e-4 else v for v in (dx, dy))     # no "-0.000" printed
        out.append((name, sets, bound, dx, dy, dx / px, dy / py, px, py, ok))
    return out


NSMALL = [
    ["xsnk.xnc", "xsnk.xnrc", "xsnk.xgn", "xsnk.xgd", "xsnk.xnpc", "xsnk.xnpl", "xsnk.xso",
     "xsnk.xsr", "xsnk.xtn", "xsnk.xpd", "xsnk.xkp", "xsnk.xka", "xsnk.xkph", "xsnk.xkrh",
     "xsnk.xkah", "xsnk.xklh", "xsrc.xgn", "xsrc.xpps", "xsrc.xtn", "xdis.xmn"],
    ["xopn.xm3", "xopn.xm4", "xopn.xm6"],
    ["xopp.xmt1", "xopp.xmt2", "xopp.xmt3", "xopp.xmt4", "xopp.xm1a", "xopp.xm2a",
     "xopp.xm2b", "xopp.xm1b", "xopp.xm7a", "xopp.xm7b", "xopp.xm7c", "xopp.xm7d",
     "xopp.xm7e", "xopp.xm7f"],
    ["xa11.xmt1", "xa11.xmt2", "xa11.xmt3", "xa11.xmt4", "xa11.xm1a", "xa11.xm2a",
     "xa11.xm2b", "xa11.xm1b", "xa11.xm7a", "xa11.xm7b", "xa11.xm7c", "xa11.xm7d",
     "xa11.xm7e", "xa11.xm7f"],
]
TAP = ("tap",)
PSMALL = [
    [TAP, "xsrc.xpc", TAP, "xsrc.xprc", "xm11.xp11c", "xsrc.xgp", "xsrc.xgu", "xsrc.xppc", TAP,
     "xsrc.xppl", "xsrc.xso", "xsrc.xsr", "xsrc.xtp", "xsrc.xpu", TAP, "xsrc.xkp", "xsrc.xka",
     "xsrc.xkph", "xsrc.xkrh", "xsrc.xkah", "xsrc.xklh", TAP, "xsnk.xgp", "xsnk.xnps",
     "xsnk.xtp", TAP, "xdis.xmp", TAP],
    ["xopp.xm3", "xopp.xm4", "xopp.xm6", "xa11.xm3", "xa11.xm4", "xa11.xm6"],
    ["xopn.xmt1", "xopn.xmt2", "xopn.xmt3", "xopn.xmt4", "xopn.xm1a", "xopn.xm2a",
     "xopn.xm2b", "xopn.xm1b", "xopn.xm7a", "xopn.xm7b", "xopn.xm7c", "xopn.xm7d",
     "xopn.xm7e", "xopn.xm7f"],
]

# strap widths: the units' strap carries up to 100 uA, the others 5 uA (R10)
WIDE = {"sn_out": 14.0, "sp_out": 14.0, "sn_ref": 2.4, "sn_rep": 2.4, "sp_ref": 2.4,
        "sp_rep": 2.4, "sp_copy": 2.4}

# ---- taps, wells and oxide -------------------------------------------------------------


def tap_strip(x1, x2, y, pol):
    """A substrate (p+, N rows) or well (n+, P rows) tap 0.6 um high along a row."""
    box("Activ", x1, y, x2, y + 0.6)
    if pol == "n":
        box("pSD", x1 - 0.1, y - 0.1, x2 + 0.1, y + 0.7)
    n = int((x2 - x1 - 0.3) // 0.4)
    for k in range(n):
        cx = x1 + 0.3 + k * 0.4
        box("Cont", cx - CNT / 2, y + 0.22, cx + CNT / 2, y + 0.38)
    box("Metal1", x1, y + 0.15, x2, y + 0.45)


# ---- Miller capacitors ---------------------------------------------------------------


def stack(x, y, t_layer):
    c = ly.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal4", "t_layer": t_layer,
                                                 "vn_columns": 2, "vn_rows": 2,
                                                 "vt1_columns": 1, "vt1_rows": 1})
    top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x - c.dbbox().center().x,
                                                              y - c.dbbox().center().y)))
    return c.dbbox()


def capacitors(y, x0, keep_out):
    """The three Miller capacitors stacked beside the P rows. Each plate reaches Metal4 under
    its capacitor, where a Metal4 line runs to the net's spine."""
    caps = [k for k, v in DEVS.items() if v[0] == "cap_cmim"]
    lines = []
    cy = y
    for name in sorted(caps):
        _, (ntop, nbot), p = DEVS[name]
        w, l = um(p["w"]), um(p["l"])
        while any(abs(cy - 5.0 - k) < JOIN_H / 2 + 4.0 for k in keep_out):
            cy += 2.0                     # the lines stay off the joining bars' Metal4
        c = ly.create_cell("cmim", "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l})
        top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x0, cy)))
        yb = cy - 2.5                     # bottom plate's line
        yt = cy - 7.0                     # top plate's line
        box("Metal5", x0 + 1.0, yb - 0.8, x0 + 3.0, cy)
        stack(x0 + 2.0, yb, "Metal5")
        box("TopMetal1", x0 + w - 4.0, yt - 1.2, x0 + w - 1.0, cy + 1.0)
        stack(x0 + w - 2.5, yt, "TopMetal1")
        lines += [(nbot, yb, x0 + 2.0), (ntop, yt, x0 + w - 2.5)]
        cy += l + 14.0
    return lines


# ---- spines, joining points and ports ------------------------------------------------------

SPINE_W = {"sn_out": 10.0, "sp_out": 10.0, "vss": 2.0, "vdd": 2.0, "sn_ref": 2.0,
           "sn_rep": 2.0, "sp_ref": 2.0, "sp_rep": 2.0, "sp_copy": 2.0}
# Each rail's spine sits between its straps' spines, so that the units' current never flows
# in the joining bar beside the reference's.
FIRST = ["sn_ref", "sn_rep", "vss", "sn_out", "sp_ref", "sp_rep", "sp_copy", "vdd", "sp_out"]


def spines(xfield, caplines, joins):
    nets = set(tracks) | set(n for n, _, _ in caplines)
    need = [n for n in nets if n in PORTS or n in SPINE_W or
            len(set(round(t[0], 3) for t in tracks.get(n, []))) + sum(
                1 for c in caplines if c[0] == n) > 1]
    need = [n for n in FIRST if n in need] + sorted(n for n in need if n not in FIRST)
    xs = {}
    x = xfield
    prev = 0.0
    for n in need:
        w = SPINE_W.get(n, TRK)
        x += space(prev, w)
        xs[n] = x + w / 2
        x += w
        prev = w
    # tracks
    for n, ts in tracks.items():
        by_y = {}
        for yy, wd, px in ts:
            by_y.setdefault(round(yy, 4), [wd, []])[1].append(px)
        for yy, (wd, pxs) in by_y.items():
            x1 = min(pxs) - PAD / 2
            x2 = max(max(pxs) + PAD / 2, x1 + 1.0)      # M2.d: least area 0.144 um2
            if n in xs:
                x2 = xs[n] + SPINE_W.get(n, TRK) / 2
                via(2, xs[n], yy, fit(SPINE_W.get(n, TRK)), fit(wd))
            box("Metal2", x1, yy - wd / 2, x2, yy + wd / 2)
    for n, yy, px in caplines:
        box("Metal4", px - 1.0, yy - 0.5, xs[n] + TRK / 2, yy + 0.5)
        via(3, xs[n], yy, 1, 2)
    for n, x0 in xs.items():
        ys = [t[0] for t in tracks.get(n, [])] + [c[1] for c in caplines if c[0] == n]
        ys += joins.get(n, [])
        w = SPINE_W.get(n, TRK)
        y1, y2 = min(ys) - 0.6 - (w if w > TRK else 0), max(ys) + 0.6
        if y2 - y1 < 2.0:
            y2 = y1 + 2.0
        box("Metal3", x0 - w / 2, y1, x0 + w / 2, y2)
        if n in PORTS:
            ym = (y1 + y2) / 2
            box("Metal3.pin", x0 - w / 2, ym - 0.5, x0 + w / 2, ym + 0.5)
            for lay in ("Metal3.pin", "Metal3.text"):
                top.shapes(LI[lay]).insert(pya.DText(n, pya.DTrans(x0, ym)))
    return xs, x


JOIN_H = 8.0       # height of the Metal4 joining bar


def join(xs, nets, y):
    """The one point where source straps meet their rail: a Metal4 bar across the spines."""
    x1 = min(xs[n] for n in nets) - 3.0
    x2 = max(xs[n] for n in nets) + 1.0
    box("Metal4", x1, y - JOIN_H / 2, x2, y + JOIN_H / 2)
    for n in nets:
        via(3, xs[n], y, fit(SPINE_W.get(n, TRK)), fit(JOIN_H))


# ---- strap drops (R10) -------------------------------------------------------------------
# Worst wire: 103 mOhm/sq on Metal2..4, 20 Ohm a Via1..3 cut (the kit's wcs extraction
# figures). Each unit carries the 5 uA reference current at full scale. The Metal1 strip and
# the three Via1 cuts under each unit are alike for every unit and the reference, so they
# move every source alike and are left out.

RSQ, RCUT, IUNIT = 0.103, 20.0, 5e-6


def strap_drops(xs, rail, nets, y_join):
    """Worst drop from a unit's source to the joining point, for each strap, in volts."""
    out = {}
    for n in nets:
        ws = SPINE_W[n]
        by_y = {}
        for yy, wd, px in tracks[n]:
            by_y.setdefault(round(yy, 4), [wd, []])[1].append(px)
        worst = 0.0
        spine_in = []
        for yy, (wd, pxs) in by_y.items():
            pxs = sorted(pxs)
            v, i_cum = 0.0, 0.0
            drops = []
            for k, px in enumerate(pxs):        # from the far end toward the spine
                i_cum += IUNIT
                nxt = pxs[k + 1] if k + 1 < len(pxs) else xs[n]
                drops.append(v)
                v += i_cum * RSQ * (nxt - px) / wd
            i_row = IUNIT * len(pxs)
            v_track = v + i_row * RCUT / (fit(ws) * fit(wd))    # down the Via2 array
            spine_in.append((yy, i_row, v_track))
        # along the spine to the joining bar: the rows beyond a row's height add their current
        i_all = sum(i for _, i, _ in spine_in)
        for yy, i_row, v_track in spine_in:
            v = v_track
            ends = sorted(abs(y3 - y_join) for y3, _, _ in spine_in
                          if (y3 - y_join) * (yy - y_join) >= 0 and abs(y3 - y_join) <= abs(yy - y_join))
            prev = 0.0
            for e in ends:                     # segments from the bar out to this row
                i_seg = sum(i3 for y3, i3, _ in spine_in
                            if (y3 - y_join) * (yy - y_join) >= 0 and abs(y3 - y_join) >= e)
                v += i_seg * RSQ * (e - prev) / ws
                prev = e
            v += i_all * RCUT / (fit(ws) * fit(JOIN_H))               # Via3 onto the bar
            v += i_all * RSQ * abs(xs[rail] - xs[n]) / JOIN_H         # the bar to the rail
            worst = max(worst, v)
        out[n] = (sum(i for _, i, _ in spine_in), worst)
    return out


if __name__ == "__main__":
    used = set()
    y = 0.0
    taps = []                                    # (y, polarity, x1, x2)
    arrays = {side: array_rows(side) for side in ("n", "p")}
    chans = {side: array_channels(arrays[side], side) for side in ("n", "p")}
    order = ([(r, "n", chans["n"]) for r in arrays["n"]] +
             [(r, "n", None) for r in list(reversed(NSMALL[1:])) + [NSMALL[0]]] +
             [(r, "p", None) for r in [PSMALL[0]] + PSMALL[1:]] +
             [(r, "p", chans["p"]) for r in arrays["p"]])
    XR = max(row_width(r, pol) for r, pol, _ in order)
    mids = {}
    y_np = None
    for k, (r, pol, chan) in enumerate(order):
        if pol == "p" and y_np is None:
            y_np = y
            y += 3.0
            taps.append((y, pol))                # the first P row's well tie below it (LU.a)
            y += 2.0
        y0 = y
        y, xe = row(r, y, WIDE, pol, chan)
        if k in (1, len(order) - 2):          # the middle array rows: joining points
            mids[pol] = (y0 + y) / 2
        taps.append((y, pol))
        y += 1.4
        used.update(e for e in r if isinstance(e, str))
    missing = set(k for k, v in DEVS.items() if v[0] != "cap_cmim") - used
    assert not missing, missing
    y_ptop = y
    xmax = max(b[2] for b in rows_box)
    xmin_p = min(b[0] for b in rows_box if b[4] == "p")
    xmin = min(b[0] for b in rows_box)
    # a tie spans the rows on either side of it
    spans = []
    for yy, pol in taps:
        near = [b for b in rows_box if b[4] == pol and (abs(b[3] - yy) < 0.01 or
                                                         abs(b[1] - (yy + 1.4)) < 0.01 or
                                                         abs(b[1] - (yy + 2.0)) < 0.01)]
        x1 = min(b[0] for b in near) if near else xmin_p
        spans.append((yy, pol, x1 - 1.0))
    # the Miller capacitors on the free side of the P rows
    caplines = capacitors(y_np + 14.0, xmin_p - 80.0 if xmin_p - 80.0 > X0 else X0,
                          list(mids.values()))
    joins = {"vss": [mids["n"]] + [t[0] + 0.7 for t in taps if t[1] == "n"],
             "vdd": [mids["p"]] + [t[0] + 0.7 for t in taps if t[1] == "p"]}
    for n in ("sn_ref", "sn_out", "sn_rep"):
        joins[n] = [mids["n"]]
    for n in ("sp_ref", "sp_out", "sp_rep", "sp_copy"):
        joins[n] = [mids["p"]]
    xs, xf = spines(xmax + 4.0, caplines, joins)
    join(xs, ["sn_ref", "sn_out", "sn_rep", "vss"], mids["n"])
    join(xs, ["sp_ref", "sp_out", "sp_rep", "sp_copy", "vdd"], mids["p"])
    for yy, pol, x1 in spans:
        tap_strip(x1, xmax, yy + 0.4, pol)
        rail = "vss" if pol == "n" else "vdd"
        box("Metal1", xmax, yy + 0.55, xs[rail], yy + 0.85)
        via(1, xs[rail], yy + 0.7)
        via(2, xs[rail], yy + 0.7)
        box("Metal2", xs[rail] - 0.4, yy + 0.45, xs[rail] + 0.4, yy + 0.95)   # M2.d
    print("source straps at full scale: current, worst drop from a unit to the joining point")
    over = []
    for rail, nets, yj in (("vss", ["sn_ref", "sn_rep", "sn_out"], mids["n"]),
                           ("vdd", ["sp_ref", "sp_rep", "sp_copy", "sp_out"], mids["p"])):
        for n, (i, v) in strap_drops(xs, rail, nets, yj).items():
            print("  %-8s %6.1f uA  %6.4f mV" % (n, i * 1e6, v * 1e3))
            over += [n] if v > 0.1e-3 else []
    units = {side: [e for r in arrays[side] for e in r if isinstance(e, str)]
             for side in ("n", "p")}
    offs = centroid_offsets(units)
    print("matched arrays: each group's centroid from its reference's, as placed "
          "(x along the rows, y across them)")
    for side, label in (("n", "N"), ("p", "P")):
        px, py = pitch(units[side])
        print("  %s array pitch: %.2f um in x, %.2f um in y" % (label, px, py))
    print("  %-12s %-10s %5s  %8s %8s  %8s %8s" % ("pair", "sets", "bound", "x um", "y um",
                                                 "x pitch", "y pitch"))
    missed = []
    for name, sets, bound, dx, dy, fx, fy, px, py, ok in offs:
        print("  %-12s %-10s %5.1f  %8.3f %8.3f  %8.3f %8.3f%s" % (
            name, sets, bound, dx, dy, fx, fy, "" if ok else "  beyond its bound"))
        missed += [] if ok else [name]
    pw = min(x1 for _, pol, x1 in spans if pol == "p")
    box("NWell", pw - 2.0, y_np + 1.5, xmax + 1.0, y_ptop + 0.5)
    box("ThickGateOx", min(x1 for _, _, x1 in spans) - 2.0, -1.5, xmax + 1.0, y_ptop + 0.5)
    bb = top.dbbox()
    print("drawn: %.1f um x %.1f um" % (bb.width(), bb.height()))
    if over:                          # R10: no GDS from a drawing whose straps drop too much
        print("strap drop above 0.1 mV: " + " ".join(over))
    if missed:                        # R18: nor from one whose matched groups are off-centre
        print("centroid offset beyond its bound: " + " ".join(missed))
    if over or missed:
        sys.exit(1)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
