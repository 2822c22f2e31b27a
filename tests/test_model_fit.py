"""Known answers for the fit of the model, and inputs that it must refuse."""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from model.__main__ import RunError, main, settings
from model.fit import (
    Control,
    Device,
    Diode,
    FitError,
    Parameters,
    calibrate_threshold,
    channel,
    diode_current,
    fit_bridge,
    fit_control,
    fit_diode,
    fit_switch,
    leak,
    n_channel,
    p_channel,
    path_resistance,
    thermal_voltage,
)

UT = thermal_voltage(27)
BRIDGE_PMOS = Device(0.42, 0.46, 1.8)
BRIDGE_NMOS = Device(2.7, 0.54, 1.35)
SWITCH = Device(0.32, 0.47, 1.9)
DIODE = Diode(0.28, 0.22, -0.06, 1.7, 5e-6)


def grid(levels, drops):
    level, drop = np.meshgrid(levels, drops)
    return level.ravel(), drop.ravel()


def bridge_record(pmos=BRIDGE_PMOS, nmos=BRIDGE_NMOS):
    """Currents of the bridge testbench, as benches/model/bridge.sp connects it."""
    level, drop = grid(np.arange(0.1, 1.91, 0.05), np.arange(-0.2, 0.31, 0.02))
    ground = np.zeros_like(level)
    vx = level - drop
    i_pmos = p_channel(pmos, level, vx, ground, UT) + p_channel(pmos, ground, vx, level, UT)
    i_nmos = n_channel(nmos, drop, ground, level, UT) + p_channel(pmos, drop, ground, level, UT)
    return level, drop, i_pmos, i_nmos


def switch_record(device=SWITCH):
    level, drop = grid(np.arange(0.3, 1.91, 0.05), np.arange(-0.3, 0.31, 0.02))
    return level, drop, p_channel(device, level + drop, level, np.zeros_like(level), UT)


def diode_record(diode=DIODE):
    level, drop = grid(np.arange(0.3, 1.91, 0.05), np.arange(-0.5, 0.41, 0.025))
    return level, drop, diode_current(diode, level, drop, UT)


def close(device, expected, beta=0.02, vt=0.005, n=0.02):
    assert device.beta == pytest.approx(expected.beta, rel=beta)
    assert device.vt == pytest.approx(expected.vt, abs=vt)
    assert device.n == pytest.approx(expected.n, rel=n)


# equations

def test_channel_is_equation_5_at_small_drain_voltage():
    """beta (V_GS - V_T) V_DS in strong inversion, and odd in V_DS."""
    forward = channel(0.5, 0.4, 1.5, 1.2, 1.19, UT)
    assert forward == pytest.approx(0.5 * 0.8 * 0.01, rel=0.02)
    assert channel(0.5, 0.4, 1.5, 1.19, 1.2, UT) == pytest.approx(-forward)


def test_pmos_and_nmos_conduct_from_the_higher_terminal():
    pmos = p_channel(BRIDGE_PMOS, 1.0, 0.9, 0.0, UT)
    nmos = n_channel(BRIDGE_NMOS, 0.1, 0.0, 1.0, UT)
    assert pmos > 0 and nmos > 0
    assert p_channel(BRIDGE_PMOS, 0.9, 1.0, 0.0, UT) == pytest.approx(-pmos)
    assert n_channel(BRIDGE_NMOS, 0.0, 0.1, 1.0, UT) == pytest.approx(-nmos)


def test_path_resistance_adds_three_switches():
    """Each switch at 0.85 V of drive is about 1 / (beta (0.85 - V_T))."""
    parameters = Parameters(BRIDGE_PMOS, BRIDGE_NMOS, SWITCH, DIODE, Control(0.7, 0.56, 4e-6, 9e-6), 13e-12, 6e-12)
    expected = sum(1 / (device.beta * (0.85 - device.vt)) for device in (BRIDGE_PMOS, SWITCH, BRIDGE_NMOS))
    assert path_resistance(parameters, UT) == pytest.approx(expected, rel=0.05)


def test_leak_is_the_reverse_current_in_microamperes():
    expected = -1e6 * float(diode_current(DIODE, 1.2, -0.5, UT))
    assert expected > 0
    assert leak(DIODE, UT) == pytest.approx(expected)


# bridge and switch

def test_bridge_fit_returns_the_devices_that_made_the_record():
    pmos, nmos = fit_bridge(*bridge_record(), UT)
    close(pmos, BRIDGE_PMOS)
    close(nmos, BRIDGE_NMOS)


def test_bridge_fit_tells_the_two_devices_apart():
    """Devices of unequal strength in both orders, so a fit that mixed them would show."""
    weak_nmos = Device(0.9, 0.5, 1.4)
    pmos, nmos = fit_bridge(*bridge_record(Device(0.3, 0.42, 1.7), weak_nmos), UT)
    close(pmos, Device(0.3, 0.42, 1.7))
    close(nmos, weak_nmos)


def test_bridge_fit_refuses_swapped_records():
    level, drop, i_pmos, i_nmos = bridge_record()
    with pytest.raises(FitError, match="swapped"):
        fit_bridge(level, drop, i_nmos, i_pmos, UT)


def test_bridge_fit_refuses_currents_in_milliamperes():
    level, drop, i_pmos, i_nmos = bridge_record()
    with pytest.raises(FitError, match="outside"):
        fit_bridge(level, drop, 1000 * i_pmos, 1000 * i_nmos, UT)


def test_switch_fit_returns_its_device():
    close(fit_switch(*switch_record(), UT), SWITCH)


def test_switch_fit_refuses_a_reversed_sign():
    level, drop, current = switch_record()
    with pytest.raises(FitError):
        fit_switch(level, drop, -current, UT)


def test_switch_fit_refuses_drops_in_millivolts():
    level, drop, current = switch_record()
    with pytest.raises(FitError):
        fit_switch(level, 1000 * drop, current, UT)


@pytest.mark.parametrize("damage", ["nan", "short"])
def test_fits_refuse_a_damaged_record(damage):
    level, drop, current = switch_record()
    if damage == "nan":
        current = current.copy()
        current[5] = math.nan
    else:
        level, drop, current = level[:5], drop[:5], current[:5]
    with pytest.raises(FitError):
        fit_switch(level, drop, current, UT)
    with pytest.raises(FitError):
        fit_diode(level, drop, current, UT)


# bootstrapped diode

def test_diode_fit_returns_its_threshold_and_leak():
    diode = fit_diode(*diode_record(), UT)
    assert diode.vth == pytest.approx(DIODE.vth, abs=0.005)
    assert diode.vth_slope == pytest.approx(DIODE.vth_slope, abs=0.005)
    assert leak(diode, UT) == pytest.approx(leak(DIODE, UT), rel=0.03)


def test_diode_fit_refuses_a_reversed_sign():
    level, drop, current = diode_record()
    with pytest.raises(FitError):
        fit_diode(level, drop, -current, UT)


def test_calibration_finds_a_known_shift_and_slope():
    """A smooth stand-in for the model's vout, falling with the threshold."""
    peaks = np.array([1.0, 1.4, 1.8])

    def outputs(shift, slope):
        threshold = 0.2 + shift + slope * (0.7 * peaks - 1)
        return 0.75 * peaks - threshold - 0.3 * threshold**2

    target = outputs(-0.04, 0.1)
    shift, slope, miss = calibrate_threshold(outputs, target)
    assert shift == pytest.approx(-0.04, abs=1e-3)
    assert slope == pytest.approx(0.1, abs=5e-3)
    assert np.max(np.abs(miss)) < 1e-3


def test_calibration_refuses_a_model_that_rises_with_its_threshold():
    peaks = np.array([1.0, 1.4, 1.8])
    with pytest.raises(FitError, match="does not fall"):
        calibrate_threshold(lambda shift, slope: 0.7 * peaks + shift, 0.7 * peaks - 0.05)


def test_calibration_refuses_a_miss_it_cannot_close():
    peaks = np.array([1.0, 1.4, 1.8])

    def outputs(shift, slope):
        return 0.7 * peaks - shift + np.array([0.0, 0.1, 0.0])

    with pytest.raises(FitError, match="misses"):
        calibrate_threshold(outputs, 0.7 * peaks)


@pytest.mark.parametrize("outputs", [[0.6], [0.6, -0.1, 1.2], [0.6, math.nan, 1.2]])
def test_calibration_refuses_bad_transistor_outputs(outputs):
    with pytest.raises(FitError):
        calibrate_threshold(lambda shift, slope: np.ones(len(outputs)), outputs)


def test_calibration_refuses_a_model_with_the_wrong_number_of_peaks():
    with pytest.raises(FitError, match="outputs"):
        calibrate_threshold(lambda shift, slope: [0.5, 0.8], [0.5, 0.8, 1.1])


# transitions and supply current

def control_record(rising=0.72, falling=0.56, g_cross=4e-6, g_boot=9e-6, step=5e-9):
    """The transition testbench: 0.5 V held, ramp to 1.3 V, held, ramp down to 0.3 V."""
    time = np.arange(0, 80e-6 + step / 2, step)
    vout = np.interp(time, [0, 4e-6, 36e-6, 40e-6, 80e-6], [0.5, 0.5, 1.3, 1.3, 0.3])
    up = time < 40e-6
    high = np.where(up, vout >= rising, vout > falling)
    flag = np.where(high, vout, 0.0)
    i_supply = vout * np.where(high, g_boot, g_cross)
    return time, vout, flag, i_supply


def test_control_fit_returns_both_transitions_and_conductances():
    control = fit_control(*control_record())
    assert control.vt_up == pytest.approx(0.72, abs=0.002)
    assert control.vt_down == pytest.approx(0.56, abs=0.002)
    assert control.g_cross == pytest.approx(4e-6, rel=0.01)
    assert control.g_boot == pytest.approx(9e-6, rel=0.01)


def test_control_fit_keeps_unequal_conductances_in_their_modes():
    control = fit_control(*control_record(g_cross=9e-6, g_boot=4e-6))
    assert control.g_cross == pytest.approx(9e-6, rel=0.01)
    assert control.g_boot == pytest.approx(4e-6, rel=0.01)


def test_control_fit_refuses_a_flag_that_falls_above_where_it_rose():
    with pytest.raises(FitError):
        fit_control(*control_record(rising=0.56, falling=0.72))


def test_control_fit_refuses_a_flag_that_never_falls():
    time, vout, flag, i_supply = control_record()
    with pytest.raises(FitError, match="rise and fall"):
        fit_control(time, vout, np.where(vout >= 0.72, vout, vout * (time > 40e-6)), i_supply)


def test_control_fit_refuses_vout_in_millivolts():
    time, vout, flag, i_supply = control_record()
    with pytest.raises(FitError):
        fit_control(time, 1000 * vout, 1000 * flag, i_supply)


# model card

def test_model_card_round_trip():
    parameters = Parameters(BRIDGE_PMOS, BRIDGE_NMOS, SWITCH, DIODE, Control(0.7, 0.56, 4e-6, 9e-6), 13e-12, 6e-12)
    card = parameters.card()
    assert Parameters.from_card(card).card() == card
    line = parameters.model_line()
    assert line.startswith(".model rectifier_model nourish_bridge ")
    assert "vth_b=0.22 " in line and "c_in=1.3e-11 " in line


def test_model_card_refuses_a_missing_parameter():
    card = Parameters(BRIDGE_PMOS, BRIDGE_NMOS, SWITCH, DIODE, Control(0.7, 0.56, 4e-6, 9e-6), 13e-12, 6e-12).card()
    del card["vt_up"]
    with pytest.raises(FitError, match="vt_up"):
        Parameters.from_card(card)


def test_command_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RunError, match="not set"):
        settings()


def test_leak_command_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert main(["leak"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "not set" in output.err


def test_command_refuses_unknown_arguments(capsys):
    assert main(["leaks"]) == 2
    assert "unknown arguments leaks" in capsys.readouterr().err


# the Verilog-A against these equations

def test_verilog_a_conducts_as_the_fit_assumes(tmp_path):
    """DC current into vout with force_cross high: the model compiled by OpenVAF against the
    Python equations, with vx solved from its own node equation."""
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    subprocess.run(["openvaf", os.path.join(root, "model", "nourish_bridge.va"), "-o", str(tmp_path / "model.osdi")],
                   check=True, capture_output=True)
    parameters = Parameters(BRIDGE_PMOS, BRIDGE_NMOS, SWITCH, DIODE, Control(0.7, 0.56, 0.0, 0.0), 13e-12, 6e-12)
    deck = tmp_path / "check.sp"
    deck.write_text(
        "model check\n"
        + parameters.model_line()
        + "vp rf_p 0 1.2\nvn rf_n 0 0\nvo vout 0 0.9\nvc force_cross 0 1.8\nvb force_boot 0 0\n"
        + "ndut rf_p rf_n vout force_cross force_boot flag 0 rectifier_model\n"
        + ".control\npre_osdi model.osdi\nset num_threads=1\nop\nprint vo#branch\n.endc\n.end\n"
    )
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = [line for line in result.stdout.splitlines() if "vo#branch" in line and "=" in line]
    assert printed, result.stdout
    simulated = float(printed[-1].split("=")[1])

    # vx where M1 and M2 deliver what M5 passes
    low, high = 0.0, 1.2
    for _ in range(100):
        vx = (low + high) / 2
        bridge = p_channel(BRIDGE_PMOS, 1.2, vx, 0.0, UT) + p_channel(BRIDGE_PMOS, 0.0, vx, 1.2, UT)
        switch = p_channel(SWITCH, vx, 0.9, 0.0, UT)
        low, high = (vx, high) if bridge > switch else (low, vx)
    expected = float(p_channel(SWITCH, vx, 0.9, 0.0, UT))
    assert expected > 1e-3
    assert simulated == pytest.approx(expected, rel=0.01)
