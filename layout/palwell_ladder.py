import sys

import gdstk

from draw import (CLEAR, CUT_PITCH, DIFFUSION, END, RAIL, RAIL_GAP, RES_HEAD, RES_PITCH, RES_SIDE, RES_W, TRACK,
                  TRACK_PITCH, WELL_EDGE, WELL_TIE, bar, cut, drop, label, plate_oxide, rect, resistor_row, riser,
                  strip_row, tie, tie_row, track, via, well, write)
from kit import GATE_SELECT, METAL2, METAL3, PSD, VIA, VIA2

# DRAWING
PLATE_GAP = 1.0  # end strip of one plate to the next: gates 0.25 apart, straps 0.3
TAP_ROW = 0.51  # ntap row centre past the strips' ends, its Activ 0.18 clear of their pSD
WELL_ROW = TAP_ROW + 0.15 + 0.62  # NWell past the strips' ends on the side of the ntap row
RAIL_CLEAR = 0.6  # rail edge to a row, room for the ptap under it
LEFT_COLUMN = 2.6  # VSS column centre left of the rows, 0.7 clear of the wells
RIGHT_COLUMN = 0.75  # VSS column centre right of the resistors' EXTBlock
SPINE_X = 58.0  # first long Metal3 spine, past the plates of the lower rows
SPINE_PITCH = 0.6

# DEVICES
UNIT = 10.0  # rhigh unit: 23 to a string segment, 140 to a base resistor
SLOTS = 96  # every resistor row, dummies included
STRIP_H = 10.0 + 2 * DIFFUSION
FOOT_H = 6.0 + 2 * DIFFUSION
RES_H = UNIT + 2 * RES_HEAD
MIRROR = "ODO" * 10  # XPO and XPT strips of the top mirror, 2:1 about the centre


def half_pad(width):
    cuts = max(1, int((width - 0.3) / CUT_PITCH + 1e-6) + 1)
    return (cuts - 1) * CUT_PITCH / 2 + 0.13


def join(cell, row, first, last, side, width=0.5):
    half = half_pad(width)
    bar(cell, row[side], row["centres"][first] - half, row["centres"][last] + half)


def other(side):
    return "top" if side == "bottom" else "bottom"


def serpentine(cell, row, slots, start):
    """rhigh units in series in the order given, joined at alternate ends, the first entered at its `start` end."""
    side = start
    for a, b in zip(slots, slots[1:]):
        side = other(side)
        bar(cell, row[side], row["centres"][a], row["centres"][b])


def channel(bottom, items):
    """Centres of the tracks and rails from a row edge up, and the next row's edge.

    Nets joined by "+" share a level, an empty name leaves a level free and a name starting with "=" is a rail.
    """
    levels, y, last = {}, bottom, None
    for item in items:
        rail = item.startswith("=")
        half = RAIL / 2 if rail else TRACK / 2
        if last is None:
            y += (RAIL_CLEAR if rail else CLEAR) + half
        else:
            y += last + (RAIL_GAP if rail or last == RAIL / 2 else TRACK_PITCH - TRACK) + half
        for net in item.lstrip("=").split("+") if item else []:
            levels[net] = y
        last = half
    return levels, y + last + (RAIL_CLEAR if last == RAIL / 2 else CLEAR)


# TOP CELL

def palwell_ladder():
    cell = gdstk.Cell("palwell_ladder")
    levels, points = {}, {}

    def to(name, net, x, y):
        drop(cell, x, y, levels[name][net])
        points.setdefault((name, net), []).append(x)

    def spine(net, x, names):
        ys = [levels[name][net] for name in names]
        rect(cell, METAL3, x - TRACK / 2, min(ys) - END, x + TRACK / 2, max(ys) + END)
        for name, y in zip(names, ys):
            cut(cell, x, y, VIA, VIA2)
            points.setdefault((name, net), []).append(x)

    # VERTICAL PLAN
    # bottom up: three nMOS rows, the top mirror, the string, three base rows, the two feet
    rows = {"N1": 0.0}
    levels["C0"] = {"VSS": -RAIL_CLEAR - RAIL / 2}
    plan = [("N1", STRIP_H, "C1", ["INA", "SD", "INB", "DA", "DB", "ENB", "EN"], "N2"),
            ("N2", STRIP_H, "C2", ["TOPG", "=VSS"], "N3"),
            ("N3", STRIP_H, "C3", ["NCAP", "TOPG", "SD", "=VDD", "ENB", "EN", "FA", "FB"], "P"),
            ("P", STRIP_H, "C4", ["TOPG", "W2P", "VDD", "W1N", "W1P"], "S"),
            ("S", RES_H, "C5", ["W0", "W2P", "W2N"], "BA"),
            ("BA", RES_H, "CAB", ["A1+B1+A2+B2"], "BB"),
            ("BB", RES_H, "CBC", ["B3+B2", "A2"], "BC"),
            ("BC", RES_H, "CCF", ["", "FB", "FA"], "FA"),
            ("FA", FOOT_H, "CFF", ["DA", "INA", "DB", "INB"], "FB"),
            ("FB", FOOT_H, "CTOP", ["FB"], None)]
    for row, height, name, items, above in plan:
        levels[name], top = channel(rows[row] + height, items)
        if above:
            rows[above] = top
    bottom = levels["C0"]["VSS"] - RAIL / 2
    left, right = -LEFT_COLUMN, (SLOTS - 1) * RES_PITCH + RES_W + RES_SIDE + RIGHT_COLUMN
    rails = {("C0", "VSS"), ("C2", "VSS"), ("C3", "VDD")}

    # NMOS ROW 1
    # XNCB under XNCA, XSCA and XSCB on the SD plate
    y = rows["N1"]
    vbn1 = strip_row(cell, 0.0, y, 57, pmos=False)
    sd1 = strip_row(cell, vbn1["right"] + PLATE_GAP, y, 23, pmos=False)
    join(cell, vbn1, 1, 55, "bottom")
    join(cell, vbn1, 1, 55, "top")
    join(cell, sd1, 1, 21, "bottom")
    join(cell, sd1, 2, 11, "top")
    join(cell, sd1, 12, 21, "top")
    for index in (5, 20, 35, 50):
        drop(cell, vbn1["centres"][index], vbn1["bottom"], levels["C0"]["VSS"])
    for index in (5, 16):
        drop(cell, sd1["centres"][index], sd1["bottom"], levels["C0"]["VSS"])
    to("C1", "SD", sd1["centres"][1], sd1["top"])
    to("C1", "INA", sd1["centres"][6], sd1["top"])
    to("C1", "INB", sd1["centres"][16], sd1["top"])
    to("C1", "SD", sd1["straps"][1], sd1["top"])
    plate_oxide(cell, 0.0, y, sd1["right"], y + STRIP_H)
    label(cell, "VBN", vbn1["straps"][0], y + STRIP_H / 2, metal=1)

    # NMOS ROW 2
    # XNCA on NCA from the row below; EN and ENB switches at the plate's bottom edge
    y = rows["N2"]
    vbn2 = strip_row(cell, 0.0, y, 57, pmos=False)
    enable = strip_row(cell, vbn2["right"] + PLATE_GAP, y, 5, pmos=False, width=1.0, length=0.5)
    hold = strip_row(cell, enable["right"] + PLATE_GAP, y, 3, pmos=False, width=1.0, length=0.5)
    join(cell, vbn2, 1, 55, "bottom")
    join(cell, vbn2, 1, 55, "top")
    for index in (8, 28, 48):
        riser(cell, vbn1["centres"][index], vbn1["top"], vbn2["bottom"])
    riser(cell, vbn1["straps"][0], rows["N1"] + 0.02, rows["N3"] + STRIP_H - 0.02)
    for index in (10, 45):
        to("C2", "TOPG", vbn2["centres"][index], vbn2["top"])
    for index, net in ((1, "DA"), (2, "DB"), (3, "ENB")):
        to("C1", net, enable["centres"][index], enable["bottom"])
    to("C1", "EN", enable["straps"][0], enable["bottom"])
    to("C1", "SD", hold["centres"][1], hold["bottom"])
    to("C1", "ENB", hold["straps"][1], hold["bottom"])
    join(cell, enable, 1, 3, "top", width=1.0)
    for centre in (enable["centres"][2], hold["centres"][1]):
        drop(cell, centre, enable["top"], levels["C2"]["VSS"])
    plate_oxide(cell, 0.0, y, hold["right"], y + STRIP_H)

    # NMOS ROW 3
    # XNCP and XSDO, then the correction stack on VLG
    y = rows["N3"]
    vbn3 = strip_row(cell, 0.0, y, 76, pmos=False)
    stack = strip_row(cell, vbn3["right"] + PLATE_GAP, y, 6, pmos=False)
    join(cell, vbn3, 1, 74, "bottom")
    join(cell, vbn3, 1, 72, "top")
    join(cell, vbn3, 73, 74, "top")
    for index in (10, 30, 50, 70):
        drop(cell, vbn3["centres"][index], vbn3["bottom"], levels["C2"]["VSS"])
    to("C3", "NCAP", vbn3["centres"][40], vbn3["top"])
    to("C3", "SD", vbn3["centres"][73], vbn3["top"])
    serpentine(cell, stack, [1, 2, 3, 4], "top")
    to("C3", "TOPG", stack["centres"][1], stack["top"])
    to("C3", "NCAP", stack["centres"][4], stack["top"])
    plate_oxide(cell, 0.0, y, stack["right"], y + STRIP_H)
    label(cell, "VLG", stack["straps"][1], y + STRIP_H / 2, metal=1)

    # TOP MIRROR
    # one VDD well: XSD at both ends of the TOPG plate, the EN pull-up and inverter, the VBF sources
    y = rows["P"]
    mirror = strip_row(cell, 0.0, y, 36, pmos=True, width=1.0)
    pull = strip_row(cell, mirror["right"] + PLATE_GAP, y, 4, pmos=True, width=1.0, length=0.5)
    feet = strip_row(cell, pull["right"] + PLATE_GAP, y, 6, pmos=True, width=1.0)
    rect(cell, PSD, -GATE_SELECT, y - 0.18, feet["right"] + GATE_SELECT, y + STRIP_H + 0.18)
    # ntap under the middle of the plate for LU.a, between the SD risers; the VDD risers cross it
    tie_row(cell, y - TAP_ROW, mirror["centres"][2] + 0.9, mirror["centres"][33] - 0.9, substrate=False)
    join(cell, mirror, 3, 32, "bottom", width=1.0)
    for first, last in ((1, 2), (33, 34)):
        join(cell, mirror, first, last, "bottom", width=1.0)
        join(cell, mirror, first, last, "top", width=1.0)
        to("C3", "SD", mirror["centres"][first], mirror["bottom"])
        to("C4", "W2P", mirror["centres"][last], mirror["top"])
    for index in (8, 18, 28):
        drop(cell, mirror["centres"][index], mirror["bottom"], levels["C3"]["VDD"])
    for index, role in enumerate(MIRROR, start=3):
        to("C4", "W2P" if role == "O" else "TOPG", mirror["centres"][index], mirror["top"])
    to("C3", "TOPG", mirror["straps"][0], mirror["bottom"])
    to("C4", "TOPG", mirror["straps"][0], mirror["top"])

    to("C3", "ENB", pull["centres"][1], pull["bottom"])
    to("C4", "VDD", pull["centres"][1], pull["top"])
    drop(cell, pull["centres"][2], pull["bottom"], levels["C3"]["VDD"])
    to("C4", "W2P", pull["centres"][2], pull["top"])
    to("C3", "EN", pull["straps"][1], pull["bottom"])

    for index in (1, 4):
        drop(cell, feet["centres"][index], feet["bottom"], levels["C3"]["VDD"])
    to("C3", "FA", feet["centres"][2], feet["bottom"])
    to("C3", "FB", feet["centres"][3], feet["bottom"])
    join(cell, feet, 1, 2, "top", width=1.0)
    join(cell, feet, 3, 4, "top", width=1.0)
    label(cell, "VBF", feet["straps"][1], y + STRIP_H / 2, metal=1)

    for x in (-WELL_TIE, feet["right"] + WELL_TIE):
        low, high = tie(cell, x, y, y + STRIP_H, substrate=False)
        drop(cell, x, low, levels["C3"]["VDD"])
        to("C4", "VDD", x, high)
    well(cell, -WELL_EDGE, y - WELL_ROW, feet["right"] + WELL_EDGE, y + STRIP_H + 0.62)

    # STRING
    # 92 units from W2N at the left to W2P, taps every 23; two dummies at each end
    string = resistor_row(cell, 0.0, rows["S"], SLOTS, UNIT)
    serpentine(cell, string, list(range(2, 94)), "top")
    centres = string["centres"]
    to("C5", "W2N", centres[2], string["top"])
    to("C4", "W1N", centres[24], string["bottom"])
    to("C5", "W0", centres[47], string["top"])
    to("C4", "W1P", centres[71], string["bottom"])
    to("C5", "W2P", centres[93], string["top"])

    # BASE
    # A (FA to W2N) and B (FB to W2N) in three rows about a common centre
    base = {row: resistor_row(cell, 0.0, rows[row], SLOTS, UNIT) for row in ("BA", "BB", "BC")}
    serpentine(cell, base["BA"], list(range(1, 48)), "bottom")
    serpentine(cell, base["BA"], list(range(48, 95)), "bottom")
    serpentine(cell, base["BB"], list(range(25, 71)), "bottom")
    serpentine(cell, base["BB"], list(range(93, 70, -1)), "bottom")
    serpentine(cell, base["BB"], list(range(24, 1, -1)), "top")
    serpentine(cell, base["BC"], list(range(48, 95)), "bottom")
    serpentine(cell, base["BC"], list(range(1, 48)), "bottom")
    for row, slot, side, name, net in (("BA", 1, "bottom", "C5", "W2N"), ("BA", 48, "bottom", "C5", "W2N"),
                                       ("BA", 47, "top", "CAB", "A1"), ("BB", 25, "bottom", "CAB", "A1"),
                                       ("BA", 94, "top", "CAB", "B1"), ("BB", 93, "bottom", "CAB", "B1"),
                                       ("BB", 70, "bottom", "CAB", "A2"), ("BC", 48, "bottom", "CBC", "A2"),
                                       ("BB", 71, "top", "CBC", "B3"), ("BB", 24, "top", "CBC", "B3"),
                                       ("BB", 2, "bottom", "CAB", "B2"), ("BC", 1, "bottom", "CBC", "B2"),
                                       ("BC", 94, "top", "CCF", "FA"), ("BC", 47, "top", "CCF", "FB")):
        to(name, net, base[row]["centres"][slot], base[row][side])
    spine("A2", base["BB"]["centres"][70], ["CAB", "CBC"])
    spine("B2", base["BB"]["centres"][2], ["CAB", "CBC"])

    # dummies to the VSS columns
    for row, count in (("S", 2), ("BA", 1), ("BB", 2), ("BC", 1)):
        array = string if row == "S" else base[row]
        for side in ("bottom", "top"):
            bar(cell, array[side], left, array["centres"][count - 1] + array["pad"] / 2)
            bar(cell, array[side], array["centres"][SLOTS - count] - array["pad"] / 2, right)

    # FEET
    # the two followers one above the other, each in its own well on its source, with the sources on the
    # outer sides so that an ntap row along them takes the source risers and the drains face each other
    for row, source, drain, gate, outer in (("FA", "FA", "DA", "INA", "bottom"), ("FB", "FB", "DB", "INB", "top")):
        y = rows[row]
        foot = strip_row(cell, 0.0, y, 32, pmos=True, width=1.5, length=6.0)
        join(cell, foot, 1, 30, "bottom", width=1.5)
        join(cell, foot, 1, 30, "top", width=1.5)
        outside, inside = ("CCF", "CFF") if row == "FA" else ("CTOP", "CFF")
        for index in (8, 23):
            to(outside, source, foot["centres"][index], foot[outer])
            to(inside, drain, foot["centres"][index], foot[other(outer)])
        to(inside, gate, foot["straps"][1], foot[other(outer)])
        label(cell, gate, foot["straps"][0], y + FOOT_H / 2, metal=1)
        for x in (-WELL_TIE, foot["right"] + WELL_TIE):
            low, high = tie(cell, x, y, y + FOOT_H, substrate=False)
            to(outside, source, x, low if outer == "bottom" else high)
        tap_y = y - TAP_ROW if outer == "bottom" else y + FOOT_H + TAP_ROW
        tie_row(cell, tap_y, 0.0, foot["right"], substrate=False)
        low, high = (y - WELL_ROW, y + FOOT_H + 0.62) if outer == "bottom" else (y - 0.62, y + FOOT_H + WELL_ROW)
        well(cell, -WELL_EDGE, low, foot["right"] + WELL_EDGE, high)

    # SPINES
    # Metal3 joins between channels, the long ones side by side past the plates of the lower rows. Static
    # nets stand between INA and INB, which carry V1 and OUTF, and between the two drains.
    spines = [("INA", ["C1", "CFF"]), ("EN", ["C1", "C3"]), ("DA", ["C1", "CFF"]), ("SD", ["C1", "C3"]),
              ("INB", ["C1", "CFF"]), ("ENB", ["C1", "C3"]), ("DB", ["C1", "CFF"]), ("FA", ["C3", "CCF"]),
              ("FB", ["C3", "CCF", "CTOP"])]
    for index, (net, names) in enumerate(spines):
        spine(net, SPINE_X + index * SPINE_PITCH, names)
    spine("TOPG", 20.0, ["C2", "C3"])
    spine("W2P", 49.0, ["C4", "C5"])

    # VSS COLUMNS AND RAILS
    # a ptap the full height on each side, and under both VSS rails; the upper one starts clear of the VBN
    # strap column
    for x in (left, right):
        tie(cell, x, bottom, top, substrate=True)
    for name, start in (("C0", left + 0.75), ("C2", 0.5)):
        y = levels[name]["VSS"]
        tie_row(cell, y, start, right - 0.75, substrate=True)
        rect(cell, METAL2, left - 0.5, y - RAIL / 2, right + 0.5, y + RAIL / 2)
        for x in (left, right):
            via(cell, x, y)
    y = levels["C3"]["VDD"]
    rect(cell, METAL2, left - 0.5, y - RAIL / 2, right + 0.5, y + RAIL / 2)

    # TRACKS
    for (name, net), xs in points.items():
        if (name, net) not in rails:
            track(cell, levels[name][net], xs + [min(xs) + 0.3])

    # PORT LABELS
    label(cell, "VSS", left, levels["C0"]["VSS"])
    label(cell, "VDD", left, levels["C3"]["VDD"])
    for name, net in (("C1", "EN"), ("C5", "W2N"), ("C5", "W0"), ("C5", "W2P"), ("C4", "W1N"), ("C4", "W1P")):
        label(cell, net, min(points[name, net]) + 0.1, levels[name][net], width=0.2)
    return cell


if __name__ == "__main__":
    write(palwell_ladder(), sys.argv[1])
