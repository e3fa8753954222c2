import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

TOP = "prop_amp"
FILES = ["prop_amp.sp", "prop_fc.sp", "boost_n.sp", "boost_p.sp", "replica.sp"]

# PLACEMENT
# The array is centred on x = 0, the axis about which the two halves mirror; the trunk of a net
# of one half lies left of the axis, mirrored from its twin's on the right, and a shared net has a
# trunk on each side.
# Rows from the bottom up. An entry is a device name (one unit of all its fingers), or
#   ("cc", A, B, n, [centre]): A and B split into n units each, in the order A B B A .. on the left
#       and the left's mirror image with A and B exchanged on the right, the centre devices on the
#       axis and a dummy finger at each end, so that A and B share one centroid on the axis and each
#       is the other's mirror image (which takes n of 4 or more); A and B may be tuples of devices
#       with one n each, drawn from the outside in; B may be None to split A alone about the axis;
#   ("mirror", [(A, B), ...], [centre]): each A to the left and its twin B mirrored to the right,
#       with the centre devices on the axis between them.
# Each replica device sits on the axis of its twin's row. A ("series", PREFIX) name draws the
# devices PREFIX.x1, PREFIX.x2, .. in series on one diffusion, contacted at its two ends only.


def stacks(prefix, first, second):
    """Branches of a replica booster's series-parallel pair or mirror, each a series unit, the two
    sides interleaved a b / b a / a b along the row."""
    order = []
    for i, branch in enumerate("abc"):
        sides = (first, second) if i % 2 == 0 else (second, first)
        order += [("series", f"{prefix}{side}{branch}") for side in sides]
    return order


ROWS = [
    # prop_fc, NMOS
    [("cc", "xfc.xtail", None, 4, ["xrep.xhalf.xrtl"])],
    [("cc", "xfc.xtsw", None, 2, ["xrep.xhalf.xrtsw"])],
    [("cc", "xfc.xin1", "xfc.xin2", 4, ["xrep.xhalf.xrin"])],
    [("cc", ("xfc.xssp", "xfc.xsffp"), ("xfc.xssn", "xfc.xsffn"), (4, 4), ["xrep.xhalf.xrssw"])],
    [("cc", ("xfc.xsnp", "xfc.xsfp"), ("xfc.xsnn", "xfc.xsfn"), (4, 4), ["xrep.xhalf.xrsk"])],
    [("cc", "xfc.xncp", "xfc.xncn", 4, ["xrep.xhalf.xrnc"])],
    [("mirror", [("xfc.xrpn", "xfc.xrnn")], [])],
    # boosters and replica amplifiers, NMOS
    [("mirror", [("xbn.xap.xmhn", "xbn.xan.xmhn"), ("xbn.xap.xr1", "xbn.xan.xr1"),
                 ("xbn.xap.xm1", "xbn.xan.xm1"), ("xbn.xap.xm2", "xbn.xan.xm2"),
                 ("xbn.xap.xr2", "xbn.xan.xr2"),
                 ("xbn.xap.xhn", "xbn.xan.xhn"), ("xbn.xap.xdn", "xbn.xan.xdn")],
                ["xrep.xan.xr1", *stacks("xrep.xan.", "xm1", "xm2"), "xrep.xan.xr2"])],
    [("mirror", [("xbp.xap.xsw", "xbp.xan.xsw"), ("xbp.xap.xtl", "xbp.xan.xtl"),
                 ("xbp.xap.xth", "xbp.xan.xth"),
                 ("xbp.xap.xq1", "xbp.xan.xq1"), ("xbp.xap.xn1", "xbp.xan.xn1"),
                 ("xbp.xap.xn2", "xbp.xan.xn2"), ("xbp.xap.xq2", "xbp.xan.xq2"),
                 ("xbp.xap.xs1", "xbp.xan.xs1"), ("xbp.xap.xs2", "xbp.xan.xs2"),
                 ("xbp.xap.xhn", "xbp.xan.xhn"), ("xbp.xap.xdn", "xbp.xan.xdn"),
                 ("xbp.xap.xmhn", "xbp.xan.xmhn")],
                ["xrep.xap.xfs", "xrep.xap.xtl", "xrep.xap.xq1", *stacks("xrep.xap.", "xn1", "xn2"),
                 "xrep.xap.xq2"])],
    ["xrep.xrefs.xbn1", "xrep.xrefs.xbn2", "xrep.xrefs.xbp3", "xrep.xacm.xtl", "xrep.xacm.xn1",
     "xrep.xacm.xn2", "xrep.xacm.xtie"],
    # refresh, start and tie switches of the local bias lines, and the start detector
    ["xfc.xtin", "xfc.xsun", "xfc.xrfn", "xbp.xrf", "xbp.xsu", "xbp.xtie", "xrep.xss", "xbn.xtie", "xbn.xsu",
     "xbn.xrf", "xfc.xrfp", "xfc.xsup", "xfc.xtip"],
    # PMOS
    [("mirror", [("xbn.xap.xth", "xbn.xan.xth"), ("xbn.xap.xsw", "xbn.xan.xsw"),
                 ("xbn.xap.xtl", "xbn.xan.xtl")],
                ["xrep.xan.xtl"])],
    [("mirror", [("xbn.xap.xq1", "xbn.xan.xq1"), ("xbn.xap.xp1", "xbn.xan.xp1"),
                 ("xbn.xap.xp2", "xbn.xan.xp2"), ("xbn.xap.xq2", "xbn.xan.xq2")],
                ["xrep.xan.xq1", *stacks("xrep.xan.", "xp1", "xp2"), "xrep.xan.xq2"])],
    [("mirror", [("xbp.xap.xs4", "xbp.xan.xs4"), ("xbp.xap.xs3", "xbp.xan.xs3"),
                 ("xbp.xap.xr1", "xbp.xan.xr1"), ("xbp.xap.xm1", "xbp.xan.xm1"),
                 ("xbp.xap.xm2", "xbp.xan.xm2"), ("xbp.xap.xr2", "xbp.xan.xr2")],
                ["xrep.xap.xr1", *stacks("xrep.xap.", "xm1", "xm2"), "xrep.xap.xr2"])],
    [("mirror", [("xfc.xkp", "xfc.xkn"), ("xfc.xrpp", "xfc.xrnp"), ("xbn.xap.xhp", "xbn.xan.xhp"), ("xbn.xap.xdp", "xbn.xan.xdp"),
                 ("xbp.xap.xhp", "xbp.xan.xhp"), ("xbp.xap.xdp", "xbp.xan.xdp"),
                 ("xbn.xap.xmhp", "xbn.xan.xmhp"), ("xbp.xap.xmhp", "xbp.xan.xmhp")], [])],
    [("cc", "xfc.xpcp", "xfc.xpcn", 4, [])],
    [("cc", "xfc.xpcp", "xfc.xpcn", 4, ["xrep.xhalf.xrpc"])],
    [("cc", "xfc.xpcp", "xfc.xpcn", 4, [])],
    [("cc", ("xfc.xpswp", "xfc.xptsp"), ("xfc.xpswn", "xfc.xptsn"), (4, 4), ["xrep.xhalf.xrpsw"])],
    [("cc", ("xfc.xsrcp", "xfc.xsrtp"), ("xfc.xsrcn", "xfc.xsrtn"), (4, 4), ["xrep.xhalf.xrsrc", "xrep.xhalf.xrtrim"])],
    ["xrep.xrefs.xbn3", "xrep.xrefs.xbp1", "xrep.xrefs.xbp2", "xrep.xacm.xm1", "xrep.xacm.xm2", "xrep.xsl"],
]

# Devices spread over several rows, a share of the fingers each time the name comes up
SHARES = {"xfc.xpcp": 3, "xfc.xpcn": 3}

# Wide single devices drawn in fingers, which LVS merges back
FINGERS = {"xfc.xrpn": 4, "xfc.xrnn": 4, "xfc.xrpp": 4, "xfc.xrnp": 4}

# MIM capacitors in a column beside the array on each side, from the bottom up. Each is placed
# level with the channels of its held net, and its two plates reach their trunks on met4 leads.
CAPS = [
    ["xfc.xcnl", "xrep.xrefs.xbncap", "xbn.xap.xcc", "xbp.xap.xcc", "xrep.xchn", "xbn.xcl"],
    ["xfc.xcpl", "xrep.xrefs.xbpcap", "xbn.xan.xcc", "xbp.xan.xcc", "xbp.xcl", "xrep.xchc", "xrep.xchp"],
]

# MOS capacitors in the same columns, each stacked on the MIM of its held net, in rows of this
# many fingers
MOSCAPS = {"xrep.xcgn": "xrep.xchn", "xrep.xcgp": "xrep.xchp", "xrep.xcgc": "xrep.xchc",
           "xbn.xcg": "xbn.xcl", "xbp.xcg": "xbp.xcl"}
MOSCAP_COLUMNS = 5

# Nets of the two halves: the first of each pair has its trunk on the left, mirrored about the axis
# from its twin's on the right. Nets inside the boosters pair up by their instance names.
PAIRS = [("vin", "vip"), ("vop", "von"), ("fp", "fn"), ("xnp", "xnn"), ("ngp", "ngn"), ("pgp", "pgn"),
         ("xfc.svp", "xfc.svn"), ("xfc.snp", "xfc.snn"), ("xfc.stp", "xfc.stn"), ("xfc.sfp", "xfc.sfn")]
PAIRED_PREFIXES = [("xbn.xap.", "xbn.xan."), ("xbp.xap.", "xbp.xan.")]

# Nets whose wiring the amplifier feels most: they pick trunks first and get wider track spacing
SENSITIVE = ["vop", "von", "fp", "fn", "xnp", "xnn", "ngp", "ngn", "pgp", "pgn", "hgn", "hgp", "hcm",
             "xfc.tail", "vip", "vin",
             # the boosters' mirror gates: a few fF from a switching line kicks them by tens of mV
             # at the phi2 edge, which the booster then passes to its output
             "xbp.xap.dref", "xbp.xan.dref", "xbn.xap.dref", "xbn.xan.dref"]

# Supplies with a trunk on each side
DOUBLED = ["vss", "vdd"]

# Switching lines, which a track of the row's supply keeps apart from the analog nets above them
SWITCHING = ["en", "enb", "hold", "holdb", "rst", "rstb"]
# Tracks from the bottom of each channel up: nets named here come first, in this order.
TRACK_ORDER = ["vss", "vdd", "vddr"] + SWITCHING

# LAYERS (GDS number, datatype)
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC, LVTN, HVTP = (93, 44), (94, 20), (95, 20), (125, 44), (78, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# RULES AND PITCHES (um)
GAP = 0.33      # poly to poly across a contacted source or drain
ENDCAP = 0.15   # poly past diffusion
IMPLANT = 0.2   # implant and lvtn past diffusion
WELL = 0.18     # n-well past diffusion
TAPW = 0.41     # tap width
TAPGAP = 0.4    # tap to diffusion
STRAP = 0.26    # met1 strap width
# Fingers up to LICOLUMN wide carry their current on li alone and meet met1 only at the top, which
# keeps the drain and source straps of a finger from running side by side over the diffusion. The
# li column's drop stays under 1 mV at these devices' finger currents.
LICOLUMN, STRAPREACH = 4.5, 0.6
TRACKW, TRACKP = 0.3, 0.5  # met2 track width and pitch
SENSEGAP = 0.3  # more space beside a sensitive track
TRUNKW, TRUNKP = 0.4, 0.8  # met3 trunk width and pitch
UNITGAP = 0.5   # between units of one body
WELLGAP = 1.6   # between units of different bodies or types
MAXDIFF = 10.0  # longest diffusion of a unit beside its tap
CAPM_M3 = 0.2   # met3 past capm
CAPGAP = 2.0    # between capacitors
LEADW, LEADP = 0.4, 0.8  # met4 lead width and pitch of the capacitors
# A couple's crossing at the axis: the climbing twin's halves end CROSSING from the axis and meet
# on a met3 bridge, which keeps the first trunk slot on each side free; the other twin steps down
# on a met2 jog JOG either side of the axis. No pin of a couple comes nearer than AXISCLEAR.
CROSSING, JOG, AXISCLEAR = 0.35, 0.15, 0.55


def nm(um):
    """um to nm on the 5 nm grid."""
    return int(round(um * 200)) * 5


# NETLIST

def read_subcircuits(folder):
    """{name: (ports, [(instance, nodes, model, params)])} from the circuit files, capacitors skipped."""
    subs, current = {}, None
    for name in FILES:
        lines = []
        for raw in (folder / name).read_text().splitlines():
            raw = raw.split("$")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw.strip() and not raw.lstrip().startswith("*"):
                lines.append(raw.strip())
        for line in lines:
            words = line.lower().split()
            if words[0] == ".subckt":
                current = words[1]
                subs[current] = ([w for w in words[2:] if "=" not in w], [])
            elif words[0] == ".ends":
                current = None
            elif current and words[0][0] == "x":
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                rest = [w for w in words[1:] if "=" not in w]
                subs[current][1].append((words[0], rest[:-1], rest[-1], params))
            elif current and words[0][0] not in "c":
                raise SystemExit(f"prop_amp.py: cannot draw element {words[0]} of {current}")
    return subs


def value(text):
    scale = {"u": 1, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text)
    number, unit = float(match.group(1)), match.group(2)
    return number * scale.get(unit[:1], 1) if unit else number


def flatten(subs, name, prefix="", nets=None):
    """Kit devices of the subcircuit with flat names (xfc.xin1) and flat nets (xfc.tail or a port)."""
    ports, elements = subs[name]
    nets = nets or {p: p for p in ports}
    devices = []
    for instance, nodes, model, params in elements:
        mapped = [nets.get(n, prefix + n) for n in nodes]
        m = int(value(params.get("m", "1")))
        if model in subs:
            inner = dict(zip(subs[model][0], mapped))
            for k in range(m):
                devices += flatten(subs, model, prefix + instance + (f"_{k}" if m > 1 else "") + ".", inner)
        elif model.startswith("sky130_fd_pr__cap_mim"):
            for k in range(m):  # m copies, each drawn whole
                devices.append({"name": prefix + instance + (f"_{k}" if k else ""), "kind": model[14:],
                                "w": value(params["w"]), "l": value(params["l"]), "top": mapped[0], "bottom": mapped[1]})
        elif model.startswith("sky130_fd_pr__"):
            # m devices of nf fingers each: nf * m fingers of w / nf
            nf = int(params.get("nf", 1))
            devices.append({"name": prefix + instance, "kind": model[14:], "w": value(params["w"]) / nf,
                            "l": value(params["l"]), "nf": nf * m, **dict(zip("dgsb", mapped))})
        else:
            raise SystemExit(f"prop_amp.py: {prefix + instance} uses {model}, which no file defines")
    return devices


# DRAWING

class Shapes:
    """Rectangles in um on layers, and the pins that rise to the channel above."""

    def __init__(self):
        self.boxes = []  # (layer, x0, y0, x1, y1)
        self.pins = []   # (x, y0, net, kind) kind: "m1" strap or "m3" capacitor strap

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def moved(self, dx, flip=False):
        out = Shapes()
        f, dx = -1 if flip else 1, round(dx * 200) / 200  # keep every edge on the 5 nm grid
        out.boxes = [(la, f * x0 + dx, y0, f * x1 + dx, y1) for la, x0, y0, x1, y1 in self.boxes]
        out.boxes = [(la, min(a, c), b, max(a, c), d) for la, a, b, c, d in out.boxes]
        out.pins = [(f * x + dx, y, net, kind) for x, y, net, kind in self.pins]
        return out

    def span(self):
        return min(b[1] for b in self.boxes), max(b[3] for b in self.boxes)


def column(shapes, layer, x, y0, y1, size, pitch):
    """A column of square cuts of the given size centred on x between y0 and y1."""
    n = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    start = (y0 + y1) / 2 - ((n - 1) * pitch + size) / 2
    for i in range(n):
        shapes.box(layer, x - size / 2, start + i * pitch, x + size / 2, start + i * pitch + size)


def contact_stack(shapes, x, y0, y1, net, tap=False, reach=None):
    """licon, li, mcon and a met1 strap rising from a source, drain or tap column; with reach, the
    met1 strap and its mcons cover only that much of the column's top."""
    margin = 0.12 if tap else 0.06
    column(shapes, LICON, x, y0 + margin, y1 - margin, 0.17, 0.34)
    lo, hi = y0 + margin - 0.08, y1 - margin + 0.08
    if hi - lo < 0.45:
        lo, hi = (lo + hi) / 2 - 0.225, (lo + hi) / 2 + 0.225
    shapes.box(LI, x - 0.085, lo, x + 0.085, hi)
    strap = max(lo, hi - reach) if reach else lo
    column(shapes, MCON, x, strap + 0.06, hi, 0.17, 0.36)
    shapes.pins.append((x, strap, net, "m1"))


def mos_unit(device, fingers, dummy=False):
    """One unit of a MOS: a tap column, the fingers on one diffusion and the gate strap.

    Local x starts at the tap's left edge; y = 0 is the diffusion's bottom. A dummy puts every
    terminal on the body net."""
    s = Shapes()
    p = device["kind"].startswith("pfet")
    w, l = device["w"], device["l"]  # w of one finger
    w = round(w * 200) / 200
    body = device["b"]
    d, g, src = (body, body, body) if dummy else (device["d"], device["g"], device["s"])
    tap_h = max(w, 0.6)
    # tap
    s.box(TAP, 0, 0, TAPW, tap_h)
    s.box(NSDM if p else PSDM, -IMPLANT, -IMPLANT, TAPW + TAPGAP / 2, tap_h + IMPLANT)
    contact_stack(s, TAPW / 2, 0, tap_h, body, tap=True)
    # diffusion and fingers
    x0 = TAPW + TAPGAP
    length = fingers * (l + GAP) + GAP
    x1 = x0 + length
    s.box(DIFF, x0, 0, x1, w)
    s.box(PSDM if p else NSDM, x0 - TAPGAP / 2, -IMPLANT, x1 + IMPLANT, w + IMPLANT)
    if device["kind"].endswith("lvt"):
        s.box(LVTN, x0 - IMPLANT, -IMPLANT, x1 + IMPLANT, w + IMPLANT)
    if p:
        s.box(NWELL, -WELL, -WELL, x1 + WELL, max(w, tap_h) + WELL)
    centres = []
    series = device.get("series") and not dummy
    for i in range(fingers + 1):
        xc = x0 + GAP / 2 + i * (l + GAP)
        if not series:
            contact_stack(s, xc, 0, w, src if i % 2 == 0 else d, reach=STRAPREACH if w <= LICOLUMN else None)
        elif i in (0, fingers):  # the inner diffusions of a series unit stay uncontacted
            contact_stack(s, xc, 0, w, src if i == 0 else d, reach=STRAPREACH if w <= LICOLUMN else None)
        if i < fingers:
            gx = xc + GAP / 2
            s.box(POLY, gx, -ENDCAP, gx + l, w + 0.15)
            centres.append(gx + l / 2)
    # gate bar: poly over the finger tops, licons, li to the strap past the diffusion's end
    by = w + 0.15
    gs = x1 + 0.3
    s.box(POLY, centres[0] - 0.165, by, centres[-1] + 0.165, by + 0.37)
    for xc in centres:
        s.box(LICON, xc - 0.085, by + 0.1, xc + 0.085, by + 0.27)
    s.box(NPC, centres[0] - 0.185, by, centres[-1] + 0.185, by + 0.37)
    s.box(LI, centres[0] - 0.165, by + 0.1, gs + 0.165, by + 0.27)
    s.box(MCON, gs - 0.085, by + 0.1, gs + 0.085, by + 0.27)
    s.pins.append((gs, by + 0.04, g, "m1"))
    return s


def cap_unit(device):
    """A MIM capacitor with capm's lower left corner at the origin: capm of w x l on its met3 plate,
    and a met4 top plate over an array of via3."""
    s = Shapes()
    w, l = device["w"], device["l"]
    s.box(CAPM, 0, 0, w, l)
    s.box(MET3, -CAPM_M3, -CAPM_M3, w + CAPM_M3, l + CAPM_M3)
    s.box(MET4, 0, 0, w, l)
    pitch = 2.0
    n = max(1, int((w - 0.6) / pitch) + 1), max(1, int((l - 0.6) / pitch) + 1)
    for i in range(n[0]):
        for j in range(n[1]):
            x = w / 2 + (i - (n[0] - 1) / 2) * pitch
            y = l / 2 + (j - (n[1] - 1) / 2) * pitch
            s.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    return s


def mos_cap(device, columns):
    """A MOS capacitor as rows of fingers on shared diffusion, its source, drain and body on the tap
    stripes between the rows and its gate on one bar per row.

    The diffusion starts at the origin; the gate and body buses stand past its right end, which
    faces the array. Returns the shapes and the x of the gate bus and the body bus."""
    s = Shapes()
    p = device["kind"].startswith("pfet")
    w, l, nf = device["w"], device["l"], device["nf"]
    rows = -(-nf // columns)
    length = columns * (l + GAP) + GAP
    gate_x, body_x = length + 0.5, length + 1.4
    pitch = TAPW + TAPGAP + w + 0.82  # the gate bar and its licons clear the next tap

    def tap(y):
        s.box(TAP, 0, y, length, y + TAPW)
        s.box(NSDM if p else PSDM, -IMPLANT, y - IMPLANT, length + IMPLANT, y + TAPW + TAPGAP / 2)
        across(LICON, y + 0.12, 0.1, length - 0.1, 0.17, 0.34)
        s.box(LI, 0.02, y + 0.04, length - 0.02, y + 0.37)
        across(MCON, y + 0.12, 0.1, length - 0.1, 0.17, 0.36)
        s.box(MET1, 0.04, y + 0.06, body_x + 0.2, y + 0.35)

    def across(layer, y, x0, x1, size, step):
        n = max(1, int((x1 - x0 - size) / step + 1e-9) + 1)
        start = (x0 + x1) / 2 - ((n - 1) * step + size) / 2
        for i in range(n):
            s.box(layer, start + i * step, y, start + i * step + size, y + size)

    for row in range(rows):
        y = row * pitch
        tap(y)
        yd = y + TAPW + TAPGAP
        fingers = min(columns, nf - row * columns)
        right = fingers * (l + GAP) + GAP
        s.box(DIFF, 0, yd, right, yd + w)
        s.box(PSDM if p else NSDM, -IMPLANT, yd - TAPGAP / 2, right + IMPLANT, yd + w + 0.62)
        # sources and drains drop on li to the tap stripe below
        for i in range(fingers + 1):
            xc = GAP / 2 + i * (l + GAP)
            column(s, LICON, xc, yd + 0.06, yd + w - 0.06, 0.17, 0.34)
            s.box(LI, xc - 0.085, y + 0.04, xc + 0.085, yd + w + 0.02)
        for i in range(fingers):
            s.box(POLY, GAP + i * (l + GAP), yd - ENDCAP, GAP + i * (l + GAP) + l, yd + w + 0.15)
        by = yd + w + 0.15
        s.box(POLY, GAP, by, right - GAP, by + 0.37)
        s.box(NPC, GAP, by, right - GAP, by + 0.37)
        for i in range(fingers):
            across(LICON, by + 0.1, GAP + i * (l + GAP) + 0.1, GAP + i * (l + GAP) + l - 0.1, 0.17, 0.5)
        s.box(LI, GAP + 0.02, by + 0.1, right - GAP - 0.02, by + 0.27)
        across(MCON, by + 0.1, GAP + 0.1, right - GAP - 0.1, 0.17, 0.5)
        s.box(MET1, GAP + 0.04, by + 0.05, gate_x + 0.2, by + 0.32)
        s.box(VIA1, gate_x - 0.075, by + 0.11, gate_x + 0.075, by + 0.26)
    top = rows * pitch
    tap(top)
    if p:
        s.box(NWELL, -WELL - IMPLANT, -WELL - IMPLANT, length + WELL + IMPLANT, top + TAPW + WELL + IMPLANT)
    s.box(MET2, gate_x - 0.2, pitch - 0.67, gate_x + 0.2, top - 0.3)
    s.box(MET1, body_x - 0.2, 0.06, body_x + 0.2, top + 0.35)
    return s, gate_x, body_x


def split(n, parts):
    """n fingers in parts units, as even as possible, larger units outside."""
    parts = max(1, min(parts, n))
    sizes = [n // parts + (1 if i < n % parts else 0) for i in range(parts)]
    return sizes


def row_units(entry, devices, used):
    """[(device, fingers, dummy, flip)] of one row entry, from left to right."""
    def take(name):
        if isinstance(name, tuple) and name[0] == "series":
            return series_unit(name[1])
        if name not in devices:
            return None
        used[name] += 1
        device = devices[name]
        if name in SHARES:
            shares = split(device["nf"], SHARES[name])
            if used[name] > len(shares):
                raise SystemExit(f"prop_amp.py: {name} is placed more than {SHARES[name]} times")
            device = dict(device, nf=shares[used[name] - 1])
        return device

    def series_unit(prefix):
        parts = []
        while f"{prefix}.x{len(parts) + 1}" in devices:
            parts.append(devices[f"{prefix}.x{len(parts) + 1}"])
        if not parts:
            return None
        first = parts[0]
        for upper, lower in zip(parts, parts[1:]):
            if upper["s"] != lower["d"]:
                raise SystemExit(f"prop_amp.py: {prefix} is no series chain")
        for part in parts:
            if (part["kind"], part["w"], part["l"], part["nf"], part["g"], part["b"]) != \
                    (first["kind"], first["w"], first["l"], 1, first["g"], first["b"]):
                raise SystemExit(f"prop_amp.py: the fingers of {prefix} differ")
        for k in range(len(parts)):
            used[f"{prefix}.x{k + 1}"] += 1
        return dict(first, name=prefix, nf=len(parts), s=parts[-1]["s"], series=True)

    def group(names):
        return names if isinstance(names, tuple) else (names,)

    if isinstance(entry, str):
        device = take(entry)
        return [(device, device["nf"], False, False)] if device else []
    if entry[0] == "cc":
        names_a = group(entry[1])
        names_b = group(entry[2]) if entry[2] else (None,) * len(names_a)
        counts = entry[3] if isinstance(entry[3], tuple) else (entry[3],) * len(names_a)
        centre = [take(name) for name in (entry[4] if len(entry) > 4 else [])]
        centre = [(d, d["nf"], False, False) for d in centre if d]
        left, right = [], []  # left from the outside in, right from the axis out
        for name_a, name_b, n in zip(names_a, names_b, counts):
            a, b = take(name_a), name_b and take(name_b)
            if not a:
                continue
            if b and b["nf"] != a["nf"]:
                raise SystemExit(f"prop_amp.py: {name_a} and {name_b} differ in fingers, so cannot mirror")
            # The left half takes the larger half of A and the smaller of B. The right half is the
            # left's mirror image with A and B exchanged, so that B is A's mirror image.
            side = max(1, n // 2)
            sa = split(-(-a["nf"] // 2), side)
            sb = split(b["nf"] // 2, side) if b else []
            units = []
            for i in range(len(sa)):
                pair = [(a, sa[i]), (b, sb[i] if i < len(sb) else 0)]
                units += [u for u in (pair if i % 2 == 0 else pair[::-1]) if u[1]]
            if b:
                mirrored = [(b if d is a else a, f) for d, f in units[::-1]]
            else:
                mirrored = [(a, f) for f in split(a["nf"] // 2, side)[::-1] if f]
            left += [(d, f, False, False) for d, f in units]
            right = [(d, f, False, True) for d, f in mirrored] + right
        if not left:
            return centre
        left.insert(0, (left[0][0], 1, True, False))
        right.append((right[-1][0], 1, True, True))
        return left + centre + right
    if entry[0] == "mirror":
        left, right, centre = [], [], []
        for a, b in entry[1]:
            for name, side, flip in ((a, left, False), (b, right, True)):
                device = take(name)
                if device:
                    side.append((device, device["nf"], False, flip))
        for name in entry[2]:
            device = take(name)
            if device:
                centre.append((device, device["nf"], False, False))
        if left and right:  # a dummy finger at each end
            left.insert(0, (left[0][0], 1, True, False))
            right.insert(0, (right[0][0], 1, True, True))
        return left + centre + right[::-1]
    raise SystemExit(f"prop_amp.py: unknown row entry {entry!r}")


def short(units):
    """Units split so that no diffusion runs more than MAXDIFF from its tap (latch-up rules)."""
    out = []
    for device, fingers, dummy, flip in units:
        most = max(1, int((MAXDIFF - GAP) / (device["l"] + GAP)))
        if device.get("series") and not dummy:
            if fingers > most:
                raise SystemExit(f"prop_amp.py: the series unit {device['name']} is too long")
            out.append((device, fingers, dummy, flip))
            continue
        sizes = split(fingers, -(-fingers // most))
        out += [(device, f, dummy, flip) for f in (sizes[::-1] if flip else sizes)]
    return out


def body_key(device):
    return ("p" if device["kind"].startswith("pfet") else "n", device["b"] if device["kind"].startswith("pfet") else "")


def draw(circuits, out):
    subs = read_subcircuits(circuits)
    if TOP not in subs:
        raise SystemExit(f"prop_amp.py: no .subckt {TOP} in {circuits}")
    ports = subs[TOP][0]
    flat = flatten(subs, TOP)
    devices = {d["name"]: d for d in flat}
    for d in flat:
        if d["kind"].startswith("nfet") and d["b"] != "vss":
            raise SystemExit(f"prop_amp.py: {d['name']} has its body on {d['b']}; only vss taps the substrate")

    for name, count in FINGERS.items():
        if name in devices:
            devices[name]["nf"] *= count
            devices[name]["w"] /= count

    used, rows = defaultdict(int), []
    for spec in ROWS:
        units = []
        for entry in spec:
            units += row_units(entry, devices, used)
        rows.append(short(units))
    for name, count in used.items():
        if count != SHARES.get(name, 1):
            raise SystemExit(f"prop_amp.py: {name} is placed {count} times")
    caps = [[devices[n] for n in column if n in devices] for column in CAPS]
    for column in CAPS:
        used.update({n: 1 for n in column})
    stacked = {}  # MIM name: the MOS capacitor stacked on it
    for name, mim in MOSCAPS.items():
        if name in devices:
            d = devices[name]
            if not d["d"] == d["s"] == d["b"]:
                raise SystemExit(f"prop_amp.py: {name} is no MOS capacitor: its source, drain and body differ")
            if not any(mim == c["name"] for column in caps for c in column):
                raise SystemExit(f"prop_amp.py: {name} has no MIM {mim} to stand on")
            stacked[mim] = d
            used[name] = 1
    extra = [d for d in flat if d["name"] not in used]
    for d in extra:
        if d["kind"].startswith("cap"):
            # beside the capacitors of its nets if any, since a net's leads all leave one column
            held = {d["top"], d["bottom"]} - set(DOUBLED)
            home = [column for column in caps if any(held & {c["top"], c["bottom"]} for c in column)]
            (home[0] if home else min(caps, key=len)).append(d)
    if [d for d in extra if not d["kind"].startswith("cap")]:
        units = [(d, d["nf"], False, False) for d in extra if not d["kind"].startswith("cap")]
        rows.append(short(sorted(units, key=lambda u: body_key(u[0]))))
    if extra:
        print("prop_amp.py: placed in extra rows:", " ".join(d["name"] for d in extra))

    def twin(net):
        for a, b in PAIRS:
            if net == a:
                return b
        for a, b in PAIRED_PREFIXES:
            if net.startswith(a):
                return b + net[len(a):]
        return None

    def partner(net):
        """The twin of a net of either half, or None."""
        for a, b in PAIRS:
            if net in (a, b):
                return b if net == a else a
        for a, b in PAIRED_PREFIXES:
            for this, other in ((a, b), (b, a)):
                if net.startswith(this):
                    return other + net[len(this):]
        return None

    # ROWS AND CHANNELS
    placed = []
    y = 0.0
    channels = []  # per row: {net: (y of its track, [pins])}
    guards = []  # per row: [(supply, y of a further track)]
    crossings = []  # per row: {net of a couple: y of its right half}
    lower = defaultdict(int)  # per net: channels in which it climbed over its couple's crossing
    for index, items in enumerate(rows):
        drawn = []
        x, previous, flipped = 0.0, None, False
        for device, fingers, dummy, flip in items:
            shapes, key = mos_unit(device, fingers, dummy), body_key(device)
            lo, hi = shapes.span()
            if previous is not None:
                # the right half keeps the axis clear for the couples' crossings
                x += UNITGAP if key == previous and not (flip and not flipped) else WELLGAP
            # Each unit takes a slot of whole 10 nm steps, padded on its inner side, so that the
            # row's middle falls on the 5 nm grid and the halves mirror exactly.
            slot = math.ceil(round((hi - lo) * 100, 6)) / 100
            pad = slot - (hi - lo)
            shapes = shapes.moved(x + pad + hi, flip=True) if flip else shapes.moved(x - lo)
            drawn.append(shapes)
            x += slot
            previous, flipped = key, flip
        # fill the n-well gaps between neighbours of one body
        for (a, ua), (b, ub) in zip(zip(drawn, items), zip(drawn[1:], items[1:])):
            if body_key(ua[0])[0] == "p" and body_key(ua[0]) == body_key(ub[0]):
                wa = [bx for bx in a.boxes if bx[0] == NWELL][0]
                wb = [bx for bx in b.boxes if bx[0] == NWELL][0]
                a.boxes.append((NWELL, wa[3] - 0.1, max(wa[2], wb[2]), wb[1] + 0.1, min(wa[4], wb[4])))
        top = 0.0
        shifted = []
        for shapes in drawn:
            s = shapes.moved(-x / 2)
            s.boxes = [(la, x0, y0 + y, x1, y1 + y) for la, x0, y0, x1, y1 in s.boxes]
            s.pins = [(px, py + y, net, k) for px, py, net, k in s.pins]
            shifted.append(s)
            top = max(top, max(b[4] for b in s.boxes if b[0] not in (NWELL, NSDM, PSDM, LVTN)))
        placed += shifted
        nets = defaultdict(list)
        for s in shifted:
            for pin in s.pins:
                nets[pin[2]].append(pin)
        # Twins take mirrored places in the channel, so that each one runs beside the twin of what
        # runs beside the other. Twins with their pins on their own halves share one track height,
        # split at the axis. Twins spread over both halves (a couple) sit side by side above the
        # other nets, each couple between two tracks of the row's supply, and trade heights at the
        # axis: the lower track on the left goes on as the upper one on the right. So each twin's
        # left half mirrors the other's right half, straps and neighbours alike.
        def halves(a, b):
            xa, xb = [p[0] for p in nets[a]], [p[0] for p in nets[b]]
            return max(xa) <= -0.65 and min(xb) >= 0.65
        twins = [(a, twin(a)) for a in sorted(nets) if twin(a) in nets]
        split_pairs = [pair for pair in twins if halves(*pair)]
        couples = [pair for pair in twins if pair not in split_pairs]
        # the twin that climbs over the crossing on met3 takes turns
        couples = [(b, a) if lower[a] > lower[b] else (a, b) for a, b in couples]
        for a, _ in couples:
            lower[a] += 1
        paired = {n for pair in twins for n in pair}
        supply = [n for n in TRACK_ORDER if n in nets][:1]
        rest = [n for n in TRACK_ORDER if n in nets and n not in supply]
        rest += sorted(n for n in nets if n not in TRACK_ORDER and n not in paired)
        levels = [[n] for n in supply] + [[n] for n in rest]
        last = max((i for i, level in enumerate(levels) if level[0] in SWITCHING), default=None)
        if supply and last is not None and (last + 1 < len(levels) or couples or split_pairs):
            levels.insert(last + 1, [None])
        for a, b in couples:
            levels += ([[None]] if supply else []) + [[a], [b]]  # None: a further supply track
        if couples and supply:
            levels.append([None])
        levels += [list(pair) for pair in split_pairs]
        tracks, ty, guard = {}, top + 0.6, []
        for i, level in enumerate(levels):
            if i and any(n in SENSITIVE for n in level + levels[i - 1]):
                ty += SENSEGAP
            for net in level:
                if net is None:
                    guard.append((supply[0], ty))
                else:
                    tracks[net] = (ty, nets[net])
            ty += TRACKP
        crossed = {}  # per net of a couple: y of its right half
        for a, b in couples:
            if all(abs(p[0]) >= AXISCLEAR for n in (a, b) for p in nets[n]) and \
                    all(any(p[0] < 0 for p in nets[n]) and any(p[0] > 0 for p in nets[n]) for n in (a, b)):
                crossed[a], crossed[b] = tracks[b][0], tracks[a][0]
        guards.append(guard)
        channels.append(tracks)
        crossings.append(crossed)
        y = ty + 1.3

    # TRUNKS
    # Every net in more than one channel, on a capacitor or at a port gets a vertical met3 trunk
    # over the array, at the slot that adds least to its tracks.
    where = defaultdict(set)
    for i, tracks in enumerate(channels):
        for net in tracks:
            where[net].add(i)
    capnets = {d[k] for column in caps for d in column for k in ("top", "bottom")}
    capnets |= {d[k] for d in stacked.values() for k in ("g", "b")}
    trunked = [n for n in ports if n in where or n in capnets]
    trunked += sorted(n for n in where if n not in trunked and len(where[n]) > 1)
    trunked += sorted(capnets - set(trunked))
    half_width = max(max(b[3], -b[1]) for s in placed for b in s.boxes)
    slots = int(half_width / TRUNKP)
    cap_edge = slots * TRUNKP + 2.5  # inner edge of each capacitor column

    side = {}
    for direction, column in zip((-1, 1), caps):
        for d in column:
            mos = stacked.get(d["name"])
            for net in (d["top"], d["bottom"]) + ((mos["g"], mos["b"]) if mos else ()):
                if net not in DOUBLED:
                    if side.get(net, direction) != direction:
                        raise SystemExit(f"prop_amp.py: {net} has capacitors in both columns")
                    side[net] = direction
    reach = defaultdict(list)  # per net: (lo, hi) of its pins in each channel
    for tracks in channels:
        for net, (ty, pins) in tracks.items():
            xs = [p[0] for p in pins]
            reach[net].append((min(xs) - 0.5, max(xs) + 0.5))
    leads_per_net = defaultdict(int)
    for column in caps:
        for d in column:
            leads_per_net[d["top"]] += 1
            leads_per_net[d["bottom"]] += 1
            if d["name"] in stacked:
                leads_per_net[stacked[d["name"]]["g"]] += 1
                leads_per_net[stacked[d["name"]]["b"]] += 1

    def cost(net, k):
        x = k * TRUNKP
        extra = sum(max(0, lo - x, x - hi) for lo, hi in reach[net])
        return extra + 0.2 * leads_per_net[net] * (cap_edge - abs(x))

    trunk_x, taken, guarded = {}, set(), set()

    def claim(net, k):
        trunk_x.setdefault(net, []).append(k * TRUNKP)
        taken.add(k)
        if net in SENSITIVE:
            guarded.update((k - 1, k + 1))

    def free(net, k):
        near = net in SENSITIVE or net in SWITCHING  # a switching line stays off a sensitive trunk's side
        return abs(k) <= slots and k not in taken and not (near and k in guarded)

    for i, net in enumerate(n for n in DOUBLED if n in trunked):
        claim(net, -slots + i)
        claim(net, slots - i)
    pairs = [(n, twin(n)) for n in trunked if twin(n) in where or twin(n) in capnets]
    singles = [n for n in trunked if n not in trunk_x and not any(n in p for p in pairs)]
    rank = {net: i for i, net in enumerate(SENSITIVE)}
    pairs.sort(key=lambda p: rank.get(p[0], rank.get(p[1], len(rank))))
    singles.sort(key=lambda n: rank.get(n, len(rank)))
    order = [("pair", p) for p in pairs if p[0] in rank or p[1] in rank]
    order += [("single", n) for n in singles if n in rank]
    order += [("pair", p) for p in pairs if p[0] not in rank and p[1] not in rank]
    order += [("single", n) for n in singles if n not in rank]
    def claim_mirrored(left, right):
        options = [k for k in range(2, slots + 1) if free(left, -k) and free(right, k)]
        if not options:
            raise SystemExit(f"prop_amp.py: no free trunk slots for {left} and {right}")
        k = min(options, key=lambda k: (cost(left, -k) + cost(right, k), k))
        claim(left, -k)
        claim(right, k)

    # A net of neither half gets a trunk on each side, so that both halves run beside it alike.
    for kind, item in order:
        left, right = item if kind == "pair" else (item, item)
        claim_mirrored(left, right)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    layers = {}

    def put(layer, x0, y0, x1, y1):
        if layer not in layers:
            layers[layer] = layout.layer(*layer)
        cell.shapes(layers[layer]).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    for s in placed:
        for la, x0, y0, x1, y1 in s.boxes:
            put(la, x0, y0, x1, y1)

    # TRACKS
    spans = defaultdict(list)  # per trunk: y of what it joins
    height = defaultdict(list)  # per net: y of its tracks

    def rail(net, ty, pins, lo, hi, trunks):
        for x in trunks:
            lo, hi = min(lo, x - TRUNKW / 2 - 0.1), max(hi, x + TRUNKW / 2 + 0.1)
            spans[net, x] += [ty, ty + TRACKW]
            put(VIA2, x - 0.1, ty + TRACKW / 2 - 0.1, x + 0.1, ty + TRACKW / 2 + 0.1)
        height[net].append(ty)
        put(MET2, lo, ty, hi, ty + TRACKW)
        for px, py, _, _ in pins:
            yc = ty + TRACKW / 2
            put(MET1, px - STRAP / 2, py, px + STRAP / 2, yc + 0.16)
            put(VIA1, px - 0.075, yc - 0.075, px + 0.075, yc + 0.075)

    for tracks, guard, crossed in zip(channels, guards, crossings):
        for net, (ty, pins) in list(tracks.items()) + [(net, (ty, [])) for net, ty in guard]:
            trunks = trunk_x.get(net, [])
            if net not in crossed:
                xs = [p[0] for p in pins or tracks[net][1]]
                rail(net, ty, pins, min(xs) - 0.5, max(xs) + 0.5, trunks)
                continue

            # couple crossing at the axis
            right = crossed[net]
            climbs = right > ty
            end = CROSSING if climbs else JOG  # of the left half; the right half starts at -end
            left_pins = [p for p in pins if p[0] < 0]
            right_pins = [p for p in pins if p[0] > 0]
            rail(net, ty, left_pins, min(p[0] for p in left_pins) - 0.5, -end if climbs else end,
                 [x for x in trunks if x < 0])
            rail(net, right, right_pins, end if climbs else -end, max(p[0] for p in right_pins) + 0.5,
                 [x for x in trunks if x > 0])
            if climbs:
                xv = CROSSING + 0.185  # via2 with its met2 end enclosure
                put(VIA2, -xv - 0.1, ty + 0.05, -xv + 0.1, ty + 0.25)
                put(VIA2, xv - 0.1, right + 0.05, xv + 0.1, right + 0.25)
                put(MET3, -xv - 0.165, ty - 0.015, xv + 0.165, ty + 0.315)
                put(MET3, xv - 0.165, ty - 0.015, xv + 0.165, right + 0.315)
            else:
                put(MET2, -JOG, right, JOG, ty + TRACKW)

    # CAPACITORS
    # Each column is stacked from the bottom, every capacitor as near as it can be to the middle of
    # its held net's tracks. The top plate's lead leaves the capm's inner edge on met4; the met3
    # plate's lead starts from a tab beside it with a via3.
    middle = (min(min(v) for v in height.values()) + max(max(v) for v in height.values())) / 2

    def level(net):
        ys = height[net] + height[partner(net)] if partner(net) else height[net]
        return (min(ys) + max(ys)) / 2 if ys else middle

    arrays = {name: mos_cap(d, MOSCAP_COLUMNS) for name, d in stacked.items()}

    def footprint(d, below):
        """Height of a capacitor's place with its MOS capacitor, the y its place aims at, the
        array's share of the height and the array's own lowest y."""
        l = d["l"]
        array, low = 0.0, 0.0
        if d["name"] in arrays:
            ys = [b[k] for b in arrays[d["name"]][0].boxes for k in (2, 4)]
            low = min(ys)
            array = max(ys) - low + CAPGAP
        target = level(d["top"]) - l / 2 - CAPM_M3 - (array if below else 0)
        return l + 2 * CAPM_M3 + array, target, array, low

    def nearest(height, target, taken):
        options = [max(target, -CAPM_M3)] + [hi + CAPGAP for _, hi in taken]
        options += [lo - CAPGAP - height for lo, _ in taken]
        options = [math.ceil(y * 200 - 1e-6) / 200 for y in options if y >= -CAPM_M3]
        options = [y for y in options
                   if all(y + height + CAPGAP <= lo + 1e-6 or y >= hi + CAPGAP - 1e-6 for lo, hi in taken)]
        return min(options, key=lambda y: (abs(y - target), y))

    # Twin capacitors sit level with each other in the two columns, so that their leads mirror.
    twin_of = {}
    for d in caps[0]:
        for e in caps[1]:
            if (partner(d["top"]) == e["top"] and (d["w"], d["l"]) == (e["w"], e["l"])
                    and d["name"] not in stacked and e["name"] not in stacked):
                twin_of[d["name"]], twin_of[e["name"]] = e, d

    def stack(below):
        """Per column [(capacitor, y of its capm, y of its MOS capacitor or None)] and the columns'
        (top, total shift from the levels).

        Each capacitor, with its MOS capacitor below or above it, takes the free place nearest its
        level, so that the small ones can drop into gaps. Then each pair of twins goes in level
        with each other, where its level and the height it adds cost least, and pushes whatever
        lies above it in either column further up."""
        columns = ([], [])  # per column [lo, hi, capacitor, capm above lo, array above lo or None]
        for side in (0, 1):
            for d in sorted(caps[side], key=lambda d: level(d["top"])):
                if d["name"] in twin_of:
                    continue
                height, target, array, low = footprint(d, below[side])
                y = nearest(height, target, [(lo, hi) for lo, hi, *_ in columns[side]])
                if not array:
                    columns[side].append([y, y + height, d, CAPM_M3, None])
                elif below[side]:
                    columns[side].append([y, y + height, d, array + CAPM_M3, -low])
                else:
                    columns[side].append([y, y + height, d, CAPM_M3, height - array + CAPGAP - low])

        def pushed(column, y, height):
            """The column with a place from y to y + height taken and what lies in the way moved up."""
            out, floor = [], None
            for lo, hi, *rest in sorted(column, key=lambda item: item[0]):
                if hi + CAPGAP <= y + 1e-6:
                    out.append([lo, hi, *rest])
                    continue
                floor = max(floor if floor is not None else y + height + CAPGAP, lo)
                out.append([floor, floor + hi - lo, *rest])
                floor += hi - lo + CAPGAP
            return out

        def top(column):
            return max((hi for _, hi, *_ in column), default=0.0)

        for d in sorted(caps[0], key=lambda d: level(d["top"])):
            if d["name"] not in twin_of:
                continue
            height, target, _, _ = footprint(d, False)
            floors = [-CAPM_M3] + [hi + CAPGAP for column in columns for _, hi, *_ in column]
            best = None
            for floor in floors:
                y = math.ceil(max(target, floor) * 200 - 1e-6) / 200
                trial = [pushed(column, y, height) for column in columns]
                rise = max(map(top, trial)) - max(map(top, columns))
                cost = abs(y - target) + 4 * max(rise, 0.0)
                if best is None or cost < best[0]:
                    best = (cost, y, trial)
            _, y, columns = best
            columns = list(columns)
            for side, c in ((0, d), (1, twin_of[d["name"]])):
                columns[side].append([y, y + height, c, CAPM_M3, None])

        places = tuple([(c, lo + at, None if array is None else lo + array) for lo, _, c, at, array in column]
                       for column in columns)
        shift = sum(abs(y0 + d["l"] / 2 - level(d["top"])) for column in places for d, y0, _ in column)
        return places, (max(map(top, columns)), shift)

    options = [(left, right) for left in (False, True) for right in (False, True)]
    columns = min((stack(below) for below in options), key=lambda option: option[1])[0]
    leads = []  # (net, trunk x, y, x of the end in the column)
    for direction, places in zip((-1, 1), columns):
        for d, y0, ya in places:
            w, l = d["w"], d["l"]
            if ya is not None:
                mos = stacked[d["name"]]
                shapes, gate_x, body_x = arrays[d["name"]]
                dx = -cap_edge - (body_x + 0.2)
                if direction > 0:
                    shapes, dx = shapes.moved(cap_edge + body_x + 0.2, flip=True), 0
                for box in shapes.moved(dx).boxes:
                    put(box[0], box[1], box[2] + ya, box[3], box[4] + ya)

                # leads from the gate and body buses
                rails = [b for b in shapes.boxes if b[0] == MET2]
                lo, hi = min(b[2] for b in rails) + ya + 0.1, max(b[4] for b in rails) + ya - 0.5
                yg = min(max(level(mos["g"]), lo), hi)
                yb = yg + 1.2 if yg + 1.2 <= hi else yg - 1.2
                for net, x, ly in ((mos["g"], gate_x, yg), (mos["b"], body_x, yb)):
                    x = direction * (cap_edge + 0.2) + (x - body_x) * -direction
                    if net == mos["b"]:
                        put(VIA1, x - 0.075, ly + 0.125, x + 0.075, ly + 0.275)
                        put(MET2, x - 0.25, ly - 0.05, x + 0.25, ly + 0.45)
                    put(VIA2, x - 0.1, ly + 0.1, x + 0.1, ly + 0.3)
                    put(MET3, x - 0.25, ly - 0.05, x + 0.25, ly + 0.45)
                    put(VIA3, x - 0.1, ly + 0.1, x + 0.1, ly + 0.3)
                    xt = min(trunk_x[net], key=lambda t: abs(t - x))
                    put(MET4, x + 0.2 * direction, ly, xt - (TRUNKW / 2 + 0.1) * direction, ly + LEADW)
                    put(VIA3, xt - 0.1, ly + 0.1, xt + 0.1, ly + 0.3)
                    spans[net, xt] += [ly, ly + LEADW]
                    leads.append((net, xt, ly, x + 0.2 * direction))
            x0 = -cap_edge - w if direction < 0 else cap_edge
            for box in cap_unit(d).moved(x0).boxes:
                put(box[0], box[1], box[2] + y0, box[3], box[4] + y0)
            edge = cap_edge * direction  # the capm edge that faces the array
            yt = min(max(level(d["top"]), y0 + 0.6), y0 + l - 0.6 - LEADW)
            yb = yt + 1.2 if yt + 1.2 + LEADW <= y0 + l else yt - 1.2
            top, plate = d["top"], d["bottom"]
            xt = min(trunk_x[top], key=lambda x: abs(x - edge))
            put(MET4, edge + 0.8 * direction, yt, xt - (TRUNKW / 2 + 0.1) * direction, yt + LEADW)
            xv = edge - 0.6 * direction
            put(MET3, edge, yb - 0.1, edge - 1.0 * direction, yb + LEADW + 0.1)
            put(VIA3, xv - 0.1, yb + LEADW / 2 - 0.1, xv + 0.1, yb + LEADW / 2 + 0.1)
            xb = min(trunk_x[plate], key=lambda x: abs(x - edge))
            put(MET4, xv + 0.2 * direction, yb, xb - (TRUNKW / 2 + 0.1) * direction, yb + LEADW)
            for net, x, ly, outer in ((top, xt, yt, edge + 0.8 * direction), (plate, xb, yb, xv + 0.2 * direction)):
                put(VIA3, x - 0.1, ly + LEADW / 2 - 0.1, x + 0.1, ly + LEADW / 2 + 0.1)
                spans[net, x] += [ly, ly + LEADW]
                leads.append((net, x, ly, outer))

    # MIRRORED LEADS
    # The lead of a net of neither half crosses the trunks of one half only. That net's trunk on
    # the other side gets a stub at the same height out to the column's edge, where the column
    # leaves room, so that the twins' trunks each cross one.
    def box_of(xt, ly, outer):
        inner = xt - math.copysign(TRUNKW / 2 + 0.1, outer)
        return min(inner, outer), ly, max(inner, outer), ly + LEADW

    boxes = [box_of(xt, ly, outer) for _, xt, ly, outer in leads]
    for net, xt, ly, outer in list(leads):
        if partner(net) or net in DOUBLED or -xt not in trunk_x[net]:
            continue
        stub = box_of(-xt, ly, -math.copysign(min(abs(outer), cap_edge - 0.5), outer))
        if any(stub[0] < b[2] + 0.3 and b[0] < stub[2] + 0.3 and stub[1] < b[3] + 0.3 and b[1] < stub[3] + 0.3
               for b in boxes):
            continue
        put(MET4, *stub)
        put(VIA3, -xt - 0.1, ly + LEADW / 2 - 0.1, -xt + 0.1, ly + LEADW / 2 + 0.1)
        spans[net, -xt] += [ly, ly + LEADW]
        boxes.append(stub)

    # Each trunk reaches as far as its mirror image does, whichever of the two a lead or track
    # joins, so that the trunks beside a twin run as far as those beside the other.
    for net, xs in trunk_x.items():
        for x in xs:
            ys = spans[net, x] + spans.get((partner(net) or net, -x), [])
            lo, hi = min(ys) - 0.2, max(ys) + 0.2
            if hi - lo < 1.0:
                hi = lo + 1.0
            put(MET3, x - TRUNKW / 2, lo, x + TRUNKW / 2, hi)
        if net in ports:
            x = xs[0]
            label = layout.layer(*LABEL[MET3])
            ys = spans[net, x]
            cell.shapes(label).insert(db.Text(net, db.Trans(nm(x), nm((min(ys) + max(ys)) / 2))))
    missing = [p for p in ports if p not in trunk_x]
    if missing:
        raise SystemExit(f"prop_amp.py: ports with no device: {' '.join(missing)}")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = cell.dbbox()
    print(f"prop_amp.py: wrote {out}, {box.width():.1f} x {box.height():.1f} um, {len(flat)} devices")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: prop_amp.py OUT.gds [CIRCUITS_FOLDER]")
    root = Path(__file__).resolve().parent.parent
    draw(Path(sys.argv[2]) if len(sys.argv) == 3 else root / "circuits", Path(sys.argv[1]))
