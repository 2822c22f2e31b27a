"""Merge the parallel fingers of an extracted netlist into one device each, and put the power
paths' resistance in series with the power transistors.

python3 layout/fingers.py EXTRACTED PATHS OUT

Magic extracts every finger as a transistor of its own, which makes the core 35 to 40 times
slower to simulate than its schematic. Fingers with the same model, length, gate, bulk and
pair of source and drain nets are one device: the merged device gets the summed width, the
finger count as nf, and on each side the summed junction areas and perimeters of the fingers'
terminals on that side's net, whichever end of a finger Magic called its drain. Resistors,
capacitors and the wiring capacitance are copied unchanged.

The extraction holds no wire resistance, so layout/core.tcl estimates that of each power path
and writes it to PATHS (build/layout/paths.txt). Each power transistor's terminal is moved to
a node of its own and joined to its net by plain resistors, one for each wire between two nodes
of the paths, so that the resistors along a path add up to that path's figure. The figures are
those of the high-resistance corner and are used at every corner, which is pessimistic at tt
and ff_hot.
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


class PathError(Exception):
    """A file of power paths that can't be read."""


def read_paths(text):
    """The devices and the wires of the power paths: {name: (model, gate, nets)}, [(net, a, b, ohm)]."""
    devices, paths, wires, seen = {}, [], [], {}
    for number, raw in enumerate(text.splitlines(), 1):
        fields = raw.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "device" and len(fields) == 6:
            name, model, gate, *nets = fields[1:]
            if name in devices or nets[0] == nets[1]:
                raise PathError(f"line {number}: device {name} given twice or with one net twice")
            devices[name] = (model, gate, tuple(nets))
        elif fields[0] == "path" and len(fields) >= 6 and len(fields) % 2 == 0:
            try:
                total, ohms = float(fields[2]), [float(field) for field in fields[4::2]]
            except ValueError:
                raise PathError(f"line {number}: a figure that is not a number in {raw.strip()!r}") from None
            paths.append((number, fields[1], fields[3::2], total, ohms))
        else:
            raise PathError(f"line {number}: not a device or path line: {raw.strip()!r}")
    if not devices or not paths:
        raise PathError("no device or no path")

    reached = set()
    for number, net, nodes, total, ohms in paths:
        if not all(0 < ohm < 1e3 for ohm in [total, *ohms]):
            raise PathError(f"line {number}: a figure out of range")
        if abs(sum(ohms) - total) > 5e-6:
            raise PathError(f"line {number}: the parts add up to {sum(ohms):.6f}, not to {total:.6f}")
        ends = [node for node in nodes if node in devices]
        if not ends or any(node in devices for node in nodes[1:-1]) or len(set(nodes)) != len(nodes):
            raise PathError(f"line {number}: a path must end at a device, pass no device and name each node once")
        for device in ends:
            if net not in devices[device][2]:
                raise PathError(f"line {number}: {device} has no terminal on {net}")
            reached.add((device, net))
        for a, ohm, b in zip(nodes, ohms, nodes[1:]):
            key = (net, *sorted((a, b)))
            if key not in seen:
                seen[key] = ohm
                wires.append((net, a, b, ohm))
            elif abs(seen[key] - ohm) > 5e-7:
                raise PathError(f"line {number}: the wire {a} to {b} of {net} is {seen[key]:.6f} ohm on another path")

    missing = [f"{device} on {net}" for device, (_, _, nets) in devices.items() for net in nets if (device, net) not in reached]
    if missing:
        raise PathError(f"no path to {', '.join(missing)}")

    joined = {}

    def root(node):
        while joined.get(node, node) != node:
            node = joined[node]
        return node

    for net, a, b, _ in wires:
        if root((net, a)) == root((net, b)):
            raise PathError(f"the wires of {net} close a loop at {a} and {b}")
        joined[root((net, a))] = root((net, b))
    apart = sorted({f"{node} of {net}" for net, *pair, _ in wires for node in pair if root((net, node)) != root((net, net))})
    if apart:
        raise PathError(f"no wire joins {', '.join(apart)} to its net")
    return devices, wires


def node_name(net, node):
    return net if node == net else f"{net}_{node.lower()}"


def insert_paths(lines, devices, wires):
    """The merged lines with each device's terminals on nodes of their own and the wires as resistors."""
    ends = [number for number, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise NetlistError("the power paths need one .subckt")
    taken = {word for line in lines if not line.startswith("*") for word in line.split() if "=" not in word}

    found = {}
    for number, line in enumerate(lines):
        if line[:1] not in "Xx":
            continue
        name, nets, model, _ = parse_device(line, number + 1)
        for device, (wanted, gate, pair) in devices.items():
            if is_transistor(model) and model == wanted and nets[1] == gate and sorted((nets[0], nets[2])) == sorted(pair):
                found.setdefault(device, []).append(number)
    for device in devices:
        if len(found.get(device, [])) != 1:
            raise NetlistError(f"{device} of the power paths matches {len(found.get(device, []))} transistors")

    new = {node_name(net, node) for net, a, b, _ in wires for node in (a, b)} - {net for net, *_ in wires}
    names = [f"Rpath{index}" for index in range(len(wires))]
    if clash := sorted((new | set(names)) & taken):
        raise NetlistError(f"the power paths' names {', '.join(clash)} are taken")

    output = list(lines)
    for device, [number] in found.items():
        fields = lines[number].split()
        for position in (1, 3):
            fields[position] = node_name(fields[position], device)
        output[number] = " ".join(fields)
    resistors = ["* power paths of layout/core.tcl at the high-resistance corner, used at every corner (pessimistic at tt and ff_hot)"]
    resistors += [f"{name} {node_name(net, a)} {node_name(net, b)} {ohm:.6g}" for name, (net, a, b, ohm) in zip(names, wires)]
    return output[:ends[0]] + resistors + output[ends[0]:]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 layout/fingers.py EXTRACTED PATHS OUT", file=sys.stderr)
        return 2
    source, paths, target = map(Path, argv)
    try:
        merged = merge(source.read_text().splitlines())
        devices, wires = read_paths(paths.read_text())
        merged = insert_paths(merged, devices, wires)
    except (OSError, NetlistError, PathError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    counts = [int(line.rsplit("nf=", 1)[1]) for line in merged if line[:1] in "Xx" and " nf=" in line]
    header = (f"* merged by layout/fingers.py from {source.name}: {sum(counts)} fingers into {len(counts)} transistors, "
              f"{len(wires)} resistors of the power paths in {paths.name}")
    target.write_text("\n".join([header, *merged]) + "\n")
    print(header[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
