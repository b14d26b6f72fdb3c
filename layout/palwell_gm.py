import itertools
import sys

import gdstk

from draw import (CLEAR, CUT_PITCH, DIFFUSION, GATE_CUT, GATE_REACH, RAIL, RAIL_GAP, STRIP_GAP, TRACK, TRACK_PITCH,
                  WELL_EDGE, WELL_TIE, WIRE, bar, chain_joins, column, cut, drop, label, plate_oxide, rect, riser,
                  strip_row, tie, track, well, write)
from kit import ACTIV, END_CAP, GATE_SELECT, GATE_SPACE, GATPOLY, METAL1, METAL2, PSD, WELL_MARGIN, WELL_SPACE

# PAIR DEVICE
# Each input device is PAIR_GATES gates of PAIR_W x PAIR_L in series along one Activ strip. With two, the
# schematic holds them as XNAMEA and XNAMEB on the device's well.
PAIR_W = 2.0
PAIR_L = 10.0
PAIR_GATES = 1

# STRIP DEVICES
SEGMENT_W, SEGMENT_L = 0.5, 10.0
STRIP_PITCH = SEGMENT_W + STRIP_GAP
TAIL_STRIPS = 40
MIRROR_STRIPS = 8

# DRAWING
MIDDLE = GATE_SPACE + 0.05  # uncontacted diffusion between gates in series
RISER_PITCH = 1.0  # DP, VSS and OUT columns at the right end
GAP_TIE = WELL_MARGIN + WELL_SPACE / 2  # device Activ edge to the ptap between two wells

# NETS
PAIR_ORDER = ["P2", "P1", "P0", "M1", "M2"]
BODY = {
    ("P2", "P"): "W2P", ("P2", "N"): "W2N",
    ("P1", "P"): "W1P", ("P1", "N"): "W1N",
    ("P0", "P"): "W0", ("P0", "N"): "W0",
    ("M1", "P"): "W1N", ("M1", "N"): "W1P",
    ("M2", "P"): "W2N", ("M2", "N"): "W2P",
}
WELL_NETS = ["W2P", "W1P", "W0", "W1N", "W2N"]

# Tracks above the row, from the row up. VSS separates DP from OUT and runs on both sides of each input.
# VSS is the reference every signal is taken against, while a well coupled to an input would move a back gate.
TOP_NETS = ["DP", "VSS", "OUT", "VSS", "INP", "VSS", "INN", "VSS"] + WELL_NETS

# tail strip owners, left to right: every tail centred on the plate, outputs in row order at the right end
TAIL_PATTERN = [4, 3, 2, 1, 0, 0, 1, 2, 3, 4] * 4

# mirror strips between the end dummies; each chain runs from its drain at the right to VSS at the left
MIRROR_ORDER = "DOODDOOD"


def pair_height():
    return PAIR_GATES * PAIR_L + (PAIR_GATES - 1) * MIDDLE + 2 * DIFFUSION


def pair_device(cell, x, y, dummy=False):
    """hv pMOS of the pair in its own NWell, Activ corner at (x, y).

    Source row at the bottom, drain row at the top with the well tap strip above it, gate contacts on the
    right. A dummy has one gate over the whole length, so that with every terminal on one net it is a
    shorted device even where the pair devices have gates in series. Returns where each riser starts.
    """
    height = pair_height()
    rect(cell, ACTIV, x, y, x + PAIR_W, y + height)
    gates, length = (1, height - 2 * DIFFUSION) if dummy else (PAIR_GATES, PAIR_L)
    for gate in range(gates):
        low = y + DIFFUSION + gate * (PAIR_L + MIDDLE)
        rect(cell, GATPOLY, x - END_CAP, low, x + PAIR_W + GATE_REACH, low + length)
    if gates > 1:
        # gates joined beside the strip, clear of the middle diffusion (Gat.d)
        rect(cell, GATPOLY, x + PAIR_W + 0.07, y + DIFFUSION, x + PAIR_W + GATE_REACH, y + height - DIFFUSION)
    rect(cell, PSD, x - GATE_SELECT, y - 0.18, x + PAIR_W + GATE_SELECT, y + height + 0.18)

    # source and drain rows, ending clear of the gate riser
    count = int((PAIR_W - 0.44) / CUT_PITCH + 1e-6) + 1
    first = x + PAIR_W / 2 - (count - 1) * CUT_PITCH / 2
    for row in (y + 0.15, y + height - 0.15):
        for index in range(count):
            cut(cell, first + index * CUT_PITCH, row)
        bar(cell, row, first - 0.13, first + (count - 1) * CUT_PITCH + 0.13)

    # two gate contacts at the top of the upper gate
    gate_x, gate_top = x + PAIR_W + GATE_CUT, y + height - DIFFUSION
    for offset in (0.15, 0.49):
        cut(cell, gate_x, gate_top - offset)

    # well tap strip, two contacts on each side of the drain riser
    tap_y = y + height + 0.42
    rect(cell, ACTIV, x, tap_y - 0.2, x + PAIR_W, tap_y + 0.2)
    for left in (x + 0.09, x + PAIR_W - 0.69):
        for offset in (0.13, 0.47):
            cut(cell, left + offset, tap_y)
        bar(cell, tap_y, left, left + 0.6)

    top = tap_y + 0.2 + WELL_MARGIN
    well(cell, x - WELL_MARGIN, y - WELL_MARGIN, x + PAIR_W + WELL_MARGIN, top)

    centre = x + PAIR_W / 2
    return {
        "source": (centre, y + 0.15),
        "drain": (centre, y + height - 0.15),
        "gate": (gate_x, gate_top - 0.62),
        "taps": [(x + 0.56, tap_y), (x + PAIR_W - 0.56, tap_y)],
        "source_bar": first - 0.13,
        "tap_y": tap_y,
    }


def dummy_wiring(cell, x, y, pins, outside, vdd):
    """Every terminal of a row dummy on one bar, taken down to two Via1 on VDD just outside its well."""
    bar_y = pins["tap_y"] + 0.5
    bar(cell, bar_y, min(x - 0.45, outside), max(pins["gate"][0] + WIRE / 2, outside))
    for start_x, start_y in [pins["drain"], pins["gate"]] + pins["taps"]:
        riser(cell, start_x, start_y, bar_y)
    rect(cell, METAL1, x - 0.45, y + 0.02, x - 0.19, bar_y)
    rect(cell, METAL1, x - 0.45, y + 0.02, pins["source_bar"] + 0.1, y + 0.28)
    column(cell, outside, [vdd - 0.21, vdd + 0.21], start=bar_y)


def source_levels(spans, down, up):
    """Order of the source tracks, bottom up, that crosses the fewest other risers.

    Track k spans spans[k]; its risers at down[k] come from the row above and the one at up[k] from the
    tails below.
    """
    def crossings(order):
        level = {track: height for height, track in enumerate(order)}
        count = 0
        for k, j in itertools.permutations(range(len(spans)), 2):
            low, high = spans[j]
            count += sum(level[j] > level[k] and low <= x <= high for x in down[k])
            count += level[j] < level[k] and low <= up[k] <= high
        return count

    best = min(itertools.permutations(range(len(spans))), key=crossings)
    return {track: height for height, track in enumerate(best)}


# TOP CELL

def palwell_gm():
    cell = gdstk.Cell("palwell_gm")
    strip_height = SEGMENT_L + 2 * DIFFUSION

    # vertical plan, from the VSS rail up
    vss_rail = (0.0, RAIL)
    lower = [RAIL + RAIL_GAP + TRACK / 2 + TRACK_PITCH * (3 - level) for level in range(4)]  # 0 nearest the plates
    plate_y = lower[0] + TRACK / 2 + CLEAR
    plate_top = plate_y + strip_height
    vdd_rail = (plate_top + 0.6, plate_top + 0.6 + RAIL)
    upper = [vdd_rail[1] + RAIL_GAP + TRACK / 2 + TRACK_PITCH * level for level in range(4)]
    sources = [upper[-1] + TRACK_PITCH * (1 + level) for level in range(5)]
    row_y = sources[-1] + TRACK / 2 + CLEAR + WELL_MARGIN
    well_bottom, well_top = row_y - WELL_MARGIN, row_y + pair_height() + 1.24
    levels = [well_top + CLEAR + TRACK / 2 + TRACK_PITCH * index for index in range(len(TOP_NETS))]
    vss_levels = [levels[index] for index, net in enumerate(TOP_NETS) if net == "VSS"]
    vss_mid, vdd_mid = sum(vss_rail) / 2, sum(vdd_rail) / 2

    # horizontal plan: twelve wells, a ptap in every gap and at both ends, then the DP, VSS and OUT columns
    pitch = PAIR_W + 2 * WELL_MARGIN + WELL_SPACE
    row_x = 2.0
    slots = [row_x + slot * pitch for slot in range(12)]
    gap_ties = [row_x - GAP_TIE] + [x + PAIR_W + GAP_TIE for x in slots]
    dp_x, vss_x, out_x = (gap_ties[-1] + RISER_PITCH * step for step in (1, 2, 3))
    left_edge, right_edge = gap_ties[0] - 0.5, out_x + 0.5

    # tail plate: the centre tail's output under the middle of the row, the left tie clear of the dummy's drop
    owners = [[position + 1 for position, owner in enumerate(TAIL_PATTERN) if owner == k] for k in range(5)]
    middle = (slots[5] + slots[6] + PAIR_W) / 2
    tail_x = max(middle - SEGMENT_W / 2 - STRIP_PITCH * owners[2][-1], slots[0] + 0.5)
    tail_strip = [tail_x + SEGMENT_W / 2 + STRIP_PITCH * index for index in range(TAIL_STRIPS + 2)]

    # mirror: its right ptap one column left of DP, the same surroundings on both sides
    mirror_ptap = dp_x - RISER_PITCH
    mirror_right = mirror_ptap - 0.55 - 0.7
    mirror_x = mirror_right - (MIRROR_STRIPS + 1) * STRIP_PITCH - SEGMENT_W
    tail_well_right = tail_x + (TAIL_STRIPS + 1) * STRIP_PITCH + SEGMENT_W + WELL_EDGE
    if mirror_x - 0.7 - 0.55 - 0.15 < tail_well_right + 0.27:
        raise ValueError("the mirror does not fit between the tail well and the DP column")

    # source track levels
    pair_x = [(slots[2 * k + 1] + PAIR_W / 2, slots[2 * k + 2] + PAIR_W / 2) for k in range(5)]
    outputs = [tail_strip[owners[k][-1]] for k in range(5)]
    spans = [(min(pair_x[k] + (outputs[k],)), max(pair_x[k] + (outputs[k],))) for k in range(5)]
    source_level = source_levels(spans, pair_x, outputs)

    top_points = [[] for _ in TOP_NETS]

    def on_top(net, x):
        top_points[TOP_NETS.index(net)].append(x)
        return levels[TOP_NETS.index(net)]

    # PAIR ROW
    # dummy P2P P2N P1P P1N P0P P0N M1P M1N M2P M2N dummy: each pair side by side, INP device on the left
    for slot, x in enumerate(slots):
        pins = pair_device(cell, x, row_y, dummy=slot in (0, 11))
        if slot in (0, 11):
            outside = x - WELL_MARGIN - 0.3 if slot == 0 else x + PAIR_W + WELL_MARGIN + 0.3
            dummy_wiring(cell, x, row_y, pins, outside, vdd_mid)
            continue

        k, side = (slot - 1) // 2, "PN"[(slot - 1) % 2]
        pair = PAIR_ORDER[k]
        drop(cell, *pins["source"], sources[source_level[k]])
        wiring = [("DP" if side == "P" else "OUT", pins["drain"]), ("INP" if side == "P" else "INN", pins["gate"])]
        wiring += [(BODY[pair, side], tap) for tap in pins["taps"]]
        for net, (start_x, start_y) in wiring:
            drop(cell, start_x, start_y, on_top(net, start_x))

    # ptaps between the wells and at both ends, each tied to every VSS track above
    for index, x in enumerate(gap_ties):
        low, high = tie(cell, x, well_bottom, well_top, substrate=True)
        column(cell, x, vss_levels + ([] if index else [vss_mid]), start=high)
        for level in vss_levels:
            top_points[levels.index(level)].append(x)

    # TAILS
    # each tail a snake of eight strips: VDD on top of its first strip, joins alternately below and above,
    # its output on top of its last strip
    tails = strip_row(cell, tail_x, plate_y, TAIL_STRIPS + 2, pmos=True)
    joins = {"bottom": [], "top": []}
    for k, strips in enumerate(owners):
        for index in range(7):
            joins["bottom" if index % 2 == 0 else "top"].append((strips[index], strips[index + 1]))
        drop(cell, tail_strip[strips[0]], tails["top"], vdd_mid)
        drop(cell, tail_strip[strips[-1]], tails["top"], sources[source_level[k]])

    pads = {"bottom": tails["bottom"], "top": tails["top"]}
    tiers = {"bottom": lower, "top": upper}
    for end, pairs in joins.items():
        # nested joins: the narrowest takes the track nearest the plate
        widths = sorted({b - a for a, b in pairs if b - a > 1})
        for a, b in pairs:
            if b - a == 1:
                bar(cell, pads[end], tail_strip[a], tail_strip[b])
                continue
            level = tiers[end][widths.index(b - a)]
            for index in (a, b):
                drop(cell, tail_strip[index], pads[end], level)
            track(cell, level, [tail_strip[a], tail_strip[b]])

    left_strap = tails["straps"][0]
    label(cell, "VBT", left_strap, plate_y + strip_height / 2, metal=1)

    # tail NWell on VDD, tied on both sides
    for x in (tail_x - WELL_TIE, tails["right"] + WELL_TIE):
        _, high = tie(cell, x, plate_y, plate_top, substrate=False)
        drop(cell, x, high, vdd_mid)
    well(cell, tail_x - WELL_EDGE, plate_y - WELL_MARGIN, tail_well_right, plate_top + WELL_MARGIN)

    # MIRROR
    mirror = strip_row(cell, mirror_x, plate_y, MIRROR_STRIPS + 2, pmos=False)
    plate_oxide(cell, mirror_x, plate_y, mirror["right"], plate_top)
    centres = mirror["centres"]
    chains = [[index + 1 for index, kind in enumerate(MIRROR_ORDER) if kind == name][::-1] for name in "DO"]
    for chain in chains:
        chain_joins(cell, mirror, chain, {"top": upper[0], "bottom": lower[0]}, ("top", "bottom"))
        drop(cell, centres[chain[-1]], mirror["bottom"], vss_mid)

    # DP on the diode drain and the right strap, OUT on the output drain, VSS between them
    diode, output = centres[chains[0][0]], centres[chains[1][0]]
    right_strap = mirror["straps"][1]
    drop(cell, diode, mirror["bottom"], lower[1])
    drop(cell, right_strap, mirror["bottom"], lower[1])
    drop(cell, output, mirror["bottom"], lower[3])
    track(cell, lower[1], [diode, right_strap, dp_x])
    track(cell, lower[2], [diode, vss_x])
    track(cell, lower[3], [output, out_x])

    # ptaps at equal distance on both sides
    for x, level in ((mirror_x - 0.7 - 0.55, vss_mid), (mirror_ptap, lower[2])):
        low, _ = tie(cell, x, plate_y, plate_top, substrate=True)
        drop(cell, x, low, level)

    # RIGHT-END COLUMNS
    column(cell, dp_x, [on_top("DP", dp_x), lower[1]])
    column(cell, vss_x, [levels[TOP_NETS.index("VSS")], lower[2]])
    top_points[TOP_NETS.index("VSS")].append(vss_x)
    column(cell, out_x, [on_top("OUT", out_x), lower[3]])

    # ROUTING TRACKS
    for level, points in zip(levels, top_points):
        track(cell, level, points)
    for k in range(5):
        track(cell, sources[source_level[k]], list(pair_x[k]) + [outputs[k]])

    # SUPPLY RAILS
    rect(cell, METAL2, left_edge, vdd_rail[0], right_edge, vdd_rail[1])
    rect(cell, METAL2, left_edge, vss_rail[0], right_edge, vss_rail[1])
    label(cell, "VDD", left_edge + 0.5, vdd_mid)
    label(cell, "VSS", left_edge + 0.5, vss_mid)

    # PORT LABELS
    for net in ["OUT", "INP", "INN"] + WELL_NETS:
        index = TOP_NETS.index(net)
        label(cell, net, min(top_points[index]), levels[index], width=0.2)
    return cell


def main(path):
    write(palwell_gm(), path)


if __name__ == "__main__":
    main(sys.argv[1])
