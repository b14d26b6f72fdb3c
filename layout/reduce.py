import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402

MOS = re.compile(r"sg13_(hv|lv)_[np]mos$")
RESISTORS = {"rhigh", "rppd", "rsil"}
SUMMED = ("w", "ng")
# Magic's floating pieces (a resistor's body poly, an untied substrate) reach ground only through 1e15 Ohm,
# which leaves near-singular rows that held a transient to tiny steps; 1 GOhm holds them as firmly as a
# bench needs, and no current flows in it, since such a piece touches nothing but capacitors
FLOATING, HOLD = 1e12, 1e9


class NetlistError(Exception):
    pass


def number(text):
    try:
        return fit.spice_number(text)
    except fit.FitError:
        raise NetlistError(f"not a number: {text}") from None


def parse(line):
    """One element line as a dict: kind (mos, res, cap, r or other), name, nodes, model, parameters, value."""
    words = line.split()
    name, kind = words[0], "other"
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    element = {"name": name, "line": line, "nodes": nodes, "parameters": parameters}
    if name[0] in "Xx" and len(nodes) == 5 and MOS.match(nodes[-1]):
        kind, element["model"], element["nodes"] = "mos", nodes[-1], nodes[:4]
    elif name[0] in "Xx" and len(nodes) == 4 and nodes[-1] in RESISTORS:
        kind, element["model"], element["nodes"] = "res", nodes[-1], nodes[:3]
    elif name[0] in "Cc" and len(nodes) == 3:
        kind, element["value"], element["nodes"] = "cap", number(nodes[2]), nodes[:2]
    elif name[0] in "Rr" and len(nodes) == 3:
        kind, element["value"], element["nodes"] = "r", number(nodes[2]), nodes[:2]
    if kind in ("mos", "res"):
        for key in ("w", "l"):
            if key not in parameters:
                raise NetlistError(f"{name}: no {key}")
            number(parameters[key])
    element["kind"] = kind
    return element


# PARALLEL FINGERS

def merge_fingers(devices):
    """Parallel fingers, those with the same model, length, gate and body and the same pair of diffusion
    nets in either order, as one device each: widths and finger counts add, and each diffusion net keeps
    the junction area and perimeter of every finger on it."""
    groups = defaultdict(list)
    for device in devices:
        drain, gate, source, body = device["nodes"]
        key = (device["model"], number(device["parameters"]["l"]), gate, body, frozenset((drain, source)))
        groups[key].append(device)

    merged = []
    for members in groups.values():
        first = members[0]
        drain, gate, source, body = first["nodes"]
        width = sum(number(d["parameters"]["w"]) for d in members)
        fingers = sum(int(number(d["parameters"].get("ng", "1"))) for d in members)
        junction = {(net, kind): 0.0 for net in (drain, source) for kind in "ap"}
        for device in members:
            d, _, s, _ = device["nodes"]
            for net, prefix in ((d, "d"), (s, "s")):
                junction[net, "a"] += number(device["parameters"].get(f"a{prefix}", "0"))
                junction[net, "p"] += number(device["parameters"].get(f"p{prefix}", "0"))
        if drain == source:
            # a dummy on one net: its whole junction sits on that net once
            area, perimeter = junction[drain, "a"], junction[drain, "p"]
            sizes = {"ad": area / 2, "as": area / 2, "pd": perimeter / 2, "ps": perimeter / 2}
        else:
            sizes = {"ad": junction[drain, "a"], "as": junction[source, "a"],
                     "pd": junction[drain, "p"], "ps": junction[source, "p"]}
        rest = {key: value for key, value in first["parameters"].items() if key not in SUMMED + tuple(sizes)}
        words = [first["name"], *first["nodes"], first["model"],
                 f"ad={sizes['ad'] * 1e12:.6g}p", f"pd={sizes['pd'] * 1e6:.6g}u",
                 f"as={sizes['as'] * 1e12:.6g}p", f"ps={sizes['ps'] * 1e6:.6g}u",
                 f"w={width * 1e6:.6g}u", f"ng={fingers}", *(f"{key}={value}" for key, value in rest.items())]
        merged.append(" ".join(words))
    return merged


# SERIES UNITS

def merge_units(resistors, capacitors, fixed):
    """Resistor units in series as one resistor each, where the node between two units of the same model,
    width and body touches nothing else but capacitors and is no port: lengths add, as LVS merges them, and
    each inner node's capacitors move to the end nearer to it along the chain. The contact heads at the
    inner joins are left out with the node, and a unit with both ends on one net (a dummy) carries no current
    and is left out too."""
    resistors = [dict(r, nodes=list(r["nodes"]), length=number(r["parameters"]["l"])) for r in resistors]
    while True:
        ends = defaultdict(list)
        for r in resistors:
            for side in (0, 1):
                ends[r["nodes"][side]].append((r, side))
        inner = next((node for node, touching in ends.items() if node not in fixed and len(touching) == 2
                      and touching[0][0] is not touching[1][0]
                      and len({(r["model"], r["parameters"]["w"], r["nodes"][2]) for r, _ in touching}) == 1),
                     None)
        if inner is None:
            break
        (first, first_side), (second, second_side) = ends[inner]
        near = first["nodes"][1 - first_side] if first["length"] <= second["length"] else \
            second["nodes"][1 - second_side]
        for capacitor in capacitors:
            capacitor["nodes"] = [near if node == inner else node for node in capacitor["nodes"]]
        first["nodes"][first_side] = second["nodes"][1 - second_side]
        first["length"] += second["length"]
        resistors = [r for r in resistors if r is not second]
    lines = []
    for r in resistors:
        if r["nodes"][0] == r["nodes"][1]:
            continue
        rest = " ".join(f"{key}={value}" for key, value in r["parameters"].items() if key != "l")
        lines.append(f"{r['name']} {' '.join(r['nodes'])} {r['model']} l={r['length'] * 1e6:.6g}u {rest}".rstrip())
    return lines


# CAPACITORS

def merge_capacitors(capacitors):
    """One capacitor for each pair of nets, the sum of all between them; none from a net to itself."""
    totals = {}
    for capacitor in capacitors:
        a, b = capacitor["nodes"]
        if a != b:
            key = tuple(sorted((a, b)))
            totals.setdefault(key, [capacitor["name"], 0.0])[1] += capacitor["value"]
    return [f"{name} {a} {b} {value:.6g}" for (a, b), (name, value) in totals.items()]


def hold(resistor, elements):
    """A resistor line, with HOLD in place of a value above FLOATING from a floating piece to ground."""
    if resistor["value"] < FLOATING or "0" not in resistor["nodes"]:
        return resistor["line"]
    piece = next(node for node in resistor["nodes"] if node != "0")
    others = [e for e in elements if piece in e["nodes"] and e is not resistor]
    if any(e["kind"] != "cap" for e in others):
        return resistor["line"]
    return f"{resistor['name']} {piece} 0 {HOLD:g}"


def reduce_subcircuit(header, body):
    ports = [word for word in header.split()[2:] if "=" not in word]
    elements = [parse(line) for line in body]
    fixed = set(ports) | {node for e in elements if e["kind"] in ("mos", "other", "r") for node in e["nodes"]}
    capacitors = [dict(e, nodes=list(e["nodes"])) for e in elements if e["kind"] == "cap"]
    lines = [e["line"] for e in elements if e["kind"] == "other"]
    lines += merge_fingers([e for e in elements if e["kind"] == "mos"])
    lines += merge_units([e for e in elements if e["kind"] == "res"], capacitors, fixed)
    lines += merge_capacitors(capacitors)
    lines += [hold(e, elements) for e in elements if e["kind"] == "r"]
    return lines, sum(e["kind"] == "mos" for e in elements)


def rewrite(text):
    """The netlist with every subcircuit reduced; lines outside subcircuits as they were."""
    lines = text.replace("\n+", " ").splitlines()
    out, body, header, devices = [], None, None, 0
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            header, body = line, []
            out.append(line)
        elif keyword == ".ends":
            if body is None:
                raise NetlistError(".ends without .subckt")
            reduced, count = reduce_subcircuit(header, body)
            out.extend(reduced)
            devices += count
            out.append(line)
            body = None
        elif body is not None and words and not line.lstrip().startswith("*"):
            body.append(line)
        else:
            out.append(line)
    if body is not None:
        raise NetlistError("a subcircuit has no .ends")
    if not devices:
        raise NetlistError("no MOS device found")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reduce an extracted netlist: parallel MOS fingers and series "
                                                 "resistor units merged, capacitors summed between each pair of nets.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        text = Path(arguments.netlist).read_text()
        result = rewrite(text)
    except (OSError, NetlistError) as error:
        print(f"reduce.py: {arguments.netlist}: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(f"* reduced by layout/reduce.py from {arguments.netlist}\n" + result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
