# Distance from n+ diffusion and well edges to the nearest substrate tap tied to ground by metal
# klayout -zz -r layout/taps.py [-rd gds=build/layout/core.gds -rd groups=build/layout/groups.txt -rd limit=15]
#   [-rd netlist=NETLIST]: the ground is the body of the NMOS in the netlist's subcircuit of the top cell, not vss
import math
import os
import sys

import pya

gds = globals().get("gds", "build/layout/core.gds")
groups_file = globals().get("groups", "build/layout/groups.txt")
limit = globals().get("limit")
netlist = globals().get("netlist")

# GDS layer and datatype; labels are on datatype 5 of each conductor, pins on 16
TAP, DIFF, POLY, NWELL, NSDM, PSDM = (65, 44), (65, 20), (66, 20), (64, 20), (93, 44), (94, 20)
LICON, CAPM, CAPM2 = (66, 44), (89, 44), (97, 44)
METALS = [("li", (67, 20)), ("m1", (68, 20)), ("m2", (69, 20)), ("m3", (70, 20)), ("m4", (71, 20)), ("m5", (72, 20))]
VIAS = [(67, 44), (68, 44), (69, 44), (70, 44), (71, 44)]
LABEL_DATATYPES = (5, 16)
CIRCLE_POINTS = 64


def fail(message):
    sys.stderr.write(f"taps: {message}\n")
    sys.exit(1)


def read_groups(path, dbu):
    groups = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            x1, y1, x2, y2 = (float(value) for value in fields[:4])
        except ValueError:
            fail(f"{path}:{number}: expected x1 y1 x2 y2 and a name")
        if len(fields) < 5:
            fail(f"{path}:{number}: no group name")
        box = pya.Box(pya.DBox(x1, y1, x2, y2).to_itype(dbu))
        groups.setdefault(" ".join(fields[4:]), pya.Region()).insert(box)
    if not groups:
        fail(f"{path}: no group")
    return groups


def substrate_net(path, cell):
    """The one body net of the NMOS in the netlist's subcircuit of cell, which must be a port."""
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    ports, bodies = None, set()
    for line in text.replace("\n+", " ").splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            ports = fields[2:]
        elif keyword == ".ends":
            if ports is not None:
                break
        elif ports is not None and keyword[0] in "xm":
            nets = [field for field in fields[1:] if "=" not in field]
            if len(nets) == 5 and "nfet" in nets[4]:
                bodies.add(nets[3])
    if ports is None:
        fail(f"{path}: no subcircuit {cell}")
    if len(bodies) != 1 or not bodies <= set(ports):
        fail(f"{path}: the NMOS of {cell} sit on {', '.join(sorted(bodies)) or 'no'} body nets, not on one port")
    return bodies.pop()


def ground_contacts(layout, top, ground):
    """Diffusion contacts on p+ substrate taps that reach the ground label through li and metal."""
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))

    def layer(spec, name):
        return l2n.make_layer(layout.layer(*spec), name)

    tap = layer(TAP, "tap")
    licon = layer(LICON, "licon")
    l2n.connect(tap)
    l2n.connect(licon)
    l2n.connect(tap, licon)
    below = licon
    for (name, spec), via_spec in zip(METALS, [None] + VIAS):
        metal = layer(spec, name)
        l2n.connect(metal)
        if via_spec is None:
            l2n.connect(below, metal)
        else:
            # a via over a MIM plate joins the plate, not the metal below it
            via = layer(via_spec, f"via_{name}")
            if name == "m4":
                via = via - layer(CAPM, "capm")
                l2n.register(via, "via3_m3")
            elif name == "m5":
                via = via - layer(CAPM2, "capm2")
                l2n.register(via, "via4_m4")
            l2n.connect(via)
            l2n.connect(below, via)
            l2n.connect(via, metal)
        for datatype in LABEL_DATATYPES:
            label = l2n.make_text_layer(layout.layer(spec[0], datatype), f"{name}_label_{datatype}")
            l2n.connect(metal, label)
        below = metal
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    nets = [net for net in circuit.each_net() if net.name == ground] if circuit else []
    if not nets:
        fail(f"no net labelled {ground} in {top.name}")
    contacts = pya.Region()
    for net in nets:
        contacts += l2n.shapes_of_net(net, licon, True)
    return contacts


def flat(layout, top, spec):
    return pya.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


def circle(radius):
    return pya.Polygon([pya.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                        for k in range(CIRCLE_POINTS)])


def covered(targets, taps, radius):
    reach = pya.Region(targets.bbox().enlarged(radius + 1, radius + 1))
    near = taps.interacting(reach)
    if near.is_empty():
        return False
    return (targets - near.minkowski_sum(circle(radius))).is_empty()


def farthest(targets, taps, start, ceiling, resolution):
    """Smallest radius (dbu) around the taps that covers the targets; None if even ceiling does not."""
    high = start
    while not covered(targets, taps, high):
        if high >= ceiling:
            return None
        high = min(2 * high, ceiling)
    low = 0
    while high - low > resolution:
        middle = (low + high) // 2
        if covered(targets, taps, middle):
            high = middle
        else:
            low = middle
    return high


if not os.path.exists(gds):
    fail(f"{gds} not found; run make draw first")
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
dbu = layout.dbu
groups = read_groups(groups_file, dbu)
ground = substrate_net(netlist, top.name) if netlist else "vss"

# Contacts on p+ tap outside the wells, with the gaps of a contact row closed, so that a row
# counts as one bar. That moves no distance by more than half a gap (0.1 um) and makes the
# disc growth below fast.
ptap = (flat(layout, top, TAP) & flat(layout, top, PSDM)) - flat(layout, top, NWELL)
close = round(0.1 / dbu)
taps = (ground_contacts(layout, top, ground) & ptap).sized(close).sized(-close)

# What must lie near a tied tap: the n+ source and drain of every NMOS and the edge of every
# n-well. A PMOS group has no n+ diffusion of its own, so its well's edge stands in, where the
# substrate current of a forward-biased well comes out.
nwell = flat(layout, top, NWELL)
edge = round(0.01 / dbu)
nplus = (flat(layout, top, DIFF) & flat(layout, top, NSDM)) - nwell - flat(layout, top, POLY)
targets_all = nplus + (nwell - nwell.sized(-edge))
everything = pya.Region()
for boxes in groups.values():
    everything += boxes
other = targets_all - everything
if not other.is_empty():
    groups["outside every group"] = other.extents()

bbox = top.bbox()
ceiling = round(math.hypot(bbox.width(), bbox.height()))
results = []
for name, boxes in groups.items():
    targets = targets_all & boxes
    if targets.is_empty():
        fail(f"group {name} holds no n+ diffusion and no well edge")
    reach = farthest(targets, taps, round(8 / dbu), ceiling, round(0.005 / dbu))
    if reach is None:
        fail(f"no tap tied to vss by metal reaches group {name}")
    results.append((name, reach * dbu))

print(f"Distance from n+ diffusion and well edges to the nearest p+ tap tied to {ground} by metal, {gds}:")
print(f"  {len(taps.merged())} tied contact rows")
for name, distance in results:
    print(f"  {name:<24} {distance:6.2f} um")
worst = max(distance for name, distance in results)
print(f"tap_distance_um = {worst:.2f}")
if limit is not None and worst > float(limit):
    over = ", ".join(name for name, distance in results if distance > float(limit))
    fail(f"{over} farther than {limit} um from a tied tap")
