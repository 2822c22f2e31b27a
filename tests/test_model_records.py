"""Decks, flag changes and parameter files of the model records."""

import json

import numpy as np
import pytest

import model.records as records
from model.fit import Control, Device, Diode, Parameters
from model.records import (
    RecordError,
    find_changes,
    flag_states,
    ramp_values,
    read_parameters,
    write_sweep_deck,
)
from model.__main__ import write_deck

VALUES = {
    "ROOT": "/design",
    "OSDI": "/build/nourish_bridge.osdi",
    "PARAMETERS": "/build/tt/parameters.spice",
    "TEMPERATURE": "27",
}
PARAMETERS = Parameters(
    Device(0.42, 0.38, 1.63), Device(2.71, 0.54, 1.33), Device(0.32, 0.41, 1.82),
    Diode(0.28, 0.19, 0.09, 1.68, 5.7e-6), Control(0.717, 0.562, 4.0e-6, 8.6e-6), 12.9e-12, 5.9e-12,
)


def deck_line(deck, start):
    found = [line for line in deck.read_text().splitlines() if line.startswith(start)]
    assert len(found) == 1, f"{start!r} in {found}"
    return found[0]


# decks

@pytest.mark.parametrize("mode, cross, boot", [
    ("auto", "rise=1 fall=2", "rise=1 fall=2"),
    ("cross", "rise=1p fall=1", "rise=1 fall=2"),
    ("boot", "rise=1 fall=2", "rise=1p fall=1"),
])
def test_sweep_deck_pins(tmp_path, mode, cross, boot):
    deck = write_sweep_deck(tmp_path, VALUES, mode, 1.35)

    assert deck_line(deck, "xpin_cross") == f"xpin_cross force_cross pin_driver {cross}"
    assert deck_line(deck, "xpin_boot") == f"xpin_boot force_boot pin_driver {boot}"


@pytest.mark.parametrize("amplitude, text", [(0.7, "0.70"), (1.35, "1.35"), (1.8, "1.80")])
def test_sweep_deck_amplitude(tmp_path, amplitude, text):
    deck = write_sweep_deck(tmp_path, VALUES, "auto", amplitude)

    assert deck_line(deck, "vamplitude") == f"vamplitude amplitude 0 {text}"
    assert deck_line(deck, ".temp") == ".temp 27"
    assert deck_line(deck, "pre_osdi") == "pre_osdi /build/nourish_bridge.osdi"
    assert deck_line(deck, ".include /build") == ".include /build/tt/parameters.spice"
    assert "$" not in deck.read_text()


def test_sweep_deck_refuses_unknown_mode(tmp_path):
    with pytest.raises(RecordError, match="no mode 'forced'"):
        write_sweep_deck(tmp_path, VALUES, "forced", 1.0)


def test_ramp_deck_schedule(tmp_path):
    deck = write_deck("ramp", tmp_path, ramp_values(VALUES))

    # 10 us holds around two 200 us ramps
    assert deck_line(deck, ".param") == ".param hold=10u ramp=200u"
    assert deck_line(deck, "tran") == "tran 0.2n 430u 0 0.2n"


# flag changes

def flag_trace(edges, vout=0.8, high_first=True):
    """10 ns samples over 100 us, the flag toggling over 100 ns from each edge, vout constant and
    the amplitude falling 10 mV a microsecond from 1.8 V."""
    time = np.round(np.arange(0, 10001) * 10e-9, 12)
    level = np.full(len(time), 1.0 if high_first else 0.0)
    state = high_first
    for edge in edges:
        moving = (time >= edge) & (time <= edge + 100e-9)
        fraction = (time[moving] - edge) / 100e-9
        level[moving] = 1 - fraction if state else fraction
        state = not state
        level[time > edge + 100e-9] = 1.0 if state else 0.0
    amplitude = 1.8 - 0.01 * time * 1e6
    return time, amplitude, np.full(len(time), vout), vout * level


def test_changes_known_answer():
    time, amplitude, vout, flag = flag_trace([40e-6, 70e-6])

    found = find_changes(time, amplitude, vout, flag, start=10e-6)

    # falls through 0.4 and rises through 0.6 of vout, 60 ns into each edge
    assert [change.rising for change in found] == [False, True]
    assert [change.time for change in found] == pytest.approx([40.06e-6, 70.06e-6], abs=1e-12)
    assert [change.amplitude for change in found] == pytest.approx([1.3994, 1.0994], abs=1e-9)
    assert [change.vout for change in found] == pytest.approx([0.8, 0.8])


def test_changes_start_up_rise_left_out_after_start():
    time, amplitude, vout, flag = flag_trace([40e-6, 70e-6])

    assert [change.rising for change in find_changes(time, amplitude, vout, flag)] == [True, False, True]
    assert flag_states(vout, flag)[[0, 5000, 9000]].tolist() == [True, False, True]


def test_changes_rising_first():
    time, amplitude, vout, flag = flag_trace([30e-6, 60e-6], high_first=False)

    found = find_changes(time, amplitude, vout, flag)

    assert [change.rising for change in found] == [True, False]
    assert [change.time for change in found] == pytest.approx([30.06e-6, 60.06e-6], abs=1e-12)


def test_changes_none_on_a_flag_that_stays_low():
    time, amplitude, vout, flag = flag_trace([], high_first=False)

    assert find_changes(time, amplitude, vout, flag) == []


def test_changes_none_inside_the_hysteresis():
    time, amplitude, vout, _ = flag_trace([])

    # high, then wandering between 0.45 and 0.55 of vout, which holds the state
    flag = vout * np.where(time < 20e-6, 1.0, 0.5 + 0.05 * np.sin(2 * np.pi * time / 7e-6))

    assert find_changes(time, amplitude, vout, flag, start=10e-6) == []


def test_changes_none_while_vout_is_low():
    time, amplitude, _, flag = flag_trace([40e-6, 70e-6], vout=0.2)

    assert find_changes(time, amplitude, np.full(len(time), 0.2), flag) == []


# parameter files

def write_parameters(folder, record):
    path = folder / "parameters.json"
    path.write_text(json.dumps(record))
    return path


def parameter_record(corner="tt"):
    return {"corner": corner, "temperature": 27.0, "parameters": PARAMETERS.card()}


def test_parameters_known_answer(tmp_path):
    source = read_parameters(write_parameters(tmp_path, parameter_record()), "tt")

    assert (source.corner, source.temperature) == ("tt", 27.0)
    assert source.parameters.model_line() == PARAMETERS.model_line()


def test_parameters_missing_file(tmp_path):
    with pytest.raises(RecordError, match="file not found"):
        read_parameters(tmp_path / "parameters.json", "tt")


@pytest.mark.parametrize("key", ["corner", "temperature", "parameters"])
def test_parameters_missing_key(tmp_path, key):
    record = parameter_record()
    del record[key]

    with pytest.raises(RecordError, match=f"no {key}"):
        read_parameters(write_parameters(tmp_path, record), "tt")


def test_parameters_missing_parameter(tmp_path):
    record = parameter_record()
    del record["parameters"]["vt_down"]

    with pytest.raises(RecordError, match="no parameter vt_down"):
        read_parameters(write_parameters(tmp_path, record), "tt")


def test_parameters_of_another_corner(tmp_path):
    with pytest.raises(RecordError, match="holds corner 'ss_cold', not tt"):
        read_parameters(write_parameters(tmp_path, parameter_record("ss_cold")), "tt")


def test_missing_parameters_still_write_the_records(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "BUILD", tmp_path / "build")
    monkeypatch.setattr(records, "RECORDS", tmp_path)

    status = records.main([f"tt={tmp_path / 'absent.json'}"])

    assert status == 1
    sweep = (tmp_path / "model_sweep.md").read_text()
    assert "| tt | every run |" in sweep and "file not found" in sweep
    assert "file not found" in (tmp_path / "model_ramp.md").read_text()
    assert (tmp_path / "model_sweep.csv").read_text().count(",failed\n") == 69
