#!/usr/bin/env python3
# ==============================================================================
# kit_rules.py         latch-up tie distance and wide-metal spacing
# ==============================================================================

import argparse
import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype) as in the PDK layer table
# ------------------------------------------------------------------------------

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)
IND         = (27, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

# ------------------------------------------------------------------------------
# Rules (um)
# ------------------------------------------------------------------------------

# LU.b, N+ Activ in PWell to pSD-PWell tie
LU_B_MAX = 20.0

# M1.e/f, M2-M5.e/f and TM2.bR (TopMetal2 not checked inside IND). A line
# wider than `width` keeps `space` to any neighbour over a run above `run`.
#   rule      layer       width   run    space
WIDE_RULES = [
    ("M1.e",   METAL1,     0.30,   1.0,   0.22),
    ("M1.f",   METAL1,    10.00,  10.0,   0.60),
    ("M2.e",   METAL2,     0.39,   1.0,   0.24),
    ("M2.f",   METAL2,    10.00,  10.0,   0.60),
    ("M3.e",   METAL3,     0.39,   1.0,   0.24),
    ("M3.f",   METAL3,    10.00,  10.0,   0.60),
    ("M4.e",   METAL4,     0.39,   1.0,   0.24),
    ("M4.f",   METAL4,    10.00,  10.0,   0.60),
    ("M5.e",   METAL5,     0.39,   1.0,   0.24),
    ("M5.f",   METAL5,    10.00,  10.0,   0.60),
    ("TM2.bR", TOPMETAL2,  5.00,  50.0,   5.00),
]

# Neighbours are searched this far beyond the required space. A wide line
# with none in reach reports this value as its margin.
SEARCH = 1.0

CIRCLE_POINTS = 256


def fail(message):
    print(f"kit_rules: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def load(path, cell_name):
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            fail(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path}: unreadable GDS ({error})")

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            fail(f"{path}: no cell named {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            fail(f"{path}: expected one top cell, found {names}; use --cell")
        top = tops[0]
    return layout, top


def check_ports(path, layout, top):
    """Every port of the cell's subcircuit in the simulated netlist must be
    labelled in the GDS, so that the figures belong to the cell simulated."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        fail(f"{path}: {error}")
    ports = None
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == top.name:
            ports = fields[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            break
    if ports is None:
        fail(f"{path}: no subcircuit {top.name}")
    ports = [port for port in ports if "=" not in port]

    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    missing = [port for port in ports if port not in labels]
    if missing:
        fail(f"{top.name}: ports of the netlist not labelled in the GDS: {' '.join(missing)}")


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------------------
# LU.b tie distance
# ------------------------------------------------------------------------------

def grown(region, radius):
    # Inscribed polygon, so a covered point is never farther than the radius
    # and the distance found errs high by radius * 7.5e-5 at most.
    angles = [2 * math.pi * k / CIRCLE_POINTS for k in range(CIRCLE_POINTS)]
    circle = db.Polygon([db.Point(round(radius * math.cos(a)), round(radius * math.sin(a))) for a in angles])
    return region.minkowski_sum(circle).merged()


def tie_distance(layout, top):
    # Derivations of the PDK's own deck:
    #   nactiv = Activ not (pSD or nSD.block), pactiv = Activ and pSD
    #   pwell  = extent not PWell.block not NWell not DigiSub outline
    #   N+     = nactiv and pwell (gate area included), tie = pactiv and pwell
    # The nSD drawing, GatPoly and Cont do not enter, so a tie needs no Cont.
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    digisub = flat(layout, top, DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    pwell = db.Region(top.bbox()) - flat(layout, top, PWELL_BLOCK) - flat(layout, top, NWELL) - digisub_gap
    nplus = (activ - psd - flat(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell

    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        fail("N+ active outside NWell but no substrate tie at all")
    if (nplus - ties).is_empty():
        return 0.0

    # The deck only flags N+ shapes that miss the grown ties entirely, so a
    # long N+ area partly beyond 20 um passes there. Bisect on full cover.
    extent = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(extent.width(), extent.height()))
    while high - low > 2:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def wide_spacing(layout, top):
    dbu = layout.dbu
    errors, margins = 0, []

    for rule, layer, width, run, space in WIDE_RULES:
        metal = flat(layout, top, layer)
        checked = metal - flat(layout, top, IND) if layer == TOPMETAL2 else metal
        half = round(width / 2 / dbu)
        wide = checked.sized(-half).sized(half) & checked
        if wide.is_empty():
            continue

        # Shielding is off because each wide part lies on its own line, whose
        # coincident edge would otherwise hide every wide-to-wide pair.
        pairs = metal.separation_check(
            wide, round((space + SEARCH) / dbu), False, db.Region.Projection,
            None, round(run / dbu) + 1, None, False)
        close = pairs.with_distance(0, round(space / dbu), False)
        places = close.polygons(1).merged().count()

        distances = [pair.distance() for pair in pairs.each()]
        margin = (min(distances) * dbu - space) if distances else SEARCH
        print(f"kit_rules: {rule:7s} {places} errors, margin {margin:.3f} um", file=sys.stderr)
        errors += places
        margins.append(margin)

    if not margins:
        print("kit_rules: no wide metal line, wide_space_worst_um set to 0", file=sys.stderr)
        return errors, 0.0
    return errors, min(margins)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--netlist")
    options = parser.parse_args()

    layout, top = load(options.gds, options.cell)
    if options.netlist:
        check_ports(options.netlist, layout, top)
    distance = tie_distance(layout, top)
    errors, worst = wide_spacing(layout, top)

    if distance > LU_B_MAX:
        print(f"kit_rules: LU.b broken, N+ up to {distance:.2f} um from a tie", file=sys.stderr)
    print(f"tie_distance_um = {distance:.2f}")
    print(f"wide_space_errors = {errors}")
    print(f"wide_space_worst_um = {worst:.3f}")


if __name__ == "__main__":
    main()
