import itertools
from collections import Counter

import gdstk
import numpy as np

from kit import ACTIV, CONT, GATPOLY, ROUTING, TEXT

TOUCH = 0.001  # growth that makes abutting shapes overlap, um


class LayoutError(Exception):
    pass


def merged(cell, layer):
    return gdstk.boolean(cell.get_polygons(layer=layer[0], datatype=layer[1]), [], "or")


def centroid(polygons):
    """Area-weighted centre of a set of polygons."""
    total, moment = 0.0, np.zeros(2)
    for polygon in polygons:
        x, y = polygon.points[:, 0], polygon.points[:, 1]
        cross = x * np.roll(y, -1) - np.roll(x, -1) * y
        area = cross.sum() / 2
        moment += [((x + np.roll(x, -1)) * cross).sum() / 6, ((y + np.roll(y, -1)) * cross).sum() / 6]
        total += area
    return moment / total


def locate(points, polygons):
    """Index of the polygon that holds each point, -1 where none does."""
    points = np.asarray(points, dtype=float).reshape(-1, 2)
    found = np.full(len(points), -1)
    for index, polygon in enumerate(polygons):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        near = np.flatnonzero((points[:, 0] >= x0) & (points[:, 0] <= x1) & (points[:, 1] >= y0) & (points[:, 1] <= y1))
        if len(near):
            inside = np.array(gdstk.inside(points[near], [polygon]), dtype=bool)
            found[near[inside]] = index
    return found


def cut_centres(cell, layer):
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    return np.array([((x0 + x1) / 2, (y0 + y1) / 2) for (x0, y0), (x1, y1) in boxes]).reshape(-1, 2)


class Nets:
    """Conductors of a flattened cell joined through their cuts, with the names its labels give.

    Diffusion is Activ outside GatPoly, a gate is Activ under GatPoly. A contact joins Metal1 to the poly
    or diffusion under its centre, and each via the metals above and below it.
    """

    def __init__(self, cell):
        activ, poly = merged(cell, ACTIV), merged(cell, GATPOLY)
        self.gates = gdstk.boolean(activ, poly, "and")
        self.shapes = {"diffusion": gdstk.boolean(activ, poly, "not"), "poly": poly}
        self.shapes.update((metal, merged(cell, metal)) for metal, _ in ROUTING)
        self.first = {}
        count = 0
        for name, polygons in self.shapes.items():
            self.first[name] = count
            count += len(polygons)
        self.parent = list(range(count))

        # contacts, then the vias up the stack
        centres = cut_centres(cell, CONT)
        upper = locate(centres, self.shapes[ROUTING[0][0]])
        for name in ("diffusion", "poly"):
            lower = locate(centres, self.shapes[name])
            for low, high in zip(lower, upper):
                if low >= 0 and high >= 0:
                    self.join((name, low), (ROUTING[0][0], high))
        for (metal, cut), (above, _) in zip(ROUTING, ROUTING[1:]):
            centres = cut_centres(cell, cut)
            for low, high in zip(locate(centres, self.shapes[metal]), locate(centres, self.shapes[above])):
                if low >= 0 and high >= 0:
                    self.join((metal, low), (above, high))

        self.names = {}
        for label in cell.get_labels():
            if label.texttype != TEXT:
                continue
            for metal, _ in ROUTING:
                if label.layer == metal[0]:
                    where = locate([label.origin], self.shapes[metal])[0]
                    if where >= 0:
                        self.names.setdefault(self.root((metal, where)), set()).add(label.text.upper())

    def root(self, node):
        index = self.first[node[0]] + node[1] if isinstance(node, tuple) else node
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, a, b):
        self.parent[self.root(a)] = self.root(b)

    def net(self, name):
        """Root of the net labelled name, or None."""
        roots = [root for root, names in self.names.items() if name.upper() in names]
        if len(roots) > 1:
            raise LayoutError(f"{name} labels {len(roots)} separate nets")
        return roots[0] if roots else None

    def devices(self):
        """Transistors as (gate polygons, gate nets, terminal nets).

        Gates that share a diffusion with no contact form one device of gates in series; its terminals are
        the contacted diffusions at the ends of the chain.
        """
        diffusion = self.shapes["diffusion"]
        touching = []
        for gate in self.gates:
            grown = gdstk.offset(gate, TOUCH)
            (x0, y0), (x1, y1) = gate.bounding_box()
            near = [index for index, piece in enumerate(diffusion) if boxes_meet(piece.bounding_box(), (x0, y0, x1, y1))]
            touching.append([index for index in near if gdstk.boolean(grown, diffusion[index], "and")])

        sizes = Counter(self.root(index) for index in range(len(self.parent)))
        floating = {index for index in range(len(diffusion)) if sizes[self.root(("diffusion", index))] == 1}

        # chain gates through their floating diffusions
        group = list(range(len(self.gates)))

        def find(index):
            while group[index] != index:
                index = group[index]
            return index

        for a, b in itertools.combinations(range(len(self.gates)), 2):
            if set(touching[a]) & set(touching[b]) & floating:
                group[find(a)] = find(b)

        result = []
        for leader in sorted({find(index) for index in range(len(self.gates))}):
            members = [index for index in range(len(self.gates)) if find(index) == leader]
            gates = [self.gates[index] for index in members]
            gate_nets = set()
            for gate in gates:
                where = locate([centroid([gate])], self.shapes["poly"])[0]
                if where < 0:
                    raise LayoutError(f"gate at {centroid([gate])} lies on no poly")
                gate_nets.add(self.root(("poly", where)))
            terminals = {self.root(("diffusion", index)) for member in members for index in touching[member]
                         if index not in floating}
            result.append((gates, gate_nets, terminals))
        return result


def boxes_meet(box, bounds):
    (x0, y0), (x1, y1) = box
    return x0 <= bounds[2] + TOUCH and x1 >= bounds[0] - TOUCH and y0 <= bounds[3] + TOUCH and y1 >= bounds[1] - TOUCH


def pairs(cell, plus="INP", minus="INN"):
    """Gate centres of the differential pairs, as [(plus centre, minus centre), ...].

    A pair is one device gated by the plus net and one by the minus net that share a diffusion net no other
    input device touches: the pair's source, traced from each device through its contacts and the metal
    stack. Every input device must belong to exactly one pair.
    """
    nets = Nets(cell)
    roots = {}
    for name in (plus, minus):
        roots[name] = nets.net(name)
        if roots[name] is None:
            raise LayoutError(f"no metal labelled {name}")

    sides = {plus: [], minus: []}
    for gates, gate_nets, terminals in nets.devices():
        for name in (plus, minus):
            if gate_nets == {roots[name]}:
                sides[name].append((centroid(gates), terminals))
            elif roots[name] in gate_nets:
                raise LayoutError(f"a device has gates on {name} and on another net")
    for name, devices in sides.items():
        if not devices:
            raise LayoutError(f"no device gated by {name}")

    found, used = [], {plus: set(), minus: set()}
    shared = set().union(*(terminals for _, terminals in sides[plus] + sides[minus]))
    for net in sorted(shared):
        members = {name: [index for index, (_, terminals) in enumerate(sides[name]) if net in terminals]
                   for name in (plus, minus)}
        if len(members[plus]) == 1 and len(members[minus]) == 1:
            found.append((sides[plus][members[plus][0]][0], sides[minus][members[minus][0]][0]))
            used[plus].add(members[plus][0])
            used[minus].add(members[minus][0])

    for name, devices in sides.items():
        if len(used[name]) != len(devices) or len(found) != len(devices):
            raise LayoutError(f"{len(devices) - len(used[name])} of {len(devices)} devices gated by {name} "
                              "share no source with a device of the other input")
    return found


def separation_figures(cell, plus="INP", minus="INN"):
    """Spread of the distance between the two gate centres of every pair."""
    distances = [float(np.hypot(*(a - b))) for a, b in pairs(cell, plus, minus)]
    return {
        "pairs": len(distances),
        "pair_separation_min_um": min(distances),
        "pair_separation_max_um": max(distances),
        "pair_separation_spread_um": max(distances) - min(distances),
    }
