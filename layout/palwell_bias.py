import sys

import gdstk

from draw import (END, RAIL, TAP_INSET, TRACK_PITCH, WELL_EDGE, bar, column, drop, label, mim, mim_taps,
                  plate_oxide, rect, resistor_row, riser, strip_row, tie, tie_row, track, via, well, write)
from kit import METAL1, METAL2, WELL_MARGIN

# VBN PLATES
# the IBIAS diode (B), the VBF copy (F) and the detector's sink (D), 0.5/10 um fingers on one gate:
# each half-unit holds six of one and five of the other, so B and F share a centre in every plate
HALVES = ["BFBFBFBFBFBD", "FBFBFBFBFBFD"]
PLATE_HALVES = [[0, 1, 0, 1, 0], [1, 0, 1, 0, 1]]
DRAIN = {"B": "VBN", "F": "VBF", "D": "DET"}
PLATE_H = 10.68
DETECTOR_SIDE = 8.2  # XCD, about 100 fF

# SMALL DEVICES
# (nMOS, pMOS) of each column, as (name, w, l, drain, gate); a shared gate is joined on the left strap
COLUMNS = [
    (("XIN", 1.0, 0.5, "PDB", "PD"), ("XIP", 2.0, 0.5, "PDB", "PD")),
    (("XI1N", 1.0, 2.0, "DETB", "DET"), ("XI1P", 1.0, 2.0, "DETB", "DET")),
    (("XI2N", 1.0, 0.5, "DETC", "DETB"), ("XI2P", 1.0, 0.5, "DETC", "DETB")),
    (("XI3N", 1.0, 0.5, "EN", "DETC"), ("XI3P", 1.0, 0.5, "EN", "DETC")),
    (("XPDN", 1.0, 0.5, "VBN", "PD"), ("XPUF", 1.0, 0.5, "VBF", "PDB")),
    (("XSB", 2.0, 0.5, "IBIAS", "PDB"), ("XPUD", 1.0, 0.5, "DET", "PDB")),
]
COLUMN_GAP = 1.6  # strap riser to strap riser of the next column, with the poly reach of both
TRACK_NETS = ["PD", "PDB", "DET", "DETB", "DETC", "VBN", "VBF"]


def height(length):
    return length + 0.68


def plates(cell, x, y_low):
    """Two VBN plates facing each other across six drain tracks; returns the tracks' levels and x span."""
    y_high = y_low + PLATE_H + 2 * 0.66 + 5 * TRACK_PITCH
    lower = {net: y_low + PLATE_H + 0.66 + TRACK_PITCH * k for k, net in enumerate(["VBN", "VBF", "DET"])}
    upper = {net: y_high - 0.66 - TRACK_PITCH * k for k, net in enumerate(["VBN", "VBF", "DET"])}
    spans = {net: [] for net in DRAIN.values()}
    for plate, (y, levels, pad) in enumerate([(y_low, lower, "top"), (y_high, upper, "bottom")]):
        kinds = "".join(HALVES[half] for half in PLATE_HALVES[plate])
        row = strip_row(cell, x, y, len(kinds) + 2, pmos=False)
        centres = row["centres"]
        source = "bottom" if pad == "top" else "top"
        bar(cell, row[source], centres[1] - 0.13, centres[-2] + 0.13)
        for index, kind in enumerate(kinds, start=1):
            net = DRAIN[kind]
            drop(cell, centres[index], row[pad], levels[net])
            spans[net].append(centres[index])
        # gate on VBN from the left strap, sources to the ptap row beyond the plate
        strap = row["straps"][0]
        drop(cell, strap, y + PLATE_H - 0.02 if pad == "top" else y + 0.02, levels["VBN"])
        spans["VBN"].append(strap)
        plate_oxide(cell, x, y, row["right"], y + PLATE_H)
        tie_y = y - 1.0 if pad == "top" else y + PLATE_H + 1.0
        xs = tie_row(cell, tie_y, x - 0.3, row["right"] + 0.3, substrate=True)
        for index in range(2, len(centres) - 2, 4):
            riser(cell, centres[index], row[source], tie_y)
        for tap in xs[1::4]:
            via(cell, tap, tie_y)
    return lower, upper, spans, row["right"], y_high


def palwell_bias():
    cell = gdstk.Cell("palwell_bias")

    # VBN PLATES
    lower, upper, spans, plate_right, upper_y = plates(cell, 0.0, 0.0)
    vss_low, vss_high = -1.0, upper_y + PLATE_H + 1.0
    joins = plate_right + 1.0
    for k, net in enumerate(["VBN", "VBF", "DET"]):
        x = joins + k * 1.0
        column(cell, x, [lower[net], upper[net]])
        spans[net].append(x)
    for net in spans:
        track(cell, lower[net], [x for x in spans[net] if x <= joins + 2.0])
        track(cell, upper[net], [x for x in spans[net] if x <= joins + 2.0])

    # SMALL DEVICES
    # nMOS row on the lower plate's level, pMOS row in a VDD well above the tracks
    left = joins + 4.0
    n_y = 1.5
    tracks = {net: n_y + 3.4 + TRACK_PITCH * k for k, net in enumerate(TRACK_NETS)}
    well_y = tracks[TRACK_NETS[-1]] + 0.9
    p_y = well_y + WELL_MARGIN + 0.1
    vdd_mid = p_y + PLATE_H + 0.9 + RAIL / 2
    tie(cell, left - 1.4, n_y, n_y + 2.6, substrate=True)
    drop(cell, left - 1.4, n_y + 0.15, vss_low)
    points = {net: [] for net in TRACK_NETS}
    x = left
    for (n_name, n_w, n_l, n_drain, n_gate), (p_name, p_w, p_l, p_drain, p_gate) in COLUMNS:
        width = max(n_w, p_w)
        n_dev = strip_row(cell, x, n_y, 1, pmos=False, width=n_w, length=n_l, dummies=False)
        p_dev = strip_row(cell, x, p_y, 1, pmos=True, width=p_w, length=p_l, dummies=False)
        plate_oxide(cell, x, n_y, x + n_w, n_y + height(n_l))
        n_centre, p_centre = n_dev["centres"][0], p_dev["centres"][0]

        # sources: nMOS to VSS below, pMOS to VDD above; XSB's source is PI, taken to the resistor
        if n_name != "XSB":
            drop(cell, n_centre, n_dev["bottom"], vss_low)
        drop(cell, p_centre, p_dev["top"], vdd_mid)

        # drains
        if n_drain == p_drain:
            riser(cell, n_centre, n_dev["top"], p_dev["bottom"])
            if n_drain in tracks:
                via(cell, n_centre, tracks[n_drain])
                points[n_drain].append(n_centre)
            else:
                label(cell, n_drain, n_centre, tracks[TRACK_NETS[0]] - TRACK_PITCH, metal=1, width=0.3)
        else:
            for centre, pad, net in ((n_centre, n_dev["top"], n_drain), (p_centre, p_dev["bottom"], p_drain)):
                if net in tracks:
                    drop(cell, centre, pad, tracks[net])
                    points[net].append(centre)
                else:
                    riser(cell, centre, pad, pad + 0.8)
                    label(cell, net, centre, pad + 0.5, metal=1, width=0.3)

        # gates
        n_strap, p_strap = n_dev["straps"][0], p_dev["straps"][0]
        if n_gate == p_gate:
            riser(cell, n_strap, n_y + 0.02, p_y + height(p_l) - 0.02)
            via(cell, n_strap, tracks[n_gate])
            points[n_gate].append(n_strap)
        else:
            drop(cell, n_strap, n_y + height(n_l) - 0.02, tracks[n_gate])
            drop(cell, p_strap, p_y + 0.02, tracks[p_gate])
            points[n_gate].append(n_strap)
            points[p_gate].append(p_strap)
        if n_name == "XSB":
            switch = n_dev
        x += width + 2 * 0.45 + COLUMN_GAP

    # SERIES RESISTOR
    # rppd from the switch's source (PI) to the diode (VBN)
    res_x = x - COLUMN_GAP + 0.6
    res = resistor_row(cell, res_x, n_y - 0.4, 1, 4.0, high=False)
    pi_y = n_y - 0.9
    drop(cell, switch["centres"][0], switch["bottom"], pi_y)
    drop(cell, res["centres"][0], res["bottom"], pi_y)
    track(cell, pi_y, [switch["centres"][0], res["centres"][0]])
    ptap_x = res["centres"][0] + 1.2
    tie(cell, ptap_x, n_y, n_y + 2.6, substrate=True)
    drop(cell, ptap_x, n_y + 0.15, vss_low)
    drop(cell, res["centres"][0], res["top"], tracks["VBN"])
    points["VBN"].append(res["centres"][0])

    # VBF DIODE
    # XPFA and XPFB, 1/10 um in series on one plate: the left strip's drain joins its gate
    diode_x = ptap_x + 1.8
    diode = strip_row(cell, diode_x, p_y, 2, pmos=True, width=1.0, length=10.0, dummies=False)
    first, second = diode["centres"]
    bar(cell, diode["bottom"], first - 0.47, second + 0.47)
    bar(cell, diode["top"], diode["straps"][0] - 0.13, first + 0.47)
    drop(cell, diode["straps"][0], p_y + 0.02, tracks["VBF"])
    points["VBF"].append(diode["straps"][0])
    drop(cell, second, diode["top"], vdd_mid)
    well_right = diode["right"] + WELL_EDGE

    # DETECTOR CAPACITOR
    # top plate on VDD, bottom plate on DET
    cap_x = well_right + 3.0
    cap_y = tracks["VBF"] + 1.0
    mim(cell, cap_x, cap_y, DETECTOR_SIDE)
    top_tap, bottom_tap = mim_taps(cell, cap_x, cap_y, DETECTOR_SIDE)
    riser(cell, top_tap[0], top_tap[1], vdd_mid + END)
    via(cell, top_tap[0], vdd_mid)
    riser(cell, bottom_tap[0], bottom_tap[1], tracks["DET"] - END)
    via(cell, bottom_tap[0], tracks["DET"])
    points["DET"].append(bottom_tap[0])

    # WELL
    tie_x = left - 1.0
    well(cell, tie_x - TAP_INSET, well_y, well_right, p_y + PLATE_H + WELL_MARGIN)
    for x_tap in (tie_x, well_right - TAP_INSET):
        _, high = tie(cell, x_tap, p_y, p_y + PLATE_H, substrate=False)
        drop(cell, x_tap, high, vdd_mid)

    # TRACKS
    # the plates' VBN, VBF and DET tracks reach the small devices' tracks through the joining columns
    for k, net in enumerate(["VBN", "VBF", "DET"]):
        x_join = joins + k * 1.0
        column(cell, x_join, [lower[net], tracks[net]])
        points[net].append(x_join)
    for net, xs in points.items():
        if xs:
            track(cell, tracks[net], xs)

    # RAILS AND PORTS
    right = cap_x + DETECTOR_SIDE + 1.0
    rect(cell, METAL2, -1.0, vss_low - RAIL / 2, right, vss_low + RAIL / 2)
    rect(cell, METAL2, -1.0, vss_high - RAIL / 2, joins + 3.0, vss_high + RAIL / 2)
    rect(cell, METAL2, tie_x - 1.0, vdd_mid - RAIL / 2, right, vdd_mid + RAIL / 2)
    rect(cell, METAL1, -1.0, vss_low - 0.13, -0.7, vss_high + 0.13)
    for y in (vss_low, vss_high):
        via(cell, -0.85, y)
    label(cell, "VSS", 0.0, vss_low)
    label(cell, "VDD", tie_x, vdd_mid)
    label(cell, "PD", min(points["PD"]), tracks["PD"], width=0.2)
    label(cell, "VBN", min(points["VBN"]), tracks["VBN"], width=0.2)
    label(cell, "VBF", min(points["VBF"]), tracks["VBF"], width=0.2)
    return cell


if __name__ == "__main__":
    write(palwell_bias(), sys.argv[1])
