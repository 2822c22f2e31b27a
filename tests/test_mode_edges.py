import numpy as np
import pytest

from measure import MeasureError
from measure.benches import LEVEL_NODES, edges, pins
from measure.metrics import PERIOD
from tests.test_benches import ramp, time_axis, write_dat

VOUT = 0.4
STATE = 6e-6

# force_cross, force_boot in each 6 us state, as in the edges testbench
STATES = [(0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (0, 0)]


def wanted(cross, boot):
    return bool(boot)


HIGH_WHEN = {
    "schmitt_out": lambda cross, boot: True,
    "flag": lambda cross, boot: False,
    "force_boot_n": lambda cross, boot: not boot,
    "cross_gate_n": wanted,
    "cross": lambda cross, boot: not wanted(cross, boot),
    "boot_stage": wanted,
    "boot_1": lambda cross, boot: not wanted(cross, boot),
    "boot_2": wanted,
    "boot_stage_n": lambda cross, boot: not wanted(cross, boot),
    "boot": wanted,
    "boot_late_n": lambda cross, boot: not wanted(cross, boot),
}


def step_wave(time, levels, delay, width=10e-9):
    """Follows a level per state, each change starting delay after the state begins."""
    points = [(0.0, levels[0])]
    for number in range(1, len(levels)):
        start = number * STATE + delay
        points += [(start, levels[number - 1]), (start + width, levels[number])]
    points.append((time[-1], levels[-1]))
    return ramp(time, points)


def edges_record(path, delays=None, offsets=None, inverted=()):
    """Every node follows its wanted level 0.5 us after each input edge, unless delays says otherwise.

    offsets lifts a node off its rail by a share of vout, and an inverted node follows the
    opposite level.
    """
    delays = delays or {}
    offsets = offsets or {}
    time = time_axis(len(STATES) * STATE, 20e-9)
    columns = {"vout": VOUT, "det": 0.0}
    columns["force_cross"] = step_wave(time, [float(cross) for cross, _ in STATES], 0.0, 1e-9)
    columns["force_boot"] = step_wave(time, [float(boot) for _, boot in STATES], 0.0, 1e-9)
    for name, rule in HIGH_WHEN.items():
        levels = [float(rule(*state) != (name in inverted)) for state in STATES]
        share = np.abs(step_wave(time, levels, delays.get(name, 0.5e-6)) - offsets.get(name, 0.0))
        columns[name] = VOUT * share
    write_dat(path / "edges.dat", time, columns)


def test_edges_rules_cover_every_node():
    assert set(HIGH_WHEN) == set(LEVEL_NODES)


def test_edges_known_answer(tmp_path):
    edges_record(tmp_path, delays={"cross": 2.0e-6}, offsets={"boot_1": 0.04})

    figures = edges(tmp_path)

    # the node reaches 0.1 of vout from its rail 0.9 of the way through its 10 ns edge
    assert figures["slowest_edge_us"] == pytest.approx(2.009, abs=0.03)
    assert figures["worst_level"] == pytest.approx(0.04, abs=1e-6)


@pytest.mark.parametrize("first, second", [("boot", "cross_gate_n"), ("cross_gate_n", "boot")])
def test_edges_worst_in_either_order(tmp_path, first, second):
    edges_record(tmp_path, delays={first: 1.0e-6, second: 3.0e-6}, offsets={first: 0.02, second: 0.07})

    figures = edges(tmp_path)

    assert figures["slowest_edge_us"] == pytest.approx(3.009, abs=0.03)
    assert figures["worst_level"] == pytest.approx(0.07, abs=1e-6)


def test_edges_swapped_node_reads_whole_state(tmp_path):
    edges_record(tmp_path, inverted=("boot",))

    figures = edges(tmp_path)

    assert figures["worst_level"] == pytest.approx(1.0, abs=1e-6)
    assert figures["slowest_edge_us"] == pytest.approx(6.0, abs=0.05)


def test_edges_late_node_caught_only_after_limit(tmp_path):
    edges_record(tmp_path, delays={"boot_stage_n": 5.5e-6})

    figures = edges(tmp_path)

    assert figures["slowest_edge_us"] == pytest.approx(5.509, abs=0.03)
    assert figures["worst_level"] == pytest.approx(1.0, abs=1e-6)


def test_edges_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        edges(tmp_path)


def test_edges_missing_node_fails(tmp_path):
    edges_record(tmp_path)
    lines = (tmp_path / "edges.dat").read_text().splitlines()
    names = lines[0].split()
    column = names.index("boot_late_n")
    rows = [" ".join(field for number, field in enumerate(line.split()) if number != column) for line in lines]
    (tmp_path / "edges.dat").write_text("\n".join(rows) + "\n")

    with pytest.raises(MeasureError, match="boot_late_n"):
        edges(tmp_path)


def test_edges_garbled_number_fails(tmp_path):
    edges_record(tmp_path)
    path = tmp_path / "edges.dat"
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[3] = "0.4e-x"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(MeasureError):
        edges(tmp_path)


def test_edges_without_an_edge_fails(tmp_path):
    global STATES
    kept = STATES
    STATES = [(0, 0), (0, 0)]
    try:
        edges_record(tmp_path)
    finally:
        STATES = kept

    with pytest.raises(MeasureError, match="no edge was made"):
        edges(tmp_path)


# pins

PIN_VOUT = 0.45
RISE = 6e-6
FALL = 16e-6
END = 26e-6
BOOT_LAG = 1e6 * (0.5 * PERIOD + 5e-9)
CROSS_LAG = 1e6 * (0.75 * PERIOD + 5e-9)


def pins_record(path, boot_delay=1.5e-6, cross_delay=3e-6, gate_boot=0.2, cross_sense=1.0, flag_boot=0.0,
                force_cross=0.0, pin_edges=((RISE, 1.8), (FALL, 0.0))):
    """force_boot high from 6 to 16 us at 0.45 V of vout. The gate of M5 and cross follow it after
    boot_delay and cross_delay; cross_sense of 0 swaps cross, and flag_boot is the flag's share of
    vout in forced boot."""
    time = time_axis(END, 2e-9)
    pin = [(0.0, 0.0)]
    level = 0.0
    for at, value in pin_edges:
        pin += [(at, level), (at + 1e-9, value)]
        level = value
    pin.append((END, level))
    booted = ramp(time, [(0, 0), (RISE + boot_delay, 0), (RISE + boot_delay + 10e-9, 1),
                         (FALL + cross_delay, 1), (FALL + cross_delay + 10e-9, 0), (END, 0)])
    cross = cross_sense * (1 - booted) + (1 - cross_sense) * booted
    flag = ramp(time, [(0, 0), (RISE + 1e-6, 0), (RISE + 1e-6 + 1e-9, flag_boot), (FALL, flag_boot),
                       (FALL + 1e-9, 0), (END, 0)])
    write_dat(path / "pins.dat", time, {
        "vout": PIN_VOUT,
        "gate": gate_boot * booted,
        "flag": PIN_VOUT * flag,
        "force_cross": force_cross,
        "force_boot": ramp(time, pin),
        "boot": PIN_VOUT * booted,
        "cross": PIN_VOUT * cross,
    })


def test_pins_known_answer(tmp_path):
    pins_record(tmp_path)

    figures = pins(tmp_path)

    # the one-period mean of the gate passes 0.1 V half a coil period after the middle of its
    # 10 ns edge, and 0.05 V on the way back three quarters of a period after it
    assert figures["boot_edge_us"] == pytest.approx(1.5 + BOOT_LAG, abs=0.005)
    assert figures["cross_edge_us"] == pytest.approx(3.0 + CROSS_LAG, abs=0.005)
    assert figures["gate_boot_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["gate_cross_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["flag_low"] == 1


@pytest.mark.parametrize("boot_delay, cross_delay", [(1e-6, 4e-6), (4e-6, 1e-6)])
def test_pins_edges_in_either_order(tmp_path, boot_delay, cross_delay):
    pins_record(tmp_path, boot_delay=boot_delay, cross_delay=cross_delay)

    figures = pins(tmp_path)

    assert figures["boot_edge_us"] == pytest.approx(1e6 * boot_delay + BOOT_LAG, abs=0.005)
    assert figures["cross_edge_us"] == pytest.approx(1e6 * cross_delay + CROSS_LAG, abs=0.005)


def test_pins_gate_that_never_lifts_reads_whole_segment(tmp_path, capsys):
    pins_record(tmp_path, gate_boot=0.05)

    figures = pins(tmp_path)

    assert figures["boot_edge_us"] == pytest.approx(10.0, abs=1e-3)
    assert "boot_edge_us never settles" in capsys.readouterr().err


def test_pins_swapped_cross_never_settles(tmp_path, capsys):
    pins_record(tmp_path, cross_sense=0.0)

    figures = pins(tmp_path)

    assert figures["boot_edge_us"] == pytest.approx(10.0, abs=1e-3)
    assert figures["cross_edge_us"] == pytest.approx(10.0, abs=1e-3)
    assert "never settles" in capsys.readouterr().err


def test_pins_flag_high_in_forced_boot(tmp_path):
    pins_record(tmp_path, flag_boot=1.0)

    assert pins(tmp_path)["flag_low"] == 0


def test_pins_undecided_flag_reads_not_low(tmp_path, capsys):
    pins_record(tmp_path, flag_boot=0.5)

    assert pins(tmp_path)["flag_low"] == 0
    assert "undecided" in capsys.readouterr().err


@pytest.mark.parametrize("options, message", [
    ({"force_cross": 1.8}, "force_cross must stay low"),
    ({"pin_edges": ((RISE, 1.8),)}, "rise once and then fall once"),
    ({"pin_edges": ((RISE, 1.8), (FALL, 0.0), (20e-6, 1.8))}, "rise once and then fall once"),
], ids=["cross pin high", "no fall", "second rise"])
def test_pins_wrong_pin_sequence_fails(tmp_path, options, message):
    pins_record(tmp_path, **options)

    with pytest.raises(MeasureError, match=message):
        pins(tmp_path)


def test_pins_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="file not found"):
        pins(tmp_path)


def test_pins_truncated_file_fails(tmp_path):
    pins_record(tmp_path)
    path = tmp_path / "pins.dat"
    path.write_bytes(path.read_bytes()[:-7])

    with pytest.raises(MeasureError, match="truncated"):
        pins(tmp_path)
