import sys
from datetime import datetime

import gdstk

# LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# DEVICES
PAIR_W, PAIR_L = 2.0, 8.0
SEGMENT_W, SEGMENT_L = 0.5, 10.0
DIFFUSION = 0.34  # contact row beyond the gate: 0.07 + 0.16 + 0.11
END_CAP = 0.18
WELL_MARGIN = 0.62  # NW.c1 and NW.e1 inside ThickGateOx
GATE_SELECT = 0.4  # pSD.i1
CUT = 0.16
WIRE = 0.26  # Metal1 riser, wide enough for Via1
VIA = 0.19
TRACK = 0.28  # Metal2 track
TRACK_PITCH = 0.6
RAIL = 1.0
RAIL_GAP = 0.3

# FLOORPLAN
SLOT_PITCH = PAIR_W + 2 * WELL_MARGIN + 1.8  # NW.b1 between wells on different nets
STRIP_PITCH = 0.75  # Gat.b1 holds between gates that share a plate too
PAIR_ORDER = ["P2", "P1", "P0", "M1", "M2"]  # row positions 0..4 mirrored in 5..9, and tails A..E
BODY = {
    ("P2", "P"): "W2P", ("P2", "N"): "W2N",
    ("P1", "P"): "W1P", ("P1", "N"): "W1N",
    ("P0", "P"): "W0", ("P0", "N"): "W0",
    ("M1", "P"): "W1N", ("M1", "N"): "W1P",
    ("M2", "P"): "W2N", ("M2", "N"): "W2P",
}
SOURCE = {"P2": "SP2", "P1": "SP1", "P0": "S0", "M1": "SM1", "M2": "SM2"}
WELL_NETS = ["W2P", "W1P", "W0", "W1N", "W2N"]
TOP_NETS = ["DP", "OUT", "INP", "INN"] + WELL_NETS
MIRROR_ORDER = "DOODDOOD"


def snap(value):
    return round(value * 200) / 200


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def cut(cell, x, y, size=CUT, layer=CONT):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y):
    cut(cell, x, y, VIA, VIA1)


# WIRES

def riser(cell, x, y0, y1):
    rect(cell, METAL1, x - WIRE / 2, min(y0, y1), x + WIRE / 2, max(y0, y1))


def drop(cell, x, y_start, y_via):
    """Metal1 riser from a contact pad edge to a Via1 centred at y_via, ending 0.05 um past the cut."""
    end = VIA / 2 + 0.05
    riser(cell, x, y_start, y_via + end if y_via > y_start else y_via - end)
    via(cell, x, y_via)


def track(cell, y, xs, width=TRACK):
    end = VIA / 2 + 0.05
    rect(cell, METAL2, min(xs) - end, y - width / 2, max(xs) + end, y + width / 2)


def label(cell, name, x, y, metal=2, width=0.5):
    pin, text, drawn = (METAL2_PIN, METAL2_TEXT, TRACK) if metal == 2 else (METAL1_PIN, METAL1_TEXT, WIRE)
    if metal == 1:
        rect(cell, pin, x - drawn / 2, y - width / 2, x + drawn / 2, y + width / 2)
    else:
        rect(cell, pin, x - width / 2, y - drawn / 2, x + width / 2, y + drawn / 2)
    cell.add(gdstk.Label(name, (x, y), layer=text[0], texttype=text[1]))


# DEVICES

def pair_device(cell, x, y):
    """hv pMOS w=2u l=8u in its own NWell, Activ corner at (x, y), with an ntap above the drain.

    Returns where each riser starts: the source riser runs down, the drain, gate and tap risers up.
    """
    height = PAIR_L + 2 * DIFFUSION
    rect(cell, ACTIV, x, y, x + PAIR_W, y + height)
    rect(cell, POLY, x - END_CAP, y + DIFFUSION, x + PAIR_W + 0.37, y + DIFFUSION + PAIR_L)
    rect(cell, PSD, x - GATE_SELECT, y - 0.18, x + PAIR_W + GATE_SELECT, y + height + 0.18)

    # source and drain rows
    for row in (y + 0.15, y + height - 0.15):
        for offset in (0.41, 0.75, 1.09):
            cut(cell, x + offset, row)
        rect(cell, METAL1, x + 0.28, row - 0.13, x + PAIR_W - 0.28, row + 0.13)

    # gate contact beside the channel
    gate_x, gate_y = x + PAIR_W + 0.22, y + DIFFUSION + PAIR_L - 0.26
    cut(cell, gate_x, gate_y)

    # NWell tie, kept to the left so the drain riser passes it
    tap_y = y + height + 0.42
    rect(cell, ACTIV, x, tap_y - 0.2, x + 0.36, tap_y + 0.2)
    cut(cell, x + 0.18, tap_y)

    top = tap_y + 0.2 + WELL_MARGIN
    for layer in (NWELL, THICK_OXIDE):
        rect(cell, layer, x - WELL_MARGIN, y - WELL_MARGIN, x + PAIR_W + WELL_MARGIN, top)

    return {
        "source": (x + 0.75, y + 0.28),
        "drain": (x + 0.75, y + height - 0.28),
        "gate": (gate_x, gate_y - 0.13),
        "tap": (x + 0.18, tap_y - 0.13),
    }


def strip_row(cell, x, y, count, pmos):
    """Row of w=0.5u l=10u hv devices under one gate plate, each strip a device of its own.

    The plate is contacted on the left, so the gate strap lies there. Returns the strip centres and the
    heights of the bottom and top contact pads.
    """
    height = SEGMENT_L + 2 * DIFFUSION
    right = x + (count - 1) * STRIP_PITCH + SEGMENT_W
    centres = []
    for index in range(count):
        left = x + index * STRIP_PITCH
        rect(cell, ACTIV, left, y, left + SEGMENT_W, y + height)
        centre = left + SEGMENT_W / 2
        for row in (y + 0.15, y + height - 0.15):
            cut(cell, centre, row)
            riser(cell, centre, row - 0.13, row + 0.13)
        centres.append(centre)

    rect(cell, POLY, x - 0.37, y + DIFFUSION, right + END_CAP, y + DIFFUSION + SEGMENT_L)
    gate_rows = [y + DIFFUSION + 0.5 + step for step in range(10)]
    for row in gate_rows:
        cut(cell, x - 0.22, row)
    riser(cell, x - 0.22, gate_rows[0] - 0.13, gate_rows[-1] + 0.13)
    if pmos:
        rect(cell, PSD, x - GATE_SELECT, y - 0.18, right + GATE_SELECT, y + height + 0.18)
    return {
        "centres": centres,
        "bottom": y + 0.02,
        "top": y + height - 0.02,
        "strap": (x - 0.22, gate_rows[0] - 0.13, gate_rows[-1] + 0.13),
        "right": right,
    }


def tie(cell, x, y0, y1, substrate):
    """Vertical tap strip 0.3 um wide with a contact every micron; a ptap carries its own pSD."""
    rect(cell, ACTIV, x - 0.15, y0, x + 0.15, y1)
    rows = int((y1 - y0 - 0.3) // 1.0) + 1
    for index in range(rows):
        cut(cell, x, y0 + 0.15 + index * 1.0)
    riser(cell, x, y0 + 0.02, y0 + 0.28 + (rows - 1) * 1.0)
    if substrate:
        rect(cell, PSD, x - 0.25, y0 - 0.1, x + 0.25, y1 + 0.1)
    return x


# TOP CELL

def palwell_gm():
    cell = gdstk.Cell("palwell_gm")
    strip_height = SEGMENT_L + 2 * DIFFUSION

    # vertical plan, from the VSS rail up
    vss_rail = (0.0, RAIL)
    bottom_levels = [RAIL + RAIL_GAP + TRACK / 2 + TRACK_PITCH * (4 - level) for level in range(5)]
    array_y = bottom_levels[0] + TRACK / 2 + 0.52
    array_top = array_y + strip_height
    top_levels = [array_top + 0.52 + TRACK / 2 + TRACK_PITCH * level for level in range(5)]
    vdd_rail = (top_levels[-1] + TRACK / 2 + RAIL_GAP, top_levels[-1] + TRACK / 2 + RAIL_GAP + RAIL)
    source_levels = [vdd_rail[1] + RAIL_GAP + TRACK / 2 + TRACK_PITCH * level for level in range(5)]
    row_y = source_levels[-1] + TRACK / 2 + 0.62
    pair_top = row_y + PAIR_L + 2 * DIFFUSION + 0.62 + WELL_MARGIN
    net_levels = {net: pair_top + 0.5 + TRACK_PITCH * index for index, net in enumerate(TOP_NETS)}
    vss_mid, vdd_mid = sum(vss_rail) / 2, sum(vdd_rail) / 2

    # horizontal plan: the tail outputs fall between two source risers of the row
    row_x = 1.5
    tail_x = row_x + 0.75 + SLOT_PITCH * 6.5 - (37 * STRIP_PITCH + SEGMENT_W / 2)
    tail_well_right = tail_x + 39 * STRIP_PITCH + SEGMENT_W + 1.42
    mirror_x = tail_well_right + 1.0 + 0.7

    points = {net: [] for net in TOP_NETS + list(SOURCE.values())}

    # PAIR ROW
    for slot in range(12):
        x = row_x + slot * SLOT_PITCH
        pins = pair_device(cell, x, row_y)
        if slot in (0, 11):
            # dummy: every terminal on VDD, dropped by LVS as a shorted device
            bar = pins["tap"][1] + 0.55
            rect(cell, METAL1, x - 0.45, bar - 0.13, pins["gate"][0] + WIRE / 2, bar + 0.13)
            rect(cell, METAL1, x - 0.45, row_y + 0.02, x - 0.19, bar)
            rect(cell, METAL1, x - 0.45, row_y + 0.02, x + 0.28, row_y + 0.28)
            for name in ("drain", "gate", "tap"):
                riser(cell, pins[name][0], pins[name][1], bar)
            drop(cell, pins["source"][0], pins["source"][1], vdd_mid)
            continue

        position = slot - 1
        pair = PAIR_ORDER[min(position, 9 - position)]
        side = "P" if position % 2 == 0 else "N"
        source = SOURCE[pair]
        drop(cell, pins["source"][0], pins["source"][1], source_levels[PAIR_ORDER.index(pair)])
        points[source].append(pins["source"][0])
        for name, net in (("drain", "DP" if side == "P" else "OUT"),
                          ("gate", "INP" if side == "P" else "INN"),
                          ("tap", BODY[pair, side])):
            drop(cell, pins[name][0], pins[name][1], net_levels[net])
            points[net].append(pins[name][0])

    # TAILS
    # ABCDE EDCBA four times, each tail a snake of eight strips with VDD and its output on top
    tails = strip_row(cell, tail_x, array_y, 40, pmos=True)
    letters = [0, 1, 2, 3, 4, 4, 3, 2, 1, 0] * 4
    for letter, pair in enumerate(PAIR_ORDER):
        columns = [tails["centres"][column] for column in range(40) if letters[column] == letter]
        for segment in range(0, 8, 2):
            pair_x = columns[segment:segment + 2]
            for x in pair_x:
                drop(cell, x, tails["bottom"], bottom_levels[letter])
            track(cell, bottom_levels[letter], pair_x)
        for segment in range(1, 7, 2):
            pair_x = columns[segment:segment + 2]
            for x in pair_x:
                drop(cell, x, tails["top"], top_levels[letter])
            track(cell, top_levels[letter], pair_x)
        drop(cell, columns[0], tails["top"], vdd_mid)
        drop(cell, columns[7], tails["top"], source_levels[letter])
        points[SOURCE[pair]].append(columns[7])

    strap_x, strap_low, strap_high = tails["strap"]
    label(cell, "VBT", strap_x, (strap_low + strap_high) / 2, metal=1)

    # tail NWell on VDD, tied on both sides
    for x in (tail_x - 0.95, tails["right"] + 0.65):
        tie(cell, x, array_y, array_top, substrate=False)
        drop(cell, x, array_y + 0.02, vdd_mid)
    for layer in (NWELL, THICK_OXIDE):
        rect(cell, layer, tail_x - 1.72, array_y - WELL_MARGIN, tail_well_right, array_top + WELL_MARGIN)

    # MIRROR
    # Diode strips D and output strips O each form a snake of four with both ends at the bottom.
    # The output join (strips 2 and 5) takes the inner bottom level and the diode join runs below it.
    mirror = strip_row(cell, mirror_x, array_y, 8, pmos=False)
    rect(cell, THICK_OXIDE, mirror_x - 0.7, array_y - 0.5, mirror["right"] + 0.6, array_top + 0.5)
    centres = mirror["centres"]
    diode = [centres[index] for index, kind in enumerate(MIRROR_ORDER) if kind == "D"]
    output = [centres[index] for index, kind in enumerate(MIRROR_ORDER) if kind == "O"]
    for level, chain in enumerate((diode, output)):
        for segment in (0, 2):
            for x in chain[segment:segment + 2]:
                drop(cell, x, mirror["top"], top_levels[level])
            track(cell, top_levels[level], chain[segment:segment + 2])
        for x in chain[1:3]:
            drop(cell, x, mirror["bottom"], bottom_levels[1 - level])
        track(cell, bottom_levels[1 - level], chain[1:3])

    # substrate tie, spaced from the mirror by TGO.b and pSD.j1
    tap_x = tie(cell, mirror["right"] + 1.15, array_y, array_top, substrate=True)
    for x in (tap_x, diode[3], output[3]):
        drop(cell, x, mirror["bottom"], vss_mid)

    # DP and OUT come down between two wells of the row, right of the tie
    gap_x = row_x + 9 * SLOT_PITCH + PAIR_W + WELL_MARGIN + 0.9
    dp_x, out_x = gap_x - 0.33, gap_x + 0.33
    strap_x, strap_low, _ = mirror["strap"]
    drop(cell, strap_x, strap_low, bottom_levels[2])
    drop(cell, diode[0], mirror["bottom"], bottom_levels[2])
    drop(cell, output[0], mirror["bottom"], bottom_levels[3])
    for x, net, level in ((dp_x, "DP", 2), (out_x, "OUT", 3)):
        riser(cell, x, bottom_levels[level] - VIA / 2 - 0.05, net_levels[net] + VIA / 2 + 0.05)
        via(cell, x, bottom_levels[level])
        via(cell, x, net_levels[net])
        points[net].append(x)
    track(cell, bottom_levels[2], [strap_x, diode[0], dp_x])
    track(cell, bottom_levels[3], [output[0], out_x])

    # ROUTING TRACKS
    for net, level in net_levels.items():
        track(cell, level, points[net])
    for pair, source in SOURCE.items():
        track(cell, source_levels[PAIR_ORDER.index(pair)], points[source])

    # SUPPLY RAILS
    left = row_x - WELL_MARGIN
    right = row_x + 11 * SLOT_PITCH + PAIR_W + WELL_MARGIN
    rect(cell, METAL2, left, vdd_rail[0], right, vdd_rail[1])
    rect(cell, METAL2, left, vss_rail[0], right, vss_rail[1])
    label(cell, "VDD", left + 0.5, vdd_mid)
    label(cell, "VSS", left + 0.5, vss_mid)

    # PORT LABELS
    for net in ["OUT", "INP", "INN"] + WELL_NETS:
        label(cell, net, min(points[net]), net_levels[net], width=0.2)
    return cell


def main(path):
    library = gdstk.Library("palwell_gm", unit=1e-6, precision=1e-9)
    library.add(palwell_gm())
    # fixed stamp, so two writes give the same file
    library.write_gds(path, timestamp=datetime(2024, 1, 1))


if __name__ == "__main__":
    main(sys.argv[1])
