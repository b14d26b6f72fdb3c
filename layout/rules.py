import argparse
import sys
from pathlib import Path

import gdstk
import numpy as np

from kit import ACTIV, METALS, NWELL, PSD, TEXT, WIDE_RULES
from nets import LayoutError, separation_figures

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402

# Gaps are searched up to WINDOW times the rule, so every ratio saturates at WINDOW. A wide line without
# a neighbour in its window counts as WINDOW, which reads "at least WINDOW".
WINDOW = 3.0
TOLERANCE = 0.001  # LU.b distance, um
SNAP = 1e-6  # coordinate round-off, um

LABEL_LAYERS = {layer for layer, _ in METALS.values()}


def points_of(polygon):
    return np.asarray(polygon.points if hasattr(polygon, "points") else polygon, dtype=float)


# LATCH-UP DISTANCE

def distance(points, polygons):
    """Euclidean distance from each point to the union of the polygons, 0 inside."""
    points = np.asarray(points, dtype=float).reshape(-1, 2)
    outlines = [points_of(p) for p in polygons]
    start = np.concatenate(outlines)
    end = np.concatenate([np.roll(p, -1, axis=0) for p in outlines])
    keep = np.any(start != end, axis=1)
    start, step = start[keep], (end - start)[keep]
    result = np.empty(len(points))
    chunk = max(1, 1_000_000 // len(start))
    for first in range(0, len(points), chunk):
        offset = points[first:first + chunk, None, :] - start
        t = np.clip((offset * step).sum(-1) / (step * step).sum(-1), 0, 1)
        result[first:first + chunk] = np.linalg.norm(offset - t[..., None] * step, axis=-1).min(axis=1)
    result[np.array(gdstk.inside(points, outlines), dtype=bool)] = 0
    return result


def lub_distance(nplus, ties, tolerance=TOLERANCE):
    """Largest distance from any point of the N+ polygons to the nearest tie polygon.

    Boxes over the N+ polygons are halved until none can beat the best distance found by more than
    `tolerance`. The distance to the ties changes no faster than the position, so no point of a box with
    half-diagonal r lies more than r farther than its center, and the N+ point nearest the center lies at
    most that gap closer. The result is never above the true value and at most `tolerance` below it.

    The kit's deck only asks whether each N+ shape touches the ties grown by 20 um (SG13G2 layout rules,
    section 7.2), which passes a long strip whose far end is out of reach, so every point is measured here.
    """
    nplus = [points_of(p) for p in nplus]
    if not nplus:
        raise LayoutError("LU.b: no N+ area outside NWell")
    if not ties:
        raise LayoutError("LU.b: N+ area but no substrate tie")
    best = distance(np.concatenate(nplus), ties).max()
    low = np.array([p.min(axis=0) for p in nplus])
    high = np.array([p.max(axis=0) for p in nplus])
    centers, halves = (low + high) / 2, (high - low) / 2

    while len(centers):
        radius = np.hypot(halves[:, 0], halves[:, 1])
        inset = distance(centers, nplus)
        reach = distance(centers, ties)
        best = max(best, (reach - inset).max())
        keep = (inset <= radius) & (reach + radius > best + tolerance)
        centers, halves = centers[keep], halves[keep]

        # split every box across its longer side
        shift = np.zeros_like(halves)
        rows = np.arange(len(halves))
        longer = (halves[:, 1] > halves[:, 0]).astype(int)
        shift[rows, longer] = halves[rows, longer] / 2
        centers = np.concatenate([centers - shift, centers + shift])
        halves = np.concatenate([halves - shift, halves - shift])
    return float(best)


def lub_layers(activ, psd, nwell):
    """N+ areas and substrate ties outside NWell, as gdstk polygons."""
    nplus = gdstk.boolean(gdstk.boolean(activ, psd, "not"), nwell, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not")
    return nplus, ties


# WIDE-LINE SPACING

def subtract(intervals, others):
    result = []
    for low, high in intervals:
        for start, end in sorted(others):
            if end <= low or start >= high:
                continue
            if start > low:
                result.append((low, start))
            low = max(low, end)
        if low < high:
            result.append((low, high))
    return result


def merge(intervals):
    result = []
    for low, high in sorted(intervals):
        if result and low <= result[-1][1]:
            result[-1] = (result[-1][0], max(result[-1][1], high))
        else:
            result.append((low, high))
    return result


def edges(polygons):
    """Boundary edges as {(axis, position, normal): [(low, high), ...]}.

    Axis 0 holds vertical edges (position x) and axis 1 horizontal ones (position y). The normal is +1 or -1
    along the position axis and points out of the metal. Only Manhattan geometry is handled, and any other
    edge is rejected. Coincident edges of opposite normal are dropped and the rest joined end to end, because
    gdstk draws a hole with a keyhole cut that would otherwise split the edges it crosses.
    """
    found = {}
    for polygon in polygons:
        corners = np.round(points_of(polygon) / SNAP) * SNAP
        x, y = corners[:, 0], corners[:, 1]
        winding = 1 if np.sum(x * np.roll(y, -1) - np.roll(x, -1) * y) > 0 else -1
        for (x0, y0), (x1, y1) in zip(corners, np.roll(corners, -1, axis=0)):
            if x0 == x1 and y0 == y1:
                continue
            if x0 == x1:
                key, span = (0, x0, int(np.sign(y1 - y0)) * winding), (min(y0, y1), max(y0, y1))
            elif y0 == y1:
                key, span = (1, y0, int(np.sign(x0 - x1)) * winding), (min(x0, x1), max(x0, x1))
            else:
                raise LayoutError(f"non-Manhattan edge at ({x0:g}, {y0:g})")
            found.setdefault(key, []).append(span)

    result = {}
    for (axis, position, normal), spans in found.items():
        kept = merge(subtract(spans, found.get((axis, position, -normal), [])))
        if kept:
            result[axis, position, normal] = kept
    return result


def wide_spacing(metal, width, run, space, window=WINDOW):
    """Number of wide parts of a metal layer and the least facing gap over the rule (None if none).

    A wide part is what survives opening the merged layer by half the width. Facing metal is any edge of the
    merged layer whose normal points back at a wide-part edge, so other polygons and notches of the same
    polygon both count. Wide-part edges are taken whole, as in the kit's deck, so a narrow branch leaving a
    wide line does not cut its parallel run.
    """
    merged = gdstk.boolean(metal, [], "or")
    parts = gdstk.offset(gdstk.offset(merged, -width / 2), width / 2, use_union=True)
    facing = {}
    for (axis, position, normal), spans in edges(merged).items():
        facing.setdefault((axis, normal), []).extend((position, low, high) for low, high in spans)
    facing = {key: np.array(sorted(rows)) for key, rows in facing.items()}

    least = None
    for part in parts:
        for (axis, position, normal), spans in edges([part]).items():
            candidates = facing.get((axis, -normal))
            if candidates is None:
                continue
            reach = window * space + SNAP
            nearby = candidates[np.searchsorted(candidates[:, 0], position - reach):
                                np.searchsorted(candidates[:, 0], position + reach, side="right")]
            gap = np.round((nearby[:, 0] - position) * normal / SNAP) * SNAP
            for low, high in spans:
                overlap = np.minimum(nearby[:, 2], high) - np.maximum(nearby[:, 1], low)
                found = gap[(gap > SNAP) & (overlap > run + SNAP)]
                if len(found):
                    ratio = found.min() / space
                    least = ratio if least is None else min(least, ratio)
    return len(parts), least


# LAYOUT

def read_cell(path, cell_name=None):
    """The named cell of a GDS file, or its single top cell."""
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError) as error:
        raise LayoutError(f"{path}: not a readable GDS file ({error})")

    if cell_name:
        cells = [cell for cell in library.cells if cell.name == cell_name]
        if not cells:
            raise LayoutError(f"{path}: no cell named {cell_name}")
    else:
        cells = library.top_level()
        if len(cells) != 1:
            names = ", ".join(sorted(cell.name for cell in cells)) or "none"
            raise LayoutError(f"{path}: need exactly one top cell, found {names}; pick one with --cell")
    return cells[0]


def read_layers(cell):
    """Polygons of every measured layer in the flattened cell, keyed by layer name."""
    # get_polygons with no depth limit flattens references, repetitions and paths
    layers = dict(METALS, activ=ACTIV, psd=PSD, nwell=NWELL)
    return {name: cell.get_polygons(layer=layer, datatype=datatype) for name, (layer, datatype) in layers.items()}


# EXTRACTED NETLIST

def read_subcircuit(netlist, cell_name):
    """Ports and element lines of the subcircuit cell_name, continuation lines joined."""
    if not Path(netlist).is_file():
        raise LayoutError(f"{netlist}: no such netlist")
    lines = Path(netlist).read_text().replace("\n+", " ").splitlines()
    for index, line in enumerate(lines):
        head = line.split()
        if len(head) > 1 and head[0].lower() == ".subckt" and head[1] == cell_name:
            body = []
            for line in lines[index + 1:]:
                if line.split()[:1] and line.split()[0].lower() == ".ends":
                    return [port for port in head[2:] if "=" not in port], body
                if line.strip() and not line.lstrip().startswith("*"):
                    body.append(line)
            raise LayoutError(f"{netlist}: subcircuit {cell_name} has no .ends")
    raise LayoutError(f"{netlist}: no subcircuit {cell_name}")


def check_ports(cell, ports):
    """Raise unless the ports are the labels of the layout."""
    labels = {label.text.upper() for label in cell.labels if label.texttype == TEXT and label.layer in LABEL_LAYERS}
    names = {port.upper() for port in ports}
    if names != labels:
        raise LayoutError(f"{cell.name}: layout labels {sorted(labels)} differ from the netlist's ports {sorted(names)}")


def spice_number(text):
    try:
        return fit.spice_number(text)
    except fit.FitError as error:
        raise LayoutError(str(error)) from None


def capacitances(lines):
    """Total capacitance between every two nets, in F, keyed by the sorted pair of upper-case names."""
    result = {}
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise LayoutError(f"unreadable capacitor: {line.strip()}")
        key = tuple(sorted((words[1].upper(), words[2].upper())))
        result[key] = result.get(key, 0.0) + spice_number(words[3])
    return result


def coupling_figures(ports, lines, couplings=(), sources=(), rails=("VDD", "VSS")):
    """Extracted coupling in fF between named nets, and the largest from any source node to each rail."""
    known = {port.upper() for port in ports}
    for line in lines:
        known.update(word.upper() for word in line.split()[1:] if "=" not in word)
    for name in [net for pair in couplings for net in pair] + list(sources) + list(rails):
        if name.upper() not in known:
            raise LayoutError(f"no net {name} in the extracted subcircuit")
    caps = capacitances(lines)
    if not caps:
        raise LayoutError("no capacitor in the extracted subcircuit")

    def between(a, b):
        return caps.get(tuple(sorted((a.upper(), b.upper()))), 0.0) * 1e15

    result = {f"{a.lower()}_{b.lower()}_ff": between(a, b) for a, b in couplings}
    if sources:
        for rail in rails:
            result[f"source_{rail.lower()}_ff"] = max(between(source, rail) for source in sources)
        result["source_rail_ff"] = max(result[f"source_{rail.lower()}_ff"] for rail in rails)
    return result


# FIGURES

def latchup_figures(layers):
    nplus, ties = lub_layers(layers["activ"], layers["psd"], layers["nwell"])
    return {"lub_distance_um": lub_distance(nplus, ties)}


def spacing_figures(layers):
    count, least, per_layer = 0, WINDOW, {}
    for name, rules in WIDE_RULES.items():
        for tier, (width, run, space) in enumerate(rules):
            try:
                parts, ratio = wide_spacing(layers[name], width, run, space)
            except LayoutError as error:
                raise LayoutError(f"{name}: {error}") from None
            if tier == 0:
                count += parts  # every higher-tier part lies inside a lowest-tier one
            if ratio is not None:
                per_layer[name] = min(ratio, per_layer.get(name, ratio))
                least = min(least, ratio)
    if not count:
        raise LayoutError("wide-line spacing: no wide line on any metal layer")
    result = {"wide_space_ratio": least, "wide_lines": count}
    result.update((f"wide_space_ratio_{name}", ratio) for name, ratio in per_layer.items())
    return result


def figures(cell, inputs=None, netlist=None, couplings=(), sources=(), rails=("VDD", "VSS"), latchup=True):
    """Every figure that could be measured, and the reasons for those that could not.

    A netlist whose ports differ from the layout's labels leaves no figure at all.
    """
    if netlist:
        ports, lines = read_subcircuit(netlist, cell.name)
        check_ports(cell, ports)
    layers = read_layers(cell)
    measures = [lambda: spacing_figures(layers)]
    if latchup:
        measures.insert(0, lambda: latchup_figures(layers))
    if inputs:
        measures.append(lambda: separation_figures(cell, *inputs))
    if couplings or sources:
        measures.append(lambda: coupling_figures(ports, lines, couplings, sources, rails))

    result, errors = {}, []
    for measure in measures:
        try:
            result.update(measure())
        except LayoutError as error:
            errors.append(str(error))
    return result, errors


def net_pair(text):
    names = text.split(":")
    if len(names) != 2 or not all(names):
        raise argparse.ArgumentTypeError(f"{text}: expected two nets as A:B")
    return tuple(names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure a GDS layout: LU.b, wide-line spacing, pair separation "
                                                 "and extracted coupling.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the single top cell)")
    parser.add_argument("--netlist", help="extracted netlist whose subcircuit of the cell must have the layout's ports")
    parser.add_argument("--inputs", nargs=2, metavar=("PLUS", "MINUS"),
                        help="labels of the pair inputs, to measure the spread of the pairs' gate separations")
    parser.add_argument("--coupling", nargs="+", type=net_pair, default=[], metavar="A:B",
                        help="nets whose extracted coupling to print, from --netlist")
    parser.add_argument("--sources", nargs="+", default=[], help="nets whose largest coupling to a rail to print")
    parser.add_argument("--rails", nargs="+", default=["VDD", "VSS"])
    parser.add_argument("--no-diffusion", action="store_true",
                        help="leave out LU.b for a cell that must hold no Activ at all, and fail if it does")
    arguments = parser.parse_args(argv)
    if (arguments.coupling or arguments.sources) and not arguments.netlist:
        parser.error("--coupling and --sources need --netlist")

    try:
        cell = read_cell(arguments.gds, arguments.cell)
        if arguments.no_diffusion and cell.get_polygons(layer=ACTIV[0], datatype=ACTIV[1]):
            raise LayoutError(f"{cell.name}: --no-diffusion, but the cell holds Activ")
        result, errors = figures(cell, arguments.inputs, arguments.netlist, arguments.coupling, arguments.sources,
                                 arguments.rails, latchup=not arguments.no_diffusion)
    except LayoutError as error:
        result, errors = {}, [str(error)]
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    for error in errors:
        print(f"rules.py: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
