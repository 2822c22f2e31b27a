"""Merge the parallel fingers of an extracted netlist into one device each.

python3 layout/fingers.py EXTRACTED OUT

Magic extracts every finger as a transistor of its own, which makes the core 35 to 40 times
slower to simulate than its schematic. Fingers with the same model, length, gate, bulk and
pair of source and drain nets are one device: the merged device gets the summed width, the
finger count as nf, and on each side the summed junction areas and perimeters of the fingers'
terminals on that side's net, whichever end of a finger Magic called its drain. Resistors,
capacitors and the wiring capacitance are copied unchanged.
"""

import re
import sys
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


class NetlistError(Exception):
    """An extracted netlist that can't be merged."""


def parse_device(line, number):
    fields = line.split()
    nets, parameters = [], {}
    model = None
    for field in fields[1:]:
        match = PARAMETER.match(field)
        if match:
            try:
                parameters[match.group(1)] = spice_number(match.group(2))
            except ValueError:
                raise NetlistError(f"line {number}: {field!r} is not a number") from None
        elif parameters:
            raise NetlistError(f"line {number}: net {field!r} after the parameters")
        else:
            nets.append(field)
    if len(nets) < 2:
        raise NetlistError(f"line {number}: no model in {line!r}")
    model = nets.pop()
    return fields[0], nets, model, parameters


def is_transistor(model):
    return "fet" in model


def merge(lines):
    """The lines of one flat .subckt, with parallel fingers merged; other lines are kept in place."""
    groups = {}
    order = []
    output = []
    inside = False
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise NetlistError(f"line {number}: nested .subckt")
            inside = True
        elif lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(f"line {number}: .ends without .subckt")
            for key in order:
                output.append(emit(groups[key]))
            order.clear()
            inside = False
        elif line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        elif inside and line[:1] in ("X", "x"):
            name, nets, model, parameters = parse_device(line, number)
            if is_transistor(model):
                if len(nets) != 4:
                    raise NetlistError(f"line {number}: a transistor needs four nets")
                missing = [key for key in ("w", "l", *JUNCTIONS) if key not in parameters]
                if missing:
                    raise NetlistError(f"line {number}: no {', '.join(missing)}")
                drain, gate, source, bulk = nets
                key = (model, parameters["l"], gate, bulk, *sorted((drain, source)))
                if key not in groups:
                    groups[key] = {"name": name, "nets": nets, "model": model, "l": parameters["l"],
                                   "w": 0.0, "nf": 0, **{junction: 0.0 for junction in JUNCTIONS}}
                    order.append(key)
                group = groups[key]
                group["w"] += parameters["w"]
                group["nf"] += int(parameters.get("nf", 1))
                sides = SWAPPED if drain != group["nets"][0] else dict(zip(JUNCTIONS, JUNCTIONS))
                for junction in JUNCTIONS:
                    group[sides[junction]] += parameters[junction]
                continue
        output.append(raw.rstrip("\n"))
    if inside:
        raise NetlistError("the .subckt has no .ends")
    if not groups:
        raise NetlistError("no transistor found")
    return output


def emit(group):
    junctions = " ".join(f"{junction}={group[junction]:.6g}" for junction in JUNCTIONS)
    return (f"{group['name']} {' '.join(group['nets'])} {group['model']} {junctions} "
            f"w={group['w']:.6g} l={group['l']:.6g} nf={group['nf']}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 layout/fingers.py EXTRACTED OUT", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        lines = source.read_text().splitlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"fingers: {source}: {error}", file=sys.stderr)
        return 1
    counts = [int(line.rsplit("nf=", 1)[1]) for line in merged if line[:1] in "Xx" and " nf=" in line]
    header = f"* merged by layout/fingers.py from {source.name}: {sum(counts)} fingers into {len(counts)} transistors"
    target.write_text("\n".join([header, *merged]) + "\n")
    print(header[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
