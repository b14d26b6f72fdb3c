import sys

import gdstk

from draw import (CLEAR, END, MIM_BOTTOM, MIM_ISLAND_GAP, PTAP_GAP, RAIL, RAIL_GAP, STACK_PAD, TAB, TRACK,
                  TRACK_PITCH, WELL_EDGE, WELL_TIE, bar, chain_joins, drop, label, mim, plate_lead, plate_oxide,
                  rect, riser, strip_row, tie, track, via, via_stack, well, write)
from kit import METAL2, TOPMETAL1, WELL_MARGIN, WELL_SPACE

# DEVICES
PAIR_W, PAIR_L = 1.0, 5.0
PAIR_UNITS = 12  # a row, one row above and one below the unit device
TAIL_W, TAIL_L = 0.5, 10.0
MIRROR_W, MIRROR_L = 1.0, 10.0
MIRROR_ORDER = "DOODDOOD"  # diode and output chains about a common centre
CAP_SIDE = 36.5

# DRAWING
ROW_GAP = 2 * WELL_MARGIN + WELL_SPACE  # Activ to Activ between wells on different nets
PAIR_SHIFT = 1.3  # the mirror's left strap carries DU up between the ptap and the W1P ties
LINE_PITCH = 0.7  # vertical Metal1 lines outside the wells

# NETS
# tracks in the gap between two pair rows, from the lower row up
GAP_BELOW_UNIT = ["SR", "W1P", "IN", "DU"]
GAP_ABOVE_UNIT = ["W1N", "IN", "SR"]


def pair_row(cell, x, y, count):
    """Row of 1/5 um hv pMOS strips with end dummies, in its own NWell tied at both ends."""
    row = strip_row(cell, x, y, count + 2, pmos=True, width=PAIR_W, length=PAIR_L)
    top = y + PAIR_L + 0.68
    row["ties"] = []
    for tie_x in (x - WELL_TIE, row["right"] + WELL_TIE):
        row["ties"].append((tie_x, *tie(cell, tie_x, y, top, substrate=False)))
    well(cell, x - WELL_EDGE, y - WELL_MARGIN, row["right"] + WELL_EDGE, top + WELL_MARGIN)
    return row


# TOP CELL

def palwell_servo():
    cell = gdstk.Cell("palwell_servo")
    strip = MIRROR_L + 0.68
    row_height = PAIR_L + 0.68

    # vertical plan, from the VSS rail up
    vss_mid = RAIL / 2
    lower = RAIL + RAIL_GAP + TRACK / 2
    plate_y = lower + TRACK / 2 + CLEAR
    plate_top = plate_y + strip
    upper = plate_top + CLEAR + TRACK / 2
    vlg_low = upper + TRACK_PITCH
    row_c = plate_top + ROW_GAP
    row_b = row_c + row_height + ROW_GAP
    row_a = row_b + row_height + ROW_GAP
    vlg_high = row_a + row_height + WELL_MARGIN
    gap_below = {net: row_c + row_height + TRACK_PITCH * (index + 1) for index, net in enumerate(GAP_BELOW_UNIT)}
    gap_above = {net: row_b + row_height + TRACK_PITCH * (index + 1) for index, net in enumerate(GAP_ABOVE_UNIT)}

    # horizontal plan: capacitor, VLG line, full-height ptap, then the mirror and tail under the pair rows
    plate_edge = CAP_SIDE + 2 * MIM_BOTTOM
    vlg_x = plate_edge + 0.6
    ptap_x = vlg_x + LINE_PITCH
    mirror_x = ptap_x + PTAP_GAP
    pair_x = mirror_x + PAIR_SHIFT
    pair_width = (PAIR_UNITS + 1) * (PAIR_W + 0.25) + PAIR_W
    unit_x = pair_x + (pair_width - 3 * PAIR_W - 2 * 0.25) / 2

    # MIRROR
    # drains at the left, the diode's beside the left dummy, sources at the right
    mirror = strip_row(cell, mirror_x, plate_y, len(MIRROR_ORDER) + 2, pmos=False, width=MIRROR_W, length=MIRROR_L)
    plate_oxide(cell, mirror_x, plate_y, mirror["right"], plate_top)
    centres = mirror["centres"]
    chains = [[index + 1 for index, kind in enumerate(MIRROR_ORDER) if kind == name] for name in "DO"]
    for chain in chains:
        chain_joins(cell, mirror, chain, {"bottom": lower, "top": upper}, ("top", "bottom"))
        drop(cell, centres[chain[-1]], mirror["bottom"], vss_mid)
    bar(cell, mirror["bottom"], centres[0], centres[chains[0][0]])
    output = centres[chains[1][0]]
    drop(cell, output, mirror["bottom"], lower)
    track(cell, lower, [vlg_x, output])

    # ptap on the right of the mirror, the full-height one on its left
    mirror_ptap = mirror["right"] + PTAP_GAP
    low, _ = tie(cell, mirror_ptap, plate_y, plate_top, substrate=True)
    drop(cell, mirror_ptap, low, vss_mid)
    island_y = plate_edge + MIM_ISLAND_GAP + TAB / 2
    low, _ = tie(cell, ptap_x, 0.1, island_y + TAB / 2 - 0.1, substrate=True)
    drop(cell, ptap_x, low, vss_mid)

    # TAIL
    # eight strips in series from VDD on top of the first, joined alternately below and above
    tail_x = mirror_ptap + 0.15 + 0.27 + WELL_EDGE  # well 0.27 clear of the ptap (TGO.b)
    tail = strip_row(cell, tail_x, plate_y, 10, pmos=True, width=TAIL_W, length=TAIL_L)
    tail_centres = tail["centres"]
    for index in range(1, 8):
        end = tail["bottom"] if index % 2 else tail["top"]
        bar(cell, end, tail_centres[index], tail_centres[index + 1])
    tail_ties = []
    for x in (tail_x - WELL_TIE, tail["right"] + WELL_TIE):
        _, high = tie(cell, x, plate_y, plate_top, substrate=False)
        drop(cell, x, high, upper)
        tail_ties.append(x)
    well(cell, tail_x - WELL_EDGE, plate_y - WELL_MARGIN, tail["right"] + WELL_EDGE, plate_top + WELL_MARGIN)
    drop(cell, tail_centres[1], tail["top"], upper)
    track(cell, upper, tail_ties)
    label(cell, "VBT", tail["straps"][0], plate_y + strip / 2, metal=1)
    label(cell, "VDD", tail_ties[0] + 0.5, upper, width=0.2)

    # PAIR ROWS
    # wide units in W1P above and below the unit device in W1N; sources face the unit row, drains face out
    lower_row = pair_row(cell, pair_x, row_c, PAIR_UNITS)
    unit_row = pair_row(cell, unit_x, row_b, 1)
    upper_row = pair_row(cell, pair_x, row_a, PAIR_UNITS)
    for index in range(1, PAIR_UNITS + 1):
        x = lower_row["centres"][index]
        drop(cell, x, lower_row["bottom"], vlg_low)
        drop(cell, x, lower_row["top"], gap_below["SR"])
        x = upper_row["centres"][index]
        drop(cell, x, upper_row["bottom"], gap_above["SR"])
        drop(cell, x, upper_row["top"], vlg_high)
    unit = unit_row["centres"][1]
    drop(cell, unit, unit_row["bottom"], gap_below["DU"])
    drop(cell, unit, unit_row["top"], gap_above["SR"])

    # gate straps and W1P ties of the two wide rows joined on both sides
    for side in (0, 1):
        strap = lower_row["straps"][side]
        riser(cell, strap, row_c + row_height - 0.02, row_a + 0.02)
        tie_x = lower_row["ties"][side][0]
        riser(cell, tie_x, lower_row["ties"][side][2], upper_row["ties"][side][1])
    for side in (0, 1):
        for net, level in (("IN", gap_below["IN"]), ("IN", gap_above["IN"]), ("W1P", gap_below["W1P"])):
            x = lower_row["straps"][side] if net == "IN" else lower_row["ties"][side][0]
            via(cell, x, level)
    track(cell, gap_below["IN"], lower_row["straps"])
    track(cell, gap_above["IN"], lower_row["straps"])
    track(cell, gap_below["W1P"], [lower_row["ties"][0][0], lower_row["ties"][1][0]])

    # unit row: gate straps up to IN, well ties up to W1N
    for strap in unit_row["straps"]:
        drop(cell, strap, row_b + row_height - 0.02, gap_above["IN"])
    for tie_x, _, high in unit_row["ties"]:
        drop(cell, tie_x, high, gap_above["W1N"])
    track(cell, gap_above["W1N"], [tie_x for tie_x, _, _ in unit_row["ties"]])

    # SR: both gap tracks to the tail's last strip
    sr_x = tail_centres[8]
    for level in (gap_below["SR"], gap_above["SR"]):
        via(cell, sr_x, level)
    riser(cell, sr_x, tail["top"] - 0.13, gap_above["SR"] + END)
    track(cell, gap_below["SR"], [lower_row["centres"][1], sr_x])
    track(cell, gap_above["SR"], [upper_row["centres"][1], sr_x])

    # DU: the mirror's left strap up to the unit drain
    du_x = mirror["straps"][0]
    drop(cell, du_x, plate_top - 0.02, gap_below["DU"])
    track(cell, gap_below["DU"], [du_x, unit])

    # VLG: drains of both wide rows, the mirror output and the capacitor's top plate on one line
    last = upper_row["centres"][PAIR_UNITS]
    track(cell, vlg_low, [vlg_x, last])
    riser(cell, vlg_x, lower - END, vlg_high + END)
    for level in (lower, vlg_low, vlg_high):
        via(cell, vlg_x, level)

    # CAPACITOR
    # top plate led up to a Metal5 island above the bottom plate, bottom plate down to the VSS rail
    mim(cell, MIM_BOTTOM, MIM_BOTTOM, CAP_SIDE)
    half = TAB / 2
    island_x = plate_edge - MIM_BOTTOM - half
    rect(cell, TOPMETAL1, island_x - half, CAP_SIDE, island_x + half, island_y + half)
    plate_lead(cell, island_x, island_y)
    via_stack(cell, island_x, island_y, low=2)
    rect(cell, METAL2, island_x - STACK_PAD / 2, island_y - STACK_PAD / 2, island_x + STACK_PAD / 2, vlg_high)
    track(cell, vlg_high, [island_x, last])
    for step in range(9):
        via_stack(cell, 2.0 + 4.0 * step, 0.3, low=2)

    # VSS RAIL
    right_edge = tail["right"] + WELL_EDGE
    rect(cell, METAL2, 0.0, 0.0, right_edge, RAIL)

    # PORT LABELS
    label(cell, "VSS", ptap_x + 1.0, vss_mid)
    label(cell, "VLG", vlg_x, (vlg_low + vlg_high) / 2, metal=1)
    label(cell, "IN", lower_row["straps"][0], (gap_below["IN"] + gap_above["IN"]) / 2, metal=1)
    label(cell, "W1P", lower_row["ties"][0][0], (gap_below["IN"] + gap_above["IN"]) / 2, metal=1)
    label(cell, "W1N", unit_row["ties"][0][0] + 1.0, gap_above["W1N"], width=0.2)
    return cell


def main(path):
    write(palwell_servo(), path)


if __name__ == "__main__":
    main(sys.argv[1])
