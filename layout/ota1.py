# ==============================================================================
# ota1.py              OTA1 with both CMFB loops, drawn on kit PCells
# ==============================================================================
# Run with: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
#           klayout -zz -r layout/ota1.py -rd gds=OUT.gds [-rd png=OUT.png]
#
# Every row holds one kind of device. Diffusion terminals drop on Metal1 to
# Metal2 tracks under the row and gates rise to tracks over it, so Metal1 runs
# vertically and Metal2 horizontally inside a row. Each track ends on a
# Metal3 trunk in the channel on its net's side of the axis, and the trunks
# join the rows. The p-side nets keep to the left channel and the n-side nets
# to the right one, so the two halves see mirrored wiring.

import os

import pya

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PIN, NAME = 2, 25

TRACK_PITCH = 0.8           # Metal2 tracks 0.4 wide, 0.4 apart
TRACK_WIDTH = 0.4
TRUNK_PITCH = 1.0           # Metal3 trunks 0.4 wide, 0.6 apart
PAD = 0.4                   # metal around every 0.19 via
UNIT_GAP = 0.3              # merges the pSD of neighbouring PMOS units
ROW_GAP = 2.0
SD_PITCH = 0.38             # gate to gate, beyond the gate length

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ota1")


def dbu(value):
    return int(round(value * 1000))


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(
        pya.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, x, y, mirror=False, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    trans = pya.Trans(pya.Trans.M90 if mirror else pya.Trans.R0, dbu(x), dbu(y))
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
    return cell


def via(lower, cut, upper, x, y, size=0.19):
    square(lower, x, y, PAD)
    square(cut, x, y, size)
    square(upper, x, y, PAD)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# A unit is one PCell. MOS units: kind, finger width, length, fingers, and the
# drain, gate and source nets. A dummy takes the row's rail on every terminal.

DEVICES = {
    # first-stage loads and the CMFB1 load diodes
    "xm3":   ("n", 11.5,  6.0,  1, "x1p",  "vc1",  "vss"),
    "xm4":   ("n", 11.5,  6.0,  1, "x1n",  "vc1",  "vss"),
    "xmd":   ("n", 2.65,  6.0,  1, "vc1",  "vc1",  "vss"),
    "xmdd":  ("n", 2.65,  6.0,  1, "dum",  "dum",  "vss"),
    # class-AB output NMOS and the replica
    "xmnop": ("n", 3.0,   1.5,  1, "outp", "x1p",  "vss"),
    "xmnon": ("n", 3.0,   1.5,  1, "outn", "x1n",  "vss"),
    "xmnmp": ("n", 2.625, 1.5,  1, "gpp",  "x1n",  "vss"),
    "xmnmn": ("n", 2.625, 1.5,  1, "gpn",  "x1p",  "vss"),
    "xmrep": ("n", 1.5,   1.5,  1, "vrep", "vrep", "vss"),
    # CMFB2 tails and their bias diode
    "xmt2p": ("n", 5.0,   0.5,  1, "t2p",  "vbn",  "vss"),
    "xmt2n": ("n", 5.0,   0.5,  1, "t2n",  "vbn",  "vss"),
    "xmbn":  ("n", 2.5,   0.5,  1, "vbn",  "vbn",  "vss"),
    # CMFB2 pairs
    "xmcap": ("n", 12.5,  1.0,  1, "gdum", "vavg", "t2p"),
    "xmcbp": ("n", 12.5,  1.0,  1, "gpp",  "vcmo", "t2p"),
    "xmcan": ("n", 12.5,  1.0,  1, "gdum", "vavg", "t2n"),
    "xmcbn": ("n", 12.5,  1.0,  1, "gpn",  "vcmo", "t2n"),
    # PMOS mirrors from ib1
    "xmt":   ("p", 5.0,   0.5,  1, "tail", "ib1",  "vdd"),
    "xmb0":  ("p", 5.0,   0.5,  1, "ib1",  "ib1",  "vdd"),
    "xmbr":  ("p", 6.25,  0.5,  1, "vrep", "ib1",  "vdd"),
    "xmbn0": ("p", 6.25,  0.5,  1, "vbn",  "ib1",  "vdd"),
    "xmtc":  ("p", 5.0,   0.5,  1, "ctail", "ib1", "vdd"),
    # input pair
    "xm1":   ("p", 13.0,  1.45, 4, "x1p",  "inp",  "tail"),
    "xm2":   ("p", 13.0,  1.45, 4, "x1n",  "inn",  "tail"),
    # class-AB output PMOS
    "xmpop": ("p", 4.0,   0.5,  1, "outp", "gpp",  "vdd"),
    "xmpdp": ("p", 4.0,   0.5,  1, "gpp",  "gpp",  "vdd"),
    "xmpon": ("p", 4.0,   0.5,  1, "outn", "gpn",  "vdd"),
    "xmpdn": ("p", 4.0,   0.5,  1, "gpn",  "gpn",  "vdd"),
    "xmpdd": ("p", 4.0,   0.5,  1, "gdum", "gdum", "vdd"),
    # CMFB1 sense pair, bulk on its own tail
    "xma":   ("p", 5.0,   0.5,  1, "dum",  "x1p",  "ctail"),
    "xmb":   ("p", 5.0,   0.5,  1, "dum",  "x1n",  "ctail"),
    "xmc":   ("p", 5.0,   0.5,  1, "vc1",  "vrep", "ctail"),
}

# Trunks in the left and right channels, from the rows outward. The nets
# that set the noise and the second pole come first, for the shortest tracks.
LEFT = ["inp", "x1p", "outp", "czp", "gpp", "t2p", "tail", "ctail", "dum",
        "vrep", "ib1", "vcmo", "vdd"]
RIGHT = ["inn", "x1n", "outn", "czn", "gpn", "t2n", "gdum", "vc1", "vbn",
         "vavg", "vss"]
PORTS = ["inp", "inn", "outp", "outn", "vcmo", "ib1", "vdd", "vss"]


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Each row is written out unit by unit, left to right. A letter stands for a
# device and "d" for a dummy of the row's finger size.

ROWS = [
    # CMFB2 pairs, 12.5u fingers. Both pairs common-centroid and nested, so
    # that a gradient along the row moves neither pair's balance.
    dict(kind="n", rail="vss", tap="ptap1", length=1.0, dummy=12.5,
         units="d abbaceecceecabba d",
         key=dict(a="xmcap", b="xmcbp", c="xmcan", e="xmcbn")),
    # CMFB2 tails either side of their bias diode. A tail split into two
    # 2.5u fingers runs 0.9 dB less common-mode gain at slow_hot (narrow
    # fingers), so each stays one 5u finger.
    dict(kind="n", rail="vss", tap="ptap1", length=0.5, dummy=2.5,
         units="d TBU d", key=dict(T="xmt2p", U="xmt2n", B="xmbn")),
    # Output NMOS, three 3u fingers each. Both output devices have their
    # centroid on the replica in the middle, and the cross mirrors sit at
    # equal distances either side. Six 1.5u fingers would allow a mirrored
    # row, but their narrow-width shift moves the output quiescent current
    # and with it the output common mode by 13 mV.
    dict(kind="n", rail="vss", tap="ptap1", length=1.5, dummy=3.0,
         units="d NPmPRNnNP d",
         key=dict(P="xmnop", N="xmnon", m="xmnmp", n="xmnmn", R="xmrep")),
    # First-stage loads in two rows that swap A and B, so both are
    # common-centroid in x and y, with the CMFB1 diode and its dummy on the
    # axis
    dict(kind="n", rail="vss", tap="ptap1", length=6.0, dummy=11.5,
         units="d ABB C AAB d", key=dict(A="xm3", B="xm4", C="xmd")),
    dict(kind="n", rail="vss", tap="ptap1", length=6.0, dummy=11.5,
         units="d BAA E BBA d", key=dict(A="xm3", B="xm4", E="xmdd")),
    # CMFB1 sense pair in its own well, centred on the reference device
    dict(kind="p", rail="ctail", tap="ntap1", length=0.5, dummy=5.0,
         units="d cabccbac d", key=dict(c="xmc", a="xma", b="xmb")),
    # PMOS mirrors: the 52 tail fingers, half in each row, with the bias
    # diode and the three small mirrors spread through them. Both rows are
    # mirrored about the axis.
    dict(kind="p", rail="vdd", tap="ntap1", length=0.5, dummy=5.0,
         units="d TTTRTTTTDTTTTNTT D TTNTTTTDTTTTRTTT d",
         key=dict(T="xmt", D="xmb0", R="xmbr", N="xmbn0")),
    dict(kind="p", rail="vdd", tap="ntap1", length=0.5, dummy=5.0,
         units="d TTTTCTTTTTDTTTT TTTTDTTTTTCTTTT d",
         key=dict(T="xmt", D="xmb0", C="xmtc")),
    # Input pair, first row ABBA ...
    dict(kind="p", rail="vdd", tap="ntap1", length=1.45, dummy=13.0, ring="bottom",
         units="d ABBA d", key=dict(A="xm1", B="xm2")),
    # ... second row BAAB, common-centroid in both directions
    dict(kind="p", rail="vdd", tap="ntap1", length=1.45, dummy=13.0, ring="top",
         units="d BAAB d", key=dict(A="xm1", B="xm2")),
    # Output PMOS mirrors, each diode inside its output device, the
    # CMFB2 dummy diode on the axis
    dict(kind="p", rail="vdd", tap="ntap1", length=0.5, dummy=4.0,
         units="d OPOOPO GG opoopo d",
         key=dict(O="xmpop", P="xmpdp", G="xmpdd", o="xmpon", p="xmpdn")),
]

tracks = {}                 # (net, y) -> x of every via on that track


def add_track(net, y, x):
    tracks.setdefault((net, y), []).append(x)


def mos_unit(x, y, kind, width, length, fingers, drain, gate, source):
    name = "nmos" if kind == "n" else "pmos"
    pcell(name, x, y, w=f"{width * fingers:.3f}u", l=f"{length}u", ng=fingers)
    pitch = length + SD_PITCH
    terminals = []
    for strip in range(fingers + 1):
        centre = x + 0.15 + strip * pitch
        terminals.append((centre, y, source if strip % 2 == 0 else drain, "down"))

    # gate bar over the field, contacted on every finger
    first = x + 0.34
    last = first + (fingers - 1) * pitch + length
    box(GATPOLY, first, y + width + 0.18, last, y + width + 0.54)
    for finger in range(fingers):
        square(CONT, first + finger * pitch + length / 2, y + width + 0.36, 0.16)
    box(METAL1, first + length / 2 - 0.15, y + width + 0.21,
        last - length / 2 + 0.15, y + width + 0.51)
    middle = first + (fingers // 2) * pitch + length / 2 if fingers > 1 else first + length / 2
    terminals.append((middle, y + width + 0.36, gate, "up"))
    return x + fingers * pitch + 0.3, terminals


def place_row(row, y):
    """Draw one MOS row with its bottom tap strip at y; return the row's top."""
    units = []
    for letter in row["units"].replace(" ", ""):
        if letter == "d":
            units.append((row["kind"], row["dummy"], row["length"], 1,
                          row["rail"], row["rail"], row["rail"]))
        else:
            kind, width, length, fingers, drain, gate, source = DEVICES[row["key"][letter]]
            units.append((kind, width, length, fingers, drain, gate, source))
    total = sum(f * (u[2] + SD_PITCH) + 0.3 for u in units for f in [u[3]]) + UNIT_GAP * (len(units) - 1)

    # nets under the row, the rail last and lowest, over the tap strip
    below = []
    for unit in units:
        for net in (unit[4], unit[6]):
            if net not in below and net != row["rail"]:
                below.append(net)
    below.append(row["rail"])
    tap_y = y + 0.6
    below_y = {net: tap_y + 1.2 + (len(below) - 2 - i) * TRACK_PITCH for i, net in enumerate(below)}
    below_y[row["rail"]] = tap_y
    device_y = tap_y + 1.2 + (len(below) - 1) * TRACK_PITCH + 0.4
    tallest = max(u[1] for u in units)
    above = []
    for unit in units:
        if unit[5] not in above and unit[5] != row["rail"]:
            above.append(unit[5])
    if any(u[5] == row["rail"] for u in units):
        above.append(row["rail"])
    above_y = {net: device_y + tallest + 1.3 + i * TRACK_PITCH for i, net in enumerate(above)}

    x = -total / 2
    left = x
    rail_strips = []
    for unit in units:
        x_next, terminals = mos_unit(x, device_y, *unit)
        for tx, ty, net, side in terminals:
            target = below_y[net] if side == "down" else above_y[net]
            width = 0.16 if side == "down" else 0.3
            box(METAL1, tx - width / 2, ty, tx + width / 2, target)
            via(METAL1, VIA1, METAL2, tx, target)
            add_track(net, target, tx)
            if net == row["rail"] and side == "down":
                rail_strips.append(tx)
        x = x_next + UNIT_GAP
    right = x - UNIT_GAP

    # tie strip under the rail track; an ntap1 narrower than 1 um breaks NBL.a
    height = 0.6 if row["tap"] == "ptap1" else 1.0
    pcell(row["tap"], left, tap_y - height / 2, w=f"{right - left:.3f}u", l=f"{height}u")
    box(METAL1, left + 0.3, tap_y - 0.2, right - 0.3, tap_y + 0.2)
    position = left + 0.5
    while position < right - 0.5:
        if all(abs(position - strip) > 0.7 for strip in rail_strips):
            square(VIA1, position, tap_y, 0.19)
            add_track(row["rail"], tap_y, position)
        position += 2.0

    top_y = max(above_y.values()) + 0.6 if above_y else device_y + tallest + 1.0
    if row["kind"] == "p":
        box(NWELL, left - 1.0, tap_y - 1.0, right + 1.0, device_y + tallest + 0.9)
    return left, right, tap_y, top_y


def guard_ring(left, right, bottom, top_y):
    """N-well ring of ntap1 around the input pair, joined to the bottom tap."""
    # The sides stop short of the top and bottom strips, so that the PCells'
    # contacts do not overlap at the corners, and Metal1 closes the gaps.
    for x in (left - 3.0, right + 2.0):
        pcell("ntap1", x, bottom + 0.8, w="1u", l=f"{top_y - bottom - 1.6:.3f}u")
        box(METAL1, x + 0.1, bottom, x + 0.9, top_y)
    pcell("ntap1", left - 3.0, top_y - 0.5, w=f"{right - left + 6.0:.3f}u", l="1u")
    pcell("ntap1", left - 3.0, bottom - 0.5, w=f"{right - left + 6.0:.3f}u", l="1u")
    box(NWELL, left - 3.5, bottom - 1.0, right + 3.5, top_y + 1.0)
    for x in (left - 2.5, right + 2.5):
        square(VIA1, x, bottom, 0.19)
        add_track("vdd", bottom, x)


# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

MILLER = 70.0              # side of each Miller capacitor


def passive_row(y):
    """Nulling resistors, then the Miller and averaging capacitors with the
    averaging resistors. Every terminal drops to a Metal2 track."""
    terminals = []

    # nulling resistors, mirrored about the axis
    resistor_y = y + 3.0
    for sign, low, high in ((-1, "x1p", "czp"), (1, "x1n", "czn")):
        x = sign * 6.0 - 0.25
        pcell("rppd", x, resistor_y, w="0.5u", l="5.6u", b="0")
        terminals.append((x + 0.25, resistor_y - 0.28, low, "down", METAL1))
        terminals.append((x + 0.25, resistor_y + 5.6 + 0.28, high, "up", METAL1))

    # capacitor band: averaging resistor, Cc, averaging capacitor, mirrored
    band_y = resistor_y + 5.6 + 12.0
    for sign, out, cz in ((-1, "outp", "czp"), (1, "outn", "czn")):
        small_x = sign * 1.5 + (-10.0 if sign < 0 else 0.0)
        big_x = sign * 14.0 + (-MILLER if sign < 0 else 0.0)
        serp_x = sign * (MILLER + 21.0) + (-13.42 if sign < 0 else 0.0)
        for cap_x, size, plus, minus in ((small_x, 10.0, out, "vavg"), (big_x, MILLER, cz, out)):
            terminals += capacitor(cap_x, band_y, size, plus, minus)
        if sign < 0:
            pcell("rppd", serp_x, band_y + 0.71, w="0.5u", l="76u", b="19")
            pads = ((serp_x + 0.25, band_y + 0.43, out), (serp_x + 13.17, band_y + 0.33, "vavg"))
        else:
            pcell("rppd", serp_x + 13.42, band_y + 0.71, mirror=True, w="0.5u", l="76u", b="19")
            pads = ((serp_x + 13.17, band_y + 0.43, out), (serp_x + 0.25, band_y + 0.33, "vavg"))
        for px, py, net in pads:
            terminals.append((px, py, net, "down", METAL1))
    return terminals, band_y


def capacitor(x, y, size, plus, minus):
    """MIM with the top plate (plus) and bottom plate (minus) taken down on
    Metal5 tabs to y."""
    plate_y = y + 4.0
    pcell("cmim", x, plate_y, w=f"{size}u", l=f"{size}u")
    bottom_x = x + size * 0.25
    top_x = x + size * 0.75
    box(METAL5, bottom_x - 0.5, y, bottom_x + 0.5, plate_y - 0.5)
    box(TOPMETAL1, top_x - 1.0, y + 0.2, top_x + 1.0, plate_y + 0.5)
    square(TOPVIA1, top_x, y + 1.0, 0.42)
    box(METAL5, top_x - 0.5, y, top_x + 0.5, y + 1.5)
    return [(bottom_x, y, minus, "down", METAL5), (top_x, y, plus, "down", METAL5)]


def passive_tracks(terminals, y_low, y_high):
    below = []
    above = []
    for _, _, net, side, _ in terminals:
        group = below if side == "down" else above
        if net not in group:
            group.append(net)
    below_y = {net: y_low - 1.0 - i * TRACK_PITCH for i, net in enumerate(below)}
    above_y = {net: y_high + 1.0 + i * TRACK_PITCH for i, net in enumerate(above)}
    for tx, ty, net, side, layer in terminals:
        target = below_y[net] if side == "down" else above_y[net]
        if layer == METAL1:
            box(METAL1, tx - 0.15, ty, tx + 0.15, target)
            via(METAL1, VIA1, METAL2, tx, target)
        else:
            box(METAL5, tx - 0.5, ty, tx + 0.5, target - 0.3)
            via(METAL5, VIA4, METAL4, tx, target)
            via(METAL4, VIA3, METAL3, tx, target)
            via(METAL3, VIA2, METAL2, tx, target)
        add_track(net, target, tx)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

y = 0.0
edges = []
pair_rows = []
for row in ROWS:
    if row.get("ring") == "bottom":
        y += 3.0
    left, right, tap_y, top_y = place_row(row, y)
    edges += [left, right]
    if "ring" in row:
        pair_rows.append((left, right, tap_y, top_y))
    y = top_y + ROW_GAP + (3.0 if row.get("ring") == "top" else 0.0)

left, right = pair_rows[0][0], pair_rows[0][1]
guard_ring(left, right, pair_rows[0][2] - 2.0, pair_rows[1][3] + 0.5)

# Rz row tracks sit between the rows and the capacitors
terminals, band_y = passive_row(y + 6.0)
resistors = [t for t in terminals if t[4] == METAL1 and t[1] < band_y]
capacitors = [t for t in terminals if t not in resistors]
passive_tracks(resistors, y + 6.0 + 3.0 - 0.5, y + 6.0 + 3.0 + 5.6 + 0.5)
passive_tracks(capacitors, band_y - 1.0, band_y + 80.0)

# ------------------------------------------------------------------------------
# Tracks and trunks
# ------------------------------------------------------------------------------

half = max(abs(e) for e in edges) + 4.0
trunk_x = {n: -half - i * TRUNK_PITCH for i, n in enumerate(LEFT)}
trunk_x.update({n: half + i * TRUNK_PITCH for i, n in enumerate(RIGHT)})

spans = {}
for (net, ty), xs in tracks.items():
    tx = trunk_x[net]
    box(METAL2, min(xs + [tx]) - 0.2, ty - TRACK_WIDTH / 2, max(xs + [tx]) + 0.2, ty + TRACK_WIDTH / 2)
    via(METAL2, VIA2, METAL3, tx, ty)
    spans.setdefault(net, []).append(ty)

for net, ys in spans.items():
    tx = trunk_x[net]
    high = max(ys) + (3.0 if net in PORTS else 0.0)
    box(METAL3, tx - 0.2, min(ys) - 0.2, tx + 0.2, high + 0.2)
    if net in PORTS:
        box((METAL3[0], PIN), tx - 0.2, high - 0.8, tx + 0.2, high + 0.2)
        top.shapes(layout.layer(METAL3[0], NAME)).insert(pya.Text(net, pya.Trans(dbu(tx), dbu(high - 0.3))))

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

layout.write(gds)
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 700)
