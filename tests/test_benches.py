"""Known answers for each testbench, on synthetic records written as wrdata files."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.__main__ import main
from measure.benches import core, detector, fall, flag_edges, forced, hold, idle, modes, rectify, sweep
from measure.metrics import PERIOD

OMEGA = 2 * math.pi / PERIOD
ROOT = Path(__file__).parent.parent


def time_axis(stop, step, seed=7):
    """Uneven steps around step, with one time point repeated as at an ngspice breakpoint."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.4, 1.6, int(stop / step * 1.2) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop], stop)
    middle = len(time) // 2
    return np.insert(time, middle, time[middle])


def write_dat(path, time, columns):
    names = ["time", *columns]
    data = np.column_stack([time, *(np.broadcast_to(value, time.shape) for value in columns.values())])
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(stream, data, fmt="%.8e", delimiter="  ")


def ramp(time, points):
    """Piecewise-linear waveform through (time, value) points."""
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def power_columns(time, vout, i_out, amplitude, input_power):
    """Pins that take input_power in, split unevenly between rf_p and rf_n."""
    return {
        "rf_p": amplitude,
        "rf_n": -amplitude / 2,
        "i_p": 0.7 * input_power / amplitude,
        "i_n": -0.6 * input_power / amplitude,
        "vout": vout,
        "i_out": i_out,
        "amplitude": amplitude,
        "flag": 0.0,
    }


# rectify

@pytest.mark.parametrize("full_wave", [True, False])
def test_rectify_pce_of_pulse_train(tmp_path, full_wave):
    amplitude, peak, level, load, ripple = 1.3, 10e-3, 1.0, 2.4e-3, 0.12
    time = time_axis(3e-6, PERIOD / 200)
    phase = np.sin(OMEGA * time)
    write_dat(tmp_path / "rectify.dat", time, {
        "rf_p": amplitude * phase,
        "rf_n": -amplitude * phase,
        "i_p": peak * np.maximum(phase, 0),
        "i_n": peak * np.maximum(-phase, 0) if full_wave else 0.0,
        "vout": level + ripple / 2 * np.sin(2 * OMEGA * time),
        "i_out": load,
        "amplitude": amplitude,
        "flag": 0.0,
    })

    figures = rectify(tmp_path)

    # Each conducting half cycle takes amplitude * peak / 4 on average.
    entering = amplitude * peak / (2 if full_wave else 4)
    assert figures["pce"] == pytest.approx(100 * level * load / entering, rel=1e-3)
    assert figures["vce"] == pytest.approx(100 * level / amplitude, rel=1e-4)
    assert figures["vout"] == pytest.approx(level, rel=1e-4)
    assert figures["ripple_mv"] == pytest.approx(1000 * ripple, rel=2e-3)
    assert figures["reverse_pct"] == 0
    assert figures["t90_us"] == 0
    assert figures["flag_low"] == 1


@pytest.mark.parametrize("flag, low", [
    ([(0, 0.0)], 1),
    ([(0, 1.0)], 0),
    ([(0, 0.0), (2.8e-6, 0.0), (2.81e-6, 0.5), (2.82e-6, 0.0)], 0),
    ([(0, 1.0), (1.0e-6, 1.0), (1.01e-6, 0.0)], 1),
    ([(0, 0.0), (1.0e-6, 0.0), (1.01e-6, 1.0)], 0),
], ids=["low", "high", "glitch in window", "falls before window", "rises before window"])
def test_rectify_flag_low_over_window(tmp_path, flag, low):
    time = time_axis(3e-6, PERIOD / 50)
    write_dat(tmp_path / "rectify.dat", time, power_columns(time, 1.0, 1e-3, 1.3, 5e-3) | {"flag": ramp(time, flag)})

    assert rectify(tmp_path)["flag_low"] == low


def test_rectify_reverse_share_and_its_sign(tmp_path):
    forward, swing = 1e-3, 2e-3
    time = time_axis(3e-6, PERIOD / 200)
    i_out = forward + swing * np.sin(OMEGA * time)

    # charge per radian below zero, where sin < -forward / swing
    angle = math.asin(forward / swing)
    negative = 2 * swing * math.cos(angle) - forward * (math.pi - 2 * angle)
    positive = negative + 2 * math.pi * forward

    write_dat(tmp_path / "rectify.dat", time, power_columns(time, 1.0, i_out, 1.3, 5e-3))
    assert rectify(tmp_path)["reverse_pct"] == pytest.approx(100 * negative / positive, rel=1e-3)

    write_dat(tmp_path / "rectify.dat", time, power_columns(time, 1.0, -i_out, 1.3, 5e-3))
    assert rectify(tmp_path)["reverse_pct"] == pytest.approx(100 * positive / negative, rel=1e-3)


def test_rectify_t90_of_first_order_rise(tmp_path):
    constant = 2e-6
    time = time_axis(40e-6, 5e-9)
    vout = 1.1 * (1 - np.exp(-time / constant))
    write_dat(tmp_path / "rectify.dat", time, power_columns(time, vout, 1e-3, 1.3, 5e-3))

    assert rectify(tmp_path)["t90_us"] == pytest.approx(1e6 * constant * math.log(10), abs=1e-3)


def test_rectify_t90_interpolates_between_coarse_samples(tmp_path):
    time = np.array([0.0, 2.0, 5.0, 8.5, 10.0, 12.0, 30.0]) * 1e-6
    vout = np.array([0.0, 0.2, 0.5, 0.85, 1.0, 1.0, 1.0])
    write_dat(tmp_path / "rectify.dat", time, power_columns(time, vout, 1e-3, 1.3, 5e-3))

    assert rectify(tmp_path)["t90_us"] == pytest.approx(9.0)


def test_rectify_t90_takes_last_entry(tmp_path):
    # an overshoot at 5 us that falls back below 90 % through a mode change
    time = np.array([0.0, 5.0, 7.0, 9.0, 30.0]) * 1e-6
    vout = np.array([0.0, 1.2, 0.8, 1.0, 1.0])
    write_dat(tmp_path / "rectify.dat", time, power_columns(time, vout, 1e-3, 1.3, 5e-3))

    assert rectify(tmp_path)["t90_us"] == pytest.approx(8.0)


@pytest.mark.parametrize("problem, columns, message", [
    ("no input power", {"i_p": 0.0, "i_n": 0.0}, "input power over the window is not positive"),
    ("power flowing out", {"i_p": -1e-3, "i_n": 0.0}, "input power over the window is not positive"),
    ("no forward charge", {"i_out": -1e-4}, "no forward charge"),
    ("vout never rises", {"vout": -0.1}, "mean vout over the window is not positive"),
])
def test_rectify_refuses_meaningless_records(tmp_path, capsys, problem, columns, message):
    time = time_axis(3e-6, PERIOD / 50)
    write_dat(tmp_path / "rectify.dat", time, power_columns(time, 1.0, 1e-3, 1.3, 5e-3) | columns)

    with pytest.raises(MeasureError, match=message):
        rectify(tmp_path)
    assert main(["rectify", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_rectify_record_shorter_than_window(tmp_path, capsys):
    time = time_axis(19.5 * PERIOD, PERIOD / 50)
    write_dat(tmp_path / "rectify.dat", time, power_columns(time, 1.0, 1e-3, 1.3, 5e-3))

    with pytest.raises(MeasureError, match="rectify.dat: the window of 20 periods"):
        rectify(tmp_path)
    assert main(["rectify", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""

    assert rectify(tmp_path, periods=10)["vout"] == pytest.approx(1.0)


# modes

SEGMENT_TIME = 4e-6
INPUT_POWER = 10e-3


def modes_segments(pce=(60, 70, 65, 62), amplitude=1.3):
    """The five segments as (mode, amplitude, pce, vout level, dip after the edge).

    The settling segment runs at 99 % PCE, so a figure taken from it shows.
    """
    rising, cross, boot, falling = pce
    return [
        ("auto", amplitude, rising, 1.00, 0.0),
        ("cross", amplitude, cross, 1.02, 0.06),
        ("boot", amplitude, boot, 0.98, 0.09),
        ("auto", 1.8, 99.0, 1.40, 0.3),
        ("auto", amplitude, falling, 1.00, 0.2),
    ]


def modes_record(path, segments, flag_end=1, segment_time=SEGMENT_TIME, name="modes", flag_points=None, ripples=None):
    """Segments of equal length, with the pins and amplitude switched between them.

    flag_points, as (time, fraction of vout), replace the flag that is high in the last segment
    alone, and ripples adds a sine of that peak-to-peak size at twice the coil frequency to the
    vout of each segment.
    """
    modes, amplitudes, efficiencies, levels, dips = zip(*segments)
    edges = [index * segment_time for index in range(1, len(segments))]
    time = time_axis(len(segments) * segment_time, 0.8e-9)

    # The circuit answers 5 ns after the pins and amplitude change.
    segment = np.clip(((time - 5e-9) // segment_time).astype(int), 0, len(segments) - 1)

    # pins with 1 ns edges, the boot pin 2 ns late to leave a short automatic glitch
    def pin(mode, delay):
        points = []
        level = 0.0
        for index, start in enumerate([0.0, *edges]):
            high = 1.8 if modes[index] == mode else 0.0
            points += [(start + delay, level), (start + delay + 1e-9, high)]
            level = high
        return ramp(time, points)

    # amplitude steps of 2 ns
    amplitude_points = [(0.0, amplitudes[0])]
    for index, start in enumerate(edges):
        amplitude_points += [(start, amplitudes[index]), (start + 2e-9, amplitudes[index + 1])]
    coil = ramp(time, amplitude_points)

    # vout: 100 ns to the new level, then a flat 500 ns dip from 300 ns after the edge
    level_points = [(0.0, levels[0])]
    for index, start in enumerate(edges):
        new = levels[index + 1]
        bottom = new - dips[index + 1]
        level_points += [
            (start, levels[index]), (start + 100e-9, new),
            (start + 200e-9, new), (start + 300e-9, bottom),
            (start + 800e-9, bottom), (start + 900e-9, new),
        ]
    vout = ramp(time, level_points)
    if ripples is not None:
        vout = vout + np.array(ripples)[segment] / 2 * np.sin(2 * OMEGA * time)

    load_power = INPUT_POWER * np.array(efficiencies)[segment] / 100
    gate_by_mode = {"auto": 0.5, "cross": 0.03}
    gate = np.array([gate_by_mode.get(modes[index], np.nan) for index in segment])
    gate = np.where(np.isnan(gate), vout - 0.35, gate)
    flag = np.where(segment == len(segments) - 1, flag_end * vout, 0.0)
    if flag_points is not None:
        flag = vout * ramp(time, flag_points)

    write_dat(path / f"{name}.dat", time, power_columns(time, vout, load_power / vout, coil, INPUT_POWER) | {
        "gate": gate,
        "flag": flag,
        "force_cross": pin("cross", 0.0),
        "force_boot": pin("boot", 2e-9),
    })


def with_dips(segments, dips):
    return [(mode, amplitude, pce, level, dip) for (mode, amplitude, pce, level, _), dip in zip(segments, dips)]


def test_modes_figures(tmp_path):
    modes_record(tmp_path, modes_segments())

    figures = modes(tmp_path)

    assert figures["pce_auto_rising"] == pytest.approx(60, rel=1e-6)
    assert figures["pce_auto_falling"] == pytest.approx(62, rel=1e-6)
    assert figures["pce_cross"] == pytest.approx(70, rel=1e-6)
    assert figures["pce_boot"] == pytest.approx(65, rel=1e-6)
    assert figures["gate_cross_v"] == pytest.approx(0.03, rel=1e-6)
    assert figures["boot_gate_drop_v"] == pytest.approx(0.35, rel=1e-6)
    assert figures["flag_auto_falling"] == 1
    assert figures["vout_cross"] == pytest.approx(1.02, rel=1e-6)
    assert figures["vout_boot"] == pytest.approx(0.98, rel=1e-6)
    assert figures["gate_boot_v"] == pytest.approx(0.98 - 0.35, rel=1e-6)

    # cross edge min(1.00, 1.02) - 0.96, boot edge min(1.02, 0.98) - 0.89
    assert figures["droop_mv"] == pytest.approx(90, abs=0.5)


@pytest.mark.parametrize("dips, droop", [((0.0, 0.15, 0.05, 0.3, 0.2), 130), ((0.0, 0.06, 0.09, 0.3, 0.2), 90)])
def test_modes_droop_takes_worst_edge(tmp_path, dips, droop):
    modes_record(tmp_path, with_dips(modes_segments(), dips))

    assert modes(tmp_path)["droop_mv"] == pytest.approx(droop, abs=0.5)


def test_modes_droop_of_flat_edges_is_zero(tmp_path):
    segments = [(mode, amplitude, pce, 1.4 if amplitude == 1.8 else 1.0, 0.0)
                for mode, amplitude, pce, _, _ in modes_segments()]
    modes_record(tmp_path, segments)

    assert modes(tmp_path)["droop_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("pce, auto, versus", [
    ((60, 70, 65, 62), 60, -10),
    ((62, 70, 65, 60), 60, -10),
    ((60, 65, 70, 62), 60, -10),
    ((62, 65, 70, 60), 60, -10),
    ((72, 70, 65, 71), 71, 1),
    ((66, 64, 69, 67), 66, -3),
])
def test_modes_worst_case_in_both_orders(tmp_path, pce, auto, versus):
    modes_record(tmp_path, modes_segments(pce))

    figures = modes(tmp_path)

    assert figures["pce_auto"] == pytest.approx(auto, rel=1e-6)
    assert figures["auto_vs_best"] == pytest.approx(versus, abs=1e-6)


def test_modes_flag_low_at_end(tmp_path):
    modes_record(tmp_path, modes_segments(), flag_end=0)

    assert modes(tmp_path)["flag_auto_falling"] == 0


def test_modes_at_settling_amplitude(tmp_path):
    segments = [(mode, 1.8, pce, level + 0.4, dip) for mode, _, pce, level, dip in modes_segments()]
    modes_record(tmp_path, segments)

    figures = modes(tmp_path)

    assert figures["pce_auto_rising"] == pytest.approx(60, rel=1e-6)
    assert figures["pce_auto_falling"] == pytest.approx(62, rel=1e-6)


def retuned(index, amplitude):
    def change(segments):
        mode, _, pce, level, dip = segments[index]
        return segments[:index] + [(mode, amplitude, pce, level, dip)] + segments[index + 1:]
    return change


@pytest.mark.parametrize("change", [
    lambda segments: [segments[0], segments[2], segments[1], *segments[3:]],
    lambda segments: [segments[1], segments[0], *segments[2:]],
    lambda segments: segments[:3] + segments[4:],
    lambda segments: segments[:4],
    lambda segments: segments + [segments[1]],
    retuned(3, 1.3),
    retuned(3, 1.5),
    retuned(4, 1.1),
    retuned(2, 1.1),
], ids=["boot before cross", "cross first", "no settling", "no falling", "extra segment",
        "settling at bench amplitude", "settling at 1.5 V", "falling at 1.1 V", "boot at 1.1 V"])
def test_modes_wrong_sequence_fails(tmp_path, capsys, change):
    modes_record(tmp_path, change(modes_segments()))

    with pytest.raises(MeasureError, match="modes.dat: the segments are .* are expected"):
        modes(tmp_path)
    assert main(["modes", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_modes_segment_shorter_than_window(tmp_path):
    modes_record(tmp_path, modes_segments())

    with pytest.raises(MeasureError, match="auto_rising window of 60 periods"):
        modes(tmp_path, periods=60)


def test_modes_segment_shorter_than_droop_span(tmp_path):
    modes_record(tmp_path, modes_segments(), segment_time=2.5e-6)

    with pytest.raises(MeasureError, match="cross segment is shorter than the 3 us droop span"):
        modes(tmp_path)


# flag edges

def sharp(at, before, after):
    return [(at, before), (at + 20e-9, after)]


@pytest.mark.parametrize("flag, edges", [
    ([(0, 0.0), *sharp(1.0e-6, 0, 1), *sharp(2.0e-6, 1, 0), *sharp(2.5e-6, 0, 1)], 2),
    ([(0, 1.0), *sharp(2.0e-6, 1, 0), *sharp(2.5e-6, 0, 1), *sharp(2.7e-6, 1, 0)], 3),
    ([(0, 0.0), *sharp(2.0e-6, 0, 0.55), *sharp(2.5e-6, 0.55, 0)], 0),
    ([(0, 1.0), *sharp(2.0e-6, 1, 0.45), *sharp(2.5e-6, 0.45, 1)], 0),
    ([(0, 0.0), *sharp(1.6e-6, 0, 0.45), *sharp(2.0e-6, 0.45, 0.65)], 1),
    ([(0, 0.5), *sharp(2.0e-6, 0.5, 1.0), *sharp(2.5e-6, 1.0, 0.45)], 0),
], ids=["two inside one outside", "three inside", "short of high", "short of low", "through the band",
        "undecided at the start"])
def test_rectify_flag_edges_in_second_half(tmp_path, flag, edges):
    time = time_axis(3e-6, PERIOD / 50)
    write_dat(tmp_path / "rectify.dat", time, power_columns(time, 1.0, 1e-3, 1.3, 5e-3) | {"flag": ramp(time, flag)})

    assert rectify(tmp_path)["flag_edges"] == edges


def test_rectify_flag_undecided_through_second_half_fails(tmp_path, capsys):
    time = time_axis(3e-6, PERIOD / 50)
    flag = ramp(time, [(0, 0.0), *sharp(1.0e-6, 0, 0.5)])
    write_dat(tmp_path / "rectify.dat", time, power_columns(time, 1.0, 1e-3, 1.3, 5e-3) | {"flag": flag})

    with pytest.raises(MeasureError, match="rectify.dat: the flag never leaves 0.4 to 0.6 of vout in the second half"):
        rectify(tmp_path)
    assert main(["rectify", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_flag_edges_sums_windows_and_holds_below_logic_supply():
    time = np.linspace(0, 10e-6, 10001)
    vout = np.where((time > 2e-6) & (time < 3e-6), 0.2, 1.0)
    level = ramp(time, [(0, 0.0), *sharp(1e-6, 0, 1), *sharp(2.2e-6, 1, 0), *sharp(2.6e-6, 0, 1),
                        *sharp(5e-6, 1, 0), *sharp(8e-6, 0, 1)])
    flag = vout * level

    # The flag's low spell while vout is at 0.2 V is no edge, because the logic is not running.
    assert flag_edges(time, vout, flag, [(0.5e-6, 4e-6, "first")]) == 1
    assert flag_edges(time, vout, flag, [(0.5e-6, 4e-6, "first"), (4e-6, 9e-6, "second")]) == 3
    with pytest.raises(MeasureError, match="no state there"):
        flag_edges(time, vout, flag, [(2.1e-6, 2.9e-6, "low supply")])


def test_modes_flag_edges_in_automatic_second_halves(tmp_path):
    # second halves of the automatic segments: 2 to 4 us and 18 to 20 us
    flag = [(0, 0.0), *sharp(1.0e-6, 0, 1), *sharp(2.5e-6, 1, 0), *sharp(3.0e-6, 0, 1), *sharp(6.0e-6, 1, 0),
            *sharp(13.0e-6, 0, 1), *sharp(17.0e-6, 1, 0), *sharp(19.0e-6, 0, 1)]
    modes_record(tmp_path, modes_segments(), flag_points=flag)

    assert modes(tmp_path)["flag_edges"] == 3


def test_modes_flag_undecided_fails(tmp_path):
    modes_record(tmp_path, modes_segments(), flag_points=[(0, 0.0), *sharp(17.0e-6, 0, 0.5)])

    with pytest.raises(MeasureError, match="second half of the auto_falling segment"):
        modes(tmp_path)


# automatic mode after a fall, then each forced mode

def hold_segments(pce=(66, 69, 65), amplitude=0.85):
    automatic, cross, boot = pce
    return [
        ("auto", 1.8, 99.0, 1.20, 0.0),
        ("auto", amplitude, automatic, 0.55, 0.2),
        ("cross", amplitude, cross, 0.59, 0.06),
        ("boot", amplitude, boot, 0.49, 0.09),
    ]


def test_hold_figures(tmp_path):
    modes_record(tmp_path, hold_segments(), name="hold", ripples=[0.1, 0.04, 0.06, 0.03])

    figures = hold(tmp_path)

    assert figures["pce_auto"] == pytest.approx(66, rel=1e-6)
    assert figures["pce_cross"] == pytest.approx(69, rel=1e-6)
    assert figures["pce_boot"] == pytest.approx(65, rel=1e-6)
    assert figures["auto_vs_best"] == pytest.approx(-3, abs=1e-5)
    assert figures["flag_edges"] == 0
    assert figures["vout_cross"] == pytest.approx(0.59, abs=1e-4)
    assert figures["vout_boot"] == pytest.approx(0.49, abs=1e-4)

    # low point of a 30 mV peak-to-peak ripple
    assert figures["vout_boot_low"] == pytest.approx(0.49 - 0.015, abs=2e-4)


@pytest.mark.parametrize("pce, versus", [
    ((60, 70, 65), -10),
    ((60, 65, 70), -10),
    ((72, 70, 65), 2),
    ((72, 65, 70), 2),
])
def test_hold_against_better_forced_mode_in_both_orders(tmp_path, pce, versus):
    modes_record(tmp_path, hold_segments(pce), name="hold")

    assert hold(tmp_path)["auto_vs_best"] == pytest.approx(versus, abs=1e-5)


def test_hold_flag_edges_in_second_half_of_automatic_segment(tmp_path):
    # automatic segment 4 to 8 us, so its second half is 6 to 8 us; the edge at 5 us is not counted
    flag = [(0, 1.0), *sharp(5.0e-6, 1, 0), *sharp(6.5e-6, 0, 1), *sharp(7.2e-6, 1, 0), *sharp(9.0e-6, 0, 1)]
    modes_record(tmp_path, hold_segments(), name="hold", flag_points=flag)

    assert hold(tmp_path)["flag_edges"] == 2


@pytest.mark.parametrize("segments", [
    hold_segments()[1:],
    [hold_segments()[0], hold_segments()[1], hold_segments()[3], hold_segments()[2]],
    hold_segments()[:3],
    hold_segments()[:1],
    [(mode, 1.8, pce, level, dip) for mode, _, pce, level, dip in hold_segments()][:1] + hold_segments()[2:],
], ids=["no fall", "boot before cross", "no boot", "settling alone", "no automatic segment"])
def test_hold_wrong_sequence_fails(tmp_path, capsys, segments):
    modes_record(tmp_path, segments, name="hold")

    with pytest.raises(MeasureError, match="hold.dat: the segments are .* are expected"):
        hold(tmp_path)
    assert main(["hold", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_hold_at_settling_amplitude_fails(tmp_path):
    segments = [hold_segments()[0], ("auto", 1.8, 70, 1.2, 0.0), ("cross", 1.8, 60, 1.1, 0.0),
                ("boot", 1.8, 75, 1.2, 0.0)]
    modes_record(tmp_path, segments, name="hold")

    with pytest.raises(MeasureError, match="hold.dat: the bench amplitude is the settling amplitude"):
        hold(tmp_path)


def test_hold_missing_flag_column(tmp_path, capsys):
    time = time_axis(16e-6, 2e-9)
    columns = power_columns(time, 0.5, 0.5e-3, 0.85, 0.4e-3)
    del columns["flag"]
    write_dat(tmp_path / "hold.dat", time, columns | {"gate": 0.0, "force_cross": 0.0, "force_boot": 0.0})

    with pytest.raises(MeasureError, match="hold.dat: missing column flag"):
        hold(tmp_path)
    assert main(["hold", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_hold_missing_record_fails(tmp_path, capsys):
    assert main(["hold", "--dir", str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "hold.dat: file not found" in output.err


# forced modes from zero

@pytest.mark.parametrize("pce", [(72, 60), (60, 72)])
def test_forced_figures(tmp_path, pce):
    cross, boot = pce
    modes_record(tmp_path, [("cross", 1.1, cross, 0.80, 0.0), ("boot", 1.1, boot, 0.74, 0.05)], name="forced",
                 ripples=[0.03, 0.08])

    figures = forced(tmp_path)

    assert list(figures) == ["pce_cross", "pce_boot", "vout_cross", "vout_boot", "ripple_cross_mv", "ripple_boot_mv"]
    assert figures["pce_cross"] == pytest.approx(cross, rel=1e-6)
    assert figures["pce_boot"] == pytest.approx(boot, rel=1e-6)
    assert figures["vout_cross"] == pytest.approx(0.80, abs=1e-4)
    assert figures["vout_boot"] == pytest.approx(0.74, abs=1e-4)
    assert figures["ripple_cross_mv"] == pytest.approx(30, rel=5e-3)
    assert figures["ripple_boot_mv"] == pytest.approx(80, rel=5e-3)


@pytest.mark.parametrize("segments", [
    [("boot", 1.1, 60, 0.74, 0.0), ("cross", 1.1, 72, 0.80, 0.0)],
    [("auto", 1.1, 60, 0.74, 0.0), ("cross", 1.1, 72, 0.80, 0.0), ("boot", 1.1, 60, 0.74, 0.0)],
    [("cross", 1.1, 72, 0.80, 0.0)],
    [("cross", 1.1, 72, 0.80, 0.0), ("boot", 1.2, 60, 0.74, 0.0)],
], ids=["boot first", "automatic start", "no boot", "boot at another amplitude"])
def test_forced_wrong_sequence_fails(tmp_path, capsys, segments):
    modes_record(tmp_path, segments, name="forced")

    with pytest.raises(MeasureError, match="forced.dat: the segments are .* are expected"):
        forced(tmp_path)
    assert main(["forced", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


# sweep

def sweep_record(path, flag_states, stop=105e-6):
    """Amplitude 0.7 V, ramp to 1.8 V at 50 us, hold, back to 0.7 V at 100 us.

    vout follows 0.8 times the amplitude after a 1 us start, and flag_states
    lists (time, fraction of vout) points for the flag.
    """
    time = time_axis(stop, 20e-9)
    amplitude = ramp(time, [(0, 0.7), (5e-6, 0.7), (50e-6, 1.8), (55e-6, 1.8), (100e-6, 0.7), (stop, 0.7)])
    vout = 0.8 * amplitude * np.minimum(time / 1e-6, 1)
    write_dat(path / "sweep.dat", time, {
        "amplitude": amplitude,
        "vout": vout,
        "flag": vout * ramp(time, flag_states),
    })
    return lambda when: float(np.interp(when, time, vout))


def step_points(at, before, after, width=500e-9):
    return [(at, before), (at + width, after)]


def test_sweep_one_toggle_each_way(tmp_path):
    states = [
        (0, 1.0), (0.3e-6, 1.0), (0.31e-6, 0.0),  # floating while vout < 0.3 V
        *step_points(10e-6, 0.0, 0.55), *step_points(11e-6, 0.55, 0.0),  # short of the upper threshold
        *step_points(30e-6, 0.0, 1.0),
        *step_points(60e-6, 1.0, 0.45), *step_points(61e-6, 0.45, 1.0),  # short of the lower threshold
        *step_points(80e-6, 1.0, 0.0),
    ]
    vout_at = sweep_record(tmp_path, states)

    figures = sweep(tmp_path)

    # The flag passes 0.6 vout 300 ns into its rising edge and 0.4 vout 300 ns
    # into its falling edge. vout is a ramp there, so its one-period mean is
    # its value half a period earlier.
    assert figures["toggles"] == 2
    assert figures["vt_up"] == pytest.approx(vout_at(30.3e-6 - PERIOD / 2), abs=1e-6)
    assert figures["vt_down"] == pytest.approx(vout_at(80.3e-6 - PERIOD / 2), abs=1e-6)
    assert figures["flag_low_070"] == 1
    assert figures["flag_high_180"] == 1
    assert figures["flag_low_end"] == 1


def test_sweep_limit_cycle(tmp_path):
    states = [
        (0, 0.0),
        *step_points(30e-6, 0, 1), *step_points(31e-6, 1, 0),
        *step_points(32e-6, 0, 1), *step_points(80e-6, 1, 0),
    ]
    vout_at = sweep_record(tmp_path, states)

    figures = sweep(tmp_path)

    assert figures["toggles"] == 4
    assert figures["vt_up"] == pytest.approx(vout_at(30.3e-6 - PERIOD / 2), abs=1e-6)
    assert figures["vt_down"] == pytest.approx(vout_at(31.3e-6 - PERIOD / 2), abs=1e-6)


def test_sweep_flag_stuck_high(tmp_path, capsys):
    sweep_record(tmp_path, [(0, 0.0), *step_points(4e-6, 0, 1)])

    assert main(["sweep", "--dir", str(tmp_path)]) == 0
    output = capsys.readouterr()

    assert "vt_down not printed" in output.err
    assert "vt_down" not in output.out
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    assert figures["toggles"] == "1"
    assert figures["flag_low_070"] == "0"
    assert figures["flag_high_180"] == "1"
    assert figures["flag_low_end"] == "0"


def test_sweep_flag_never_rises(tmp_path, capsys):
    sweep_record(tmp_path, [(0, 0.0)])

    figures = sweep(tmp_path)

    assert figures == {"toggles": 0, "flag_low_070": 1, "flag_high_180": 0, "flag_low_end": 1}
    assert "vt_up and vt_down not printed" in capsys.readouterr().err


# idle

def test_idle_mean_of_last_half(tmp_path):
    time = time_axis(20e-6, 5e-9)
    current = np.where(time < 2e-6, 1e-3, 12e-6) + 1e-6 * np.sin(2 * math.pi * time / 0.5e-6)
    write_dat(tmp_path / "idle.dat", time, {"i_supply": current})

    assert idle(tmp_path)["iq_ua"] == pytest.approx(12.0, abs=1e-3)


# detector

def detector_record(path, flag_points):
    """vout climbs from 0.1 V at 30 mV/us to 1.6 V at 50 us and falls back by 100 us."""
    time = time_axis(100e-6, 10e-9)
    vout = ramp(time, [(0, 0.1), (50e-6, 1.6), (100e-6, 0.1)])
    write_dat(path / "detector.dat", time, {"vout": vout, "flag": vout * ramp(time, flag_points)})


def test_detector_transition_and_hysteresis(tmp_path):
    # up at 1.0 V and down at 0.85 V, with 100 ns edges that cross vout / 2 halfway
    detector_record(tmp_path, [(0, 0.0), *step_points(30e-6, 0, 1, 100e-9), *step_points(75e-6, 1, 0, 100e-9)])

    figures = detector(tmp_path)

    assert figures["vt"] == pytest.approx(1.0 + 0.03 * 0.05, abs=1e-6)
    assert figures["vt_down"] == pytest.approx(0.85 - 0.03 * 0.05, abs=1e-6)
    assert figures["hysteresis_mv"] == pytest.approx(1000 * (0.15 + 2 * 0.03 * 0.05), abs=1e-3)


def test_detector_starting_high_waits_for_rising_change(tmp_path):
    detector_record(tmp_path, [(0, 1.0), *step_points(5e-6, 1, 0, 100e-9), *step_points(25e-6, 0, 1, 100e-9)])

    assert detector(tmp_path)["vt"] == pytest.approx(0.1 + 0.03 * 25.05, abs=1e-6)


def test_detector_without_rising_change_fails(tmp_path, capsys):
    detector_record(tmp_path, [(0, 0.0)])

    with pytest.raises(MeasureError, match="detector.dat: the flag never rises"):
        detector(tmp_path)
    assert main(["detector", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_detector_without_falling_change(tmp_path, capsys):
    detector_record(tmp_path, [(0, 0.0), *step_points(20e-6, 0, 1, 100e-9)])

    assert detector(tmp_path) == {"vt": pytest.approx(0.1 + 0.03 * 20.05, abs=1e-6)}
    assert "vt_down and hysteresis_mv not printed" in capsys.readouterr().err


# command

def run_command(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "measure", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def test_command_reads_signoff_dir(tmp_path):
    time = time_axis(3e-6, PERIOD / 50)
    write_dat(tmp_path / "rectify.dat", time, power_columns(time, 1.0, 3e-3, 1.3, 5e-3))

    result = run_command("rectify", folder=tmp_path)

    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["pce", "vce", "reverse_pct", "t90_us", "vout", "ripple_mv", "flag_low", "flag_edges"]
    assert "pce = 60\n" in result.stdout


def test_command_dir_option_wins(tmp_path):
    time = time_axis(2e-6, 10e-9)
    write_dat(tmp_path / "idle.dat", time, {"i_supply": 7.5e-6})

    result = run_command("idle", "--dir", str(tmp_path), folder=tmp_path / "elsewhere")

    assert result.returncode == 0, result.stderr
    assert result.stdout == "iq_ua = 7.5\n"


@pytest.mark.parametrize("arguments, folder, message", [
    (("idle",), None, "give --dir or set SIGNOFF_DIR"),
    (("idle",), "missing", "run folder not found"),
    (("idle", "--periods", "0"), ".", "--periods must be at least 1"),
    (("idle",), ".", "idle.dat: file not found"),
])
def test_command_fails_without_input(tmp_path, arguments, folder, message):
    result = run_command(*arguments, folder=None if folder is None else tmp_path / folder)

    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# fall

STEP = 4e-6


def fall_record(path, cross_points, flag_points, well_offset=-0.2, amplitude_points=None, stop=12e-6, gate=0.0):
    """1.8 V peak stepping to 0.7 V at 4 us, vout from 1.2 V down to 0.45 V by 4.5 us.

    cross and flag are given as (time, fraction of vout) points, and the well
    sits 0.1 V above vout before the step and well_offset from it after 6 us.
    The gate of M5 sits 0.3 V below vout before the step and at gate from 6 us.
    """
    time = time_axis(stop, 2e-9)
    vout = ramp(time, [(0, 1.2), (STEP, 1.2), (STEP + 0.5e-6, 0.45), (stop, 0.45)])
    amplitude = ramp(time, amplitude_points or [(0, 1.8), (STEP, 1.8), (STEP + 2e-9, 0.7), (stop, 0.7)])
    write_dat(path / "fall.dat", time, {
        "amplitude": amplitude,
        "vout": vout,
        "flag": vout * ramp(time, flag_points),
        "cross": vout * ramp(time, cross_points),
        "well": vout + ramp(time, [(0, 0.1), (STEP, 0.1), (STEP + 2e-6, well_offset), (stop, well_offset)]),
        "gate": ramp(time, [(0, 0.9), (STEP, 0.9), (STEP + 2e-6, gate), (stop, gate)]),
    })


def edge(at, before, after, width=10e-9):
    return [(at, before), (at + width, after)]


def test_fall_figures(tmp_path):
    fall_record(tmp_path, [(0, 0.0), *edge(STEP + 2.5e-6, 0.0, 1.0)], [(0, 1.0), *edge(STEP + 1.5e-6, 1.0, 0.0)])

    figures = fall(tmp_path)

    # The step is taken halfway down its 2 ns edge, and each logic edge passes
    # half of vout halfway through its 10 ns.
    assert figures["cross_return_us"] == pytest.approx(2.504, abs=1e-4)
    assert figures["flag_fall_us"] == pytest.approx(1.504, abs=1e-4)
    assert figures["well_lift_v"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["vout_after"] == pytest.approx(0.45, abs=1e-6)
    assert figures["flag_matches_mode"] == 1


def test_fall_takes_last_return_after_glitch(tmp_path):
    cross = [(0, 0.0), *edge(STEP + 1e-6, 0.0, 1.0), *edge(STEP + 3e-6, 1.0, 0.0), *edge(STEP + 3.2e-6, 0.0, 1.0)]
    fall_record(tmp_path, cross, [(0, 1.0), *edge(STEP + 0.5e-6, 1.0, 0.0)], well_offset=0.15)

    figures = fall(tmp_path)

    assert figures["cross_return_us"] == pytest.approx(3.204, abs=1e-4)
    assert figures["flag_fall_us"] == pytest.approx(0.504, abs=1e-4)
    assert figures["well_lift_v"] == pytest.approx(0.15, abs=1e-6)


def test_fall_logic_already_in_place_gives_zero(tmp_path):
    fall_record(tmp_path, [(0, 1.0)], [(0, 0.0)])

    figures = fall(tmp_path)

    assert figures["cross_return_us"] == 0
    assert figures["flag_fall_us"] == 0


def test_fall_swapped_senses_never_settle(tmp_path, capsys):
    # cross falls and the flag rises: both stay on the wrong side to the end
    fall_record(tmp_path, [(0, 1.0), *edge(STEP + 2.5e-6, 1.0, 0.0)], [(0, 0.0), *edge(STEP + 1.5e-6, 0.0, 1.0)])

    figures = fall(tmp_path)

    assert figures["cross_return_us"] == pytest.approx(7.999, abs=1e-4)
    assert figures["flag_fall_us"] == pytest.approx(7.999, abs=1e-4)
    assert figures["flag_matches_mode"] == 0
    assert "still on the wrong side" in capsys.readouterr().err


@pytest.mark.parametrize("flag, gate, matches", [
    (0.0, 0.0, 1),
    (0.0, 0.049, 1),
    (1.0, 0.101, 1),
    (1.0, 0.3, 1),
    (1.0, 0.0, 0),
    (1.0, 0.049, 0),
    (0.0, 0.101, 0),
    (0.0, 0.3, 0),
], ids=["low cross", "low cross at limit", "high boot at limit", "high boot", "high cross", "high cross at limit",
        "low boot at limit", "low boot"])
def test_fall_flag_against_gate_of_m5(tmp_path, flag, gate, matches):
    fall_record(tmp_path, [(0, 1.0)], [(0, 1.0), *edge(STEP + 1e-6, 1.0, flag)], gate=gate)

    assert fall(tmp_path)["flag_matches_mode"] == matches


def test_fall_gate_between_modes_reads_no_match(tmp_path, capsys):
    fall_record(tmp_path, [(0, 1.0)], [(0, 0.0)], gate=0.07)

    figures = fall(tmp_path)
    assert figures["flag_matches_mode"] == 0
    assert "gate of M5 averages 0.07 V" in capsys.readouterr().err
    assert "well_lift_v" in figures


@pytest.mark.parametrize("flag, message", [
    ([(0, 0.0), *edge(11.5e-6, 0.0, 0.5)], "undecided level"),
    ([(0, 0.0), *edge(11.5e-6, 0.0, 1.0, width=1e-13)], "changes state"),
], ids=["undecided", "changes"])
def test_fall_flag_without_state_reads_no_match(tmp_path, capsys, flag, message):
    fall_record(tmp_path, [(0, 1.0)], flag)

    figures = fall(tmp_path)
    assert figures["flag_matches_mode"] == 0
    assert message in capsys.readouterr().err
    assert "cross_return_us" in figures


@pytest.mark.parametrize("amplitude, message", [
    ([(0, 0.7), (STEP, 0.7), (STEP + 2e-9, 1.8), (12e-6, 1.8)], "must start high and step down once"),
    ([(0, 1.8), (STEP, 1.8), (STEP + 2e-9, 0.7), (8e-6, 0.7), (8e-6 + 2e-9, 1.8), (12e-6, 1.8)],
     "must start high and step down once"),
    ([(0, 1.8), (12e-6, 1.8)], "never steps"),
], ids=["step up", "down and up again", "no step"])
def test_fall_refuses_wrong_steps(tmp_path, capsys, amplitude, message):
    fall_record(tmp_path, [(0, 1.0)], [(0, 0.0)], amplitude_points=amplitude)

    with pytest.raises(MeasureError, match=message):
        fall(tmp_path)
    assert main(["fall", "--dir", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_fall_record_too_short_after_step(tmp_path):
    fall_record(tmp_path, [(0, 1.0)], [(0, 0.0)], stop=STEP + 0.5e-6)

    with pytest.raises(MeasureError, match="settled window after the step"):
        fall(tmp_path)


def test_fall_missing_well_column(tmp_path, capsys):
    time = time_axis(12e-6, 2e-9)
    write_dat(tmp_path / "fall.dat", time, {"amplitude": 1.8, "vout": 1.0, "flag": 0.0, "cross": 1.0, "gate": 0.0})

    with pytest.raises(MeasureError, match="missing column well"):
        fall(tmp_path)
    assert main(["fall", "--dir", str(tmp_path)]) != 0


# core

def test_core_power_figures(tmp_path):
    time = time_axis(3e-6, PERIOD / 50)
    columns = power_columns(time, 0.6, 1.2e-3, 0.85, 1e-3)
    del columns["flag"]
    write_dat(tmp_path / "core.dat", time, columns)

    figures = core(tmp_path)

    assert figures["pce"] == pytest.approx(100 * 0.6 * 1.2e-3 / 1e-3, rel=1e-6)
    assert figures["vce"] == pytest.approx(100 * 0.6 / 0.85, rel=1e-6)
    assert "flag_low" not in figures


def test_core_missing_current(tmp_path):
    time = time_axis(3e-6, PERIOD / 50)
    columns = power_columns(time, 0.6, 1.2e-3, 0.85, 1e-3)
    del columns["i_out"]
    write_dat(tmp_path / "core.dat", time, columns)

    with pytest.raises(MeasureError, match="missing column i_out"):
        core(tmp_path)
