import os
import klayout.db as db

LIB = "SG13_dev"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = globals().get("gds") or os.path.join(ROOT, "build", "ardelt_integ1.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "nwell": (31, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "m3pin": (30, 2),
    "m3text": (30, 25), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}

PORTS = ["VINP", "VINN", "VREF", "OUTP", "OUTN", "FBP", "FBN", "IB", "CMS", "CMC",
         "PH1", "PH1B", "PH1D", "PH1DB", "PH2", "PH2B", "PH2D", "PH2DB", "D", "DB",
         "CAL", "GCAL", "GSEL", "RST", "VDD", "VSS"]
PROBES = ["XP", "XN"]

WIRE = 0.2          # Metal2/3/4 width
PITCH = 0.5         # track pitch
VIA = 0.19
GAP = 0.8           # between devices in a row

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ardelt_integ1")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# PCELL VARIANTS

cache = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cache:
        cell = layout.create_cell(name, LIB, params)
        if cell is None:
            raise RuntimeError(f"no PCell {name} {params}")
        shapes = {}
        for layer in ("m1", "poly", "activ"):
            found = set()
            it = cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))
            while not it.at_end():
                if not it.shape().is_text():
                    b = it.shape().dbbox().transformed(it.dtrans())
                    found.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
                it.next()
            shapes[layer] = sorted(found)
        cache[key] = (cell, cell.dbbox(), shapes)
    return cache[key]


class Device:
    """A placed PCell with local shapes and pins relative to its origin."""

    def __init__(self, name, cell, bbox, rotation=0):
        self.name, self.cell, self.bbox, self.rotation = name, cell, bbox, rotation
        self.shapes = []        # (layer, x1, y1, x2, y2)
        self.pins = []          # (x, ytop, net, layer of the drop)
        self.well = None

    def extent(self):
        x1, y1, x2, y2 = self.bbox.left, self.bbox.bottom, self.bbox.right, self.bbox.top
        for _, a, b, c, d in self.shapes:
            x1, y1, x2, y2 = min(x1, a), min(y1, b), max(x2, c), max(y2, d)
        return x1, y1, x2, y2


def mos(name, kind, w, l, ng, strips, gate, well=None):
    """MOS with strip nets left to right and the gate contacted below-left."""
    cell, bbox, shapes = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    act = max(shapes["activ"], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    metal = [b for b in shapes["m1"] if b[1] >= act[1] - 0.01 and b[3] <= act[3] + 0.01]
    metal = sorted({(b[0], b[2]) for b in metal})
    fingers = sorted({(b[0], b[2]) for b in shapes["poly"]})
    assert len(metal) == ng + 1 == len(strips), (name, metal, strips)
    dev = Device(name, cell, bbox)
    dev.well = well
    # vias at the foot of each strip, so that drops of neighbouring strips run side by side
    # only below the device
    ymid = round((act[1] + 0.225) / 0.005) * 0.005
    for (x1, x2), net in zip(metal, strips):
        x = (x1 + x2) / 2
        # tall enough for the Metal1 area rule on 0.3 um strips
        dev.shapes += [("m1", x - 0.105, ymid - 0.225, x + 0.105, ymid + 0.225),
                       ("via1", x - VIA / 2, ymid - VIA / 2, x + VIA / 2, ymid + VIA / 2)]
        dev.pins.append((x, ymid + 0.145, net, "m2"))
    # gate bar under the fingers, contact to the left of the active
    bar = act[1] - 0.18
    dev.shapes += [("poly", -0.55, bar - 0.3, fingers[-1][1], bar),
                   ("cont", -0.48, bar - 0.23, -0.32, bar - 0.07),
                   ("m1", -0.55, bar - 0.3, -0.25, bar),
                   ("via1", -0.495, bar - 0.245, -0.305, bar - 0.055)]
    dev.pins.append((-0.4, bar - 0.005, gate, "m2"))
    return dev


def nmos(name, w, l, strips, gate, ng=1):
    return mos(name, "nmos", w, l, ng, strips, gate)


def pmos(name, w, l, strips, gate, ng=1, well="VDD"):
    return mos(name, "pmos", w, l, ng, strips, gate, well)


def tap(name, kind, net, length=1.0):
    cell, bbox, _ = pcell(kind, w="1u", l=f"{length}u")
    dev = Device(name, cell, bbox)
    dev.shapes.append(("via1", 0.405, 0.405, 0.595, 0.595))
    dev.pins.append((0.5, 0.645, net, "m2"))
    if kind == "ntap1":
        dev.well = net
    return dev


def rppd(name, a, b):
    """rppd turned so that it lies along a row, heads at the left end, one above the other."""
    cell, bbox, shapes = pcell("rppd", w="0.5u", l="104u", b=5)
    turn = db.DTrans(db.DTrans.R270)
    dev = Device(name, cell, bbox.transformed(turn), rotation=3)
    heads = sorted((h.transformed(turn) for h in (db.DBox(*b) for b in shapes["m1"])),
                   key=lambda h: -h.center().y)
    upper, lower = (db.DPoint(round(h.center().x / 0.005) * 0.005, round(h.center().y / 0.005) * 0.005)
                    for h in heads)
    for c in (upper, lower):
        dev.shapes.append(("via1", c.x - VIA / 2, c.y - VIA / 2, c.x + VIA / 2, c.y + VIA / 2))
    # the upper head jogs left so that its drop clears the lower head
    dev.shapes.append(("m2", -1.32, upper.y - WIRE / 2, upper.x + 0.145, upper.y + WIRE / 2))
    dev.pins += [(-1.2, upper.y + WIRE / 2, a, "m2"), (lower.x, lower.y + 0.145, b, "m2")]
    return dev


def cap(name, side, plus, minus, flip=False):
    """cap_cmim; the top plate (TopMetal1) drops through TopVia1 and Via4 to Metal4."""
    cell, bbox, _ = pcell("cmim", w=f"{side}u", l=f"{side}u")
    dev = Device(name, cell, bbox)
    tx = 1.4 if side < 6 else 2.0
    bx = side - 0.6
    if flip:
        tx, bx = side - tx, side - bx
    dev.shapes += [("tm1", tx - 0.82, -1.84, tx + 0.82, 1.2),
                   ("topvia1", tx - 0.21, -1.42, tx + 0.21, -1.0),
                   ("m5", tx - 0.31, -1.52, tx + 0.31, -0.9),
                   ("via4", tx - 0.095, -1.305, tx + 0.095, -1.115),
                   ("via4", bx - 0.095, -0.395, bx + 0.095, -0.205)]
    dev.pins += [(tx, -1.065, plus, "m4"), (bx, -0.155, minus, "m4")]
    return dev


# DEVICES

UNIT = 9.08         # 125 fF
CELLPITCH = 12.0


def array_rows():
    """Common-centroid array: A Cs1, B Cs2, C Cr1, D Cr2, I Ci1, J Ci2; dummies around."""
    # each row mirrors onto itself with P and N swapped, but for the middle column, and holds
    # both halves of every pair it has
    plan = ["IAIBJ", "DIJJC", "CJJID", "JBIAI"]
    nets = {"A": ("RPP", "LSP"), "B": ("RPN", "LSN"), "C": ("RPP", "LRP"),
            "D": ("RPN", "LRN"), "I": ("XP", "FBP"), "J": ("XN", "FBN")}
    rows = []
    for r in range(6):
        units = []
        for c in range(7):
            if 1 <= r <= 4 and 1 <= c <= 5:
                kind = plan[r - 1][c - 1]
                plus, minus = nets[kind]
            else:
                kind, plus, minus = "dummy", "VSS", "VSS"
            # the right half drops its plates mirror-wise
            units.append((cap(f"C{kind}{r}{c}", UNIT, plus, minus, flip=c > 3), c * CELLPITCH, 0.0))
        rows.append(units)
    return rows


def in_row(devices, start=0.0, gap=GAP):
    """Place devices side by side."""
    placed, x = [], start
    for dev in devices:
        x1, _, x2, _ = dev.extent()
        placed.append((dev, x - x1, 0.0))
        x += x2 - x1 + gap
    return placed


def stack(make, count, x, pitch):
    return [(make(i), x, i * pitch) for i in range(count)]


def right_rows():
    rows = []

    # LONG LOADS
    # one finger of 0.5u/16u a unit, stacked so that each strip is one Metal2 line; both loads
    # alike, drain on the right, each drain line the same distance from the next gate line
    load = 1.7
    cols = []
    x = 0.0
    for i, (tag, count, drain) in enumerate((("loadp", 18, "FIRSTP"), ("loadn", 18, "FIRSTN"),
                                             ("biasd", 8, "BIASN"))):
        cols.append((tap(f"Tl{i}", "ptap1", "VSS", 30), x, 0.0))
        x += 2.0
        cols += stack(lambda k, tag=tag, drain=drain: nmos(f"M{tag}{k}", 0.5, 16, ["VSS", drain], "BIASN"),
                      count, x + 0.6, load)
        x += 18.5
    cols.append((tap("Tl3", "ptap1", "VSS", 30), x, 0.0))
    rows.append(cols)

    # SECOND-STAGE NMOS
    rows.append(in_row([
        tap("Ts0", "ptap1", "VSS"),
        nmos("Mcasp", 4, 0.5, ["OUTP", "CASP"], "VREF"),
        nmos("Mdrvp", 2, 1, ["CASP", "VSS"], "FIRSTP"),
        tap("Ts1", "ptap1", "VSS"),
        nmos("Mdrvn", 2, 1, ["VSS", "CASN"], "FIRSTN"),
        nmos("Mcasn", 4, 0.5, ["CASN", "OUTN"], "VREF"),
        tap("Ts2", "ptap1", "VSS"),
    ]))

    # PMOS MIRRORS ON IB
    def alt(n, a, b):
        return [a if i % 2 == 0 else b for i in range(n + 1)]

    rows.append(in_row([
        tap("Tm0", "ntap1", "VDD"),
        pmos("Msrcp", 12, 2, alt(12, "VDD", "OUTP"), "IB", ng=12),
        tap("Tm1", "ntap1", "VDD"),
        pmos("Mbias", 8, 2, alt(8, "VDD", "IB"), "IB", ng=8),
        tap("Tm4", "ntap1", "VDD"),
        pmos("Msrcn", 12, 2, alt(12, "VDD", "OUTN"), "IB", ng=12),
        tap("Tm5", "ntap1", "VDD"),
    ]))
    rows.append(in_row([
        tap("Tm2", "ntap1", "VDD"),
        pmos("Mtaila", 10, 2, alt(10, "VDD", "TAIL"), "IB", ng=10),
        tap("Tm6", "ntap1", "VDD"),
        pmos("Mcmtail", 6, 2, alt(6, "VDD", "CMTAIL"), "IB", ng=6),
        tap("Tm7", "ntap1", "VDD"),
        pmos("Mtailb", 10, 2, alt(10, "VDD", "TAIL"), "IB", ng=10),
        tap("Tm3", "ntap1", "VDD"),
    ]))

    # INPUT PAIR AND CM PAIR
    # Taps as tall as the fingers: the deck grows nBuLay inside wells over 3 um tall, and a
    # shorter tap's nBuLay square beside it leaves slivers under 1 um (NBL.a).
    # A = INP side (gate XN), B = INN side (gate XP), AB BA between the replica halves; taps
    # between the replica and the pair keep BIASN off the first-stage drains
    pair = [tap("Tp0", "ntap1", "TAIL", 5)]
    pair.append(pmos("Mrepp", 5, 1, ["BIASN", "TAIL", "BIASN"], "XN", ng=2, well="TAIL"))
    pair.append(tap("Tp3", "ntap1", "TAIL", 5))
    for i, side in enumerate("ABBA"):
        if i == 2:
            pair.append(tap("Tp2", "ntap1", "TAIL", 5))
        if side == "A":
            pair.append(pmos(f"Minp{i}", 10, 1, ["FIRSTP", "TAIL", "FIRSTP"], "XN", ng=2, well="TAIL"))
        else:
            pair.append(pmos(f"Minn{i}", 10, 1, ["FIRSTN", "TAIL", "FIRSTN"], "XP", ng=2, well="TAIL"))
    pair.append(tap("Tp4", "ntap1", "TAIL", 5))
    pair.append(pmos("Mrepn", 5, 1, ["BIASN", "TAIL", "BIASN"], "XP", ng=2, well="TAIL"))
    pair.append(tap("Tp1", "ntap1", "TAIL", 5))
    placed = in_row(pair)
    end = max(x + d.extent()[2] for d, x, _ in placed)
    placed += in_row([
        tap("Tc0", "ntap1", "CMTAIL", 5),
        pmos("Mcmp", 2.5, 1, ["FIRSTP", "CMTAIL"], "VREF", well="CMTAIL"),
        pmos("Mcmc", 5, 1, ["VSS", "CMTAIL", "VSS"], "CMC", ng=2, well="CMTAIL"),
        pmos("Mcmn", 2.5, 1, ["CMTAIL", "FIRSTN"], "VREF", well="CMTAIL"),
    ], start=end + 3.5)
    rows.append(placed)

    # SWITCHES
    # The gain frame's switches and inverters sit at the far end of the switch rows, where their
    # nets take the empty tracks of the input pairs: the channels keep their height, and the tracks
    # and trunks that set the P/N balance keep their places. The 5 um gap clears the reset trunk,
    # which otherwise couples onto VINP and VMP alone.
    def frame(row, devices):
        end = max(x + d.extent()[2] for d, x, _ in row)
        return row + [(d, x + end + 5.0, y) for d, x, y in in_row(devices)]

    # summing-node switches at the spine end, so that XP, XN, RPP and RPN stay short
    rows.append(frame(in_row([
        tap("Tw0", "ntap1", "VDD", 4),
        pmos("Mz1p", 1, 0.13, ["FBP", "XP"], "RSB"),
        pmos("Mx1p", 4, 0.13, ["XP", "RPP"], "PH2B"),
        pmos("Mv1p", 1, 0.13, ["RPP", "VREF"], "PH1B"),
        pmos("Mv2p", 1, 0.13, ["VREF", "RPN"], "PH1B"),
        pmos("Mx2p", 4, 0.13, ["RPN", "XN"], "PH2B"),
        pmos("Mz2p", 1, 0.13, ["XN", "FBN"], "RSB"),
        tap("Tw1", "ntap1", "VDD", 4),
        pmos("Ms1p", 1, 0.13, ["VMP", "LSP"], "SIGB"),
        pmos("Mk1p", 1, 0.13, ["VMN", "LSP"], "SHTB"),
        pmos("Mt1p", 1, 0.13, ["LSP", "LSN"], "PH2DB"),
        pmos("Ms2p", 1, 0.13, ["VMN", "LSN"], "PH1DB"),
        pmos("Mu1p", 1, 0.13, ["LRP", "LRN"], "PH1DB"),
        pmos("Mr1p", 1, 0.13, ["LRP", "VREF"], "DPB"),
        pmos("Mr2p", 1, 0.13, ["LRN", "VREF"], "DNB"),
        tap("Tw2", "ntap1", "VDD", 4),
    ]), [
        tap("Tw3", "ntap1", "VDD", 4),
        pmos("Mi1p", 2, 0.13, ["VINP", "VMP"], "GCAL"),
        pmos("Mref1p", 1, 0.13, ["VREF", "VMP"], "GSELB"),
        pmos("Mi2p", 2, 0.13, ["VMN", "VINN"], "GCAL"),
        pmos("Mref2d", 1, 0.13, ["VMN", "VDD"], "VDD"),
        pmos("Mgcp", 0.3, 0.13, ["GCALB", "VDD"], "GCAL"),
        pmos("Mgsp", 0.3, 0.13, ["GSELB", "VDD"], "GSEL"),
        tap("Tw4", "ntap1", "VDD", 4),
    ]))
    rows.append(frame(in_row([
        tap("Tn0", "ptap1", "VSS"),
        nmos("Mz1n", 0.5, 0.13, ["FBP", "XP"], "RS"),
        nmos("Mx1n", 2, 0.13, ["XP", "RPP"], "PH2"),
        nmos("Mv1n", 0.5, 0.13, ["RPP", "VREF"], "PH1"),
        nmos("Mv2n", 0.5, 0.13, ["VREF", "RPN"], "PH1"),
        nmos("Mx2n", 2, 0.13, ["RPN", "XN"], "PH2"),
        nmos("Mz2n", 0.5, 0.13, ["XN", "FBN"], "RS"),
        tap("Tn1", "ptap1", "VSS"),
        nmos("Ms1n", 0.5, 0.13, ["VMP", "LSP"], "SIG"),
        nmos("Mk1n", 0.5, 0.13, ["VMN", "LSP"], "SHT"),
        nmos("Mt1n", 0.5, 0.13, ["LSP", "LSN"], "PH2D"),
        nmos("Ms2n", 0.5, 0.13, ["VMN", "LSN"], "PH1D"),
        nmos("Mu1n", 0.5, 0.13, ["LRP", "LRN"], "PH1D"),
        nmos("Mr1n", 0.5, 0.13, ["LRP", "VREF"], "DP"),
        nmos("Mg2n", 0.5, 0.13, ["LRP", "VSS"], "DN"),
        nmos("Mg1n", 0.5, 0.13, ["VSS", "LRN"], "DP"),
        nmos("Mr2n", 0.5, 0.13, ["LRN", "VREF"], "DN"),
        tap("Tn2", "ptap1", "VSS"),
    ]), [
        tap("Tn3", "ptap1", "VSS"),
        nmos("Mi1n", 1, 0.13, ["VINP", "VMP"], "GCALB"),
        nmos("Mref1n", 0.5, 0.13, ["VREF", "VMP"], "GSEL"),
        nmos("Modd1n", 0.5, 0.13, ["VMP", "VMO"], "GCAL"),
        nmos("Modd2n", 0.5, 0.13, ["VMO", "VMN"], "GSELB"),
        nmos("Mref2n", 0.5, 0.13, ["VSS", "VMN"], "GSEL"),
        nmos("Mi2n", 1, 0.13, ["VMN", "VINN"], "GCALB"),
        nmos("Mgci", 0.3, 0.13, ["GCALB", "VSS"], "GCAL"),
        nmos("Mgsi", 0.3, 0.13, ["GSELB", "VSS"], "GSEL"),
        tap("Tn4", "ptap1", "VSS"),
    ]))

    # CMFB SWITCHES
    # PMOS in one well at the left, NMOS at the right
    rows.append(in_row([
        tap("Tf0", "ntap1", "VDD"),
        pmos("Msopb", 0.6, 0.13, ["OUTP", "FLYOUTP"], "PH1B"),
        pmos("Mropb", 0.6, 0.13, ["FLYOUTP", "VREF"], "PH2B"),
        pmos("Msspb", 0.6, 0.13, ["CMS", "FLYSENSEP"], "PH1B"),
        pmos("Mrspb", 0.6, 0.13, ["FLYSENSEP", "VREF"], "PH2B"),
        pmos("Mssnb", 0.6, 0.13, ["CMS", "FLYSENSEN"], "PH1B"),
        pmos("Mrsnb", 0.6, 0.13, ["FLYSENSEN", "VREF"], "PH2B"),
        pmos("Msonb", 0.6, 0.13, ["OUTN", "FLYOUTN"], "PH1B"),
        pmos("Mronb", 0.6, 0.13, ["FLYOUTN", "VREF"], "PH2B"),
        tap("Tf1", "ntap1", "VDD"),
    ]) + [(d, x + 26.0, y) for d, x, y in in_row([
        tap("Tf2", "ptap1", "VSS"),
        nmos("Msop", 0.3, 0.13, ["OUTP", "FLYOUTP"], "PH1"),
        nmos("Mrop", 0.3, 0.13, ["FLYOUTP", "VREF"], "PH2"),
        nmos("Msspn", 0.3, 0.13, ["CMS", "FLYSENSEP"], "PH1"),
        nmos("Mrsp", 0.3, 0.13, ["FLYSENSEP", "VREF"], "PH2"),
        nmos("Mssnn", 0.3, 0.13, ["CMS", "FLYSENSEN"], "PH1"),
        nmos("Mrsn", 0.3, 0.13, ["FLYSENSEN", "VREF"], "PH2"),
        nmos("Mson", 0.3, 0.13, ["OUTN", "FLYOUTN"], "PH1"),
        nmos("Mron", 0.3, 0.13, ["FLYOUTN", "VREF"], "PH2"),
        tap("Tf3", "ptap1", "VSS"),
    ])])

    # LOCAL GATES
    # NAND of the two inputs, then an inverter; the calibration inverter first
    gates = [("sn", "SIG", "PH1D", "CALB"), ("cn", "SHT", "PH1D", "CAL"),
             ("dn", "DP", "PH2D", "D"), ("en", "DN", "PH2D", "DB"), ("rn", "RS", "PH1", "RST")]
    logic_n = [tap("Tg0", "ptap1", "VSS"), nmos("Mcali", 0.3, 0.13, ["CALB", "VSS"], "CAL")]
    logic_p = [tap("Th0", "ntap1", "VDD"), pmos("Mcalp", 0.3, 0.13, ["CALB", "VDD"], "CAL")]
    for i, (tag, out, a, b) in enumerate(gates):
        bar, mid = out + "B", out + "M"
        if out == "RS":
            bar, mid = "RSB", "RSM"
        logic_n += [nmos(f"M{tag}n1", 0.3, 0.13, [bar, mid], a),
                    nmos(f"M{tag}n2", 0.3, 0.13, [mid, "VSS"], b),
                    nmos(f"M{tag}in", 0.3, 0.13, ["VSS", out], bar)]
        logic_p += [pmos(f"M{tag}p1", 0.3, 0.13, [bar, "VDD"], a),
                    pmos(f"M{tag}p2", 0.3, 0.13, ["VDD", bar], b),
                    pmos(f"M{tag}ip", 0.3, 0.13, [out, "VDD"], bar)]
        if i == 2:
            logic_n.append(tap("Tg1", "ptap1", "VSS"))
            logic_p.append(tap("Th1", "ntap1", "VDD"))
    logic_n.append(tap("Tg2", "ptap1", "VSS"))
    logic_p.append(tap("Th2", "ntap1", "VDD"))
    rows.append(in_row(logic_n))
    rows.append(in_row(logic_p))

    # NULLING RESISTORS
    # the second one sits higher and to the right, so its drops pass the first one's heads
    resistors = [(rppd("Rzp", "ZEROP", "FIRSTP"), 1.5, 0.0), (rppd("Rzn", "ZERON", "FIRSTN"), 3.5, 5.0)]

    # COMPENSATION AND CMFB CAPACITORS
    caps = in_row([
        cap("Ccp", 16.5, "OUTP", "ZEROP"),
        cap("Ccn", 16.5, "OUTN", "ZERON"),
        cap("Csp", 5.16, "OUTP", "CMS"),
        cap("Csn", 5.16, "OUTN", "CMS"),
        cap("Cfp", 3.65, "FLYOUTP", "FLYSENSEP"),
        cap("Cfn", 3.65, "FLYOUTN", "FLYSENSEN"),
    ], gap=2.0)

    # rows from the bottom: gates and switches by the array, then the first-stage nodes together
    loads, second, mirrors, tails, pair, pswitch, nswitch, cmfb, nlogic, plogic = rows
    return [plogic, nlogic, pswitch, nswitch, pair, second, resistors, loads, mirrors, cmfb, caps, tails]


# PLACEMENT

def row_extent(row):
    y1, y2 = 1e9, -1e9
    for dev, x, y in row:
        a, b, c, d = dev.extent()
        y1 = min(y1, y + b)
        y2 = max(y2, y + d)
    return y1 - 0.35, y2 + 0.35    # room for the wells


# The two nets of a pair lie next to each other, so that a drop crosses the P and N tracks of
# every other pair alike and the drops of a pair are about as long. OTA nodes in the
# signal path get two empty tracks on either side. The other nets run between the gain side and
# the input side, since a coupling from an output back to an input is a loop of its own that the
# loop-gain bench does not break.
TWIN = {"XP": "XN", "RPP": "RPN", "FBP": "FBN", "LSP": "LSN", "LRP": "LRN", "VINP": "VINN",
        "VMP": "VMN", "ZEROP": "ZERON", "FIRSTP": "FIRSTN", "OUTP": "OUTN", "CASP": "CASN",
        "FLYOUTP": "FLYOUTN", "FLYSENSEP": "FLYSENSEN"}
TWIN.update({n: p for p, n in list(TWIN.items())})
GAINS = ["ZEROP", "FIRSTP", "OUTP"]
QUIET = ["LSP", "LRP", "VMP", "CASP", "FLYOUTP", "FLYSENSEP"]
INPUTS = ["XP", "RPP", "FBP"]
SIGNAL = {n for p in GAINS + INPUTS for n in (p, TWIN[p])}
PLATES = {"LSP", "LSN", "VMP", "VMN"}
# gain-frame nets, on empty tracks
FRAME = ["VINP", "VINN", "GCAL", "GCALB", "GSEL", "GSELB", "VMO"]
# empty tracks before a pair, where not two: a pair meets the next one on one side only, and
# the feedback nodes keep further from the summing nodes, since their coupling adds to Ci1
GAP = {"RPP": 6, "FBP": 8}


def arrange(nets):
    # a net whose twin is not in the channel keeps its place, and the twin's stays empty; every
    # other pair turns over, so that neighbouring pairs meet P to P or N to N and the couplings
    # from one pair to the other are the same crosswise
    turned = [False]

    def pairs(order, inner):
        slots = []
        for net in order:
            if net in nets or TWIN[net] in nets:
                first, second = (TWIN[net], net) if turned[0] else (net, TWIN[net])
                turned[0] = not turned[0]
                slots += [None] * GAP.get(net, 2) if slots else []
                slots += [first if first in nets else None] + [None] * inner
                slots += [second if second in nets else None]
        return slots
    single = sorted(n for n in nets if n not in TWIN)
    gains, inputs, quiet = pairs(GAINS, 2), pairs(INPUTS, 2), pairs(QUIET, 1)
    slots = []
    # gain-side drops are the short ones; elsewhere the input pairs come first, since the
    # drops of a switch run side by side down to their tracks
    order = (gains, single, quiet, inputs) if gains else (inputs, quiet, single)
    previous = None
    for group in order:
        if group:
            if slots:
                slots += [None] * (6 if previous is inputs else 2)
            slots += group
            previous = group
    return slots + [None]


channels = []       # (side, {net: track y}, [(x, ytop, net, layer)])
placed = []         # (dev, x, y) absolute
wells = []          # (net, x1, y1, x2, y2)


def fill(slots, nets):
    """Put nets on empty tracks, longest empty run first, one track in from its ends."""
    runs, start = [], None
    for i, net in enumerate(slots + ["end"]):
        if net is None and start is None:
            start = i
        elif net is not None and start is not None:
            runs.append((start, i))
            start = None
    free = [i for a, b in sorted(runs, key=lambda r: r[0] - r[1]) for i in range(a + 1, b - 1)]
    assert len(free) >= len(nets), ("no empty tracks", nets)
    for i, net in zip(free, nets):
        slots[i] = net
    return slots


def place(rows, side, x0):
    cursor = 0.0
    for row in rows:
        nets = {p[2] for dev, _, _ in row for p in dev.pins}
        slots = fill(arrange(nets - set(FRAME)), [n for n in FRAME if n in nets])
        height = len(slots) * PITCH + 0.3
        tracks = {net: cursor + height - 0.4 - i * PITCH for i, net in enumerate(slots) if net}
        low, high = row_extent(row)
        base = cursor + height + 0.8 - low
        pins, groups = [], {}
        for dev, x, y in row:
            placed.append((dev, x0 + x, base + y))
            if dev.well:
                b = dev.bbox.moved(x0 + x, base + y)
                a = groups.get(dev.well, b)
                groups[dev.well] = a + b
            for px, py, net, layer in dev.pins:
                pins.append((x0 + x + px, base + y + py, net, layer))
        channels.append((side, tracks, pins))
        wells.extend((net, b.left, b.bottom, b.right, b.top) for net, b in groups.items())
        cursor = base + high + 0.8


lrows = array_rows()
rrows = right_rows()
channels_of = {"L": {}, "R": {}}
for side, rows in (("L", lrows), ("R", rrows)):
    for row in rows:
        for net in {p[2] for dev, _, _ in row for p in dev.pins}:
            channels_of[side][net] = channels_of[side].get(net, 0) + 1
# Each side joins its own channels with a trunk among the pins of each net. A net of both sides
# also has a trunk in the spine, which one array track and every transistor-side track reach;
# the grounds of the two sides meet on a strap below.
shared = set(channels_of["L"]) & set(channels_of["R"]) - {"VSS"}
local = {side: sorted(n for n, c in channels_of[side].items() if c > 1 and (side == "L" or n not in shared))
         for side in ("L", "R")}

left_width = max(x + d.extent()[2] for row in lrows for d, x, _ in row)
# clear of the array's outer trunks
spine = left_width + 4.0
spine_x = {net: spine + 0.25 + i * PITCH for i, net in enumerate(arrange(shared)) if net}
right_x = spine + len(arrange(shared)) * PITCH + 2.0
place(lrows, "L", 0.0)
place(rrows, "R", right_x - min(d.extent()[0] + x for row in rrows for d, x, _ in row))

# LOCAL TRUNKS
# at the middle of each net's pins, moved aside from other trunks and from capacitor drops
trunk_x = {}        # (side, net): x
# Signal-path trunks keep 3 um from each other. The input nets reach the plates through a
# 50 kohm source, so an edge coupled onto one of them is sampled: their trunks keep 3 um from
# every trunk that switches on a phase edge.
EDGES = {"PH1", "PH1B", "PH1D", "PH1DB", "PH2", "PH2B", "PH2D", "PH2DB", "RS", "RSB",
         "SIG", "SIGB", "SHT", "SHTB", "DP", "DPB", "DN", "DNB"}
FEEDS = {"VINP", "VINN", "VMP", "VMN"}
APART = {("signal", "signal"), ("feed", "edge"), ("edge", "feed")}


def kind(net):
    if net in SIGNAL:
        return "signal"
    return "feed" if net in FEEDS else "edge" if net in EDGES else None


taken = []          # (x, y1, y2, kind)
for side, tracks, pins in channels:
    for x, y, net, layer in pins:
        if layer == "m4":
            taken.append((x, tracks[net] - 1.0, y + 1.0, None))
# array trunks in the gaps between columns, each N trunk the mirror image of its P twin; the
# ground runs under the middle column, where it sees the same bottom plates of both sides
# (the outer gaps hold a quiet net on the side of the spine)
GAPS = {"LRP": (-1, -0.4), "RPP": (-1, 0.4), "XP": (0, 0.0), "FBP": (1, 0.0), "LSP": (2, 0.0)}
middle_x = 3 * CELLPITCH + UNIT / 2
for net, (column, offset) in GAPS.items():
    x = column * CELLPITCH + (UNIT + CELLPITCH) / 2 + offset
    trunk_x["L", net] = round(x / 0.005) * 0.005
    trunk_x["L", TWIN[net]] = round((2 * middle_x - x) / 0.005) * 0.005
trunk_x["L", "VSS"] = round(middle_x / 0.005) * 0.005
assert set(local["L"]) <= {s for (_, s) in trunk_x}, local["L"]
for side in ("R",):
    # the gain frame's nets last, at the far end of the rows
    late = set(FRAME) | {"VMP", "VMN"}
    for net in sorted(local[side], key=lambda n: (n in late, -sum(n in t for _, t, _ in channels))):
        xs = sorted(x for sd, tracks, pins in channels if sd == side for x, _, n, _ in pins if n == net)
        ys = [t[net] for sd, t, _ in channels if sd == side and net in t]
        y1, y2 = min(ys) - 0.5, max(ys) + 0.5
        middle = round(xs[len(xs) // 2] / 0.005) * 0.005
        apart = [3.0 if (kind(net), tk) in APART else PITCH for _, _, _, tk in taken]
        for step in range(800):
            x = middle + (step // 2 + 0.5) * PITCH * (1 if step % 2 else -1)
            if all(abs(x - tx) >= gap or y2 < ty1 or y1 > ty2
                   for (tx, ty1, ty2, _), gap in zip(taken, apart)):
                break
        trunk_x[side, net] = x
        taken.append((x, y1, y2, kind(net)))

# the array channel of each shared net nearest to its tracks on the transistor side
link = {}
for net in shared:
    right = [t[net] for sd, t, _ in channels if sd == "R" and net in t]
    middle = sum(right) / len(right)
    link[net] = min((abs(t[net] - middle), i) for i, (sd, t, _) in enumerate(channels)
                    if sd == "L" and net in t)[1]

for dev, x, y in placed:
    top.insert(db.DCellInstArray(dev.cell.cell_index(), db.DTrans(dev.rotation, False, x, y)))
    for layer, a, b, c, d in dev.shapes:
        box(layer, x + a, y + b, x + c, y + d)

# WELLS
# one NWell a well net and row, over the devices' own wells and taps
for net, x1, y1, x2, y2 in wells:
    box("nwell", x1 - 0.3, y1, x2 + 0.3, y2)

# ROUTING
# Each pin drops on Metal2 (transistors, resistors) or Metal4 (capacitors) to its net's Metal3
# track in the channel below its row; Metal4 trunks join the channels of each side, and the
# transistor side reaches the spine between the two sides on Metal5.
spans = {}


def reach(key, ty):
    lo, hi = spans.get(key, (ty, ty))
    spans[key] = (min(lo, ty), max(hi, ty))


for index, (side, tracks, pins) in enumerate(channels):
    stubs = {}
    for x, y, net, layer in pins:
        key = (round(x, 3), layer)
        if key in stubs:
            assert stubs[key][1] == net, ("pin clash", x, net, stubs[key][1])
            stubs[key] = (max(stubs[key][0], y), net)
        else:
            stubs[key] = (y, net)
    for (x, layer), (y, net) in stubs.items():
        ty = tracks[net]
        box(layer, x - WIRE / 2, y, x + WIRE / 2, ty - 0.145)
        square("via2" if layer == "m2" else "via3", x, ty, VIA)
    ends = {}
    for net, ty in tracks.items():
        xs = [x for (x, _), (_, n) in stubs.items() if n == net]
        if (side, net) in trunk_x:
            xs.append(trunk_x[side, net])
            square("via3", trunk_x[side, net], ty, VIA)
            reach((side, net), ty)
        if side == "L" and link.get(net) == index:
            xs.append(spine_x[net])
            square("via3", spine_x[net], ty, VIA)
            reach(("S", net), ty)
        if side == "R" and net in shared:
            # the array's tracks own the spine on Metal3; cross it on Metal5
            xe = right_x - 1.0
            xs.append(xe)
            square("via3", xe, ty, VIA)
            box("m4", xe - 0.6, ty - WIRE / 2, xe + 0.15, ty + WIRE / 2)
            square("via4", xe - 0.4, ty, VIA)
            box("m5", spine_x[net] - 0.145, ty - WIRE / 2, xe - 0.4 + 0.145, ty + WIRE / 2)
            square("via4", spine_x[net], ty, VIA)
            reach(("S", net), ty)
        x1, x2 = min(xs) - 0.2, max(xs) + 0.2
        # a one-pin track still meets the Metal3 area rule
        if x2 - x1 < 1.0:
            x2 = x1 + 1.0
        ends[net] = (x1, x2)
    # MIRRORED ENDS
    # Where the devices are mirror images, each track of a pair also covers the mirror image of
    # its twin, so that the P and N tracks pass the same drops; the array is one such channel,
    # and so are the input pairs of the switch rows. The plate switches are not mirror images,
    # so each plate track there spans its twin's pins as well.
    joined = set()
    if side == "L":
        centre, mirrored = middle_x, set(ends)
    else:
        mirrored = {n for n in ends if n in SIGNAL and TWIN[n] in ends} - set(GAINS) - {TWIN[n] for n in GAINS}
        xs = [x for x, _, n, _ in pins if n in mirrored]
        centre = (min(xs) + max(xs)) / 2 if xs else 0.0
        joined = {n for n in ends if n in PLATES and TWIN[n] in ends}
    for net, (x1, x2) in ends.items():
        if net in mirrored:
            a, b = ends.get(TWIN.get(net), ends[net])
            x1, x2 = min(x1, 2 * centre - b), max(x2, 2 * centre - a)
        if net in joined:
            a, b = ends[TWIN[net]]
            x1, x2 = min(x1, a), max(x2, b)
        box("m3", x1, tracks[net] - WIRE / 2, x2, tracks[net] + WIRE / 2)

# GROUND STRAP
# under both sides, the one place where the array's VSS meets the transistors'
strap = -1.5
for side in ("L", "R"):
    spans[side, "VSS"] = (strap, spans[side, "VSS"][1])
    square("via3", trunk_x[side, "VSS"], strap, VIA)
box("m3", trunk_x["L", "VSS"] - 0.2, strap - WIRE / 2, trunk_x["R", "VSS"] + 0.2, strap + WIRE / 2)
for (side, net), (lo, hi) in spans.items():
    x = spine_x[net] if side == "S" else trunk_x[side, net]
    box("m4", x - WIRE / 2, lo - 0.15, x + WIRE / 2, hi + 0.15)

# LABELS
labelled = set()
for side, tracks, pins in channels:
    for net, ty in tracks.items():
        if net in labelled or net not in PORTS + PROBES:
            continue
        xs = [x for x, _, n, _ in pins if n == net]
        x = min(xs) if side == "R" else max(xs)
        layer = "m3pin" if net in PORTS else "m3text"
        box(layer, x - 0.2, ty - WIRE / 2, x + 0.2, ty + WIRE / 2)
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DText(net, db.DTrans(x, ty)))
        labelled.add(net)
missing = set(PORTS + PROBES) - labelled
assert not missing, missing

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"wrote {GDS}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
