import math
import os
import sys

import klayout.db as db

# KIT LAYERS
# Numbers from libs.tech/klayout/tech/drc/rule_decks/layers_def.drc.
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

LU_B_MAX_UM = 20.0


class WideRule:
    def __init__(self, name, metal, layer, space, width, run, search):
        self.name = name
        self.metal = metal
        self.layer = layer
        self.space = space
        self.width = width
        self.run = run
        self.search = search


# WIDE-METAL RULES
# Values as the datasheet asks for them. The kit's M1.e also needs a
# parallel run above 1 um, and the kit has M1.f (0.6 um) on Metal1 too.
# A run of None means any parallel run, corner to corner included.
# Spaces at or above search are reported as "none below".
WIDE_RULES = [WideRule("m1_e", "Metal1", (8, 0), 0.22, 0.3, None, 1.5)]
for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    WIDE_RULES.append(WideRule(f"m{number}_e", f"Metal{number}", layer, 0.24, 0.39, 1.0, 1.5))
    WIDE_RULES.append(WideRule(f"m{number}_f", f"Metal{number}", layer, 0.6, 10.0, 10.0, 2.0))
WIDE_RULES.append(WideRule("tm2_br", "TopMetal2", (134, 0), 5.0, 5.0, 50.0, 10.0))


class MarginError(Exception):
    pass


# LAYOUT INPUT

def load(path, top_name=None):
    if not os.path.isfile(path):
        raise MarginError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MarginError(f"{path}: unreadable: {error}") from None
    if top_name is not None:
        if not layout.has_cell(top_name):
            raise MarginError(f"{path}: no cell named {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise MarginError(f"{path}: {len(tops)} top cells ({names}), name one")
    return layout, tops[0]


def flat_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def layer_label(name, spec):
    return f"{name} ({spec[0]}/{spec[1]})"


# LU.B
# The kit's deck (7_2_latchup.drc with the derivations in ihp-sg13g2.drc):
#   pwell  = layout extent - PWell:block - NWell - the 1 dbu rim of DigiSub
#   N+ FET = (Activ - (pSD + nSD:block)) & pwell
#   ptap   = (Activ & pSD) & pwell
# The deck flags an N+ polygon only if no part of it is within the grown
# ties. We measure the rule as worded instead: the Euclidean distance from
# every point of N+ FET diffusion to the nearest ptap shape, taking the
# largest. A tie needs no contact here, as in the kit.

def lu_b_regions(layout, cell):
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    digisub = flat_region(layout, cell, DIGISUB)
    pwell = db.Region(cell.bbox())
    pwell -= flat_region(layout, cell, PWELL_BLOCK)
    pwell -= flat_region(layout, cell, NWELL)
    pwell -= digisub - digisub.sized(-1)
    nplus = (activ - (psd + flat_region(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    return nplus, ties, psd


def disc(radius):
    # Vertices on the circle, so the grown ties fall short of the true disc
    # by under one dbu and the distance found errs on the long side.
    if radius <= 0:
        return None
    count = 8
    if radius > 1:
        count = max(count, math.ceil(math.pi / math.acos(1.0 - 1.0 / radius)))
    count = min(count, 4096)
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                       round(radius * math.sin(2 * math.pi * k / count)))
              for k in range(count)]
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    shape = disc(radius)
    grown = ties if shape is None else ties.minkowski_sum(shape)
    return nplus - grown


def farthest_from_ties(nplus, ties):
    box = nplus.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height())) + 2
    if not uncovered(nplus, ties, high).is_empty():
        raise MarginError("LU.b search did not close")
    # Bisect the growth radius
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    rest = uncovered(nplus, ties, low)
    where = next(rest.each()).bbox().center() if not rest.is_empty() else nplus.bbox().center()
    return high, where


def lu_b_figures(layout, cell):
    nplus, ties, psd = lu_b_regions(layout, cell)
    if nplus.is_empty():
        note = "no N+ Activ outside NWell"
        return [("lu_b_distance_um", note), ("lu_b_margin_um", note)]
    if psd.is_empty():
        raise MarginError(f"{layer_label('pSD', PSD)} absent: LU.b needs substrate ties beside N+ Activ")
    if ties.is_empty():
        raise MarginError("no substrate tie (Activ with pSD outside NWell) for LU.b")
    distance, where = farthest_from_ties(nplus, ties)
    dbu = layout.dbu
    return [
        ("lu_b_distance_um", distance * dbu),
        ("lu_b_margin_um", LU_B_MAX_UM - distance * dbu),
        ("lu_b_worst_x_um", where.x * dbu),
        ("lu_b_worst_y_um", where.y * dbu),
    ]


# WIDE-METAL SPACING
# The wide part is what survives shrinking and regrowing by half the width
# limit, as in the kit, and the parallel run is the projection of one edge
# on the other. We do not shield: the kit's shielded sep misses two wide
# lines facing each other and a notch inside one wide line.

def narrowest_space(metal, rule, dbu):
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    min_projection = None if rule.run is None else round(rule.run / dbu) + 1
    pairs = metal.separation_check(
        other=wide, d=round(rule.search / dbu), metrics=db.Region.Euclidian,
        min_projection=min_projection, shielded=False)
    if pairs.is_empty():
        return math.inf
    return min(pair.distance() for pair in pairs.each()) * dbu


def wide_metal_figures(layout, cell):
    figures = []
    metals = {}
    for rule in WIDE_RULES:
        if rule.layer not in metals:
            metals[rule.layer] = flat_region(layout, cell, rule.layer)
        space = narrowest_space(metals[rule.layer], rule, layout.dbu)
        if space is None:
            note = f"no {rule.metal} line wider than {rule.width:g}"
            figures += [(f"{rule.name}_space_um", note), (f"{rule.name}_margin_um", note)]
        elif math.isinf(space):
            figures += [(f"{rule.name}_space_um", f"none below {rule.search:g}"),
                        (f"{rule.name}_margin_um", f"above {rule.search - rule.space:g}")]
        else:
            figures += [(f"{rule.name}_space_um", space),
                        (f"{rule.name}_margin_um", space - rule.space)]
    return figures


# REPORT

def margins(path, top_name=None):
    layout, cell = load(path, top_name)
    return lu_b_figures(layout, cell) + wide_metal_figures(layout, cell)


def format_figure(name, value):
    if isinstance(value, str):
        return f"{name} = {value}"
    return f"{name} = {value:.3f}"


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rule_margins.py GDS [TOP]", file=sys.stderr)
        return 2
    try:
        figures = margins(argv[1], argv[2] if len(argv) == 3 else None)
    except MarginError as error:
        print(f"rule_margins: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
