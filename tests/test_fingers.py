"""Merging the parallel fingers of a hand-written extracted netlist, and the power paths' resistors."""

from pathlib import Path

import pytest

from layout.fingers import NetlistError, PathError, insert_paths, main, merge, read_paths, spice_number

CASES = Path(__file__).parent / "cases"
BRIDGE = (CASES / "bridge_extracted.spice").read_text()
PATHS = (CASES / "bridge_paths.txt").read_text()

EXTRACTED = """* core, extracted by Magic
.subckt core a b out vss
X0 a g out well sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 out g a well sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X2 a g out well sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X3 a g out vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X4 b g out well sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X5 a b vss sky130_fd_pr__res_high_po_0p35 l=23
X6 out vss sky130_fd_pr__cap_mim_m3_1 l=28.87 w=28.87
X7 out g a well sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=1.5k w=10 l=0.5 nf=2
Cw0 a b 5.8e-15
.ends core
"""


def transistors(lines):
    return {line.split()[0]: line for line in lines if "fet" in line}


def test_merge_sums_fingers_with_swapped_ends():
    merged = transistors(merge(EXTRACTED.splitlines()))

    assert merged["X0"] == ("X0 a g out well sky130_fd_pr__pfet_01v8_lvt ad=5.8 as=4.35 pd=1530.87 ps=30.87 "
                            "w=30 l=0.5 nf=4")
    assert set(merged) == {"X0", "X2", "X3", "X4"}


UNEQUAL_SIDES = [
    "X0 d g s vss sky130_fd_pr__nfet_01v8_lvt ad=2.0 pd=9 as=0.5 ps=3 w=1 l=0.15",
    "X1 s g d vss sky130_fd_pr__nfet_01v8_lvt ad=0.25 pd=1 as=1.0 ps=5 w=1 l=0.15",
]


@pytest.mark.parametrize("order", [1, -1], ids=["d first", "s first"])
def test_merge_keeps_each_side_on_its_own_net(order):
    lines = [".subckt cell d g s vss", *UNEQUAL_SIDES[::order], ".ends cell"]

    [line] = transistors(merge(lines)).values()
    fields = line.split()
    drain, source = fields[1], fields[3]
    areas = dict(field.split("=") for field in fields[6:10])

    assert {drain: float(areas["ad"]), source: float(areas["as"])} == {"d": 3.0, "s": 0.75}
    assert {drain: float(areas["pd"]), source: float(areas["ps"])} == {"d": 14.0, "s": 4.0}


def test_merge_keeps_other_lengths_models_and_nets_apart():
    merged = transistors(merge(EXTRACTED.splitlines()))

    assert merged["X2"].endswith("w=10 l=0.35 nf=1")
    assert merged["X3"].endswith("w=10 l=0.5 nf=1")
    assert merged["X4"].startswith("X4 b g out well")


def test_merge_copies_passives_and_wiring():
    lines = merge(EXTRACTED.splitlines())

    for kept in ("X5 a b vss sky130_fd_pr__res_high_po_0p35 l=23",
                 "X6 out vss sky130_fd_pr__cap_mim_m3_1 l=28.87 w=28.87",
                 "Cw0 a b 5.8e-15", ".subckt core a b out vss", ".ends core"):
        assert kept in lines
    assert lines.index(".ends core") == len(lines) - 1


@pytest.mark.parametrize("text, value", [("2.5385k", 2538.5), ("10", 10.0), ("1.5meg", 1.5e6), ("3u", 3e-6)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35", "ad=1.45 w=10 l=0.35"), "no as, pd, ps"),
    (EXTRACTED.replace("w=10 l=0.35", "w=1x l=0.35"), "'w=1x' is not a number"),
    (EXTRACTED.replace(".ends core\n", ""), "has no .ends"),
    (EXTRACTED.replace("X3 a g out vss", "X3 a g vss"), "needs four nets"),
    ("\n".join(line for line in EXTRACTED.splitlines() if "fet" not in line), "no transistor"),
], ids=["junctions missing", "garbled number", "cut off", "three nets", "no transistor"])
def test_merge_refuses_damaged_netlists(text, message):
    with pytest.raises(NetlistError, match=message):
        merge(text.splitlines())


def with_paths(extracted=BRIDGE, paths=PATHS):
    return insert_paths(merge(extracted.splitlines()), *read_paths(paths))


def test_paths_known_answer():
    lines = with_paths()

    assert [line for line in lines if line.startswith("R")] == [
        "Rpath0 rf_p rf_p_header 0.2",
        "Rpath1 rf_p_header rf_p_m1 0.3",
        "Rpath2 rf_p_header rf_p_m3 0.25",
        "Rpath3 rf_n rf_n_header 0.1",
        "Rpath4 rf_n_header rf_n_m2 0.5",
        "Rpath5 rf_n_header rf_n_m4 0.25",
        "Rpath6 vss vss_m3 0.4",
        "Rpath7 vss vss_m4 0.35",
        "Rpath8 vx_m1 vx 0.5",
        "Rpath9 vx vx_m5 0.4",
        "Rpath10 vx_m2 vx 0.45",
        "Rpath11 vout_m5 vout 0.46",
    ]
    assert [" ".join(line.split()[:5]) for line in lines if "fet" in line] == [
        "X0 vx_m1 rf_n rf_p_m1 well_p",
        "X2 rf_n_m2 rf_p vx_m2 well_n",
        "X4 rf_p_m3 rf_n vss_m3 vss",
        "X5 vss_m4 rf_p rf_n_m4 vss",
        "X6 vx_m5 gate vout_m5 well_s",
        "X8 vx rf_p well_p well_p",
    ]
    assert lines[-1] == ".ends bridge"
    assert "Cw1 vx vss 20e-15" in lines


def ohms_between(lines, start, end):
    """Resistance along the one way through the inserted resistors."""
    links = {}
    for line in lines:
        if line.startswith("Rpath"):
            _, a, b, ohm = line.split()
            links.setdefault(a, []).append((b, float(ohm)))
            links.setdefault(b, []).append((a, float(ohm)))
    ways = [(start, 0.0, None)]
    while ways:
        node, total, came = ways.pop()
        if node == end:
            return total
        ways += [(other, total + ohm, node) for other, ohm in links.get(node, []) if other != came]
    raise AssertionError(f"no way from {start} to {end}")


@pytest.mark.parametrize("start, end, total", [
    ("rf_p", "rf_p_m1", 0.5), ("rf_p", "rf_p_m3", 0.45), ("rf_n", "rf_n_m2", 0.6), ("rf_n", "rf_n_m4", 0.35),
    ("vss", "vss_m3", 0.4), ("vss", "vss_m4", 0.35), ("vx_m1", "vx_m5", 0.9), ("vx_m2", "vx_m5", 0.85),
    ("vout_m5", "vout", 0.46),
])
def test_paths_add_up_to_their_figures(start, end, total):
    assert ohms_between(with_paths(), start, end) == pytest.approx(total, abs=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("path vss 0.400000 vss", "paths vss 0.400000 vss", "not a device or path line"),
    ("0.300000 M1", "0.3x M1", "not a number"),
    ("0.300000 M1", "0.300000", "not a device or path line"),
    ("device M5 sky130_fd_pr__pfet_01v8_lvt gate vx vout", "device M5 sky130_fd_pr__pfet_01v8_lvt gate vx", "not a device or path"),
    ("path vout 0.460000", "path vout 0.920000", "add up to 0.460000, not to 0.920000"),
    ("0.850000 M2 0.450000 vx", "0.850000 M2 0.550000 vx", "add up to 0.950000, not to 0.850000"),
    ("rf_p 0.200000 header 0.250000 M3", "rf_p 0.250000 header 0.200000 M3", "rf_p to header of rf_p is 0.200000"),
    ("path vss 0.350000 vss 0.350000 M4\n", "", "no path to M4 on vss"),
    ("path vss 0.400000 vss 0.400000 M3", "path vss 0.400000 vss 0.400000 M2", "M2 has no terminal on vss"),
    ("vss 0.400000 M3", "vss 0.200000 M4 0.200000 M3", "must end at a device, pass no device"),
    ("path vout 0.460000 M5 0.460000 vout", "path vout 0.460000 M5 0.460000 vout\npath rf_p 0.5 rf_p 0.5 M1",
     "wires of rf_p close a loop"),
    ("path vout 0.460000 M5 0.460000 vout", "path vout -0.460000 M5 -0.460000 vout", "out of range"),
    ("M5 0.460000 vout", "M5 0.460000 pad", "no wire joins M5 of vout, pad of vout to its net"),
], ids=["keyword", "garbled number", "cut short", "three fields", "wrong total", "wrong part", "shared wire unequal",
        "path missing", "wrong net", "device inside", "loop", "negative", "apart"])
def test_paths_refuse_garbled_lines(old, new, message):
    assert old in PATHS
    with pytest.raises(PathError, match=message):
        read_paths(PATHS.replace(old, new))


def test_paths_refuse_an_empty_file():
    with pytest.raises(PathError, match="no device or no path"):
        read_paths("# nothing\n")


@pytest.mark.parametrize("old, new, message", [
    ("well_s sky130_fd_pr__pfet_01v8_lvt", "well_s sky130_fd_pr__pfet_01v8", "M5 of the power paths matches 0 transistors"),
    ("ps=20.58 w=10 l=0.25\nCw0", "ps=20.58 w=10 l=0.35\nCw0", "M4 of the power paths matches 2 transistors"),
    ("Cw1 vx vss", "Cw1 rf_p_header vss", "names rf_p_header are taken"),
], ids=["model", "two lengths", "name taken"])
def test_paths_refuse_netlists_that_do_not_fit(old, new, message):
    assert old in BRIDGE
    with pytest.raises(NetlistError, match=message):
        with_paths(extracted=BRIDGE.replace(old, new))


def test_command_writes_merged_netlist(tmp_path, capsys):
    target = tmp_path / "merged.spice"

    assert main([str(CASES / "bridge_extracted.spice"), str(CASES / "bridge_paths.txt"), str(target)]) == 0
    assert "10 fingers into 6 transistors, 12 resistors of the power paths" in capsys.readouterr().out
    text = target.read_text()
    assert text.count(" nf=") == 6 and text.count("\nRpath") == 12


@pytest.mark.parametrize("missing", ["extracted", "paths"])
def test_command_missing_input(tmp_path, capsys, missing):
    files = {"extracted": CASES / "bridge_extracted.spice", "paths": CASES / "bridge_paths.txt"}
    files[missing] = tmp_path / "none"

    assert main([str(files["extracted"]), str(files["paths"]), str(tmp_path / "merged.spice")]) == 1
    assert "none" in capsys.readouterr().err
    assert not (tmp_path / "merged.spice").exists()


def test_command_needs_the_paths(tmp_path):
    assert main([str(CASES / "bridge_extracted.spice"), str(tmp_path / "merged.spice")]) == 2
    assert not (tmp_path / "merged.spice").exists()
