"""Merging the parallel fingers of a hand-written extracted netlist."""

import pytest

from layout.fingers import NetlistError, main, merge, spice_number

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


def test_command_writes_merged_netlist(tmp_path, capsys):
    source = tmp_path / "core.spice"
    source.write_text(EXTRACTED)

    assert main([str(source), str(tmp_path / "merged.spice")]) == 0
    assert "7 fingers into 4 transistors" in capsys.readouterr().out
    assert (tmp_path / "merged.spice").read_text().count(" nf=") == 4


def test_command_missing_input(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "merged.spice")]) == 1
    assert not (tmp_path / "merged.spice").exists()
