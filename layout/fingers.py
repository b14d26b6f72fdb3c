import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402

MOS = re.compile(r"sg13_(hv|lv)_[np]mos$")
SUMMED = ("w", "ng")


class NetlistError(Exception):
    pass


def number(text):
    try:
        return fit.spice_number(text)
    except fit.FitError:
        raise NetlistError(f"not a number: {text}") from None


def parse_device(line):
    """Name, nodes, model and parameters of one extracted MOS line, or None for any other element."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or not MOS.match(nodes[-1]):
        return None
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{words[0]}: no {key}")
    return words[0], nodes[:4], nodes[4], parameters


def merge(devices):
    """Parallel fingers, those with the same model, length, gate and body and the same pair of diffusion
    nets in either order, as one device each: widths and finger counts add, and each diffusion net keeps
    the junction area and perimeter of every finger on it."""
    groups = defaultdict(list)
    for name, (drain, gate, source, body), model, parameters in devices:
        key = (model, number(parameters["l"]), gate, body, frozenset((drain, source)))
        groups[key].append((name, (drain, gate, source, body), model, parameters))

    merged = []
    for members in groups.values():
        name, (drain, gate, source, body), model, parameters = members[0]
        width = sum(number(p["w"]) for *_, p in members)
        fingers = sum(int(number(p.get("ng", "1"))) for *_, p in members)
        junction = {(net, kind): 0.0 for net in (drain, source) for kind in "ap"}
        for _, (d, _, s, _), _, p in members:
            for net, prefix in ((d, "d"), (s, "s")):
                junction[net, "a"] += number(p.get(f"a{prefix}", "0"))
                junction[net, "p"] += number(p.get(f"p{prefix}", "0"))
        if drain == source:
            # a dummy on one net: its whole junction sits on that net once
            area, perimeter = junction[drain, "a"], junction[drain, "p"]
            sizes = {"ad": area / 2, "as": area / 2, "pd": perimeter / 2, "ps": perimeter / 2}
        else:
            sizes = {"ad": junction[drain, "a"], "as": junction[source, "a"],
                     "pd": junction[drain, "p"], "ps": junction[source, "p"]}
        rest = {key: value for key, value in parameters.items() if key not in SUMMED + tuple(sizes)}
        merged.append({"name": name, "nodes": (drain, gate, source, body), "model": model, "w": width,
                       "ng": fingers, "sizes": sizes, "rest": rest, "count": len(members)})
    return merged


def device_line(device):
    sizes = device["sizes"]
    words = [device["name"], *device["nodes"], device["model"],
             f"ad={sizes['ad'] * 1e12:.6g}p", f"pd={sizes['pd'] * 1e6:.6g}u",
             f"as={sizes['as'] * 1e12:.6g}p", f"ps={sizes['ps'] * 1e6:.6g}u",
             f"w={device['w'] * 1e6:.6g}u", f"ng={device['ng']}"]
    words += [f"{key}={value}" for key, value in device["rest"].items()]
    return " ".join(words)


def rewrite(text):
    """The netlist with the parallel fingers of every subcircuit merged; other lines as they were."""
    lines = text.replace("\n+", " ").splitlines()
    out, devices, inside, seen = [], [], False, 0
    for line in lines:
        head = line.split()[:1]
        keyword = head[0].lower() if head else ""
        if keyword == ".subckt":
            inside, devices = True, []
            out.append(line)
        elif keyword == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            out.extend(device_line(device) for device in merge(devices))
            out.append(line)
            inside = False
        elif inside and (device := parse_device(line)):
            devices.append(device)
            seen += 1
        else:
            out.append(line)
    if inside:
        raise NetlistError("a subcircuit has no .ends")
    if not seen:
        raise NetlistError("no MOS device found")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel MOS fingers of an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        text = Path(arguments.netlist).read_text()
        result = rewrite(text)
    except (OSError, NetlistError) as error:
        print(f"fingers.py: {arguments.netlist}: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(f"* parallel fingers merged by layout/fingers.py from {arguments.netlist}\n"
                                      + result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
