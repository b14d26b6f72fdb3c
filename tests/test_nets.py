import math
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402
import nets  # noqa: E402

PLUS_Y, MINUS_Y = 8.0, 9.0  # input tracks


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def device(cell, x, y, plus, source_y, gates=1, via=True):
    """Test transistor, Activ 1 um wide at (x, y), gates 1 um long; returns its gate centre.

    The gate is contacted on the right and rises to its input track, the source (bottom) drops to the
    pair's track at source_y, the drain (top) is left on a pad of its own.
    """
    height = 2.0 + gates + 1.5 * (gates - 1)
    box(cell, kit.ACTIV, x, y, x + 1, y + height)
    lows = [y + 1 + 2.5 * gate for gate in range(gates)]
    for low in lows:
        box(cell, kit.GATPOLY, x - 0.2, low, x + 1.6, low + 1)
    box(cell, kit.GATPOLY, x + 1.1, lows[0], x + 1.6, lows[-1] + 1)

    gate_y, track = lows[-1] + 0.5, PLUS_Y if plus else MINUS_Y
    square(cell, kit.CONT, x + 1.35, gate_y, 0.16)
    box(cell, kit.METAL1, x + 1.22, gate_y - 0.13, x + 1.48, track + 0.15)
    square(cell, kit.VIA1, x + 1.35, track, 0.19)

    square(cell, kit.CONT, x + 0.5, y + 0.3, 0.16)
    box(cell, kit.METAL1, x + 0.37, source_y - 0.15, x + 0.63, y + 0.43)
    if via:
        square(cell, kit.VIA1, x + 0.5, source_y, 0.19)

    square(cell, kit.CONT, x + 0.5, y + height - 0.3, 0.16)
    box(cell, kit.METAL1, x + 0.37, y + height - 0.43, x + 0.63, y + height - 0.17)
    return (x + 0.5, y + 1 + (height - 2) / 2)


def layout(pairs, gates=None, broken=None, labels=("INP", "INN"), reverse=False):
    """Cell of test pairs, each ((plus x, plus y), (minus x, minus y)), every pair on its own source track."""
    cell = gdstk.Cell("pairs")
    xs = {True: [], False: []}
    for index, members in enumerate(pairs):
        source_y = -1.0 - 0.5 * index
        for plus, (x, y) in zip((True, False), members):
            count = (gates or {}).get((index, plus), 1)
            device(cell, x, y, plus, source_y, count, via=(index, plus) != broken)
            xs[plus].append(x + 1.35)
        box(cell, kit.METAL2, min(x for x, _ in members) + 0.35, source_y - 0.14,
            max(x for x, _ in members) + 0.65, source_y + 0.14)
    for plus, name in zip((True, False), labels):
        y = PLUS_Y if plus else MINUS_Y
        box(cell, kit.METAL2, min(xs[plus]) - 0.15, y - 0.14, max(xs[plus]) + 0.15, y + 0.14)
        if name:
            cell.add(gdstk.Label(name, (min(xs[plus]), y), layer=kit.METAL2[0], texttype=kit.TEXT))
    if reverse:
        polygons, text = cell.polygons[::-1], cell.labels[::-1]
        cell = gdstk.Cell("pairs")
        cell.add(*polygons, *text)
    return cell


def side_by_side(count, pitch=2.0):
    return [((2 * pitch * k, 0), (2 * pitch * k + pitch, 0)) for k in range(count)]


# PAIR SEPARATION

def test_side_by_side_pairs_have_no_spread():
    figures = nets.separation_figures(layout(side_by_side(3)))
    assert figures["pairs"] == 3
    assert figures["pair_separation_min_um"] == pytest.approx(2.0)
    assert figures["pair_separation_max_um"] == pytest.approx(2.0)
    assert figures["pair_separation_spread_um"] == pytest.approx(0.0, abs=1e-9)


def test_nested_pairs_spread_widely():
    nested = [((0, 0), (10, 0)), ((2, 0), (8, 0)), ((4, 0), (6, 0))]
    figures = nets.separation_figures(layout(nested))
    assert figures["pair_separation_min_um"] == pytest.approx(2.0)
    assert figures["pair_separation_max_um"] == pytest.approx(10.0)
    assert figures["pair_separation_spread_um"] == pytest.approx(8.0)


def test_pairs_follow_the_wiring_not_the_placement():
    # plus and minus devices alternate along the row as in a side-by-side drawing, but the sources join
    # them nested
    wired = [((0, 0), (10, 0)), ((4, 0), (6, 0)), ((8, 0), (2, 0))]
    figures = nets.separation_figures(layout(wired))
    assert figures["pair_separation_spread_um"] == pytest.approx(8.0)
    found = sorted((round(a[0], 3), round(b[0], 3)) for a, b in nets.pairs(layout(wired)))
    assert found == [(0.5, 10.5), (4.5, 6.5), (8.5, 2.5)]


def test_separation_is_euclidean_in_both_orders_and_either_side():
    diagonal = [((0, 0), (3, 4)), ((8, 0), (10, 0))]
    swapped = [((3, 4), (0, 0)), ((10, 0), (8, 0))]
    for pairs in (diagonal, swapped, diagonal[::-1]):
        for reverse in (False, True):
            figures = nets.separation_figures(layout(pairs, reverse=reverse))
            assert figures["pair_separation_min_um"] == pytest.approx(2.0)
            assert figures["pair_separation_max_um"] == pytest.approx(5.0)
            assert figures["pair_separation_spread_um"] == pytest.approx(3.0)


def test_gates_in_series_count_as_one_device_at_their_middle():
    # the plus device is two gates sharing an uncontacted diffusion: centre 0.5, 2.75
    cell = layout([((0, 0), (4, 0))], gates={(0, True): 2})
    (plus, minus), = nets.pairs(cell)
    assert plus == pytest.approx((0.5, 2.75))
    assert minus == pytest.approx((4.5, 1.5))
    assert nets.separation_figures(cell)["pair_separation_max_um"] == pytest.approx(math.hypot(4, 1.25))


def test_a_source_without_its_via_fails():
    with pytest.raises(nets.LayoutError, match="share no source"):
        nets.separation_figures(layout(side_by_side(3), broken=(1, False)))


def test_missing_input_label_fails():
    with pytest.raises(nets.LayoutError, match="INN"):
        nets.separation_figures(layout(side_by_side(2), labels=("INP", None)))
    cell = layout(side_by_side(2))
    box(cell, kit.METAL2, 0, 12, 2, 12.28)
    cell.add(gdstk.Label("OUT", (1, 12.14), layer=kit.METAL2[0], texttype=kit.TEXT))
    with pytest.raises(nets.LayoutError, match="no device gated by OUT"):
        nets.separation_figures(cell, plus="INP", minus="OUT")


def test_drawn_core_pairs_sit_one_well_pitch_apart():
    import palwell_gm

    figures = nets.separation_figures(palwell_gm.palwell_gm())
    pitch = palwell_gm.PAIR_W + 2 * kit.WELL_MARGIN + kit.WELL_SPACE
    assert figures["pairs"] == 5
    assert figures["pair_separation_min_um"] == pytest.approx(pitch, abs=1e-6)
    assert figures["pair_separation_spread_um"] < 0.01
