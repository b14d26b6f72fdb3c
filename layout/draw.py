from datetime import datetime

import gdstk

from kit import (ACTIV, CONT, CUT, EXT_BLOCK, GATE_SELECT, GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, METAL2,
                 METAL2_PIN, METAL2_TEXT, METAL3, METAL4, METAL5, MIM, NSD, NWELL, POLY_RES, PSD, SAL_BLOCK, TEXT,
                 THICK_OXIDE, TOPMETAL1, TOPVIA1, VIA, VIA1, VIA2, VIA3, VIA4, VMIM)

# DRAWING, um
DIFFUSION = 0.34  # contact row beyond the gate: 0.07 + 0.16 + 0.11
CUT_PITCH = 0.34
GATE_REACH = 0.37  # poly past Activ on a contacted side
GATE_CUT = 0.22  # contact centre past Activ (Cnt.e)
STRIP_GAP = 0.25  # Gat.b1 holds between gates that share a plate too
STRAP_CUT, STRAP_REACH = 0.45, 0.6  # gate strap beside a contacted end strip
WELL_TIE = 0.95  # end strip's Activ edge to the centre of the well tie beside it
WELL_EDGE = 1.72  # end strip's Activ edge to the NWell edge past that tie
TAP_INSET = WELL_EDGE - WELL_TIE  # well tie centre inside the NWell edge
PTAP_GAP = 1.25  # nMOS end strip's Activ edge to a ptap centre, clear of the plate's ThickGateOx
OXIDE_SIDE, OXIDE_END = 0.7, 0.5  # ThickGateOx past an nMOS plate's strips, at its sides and ends
WIRE = 0.26  # Metal1 riser, wide enough for Via1
TRACK = 0.28  # Metal2 track
TRACK_PITCH = 0.6
RAIL = 1.0
RAIL_GAP = 0.3
CLEAR = 0.52  # track edge to a plate or well
END = VIA / 2 + 0.05  # Metal past the centre of a Via1 at a line end
THICK_PAST = 0.27  # ThickGateOx past Activ (TGO.a)

# rhigh and rppd as the kit's PCell draws them (kit notes): body on PolyRes, GatPoly heads, one contact bar
RES_W = 0.5
RES_HEAD = 0.43
RES_PITCH = 0.68  # Gat.b between heads; 0.60 fails
RES_BAR = (0.36, 0.16)  # contact bar across the head
RES_BAR_END = 0.07  # bar edge to the head's outer end
RES_BAR_BLOCK = 0.20  # bar edge to the SalBlock edge, exactly (Rhi.d)
RES_SIDE = 0.2  # SalBlock and EXTBlock past the body's sides
RES_EXT_END = 0.61  # EXTBlock past the body's ends
RES_SELECT = 0.18  # pSD and nSD past GatPoly (Rhi.c)

# cap_cmim: bottom plate Metal5, top plate TopMetal1, Vmim over the whole plate
MIM_BOTTOM = 0.6  # Metal5 past the MIM (MIM.c)
MIM_TOP = 0.02  # TopMetal1 past the MIM
VMIM_SIZE = 0.42
VMIM_PITCH = 1.26
TOPVIA, TOPVIA_ENCLOSURE = 0.42, 0.42  # TV1.a, TV1.d on TopMetal1
ISLAND = 0.8  # Metal5 under a TopVia1, 0.1 past it (TV1.c) and more
MIM_ISLAND_GAP = 0.6  # Metal5 island to the bottom plate (Mn.f beside a plate over 10 um)
TAB = 1.64  # TopMetal1 least width (TM1.a)
STACK_PAD = 0.4  # Metal2 to Metal5 pad round a stacked via, 0.144 um2 least area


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


def bar(cell, y, x0, x1):
    rect(cell, METAL1, min(x0, x1), y - WIRE / 2, max(x0, x1), y + WIRE / 2)


def drop(cell, x, y_start, y_via):
    """Metal1 riser from a pad to a Via1 centred at y_via."""
    riser(cell, x, y_start, y_via + END if y_via > y_start else y_via - END)
    via(cell, x, y_via)


def column(cell, x, levels, start=None):
    """Metal1 riser with a Via1 at every level it joins, optionally from a pad at start."""
    ends = levels + [start] if start is not None else levels
    riser(cell, x, min(ends) - END, max(ends) + END)
    for level in levels:
        via(cell, x, level)


def track(cell, y, xs, width=TRACK):
    rect(cell, METAL2, min(xs) - END, y - width / 2, max(xs) + END, y + width / 2)


def label(cell, name, x, y, metal=2, width=0.5):
    pin, text, drawn = (METAL2_PIN, METAL2_TEXT, TRACK) if metal == 2 else (METAL1_PIN, METAL1_TEXT, WIRE)
    if metal == 1:
        rect(cell, pin, x - drawn / 2, y - width / 2, x + drawn / 2, y + width / 2)
    else:
        rect(cell, pin, x - width / 2, y - drawn / 2, x + width / 2, y + drawn / 2)
    cell.add(gdstk.Label(name, (x, y), layer=text[0], texttype=text[1]))


def pin(cell, name, layer, x0, y0, x1, y1):
    """Port on any metal: pin shape on the metal's datatype 2, text on datatype 25 at its centre."""
    rect(cell, (layer[0], 2), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=TEXT))


# TIES

def tie(cell, x, y0, y1, substrate):
    """Vertical tap strip 0.3 um wide with a contact every micron; a ptap carries its own pSD."""
    rect(cell, ACTIV, x - 0.15, y0, x + 0.15, y1)
    rows = int((y1 - y0 - 0.3) // 1.0) + 1
    for index in range(rows):
        cut(cell, x, y0 + 0.15 + index * 1.0)
    riser(cell, x, y0 + 0.02, y0 + 0.28 + (rows - 1) * 1.0)
    if substrate:
        rect(cell, PSD, x - 0.25, y0 - 0.1, x + 0.25, y1 + 0.1)
    return y0 + 0.15, y0 + 0.15 + (rows - 1) * 1.0


def tie_row(cell, y, x0, x1, substrate):
    """Horizontal tap strip 0.3 um high with a contact every micron; returns the contact centres."""
    rect(cell, ACTIV, x0, y - 0.15, x1, y + 0.15)
    count = int((x1 - x0 - 0.3) // 1.0) + 1
    xs = [x0 + 0.15 + index * 1.0 for index in range(count)]
    for x in xs:
        cut(cell, x, y)
    bar(cell, y, x0 + 0.02, xs[-1] + 0.13)
    if substrate:
        rect(cell, PSD, x0 - 0.1, y - 0.25, x1 + 0.1, y + 0.25)
    return xs


# DEVICES

def strip_row(cell, x, y, count, pmos, width=0.5, length=10.0, dummies=True):
    """Row of hv strips, each width x length, under one gate plate, contacted on both sides.

    With dummies, the end strips have drain and source on the plate's own net, so their channel stays off
    and their gate-to-channel capacitance is shorted out. Without, the straps stand farther out, clear of
    the pads of a wide end strip. Returns the strip centres, the pad rows, the gate straps and the right
    edge of the last strip. ThickGateOx and any NWell are the caller's.
    """
    pitch = width + STRIP_GAP
    height = length + 2 * DIFFUSION
    right = x + (count - 1) * pitch + width
    bottom, top = y + 0.15, y + height - 0.15
    cuts = max(1, int((width - 0.3) / CUT_PITCH + 1e-6) + 1)
    centres = []
    for index in range(count):
        left = x + index * pitch
        rect(cell, ACTIV, left, y, left + width, y + height)
        centre = left + width / 2
        first = centre - (cuts - 1) * CUT_PITCH / 2
        for row in (bottom, top):
            for k in range(cuts):
                cut(cell, first + k * CUT_PITCH, row)
            if cuts > 1:
                bar(cell, row, first - 0.13, first + (cuts - 1) * CUT_PITCH + 0.13)
            riser(cell, centre, row - 0.13, row + 0.13)
        centres.append(centre)

    reach, strap_cut = (GATE_REACH, GATE_CUT) if dummies else (STRAP_REACH, STRAP_CUT)
    rect(cell, GATPOLY, x - reach, y + DIFFUSION, right + reach, y + DIFFUSION + length)
    straps = (x - strap_cut, right + strap_cut)
    for strap in straps:
        for step in range(int(length)) if length >= 1 else [length / 2 - 0.5]:
            cut(cell, strap, y + DIFFUSION + 0.5 + step)
        riser(cell, strap, y + 0.02, y + height - 0.02)
    if pmos:
        rect(cell, PSD, x - GATE_SELECT, y - 0.18, right + GATE_SELECT, y + height + 0.18)

    for strap, centre in zip(straps, (centres[0], centres[-1]) if dummies else ()):
        for row in (bottom, top):
            bar(cell, row, min(strap, centre) - 0.13, max(strap, centre) + 0.13)
    return {"centres": centres, "bottom": bottom, "top": top, "straps": straps, "right": right}


def resistor_row(cell, x, y, count, length, high=True):
    """Row of vertical poly resistor segments, RES_W wide and `length` long, at RES_PITCH.

    rhigh carries pSD and nSD both, rppd pSD alone (kit notes). Returns the segment centres and the
    y of the lower and upper contact bars; each bar sits under a Metal1 pad 0.05 um around it, which the
    caller extends to join segments or reach a track.
    """
    pad_w = RES_BAR[0] + 0.1
    centres = [x + RES_W / 2 + index * RES_PITCH for index in range(count)]
    low_head, high_head = y, y + RES_HEAD + length
    for centre in centres:
        left = centre - RES_W / 2
        rect(cell, POLY_RES, left, y + RES_HEAD, left + RES_W, y + RES_HEAD + length)
        rect(cell, GATPOLY, left, low_head, left + RES_W, low_head + RES_HEAD)
        rect(cell, GATPOLY, left, high_head, left + RES_W, high_head + RES_HEAD)
    bars = (y + RES_BAR_END + RES_BAR[1] / 2, high_head + RES_HEAD - RES_BAR_END - RES_BAR[1] / 2)
    for centre in centres:
        for row in bars:
            rect(cell, CONT, centre - RES_BAR[0] / 2, row - RES_BAR[1] / 2, centre + RES_BAR[0] / 2,
                 row + RES_BAR[1] / 2)
            rect(cell, METAL1, centre - pad_w / 2, row - RES_BAR[1] / 2 - 0.05, centre + pad_w / 2,
                 row + RES_BAR[1] / 2 + 0.05)
    left, right = x, centres[-1] + RES_W / 2
    block_low = bars[0] + RES_BAR[1] / 2 + RES_BAR_BLOCK
    block_high = bars[1] - RES_BAR[1] / 2 - RES_BAR_BLOCK
    rect(cell, SAL_BLOCK, left - RES_SIDE, block_low, right + RES_SIDE, block_high)
    rect(cell, EXT_BLOCK, left - RES_SIDE, y + RES_HEAD - RES_EXT_END, right + RES_SIDE,
         y + RES_HEAD + length + RES_EXT_END)
    for layer in (PSD, NSD) if high else (PSD,):
        rect(cell, layer, left - RES_SELECT, y - RES_SELECT, right + RES_SELECT,
             high_head + RES_HEAD + RES_SELECT)
    return {"centres": centres, "bottom": bars[0], "top": bars[1], "pad": pad_w}


def via_stack(cell, x, y, low=1, pad=STACK_PAD):
    """Vias stacked at (x, y) from Metal`low` up to Metal5, each metal pad large enough for its least area."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5][low - 1:]
    for metal in metals:
        rect(cell, metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for cut_layer in [VIA1, VIA2, VIA3, VIA4][low - 1:]:
        cut(cell, x, y, VIA, cut_layer)


def plate_lead(cell, x, y):
    """Landing of a MIM's TopMetal1 lead at (x, y): a TopVia1 onto a Metal5 island, each sized by its rules."""
    rect(cell, METAL5, x - ISLAND / 2, y - ISLAND / 2, x + ISLAND / 2, y + ISLAND / 2)
    cut(cell, x, y, TOPVIA, TOPVIA1)


def mim_taps(cell, x, y, side):
    """Metal1 taps of a mim() plate at (x, y): the bottom plate from a stack in its Metal5 margin below the
    MIM, the top plate from a TopMetal1 tab out of its left side down through TopVia1 onto a Metal5 island
    and a stack. Returns the top plate's tap and the bottom plate's tap."""
    bottom = (x + 1.0, y - MIM_BOTTOM / 2)
    via_stack(cell, *bottom)
    middle = y + side / 2
    island = x - MIM_BOTTOM - MIM_ISLAND_GAP - ISLAND / 2
    rect(cell, TOPMETAL1, island - TOPVIA / 2 - TOPVIA_ENCLOSURE, middle - TAB / 2, x, middle + TAB / 2)
    plate_lead(cell, island, middle)
    via_stack(cell, island, middle)
    return (island, middle), bottom


def mim(cell, x, y, side):
    """Square cap_cmim of `side` um at (x, y): MIM, Metal5 bottom plate, TopMetal1 top plate, Vmim array over
    the whole plate. Returns the bottom plate's outline, which sticks out MIM_BOTTOM on every side."""
    rect(cell, MIM, x, y, x + side, y + side)
    rect(cell, TOPMETAL1, x - MIM_TOP, y - MIM_TOP, x + side + MIM_TOP, y + side + MIM_TOP)
    rect(cell, METAL5, x - MIM_BOTTOM, y - MIM_BOTTOM, x + side + MIM_BOTTOM, y + side + MIM_BOTTOM)
    count = int((side - VMIM_SIZE - 2 * 0.36) / VMIM_PITCH) + 1
    margin = (side - (count - 1) * VMIM_PITCH) / 2
    for i in range(count):
        for j in range(count):
            cut(cell, x + margin + i * VMIM_PITCH, y + margin + j * VMIM_PITCH, VMIM_SIZE, VMIM)
    return (x - MIM_BOTTOM, y - MIM_BOTTOM, x + side + MIM_BOTTOM, y + side + MIM_BOTTOM)


def well(cell, x0, y0, x1, y1):
    """NWell and ThickGateOx on one rectangle, as the kit's hv pMOS draws them."""
    for layer in (NWELL, THICK_OXIDE):
        rect(cell, layer, x0, y0, x1, y1)


def plate_oxide(cell, x0, y0, x1, y1):
    """ThickGateOx over an nMOS plate whose strips span x0 to x1 and y0 to y1."""
    rect(cell, THICK_OXIDE, x0 - OXIDE_SIDE, y0 - OXIDE_END, x1 + OXIDE_SIDE, y1 + OXIDE_END)


def chain_joins(cell, row, chain, levels, order):
    """Series strips of a plate joined at alternate ends, from chain[0] on: neighbours by a Metal1 bar,
    others over the Metal2 track at levels[end]. order gives the end of the first join."""
    pads = {"bottom": row["bottom"], "top": row["top"]}
    centres = row["centres"]
    for index in range(len(chain) - 1):
        end = order[index % 2]
        a, b = chain[index], chain[index + 1]
        if abs(b - a) == 1:
            bar(cell, pads[end], centres[a], centres[b])
            continue
        for strip in (a, b):
            drop(cell, centres[strip], pads[end], levels[end])
        track(cell, levels[end], [centres[a], centres[b]])


def write(cell, path):
    library = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    library.add(cell)
    # fixed stamp, so two writes give the same file
    library.write_gds(path, timestamp=datetime(2024, 1, 1))
