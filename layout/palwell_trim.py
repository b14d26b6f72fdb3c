import sys

import gdstk

from draw import (DIFFUSION, OXIDE_SIDE, PTAP_GAP, RAIL, RAIL_GAP, STRIP_GAP, TAP_INSET, TRACK_PITCH, WELL_TIE,
                  WIRE, bar, column, drop, label, plate_oxide, rect, riser, strip_row, tie, tie_row, track, via, well,
                  write)
from kit import METAL2, WELL_MARGIN

# FINGERS
FINGER_W, FINGER_L = 0.5, 10.0
DIODE_W = 0.45
SWITCH_W, SWITCH_L = 1.0, 0.5
ROW_HEIGHT = FINGER_L + 2 * DIFFUSION
# Rows overlap by their contact rows, so a column of fingers in series shares each contacted diffusion
# (0.38 um between gates, one contact) and the level nodes need no wire between rows.
ROW_OVERLAP = 0.3
ROW_PITCH = ROW_HEIGHT - ROW_OVERLAP
LEVELS = 5

# BRANCHES
# fingers a level on each line, the fixed part first
BRANCHES = [("F", 93), ("4", 32), ("3", 16), ("2", 8), ("1", 4), ("0", 2)]
GROUPS = [line + name for name, _ in BRANCHES for line in "TQ"]
SWITCH_GATES = {"F": "VDD", "4": "TRIM4", "3": "TRIM3", "2": "TRIM2", "1": "TRIM1", "0": "TRIM0"}
# T/Q pairs in each plate between two ptaps; the 23 of the centre plate hold the centre pair
PLATE_PAIRS = [22, 22, 22, 23, 22, 22, 22]

# DRAWING
WELL_GAP = 2.0  # NWell edge to the first nMOS plate
SWITCH_GAP = 1.1
SWITCH_CLEAR = 2.5  # last switch Activ to the first array plate, past the switch oxide and the end ptap
NODE_TRACK = 0.55  # first level-node track above its contact row
FOOT_TRACK = 2.85  # first foot track above the bottom contact row, clear of the switches
LINE_TRACK = 1.85  # VBT track below the top contact row, VBQ one pitch above it
VBN_TRACK = 8.85  # VBN track above the middle row's lower contact row
EDGE = 0.4  # port labels in from the left edge


def pair_sequence():
    """Branch of every T/Q pair along a row, the same on both sides of the centre pair."""
    halves = [(name, count // 2) for name, count in BRANCHES]
    size = sum(count for _, count in halves)
    spread = sorted(((index + 0.5) * size / count, order, name)
                    for order, (name, count) in enumerate(halves) for index in range(count))
    left = [name for _, _, name in spread]
    centre = [name for name, count in BRANCHES if count % 2]
    return left + centre + left[::-1], len(left)


def plate_width(strips, width):
    return strips * (width + STRIP_GAP) - STRIP_GAP


def palwell_trim():
    cell = gdstk.Cell("palwell_trim")

    # VERTICAL PLAN
    # rows from the top: row 0 drains on VBT and VBQ, row 4 sources on the switches
    vss_rail = (0.0, RAIL)
    base = RAIL + RAIL_GAP
    rows = [base + (LEVELS - 1 - row) * ROW_PITCH for row in range(LEVELS)]
    top = rows[0] + ROW_HEIGHT
    vdd_rail = (top + RAIL_GAP, top + RAIL_GAP + RAIL)
    vss_mid, vdd_mid = sum(vss_rail) / 2, sum(vdd_rail) / 2
    contact_rows = [top - 0.15] + [y + 0.15 for y in rows]  # contact row k joins level k and level k + 1

    def node_level(row, group):
        first = FOOT_TRACK if row == LEVELS - 1 else NODE_TRACK
        return contact_rows[row + 1] + first + TRACK_PITCH * GROUPS.index(group)

    line_level = {"T": contact_rows[0] - LINE_TRACK, "Q": contact_rows[0] - LINE_TRACK + TRACK_PITCH}
    vbn_level = contact_rows[3] + VBN_TRACK

    # HORIZONTAL PLAN
    # left column: diode well over the switches; then the branch array, a ptap beside every plate
    switch_plate = plate_width(4, SWITCH_W)
    switch_span = len(BRANCHES) * switch_plate + (len(BRANCHES) - 1) * SWITCH_GAP
    array_x = 0.3 + OXIDE_SIDE + switch_span + SWITCH_CLEAR
    sequence, centre = pair_sequence()

    plates, x, first = [], array_x, 0
    for pairs in PLATE_PAIRS:
        owners = []
        for index in range(first, first + pairs):
            lines = "TQ" if index <= centre else "QT"
            owners += [line + sequence[index] for line in lines]
        plates.append((x, [None] + owners + [None]))
        x += plate_width(len(owners) + 2, FINGER_W) + 2 * PTAP_GAP
        first += pairs
    array_right = x - 2 * PTAP_GAP
    right_edge = array_right + PTAP_GAP + 0.5

    node_points = [{group: [] for group in GROUPS} for _ in range(LEVELS)]
    line_points = {"T": [EDGE], "Q": [EDGE]}
    vbn_points = [EDGE]

    # BRANCH ARRAY
    for row, y in enumerate(rows):
        for plate_x, owners in plates:
            plate = strip_row(cell, plate_x, y, len(owners), pmos=False, width=FINGER_W, length=FINGER_L)
            for centre_x, owner in zip(plate["centres"], owners):
                if owner is None:
                    continue
                drop(cell, centre_x, plate["bottom"], node_level(row, owner))
                node_points[row][owner].append(centre_x)
                if row == 0:
                    drop(cell, centre_x, plate["top"], line_level[owner[0]])
                    line_points[owner[0]].append(centre_x)
            if row == 2:
                for strap in plate["straps"]:
                    via(cell, strap, vbn_level)
                    vbn_points.append(strap)

    for plate_x, owners in plates:
        right = plate_x + plate_width(len(owners), FINGER_W)
        plate_oxide(cell, plate_x, base, right, top)

    # ptaps between the plates and at both ends, each down to VSS
    ptaps = [array_x - PTAP_GAP] + [plate_x + plate_width(len(owners), FINGER_W) + PTAP_GAP
                                    for plate_x, owners in plates]
    for x in ptaps:
        low, _ = tie(cell, x, base, top, substrate=True)
        column(cell, x, [vss_mid], start=low)

    # DIODE WELL
    # DQ levels 1-4 | DT levels 1-4 and 8-5 | DQ levels 8-5, so the DT stack sits on the DQ centroid
    well_plates = [("DQA", 14, "VBQ"), ("DT", 12, "VBT"), ("DQB", 14, "VBQ")]
    well_right = array_x - WELL_GAP
    well_width = 2 * TAP_INSET + 2 * WELL_TIE * len(well_plates) + sum(
        plate_width(strips, DIODE_W) for _, strips, _ in well_plates)
    well_left = well_right - well_width
    ntaps = [well_left + TAP_INSET]
    diodes = {}
    for name, strips, gate in well_plates:
        x = ntaps[-1] + WELL_TIE
        for row in range(LEVELS - 1):
            diodes[name] = strip_row(cell, x, rows[row], strips, pmos=True, width=DIODE_W, length=FINGER_L)
        ntaps.append(diodes[name]["right"] + WELL_TIE)
        for strap in diodes[name]["straps"]:
            via(cell, strap, line_level[gate[2]])
            line_points[gate[2]].append(strap)

    well_bottom = rows[LEVELS - 2]
    for x in ntaps:
        _, high = tie(cell, x, well_bottom, top, substrate=False)
        column(cell, x, [vdd_mid], start=high)
    well(cell, well_left, well_bottom - WELL_MARGIN, well_right, top + WELL_MARGIN)

    # stack nodes on the contact rows, top to bottom: (first strip, last strip, net) in each plate
    chain_a = ["VDD", "DQ1", "DQ2", "DQ3", "DQ4"]
    chain_b = ["VBQ", "DQ7", "DQ6", "DQ5", "DQ4"]
    joins = {
        "DQA": [[(1, 12, net)] for net in chain_a],
        "DT": [[(1, 5, "VDD"), (6, 11, "VBT")]] + [[(1, 5, f"DT{k}"), (6, 10, f"DT{8 - k}")] for k in (1, 2, 3)]
        + [[(1, 10, "DT4")]],
        "DQB": [[(0, 12, chain_b[0])]] + [[(1, 12, net)] for net in chain_b[1:]],
    }
    for name, per_row in joins.items():
        centres = diodes[name]["centres"]
        for y, spans in zip(contact_rows, per_row):
            for low, high, net in spans:
                bar(cell, y, centres[low] - WIRE / 2, centres[high] + WIRE / 2)
                if net == "VDD":
                    drop(cell, centres[(low + high) // 2], y, vdd_mid)

    # DQ4 joins the two DQ halves over the bottom row
    dq4_level = contact_rows[LEVELS - 1] + NODE_TRACK
    dq4_points = [diodes["DQA"]["centres"][12], diodes["DQB"]["centres"][1]]
    for x in dq4_points:
        drop(cell, x, contact_rows[LEVELS - 1], dq4_level)
    track(cell, dq4_level, dq4_points)

    # SWITCHES
    # one plate a bit, T and Q switch between end dummies, sources on a ptap row, drains up to the foot tracks
    switch_y = base + 1.5
    tie_y = base + 0.5
    x = array_x - SWITCH_CLEAR - switch_span
    switch_left = x
    for name, _ in BRANCHES:
        plate = strip_row(cell, x, switch_y, 4, pmos=False, width=SWITCH_W, length=SWITCH_L)
        for strip, line in ((1, "T"), (2, "Q")):
            centre_x = plate["centres"][strip]
            riser(cell, centre_x, tie_y, plate["bottom"])
            drop(cell, centre_x, plate["top"], node_level(LEVELS - 1, line + name))
            node_points[LEVELS - 1][line + name].append(centre_x)
        gate_x = plate["straps"][0]
        if SWITCH_GATES[name] == "VDD":
            # the fixed part's gate reaches VDD through the first ntap of the well above
            jog = plate["top"] + 0.55
            if ntaps[0] > plate["centres"][1] - 0.44:
                raise ValueError("the VDD jog meets the first switch drain")
            riser(cell, gate_x, switch_y + 0.02, jog + WIRE / 2)
            bar(cell, jog, gate_x - WIRE / 2, ntaps[0] + WIRE / 2)
            riser(cell, ntaps[0], jog - WIRE / 2, well_bottom + 0.1)
        else:
            label(cell, SWITCH_GATES[name], gate_x, switch_y + DIFFUSION + SWITCH_L / 2, metal=1)
        x = plate["right"] + SWITCH_GAP
    switch_right = x - SWITCH_GAP
    plate_oxide(cell, switch_left, switch_y, switch_right, switch_y + SWITCH_L + 2 * DIFFUSION)
    contacts = tie_row(cell, tie_y, switch_left - OXIDE_SIDE, switch_right, substrate=True)
    for x in contacts[::6] + [contacts[-1]]:
        column(cell, x, [vss_mid], start=tie_y)

    # TRACKS
    for row in range(LEVELS):
        for group, points in node_points[row].items():
            track(cell, node_level(row, group), points)
    for line, points in line_points.items():
        track(cell, line_level[line], points)
    track(cell, vbn_level, vbn_points)

    # SUPPLY RAILS
    rect(cell, METAL2, 0.0, vss_rail[0], right_edge, vss_rail[1])
    rect(cell, METAL2, 0.0, vdd_rail[0], right_edge, vdd_rail[1])

    # PORT LABELS
    label(cell, "VDD", EDGE, vdd_mid)
    label(cell, "VSS", EDGE, vss_mid)
    label(cell, "VBT", EDGE, line_level["T"], width=0.2)
    label(cell, "VBQ", EDGE, line_level["Q"], width=0.2)
    label(cell, "VBN", EDGE, vbn_level, width=0.2)
    return cell


def main(path):
    write(palwell_trim(), path)


if __name__ == "__main__":
    main(sys.argv[1])
