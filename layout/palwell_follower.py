import sys

import gdstk

from draw import RAIL, TAP_INSET, WELL_EDGE, bar, drop, label, plate_oxide, rect, strip_row, tie, track, well, write
from kit import METAL2, WELL_MARGIN, WELL_SPACE

SOURCE_W, SOURCE_L, SOURCE_FINGERS = 1.0, 10.0, 5  # XPSA and XPSB, 1/10 um fingers
SHIFT_W, SHIFT_L = 4.0, 1.0  # XPF
SWITCH_W, SWITCH_L = 1.0, 0.5  # XPDO
WELL_PAST = 0.8  # well past the last strip on the side with no tap


def palwell_follower():
    cell = gdstk.Cell("palwell_follower")
    height = SOURCE_L + 0.68
    out_y = height + 0.82
    vdd_mid = out_y + 0.6 + RAIL / 2
    vss_mid = -0.6 - RAIL / 2

    # POWER-DOWN SWITCH
    # beside a ptap, outside every well
    low, _ = tie(cell, 0.0, 0.0, 2.0, substrate=True)
    drop(cell, 0.0, low, vss_mid)
    switch = strip_row(cell, 1.5, 0.0, 1, pmos=False, width=SWITCH_W, length=SWITCH_L, dummies=False)
    plate_oxide(cell, 1.5, 0.0, switch["right"], SWITCH_L + 0.68)
    drop(cell, switch["centres"][0], switch["bottom"], vss_mid)
    drop(cell, switch["centres"][0], switch["top"], out_y)
    label(cell, "PD", switch["straps"][0], (switch["bottom"] + switch["top"]) / 2, metal=1, width=0.3)

    # CURRENT SOURCE
    # XPSA and XPSB alternate along one plate on VBF; PS joins every bottom pad
    well_left = switch["right"] + 0.7 + 1.8
    plate_x = well_left + WELL_EDGE
    source = strip_row(cell, plate_x, 0.0, 2 * SOURCE_FINGERS + 2, pmos=True, width=SOURCE_W, length=SOURCE_L)
    centres = source["centres"]
    bar(cell, source["bottom"], centres[1] - 0.47, centres[-2] + 0.47)
    for index in range(1, 2 * SOURCE_FINGERS + 1):
        drop(cell, centres[index], source["top"], vdd_mid if index % 2 else out_y)
    _, high = tie(cell, well_left + TAP_INSET, 0.0, height, substrate=False)
    drop(cell, well_left + TAP_INSET, high, vdd_mid)
    well_right = source["right"] + WELL_PAST
    well(cell, well_left, -WELL_MARGIN, well_right, height + WELL_MARGIN)
    label(cell, "VBF", source["straps"][0], height / 2, metal=1)

    # LEVEL SHIFT
    # its own well on OUT, tapped beside the device
    shift_left = well_right + WELL_SPACE
    shift_x = shift_left + WELL_EDGE
    shift = strip_row(cell, shift_x, 0.0, 1, pmos=True, width=SHIFT_W, length=SHIFT_L, dummies=False)
    shift_top = SHIFT_L + 0.68
    _, high = tie(cell, shift_left + TAP_INSET, 0.0, shift_top, substrate=False)
    drop(cell, shift_left + TAP_INSET, high, out_y)
    drop(cell, shift["centres"][0], shift["bottom"], vss_mid)
    drop(cell, shift["centres"][0], shift["top"], out_y)
    well(cell, shift_left, -WELL_MARGIN, shift["right"] + WELL_PAST, shift_top + WELL_MARGIN)
    label(cell, "IN", shift["straps"][1], shift_top / 2, metal=1, width=0.3)

    # ROUTING
    right = shift["right"] + WELL_PAST
    track(cell, out_y, [switch["centres"][0], shift["centres"][0]])
    rect(cell, METAL2, -0.5, vdd_mid - RAIL / 2, right, vdd_mid + RAIL / 2)
    rect(cell, METAL2, -0.5, vss_mid - RAIL / 2, right, vss_mid + RAIL / 2)
    label(cell, "OUT", switch["centres"][0] + 1, out_y, width=0.2)
    label(cell, "VDD", 0.0, vdd_mid)
    label(cell, "VSS", 0.5, vss_mid)
    return cell


if __name__ == "__main__":
    write(palwell_follower(), sys.argv[1])
