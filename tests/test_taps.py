"""Distances to substrate taps tied by metal, on small layouts that the klayout binary writes."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

WRITER = """
import pya
for path, (shapes, texts) in LAYOUTS.items():
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for (layer, datatype), (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(pya.DBox(x1, y1, x2, y2))
    for (layer, datatype), text, x, y in texts:
        top.shapes(layout.layer(layer, datatype)).insert(pya.DText(text, x, y))
    layout.write(path)
"""

TAP, PSDM, LICON, LI, MCON, M1 = (65, 44), (94, 20), (66, 44), (67, 20), (67, 44), (68, 20)
VIA, M2, VIA2, M3, VIA3, M4, CAPM = (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
DIFF, NSDM, NWELL = (65, 20), (93, 44), (64, 20)
M1_LABEL, M4_LABEL = (68, 5), (71, 5)


def tap(x, metal=True):
    """A p+ tap 1 um wide at x, 10 um tall, with one contact bar up its middle."""
    shapes = [(TAP, (x, 0, x + 1, 10)), (PSDM, (x - 0.2, -0.2, x + 1.2, 10.2)),
              (LICON, (x + 0.415, 0, x + 0.585, 10)), (LI, (x, 0, x + 1, 10))]
    if metal:
        shapes += [(MCON, (x + 0.415, 0, x + 0.585, 10)), (M1, (x, 0, x + 1, 10))]
    return shapes


def nplus(x1, x2):
    return [(DIFF, (x1, 0, x2, 10)), (NSDM, (x1 - 0.2, -0.2, x2 + 0.2, 10.2))]


VSS = [(M1_LABEL, "vss", 0.5, 5.0)]
STACK = [(VIA, (0.2, 0.2, 0.8, 0.8)), (M2, (0, 0, 1, 1)), (VIA2, (0.2, 0.2, 0.8, 0.8)), (M3, (0, 0, 1, 1)),
         (VIA3, (0.2, 0.2, 0.8, 0.8)), (M4, (0, 0, 1, 1))]
M4_VSS = [(M4_LABEL, "vss", 0.5, 0.5)]

# each layout: its shapes and labels
LAYOUTS = {
    "plain": (tap(0) + nplus(5, 10), VSS),
    "well": (tap(0) + [(NWELL, (5, 0, 10, 10))], VSS),
    "untied_near": (tap(0) + nplus(5, 10) + tap(11, metal=False), VSS),
    "through_mim": (tap(0) + nplus(5, 10) + STACK + [(CAPM, (0.1, 0.1, 0.9, 0.9))], M4_VSS),
    "through_metal": (tap(0) + nplus(5, 10) + STACK, M4_VSS),
    "two": (tap(0) + nplus(2, 3) + nplus(20, 25), VSS),
    "no_vss": (tap(0) + nplus(5, 10), [(M1_LABEL, "vout", 0.5, 5.0)]),
}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layouts")
    paths = {name: str(folder / f"{name}.gds") for name in LAYOUTS}
    script = folder / "write.py"
    script.write_text(f"LAYOUTS = {dict((paths[name], layout) for name, layout in LAYOUTS.items())!r}\n" + WRITER)
    subprocess.run(["klayout", "-zz", "-r", str(script)], check=True, capture_output=True)
    assert all(Path(path).exists() for path in paths.values())
    return paths


def write_groups(tmp_path, lines):
    path = tmp_path / "groups.txt"
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def taps(gds, groups, limit=None, netlist=None):
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / "taps.py"), "-rd", f"gds={gds}", "-rd", f"groups={groups}"]
    if limit is not None:
        command += ["-rd", f"limit={limit}"]
    if netlist is not None:
        command += ["-rd", f"netlist={netlist}"]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def distances(result):
    assert result.returncode == 0, result.stderr
    rows = dict(re.findall(r"^  (\S.*?)\s+([\d.]+) um$", result.stdout, re.MULTILINE))
    worst = re.search(r"^tap_distance_um = ([\d.]+)$", result.stdout, re.MULTILINE)
    return {name: float(value) for name, value in rows.items()}, float(worst.group(1))


def test_known_distance(tmp_path, gds):
    rows, worst = distances(taps(gds["plain"], write_groups(tmp_path, ["4 -1 11 11 bridge"])))

    assert rows["bridge"] == pytest.approx(10 - 0.585, abs=0.1)
    assert worst == rows["bridge"]


def test_well_edge_counts(tmp_path, gds):
    rows, worst = distances(taps(gds["well"], write_groups(tmp_path, ["4 -1 11 11 switch"])))

    assert rows["switch"] == pytest.approx(10 - 0.585, abs=0.1)


def test_tap_without_metal_does_not_count(tmp_path, gds):
    rows, worst = distances(taps(gds["untied_near"], write_groups(tmp_path, ["4 -1 11 11 bridge"])))

    assert worst == pytest.approx(10 - 0.585, abs=0.1)


def test_via_over_mim_plate_does_not_tie(tmp_path, gds):
    groups = write_groups(tmp_path, ["4 -1 11 11 bridge"])

    through_mim = taps(gds["through_mim"], groups)

    assert through_mim.returncode != 0
    assert "no tap tied to vss by metal" in through_mim.stderr
    assert distances(taps(gds["through_metal"], groups))[1] == pytest.approx(10 - 0.585, abs=0.1)


@pytest.mark.parametrize("order", [1, -1], ids=["near first", "far first"])
def test_worst_group_in_either_order(tmp_path, gds, order):
    groups = write_groups(tmp_path, ["1.5 -1 3.5 11 near", "19 -1 26 11 far"][::order])

    rows, worst = distances(taps(gds["two"], groups))

    assert rows["near"] == pytest.approx(3 - 0.585, abs=0.1)
    assert rows["far"] == pytest.approx(25 - 0.585, abs=0.1)
    assert worst == rows["far"]


def test_diffusion_outside_every_group_is_reported(tmp_path, gds):
    rows, worst = distances(taps(gds["two"], write_groups(tmp_path, ["1.5 -1 3.5 11 near"])))

    assert worst == pytest.approx(25 - 0.585, abs=0.1)
    assert "outside every group" in rows


def test_limit_fails_over_it(tmp_path, gds):
    groups = write_groups(tmp_path, ["4 -1 11 11 bridge"])

    assert taps(gds["plain"], groups, limit=10).returncode == 0
    over = taps(gds["plain"], groups, limit=9)
    assert over.returncode != 0
    assert "bridge farther than 9 um" in over.stderr


def test_missing_layout_fails(tmp_path):
    result = taps(tmp_path / "none.gds", write_groups(tmp_path, ["4 -1 11 11 bridge"]))

    assert result.returncode != 0
    assert "none.gds not found" in result.stderr


def test_layout_without_vss_label_fails(tmp_path, gds):
    result = taps(gds["no_vss"], write_groups(tmp_path, ["4 -1 11 11 bridge"]))

    assert result.returncode != 0
    assert "no net labelled vss" in result.stderr


NETLIST = """* core
.subckt core a b {ports}
X0 a g {body} {body} sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 pd=4 ps=4 w=1 l=0.15
X1 b g {other} {other}
+ sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 pd=4 ps=4 w=1 l=0.15
X2 a b {body} sky130_fd_pr__res_high_po_0p35 l=10
.ends core
"""


@pytest.mark.parametrize("ports, body, other, message", [
    ("vss", "vss", "vss", None),
    ("vsub", "vsub", "vsub", "no net labelled vsub"),
    ("vss vsub", "vss", "vsub", "sit on vss, vsub body nets"),
    ("vss", "vss", "vss_inner", "sit on vss, vss_inner body nets"),
], ids=["vss", "other ground", "two bodies", "body not a port"])
def test_ground_from_netlist(tmp_path, gds, ports, body, other, message):
    netlist = tmp_path / "core.spice"
    netlist.write_text(NETLIST.format(ports=ports, body=body, other=other))

    result = taps(gds["plain"], write_groups(tmp_path, ["4 -1 11 11 bridge"]), netlist=netlist)

    if message is None:
        assert distances(result)[1] == pytest.approx(10 - 0.585, abs=0.1)
    else:
        assert result.returncode != 0
        assert message in result.stderr


def test_netlist_without_the_cell_fails(tmp_path, gds):
    netlist = tmp_path / "other.spice"
    netlist.write_text(NETLIST.format(ports="vss", body="vss", other="vss").replace("core", "bridge"))

    result = taps(gds["plain"], write_groups(tmp_path, ["4 -1 11 11 bridge"]), netlist=netlist)

    assert result.returncode != 0
    assert "no subcircuit core" in result.stderr


@pytest.mark.parametrize("lines, message", [
    (["4 -1 11 bridge"], "expected x1 y1 x2 y2"),
    (["30 -1 40 11 empty", "4 -1 11 11 bridge"], "group empty holds no n+"),
    ([], "no group"),
], ids=["short line", "empty group", "empty file"])
def test_bad_groups_fail(tmp_path, gds, lines, message):
    result = taps(gds["plain"], write_groups(tmp_path, lines))

    assert result.returncode != 0
    assert message in result.stderr
