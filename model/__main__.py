"""Model testbench: block testbenches, the fit, and the fitted model against the transistors.

Run by signoff as a command testbench, once for each corner and amplitude, in $SIGNOFF_DIR.
`python3 -m model leak` runs the output switch's DC testbench alone and prints the leak.
"""

import json
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

from measure.__main__ import format_figure
from measure.benches import rectify
from measure.metrics import last_periods, mean
from measure.waveform import MeasureError, read_waveform
from model.fit import (
    FitError,
    Parameters,
    calibrate_threshold,
    check_capacitance,
    figures,
    fit_bridge,
    fit_control,
    fit_diode,
    fit_switch,
    leak,
    shifted,
    thermal_voltage,
)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "nourish_bridge.va"
BOOT_PEAKS = 3
BOOT_PERIODS = 10
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")


class RunError(Exception):
    """A simulation or a compilation that failed."""


def settings():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set; signoff sets them for a command testbench")
    values = {name: os.environ[name] for name in ENVIRONMENT}
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD"):
        try:
            float(values[name])
        except ValueError:
            raise RunError(f"{name} is not a number ({values[name]!r})") from None
    values["ROOT"] = str(ROOT)
    values["RUN"] = values["SIGNOFF_DIR"]
    return values


def write_deck(name, folder, values):
    """The deck benches/model/NAME.sp with $NAME references filled in, in a folder of its own."""
    text = (DECKS / f"{name}.sp").read_text()

    def fill(match):
        key = match.group(1)
        if key not in values:
            raise RunError(f"benches/model/{name}.sp: ${key} has no value")
        return values[key]

    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(re.sub(r"\$([A-Z_]+)", fill, text))
    return deck


def simulate(name, values):
    folder = Path(values["RUN"]) / name
    deck = write_deck(name, folder, values)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RunError(f"ngspice failed on {deck} (exit {result.returncode}), see {folder / (name + '.log')}")
    return folder


def rectifier_netlist(values):
    """netlists/rectifier.spice without its include, since signoff supplies the core."""
    lines = (ROOT / "netlists" / "rectifier.spice").read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.lower().startswith(".include")]
    (Path(values["RUN"]) / "rectifier.spice").write_text("".join(kept))


def compile_model(values):
    target = Path(values["RUN"]) / "nourish_bridge.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise RunError(f"openvaf failed on {SOURCE}:\n{result.stdout}{result.stderr}")


def output_switch_fits(values, ut):
    """Fits of the cross-coupled switch and of the bootstrapped diode, from one DC testbench."""
    folder = simulate("switch", values)
    wave = read_waveform(folder / "switch.dat", ("level", "drop", "i_cross", "i_boot"), scale="v-sweep")
    return fit_switch(wave["level"], wave["drop"], wave["i_cross"], ut), fit_diode(
        wave["level"], wave["drop"], wave["i_boot"], ut)


def fit(values):
    ut = thermal_voltage(float(values["SIGNOFF_TEMP"]))

    folder = simulate("bridge", values)
    wave = read_waveform(folder / "bridge.dat", ("level", "drop", "i_pmos", "i_nmos"), scale="v-sweep")
    bridge_pmos, bridge_nmos = fit_bridge(wave["level"], wave["drop"], wave["i_pmos"], wave["i_nmos"], ut)

    switch, diode = output_switch_fits(values, ut)

    folder = simulate("transition", values)
    wave = read_waveform(folder / "transition.dat", ("vout", "flag", "i_supply"))
    control = fit_control(wave.time, wave["vout"], wave["flag"], wave["i_supply"])

    folder = simulate("capacitance", values)
    wave = read_waveform(folder / "capacitance.dat", ("c_in", "c_vx"), scale="frequency")
    c_in = check_capacitance("a coil pin", wave["c_in"][0])
    c_vx = check_capacitance("vx", wave["c_vx"][0])

    return Parameters(bridge_pmos, bridge_nmos, switch, diode, control, c_in, c_vx), ut


def mean_outputs(folder):
    names = tuple(f"vout_{peak}" for peak in range(1, BOOT_PEAKS + 1))
    wave = read_waveform(folder / "boot.dat", names)
    window = last_periods(wave.time[0], wave.time[-1], BOOT_PERIODS)
    return [mean(wave.time, wave[name], *window) for name in names]


def calibrate(parameters, values):
    """Threshold of the bootstrapped diode from a transient of the power path, as the calibrated
    parameters with the shift, the slope change and the miss at each peak. The supply current of
    the blocks on vout is left out of the model there, as the testbench has none of them."""
    outputs = mean_outputs(simulate("boot", values))
    folder = Path(values["RUN"]) / "boot_model"
    folder.mkdir(parents=True, exist_ok=True)

    def model_outputs(shift, slope):
        trial = replace(parameters, diode=shifted(parameters.diode, shift, slope),
                        control=replace(parameters.control, g_cross=0.0, g_boot=0.0))
        (folder / "parameters.spice").write_text(trial.model_line())
        return mean_outputs(simulate("boot_model", values))

    shift, slope, miss = calibrate_threshold(model_outputs, outputs)
    return replace(parameters, diode=shifted(parameters.diode, shift, slope)), shift, slope, miss


def leak_main():
    """The reverse leak of the bootstrapped M5 alone, from the output switch's DC fit."""
    try:
        values = settings()
        ut = thermal_voltage(float(values["SIGNOFF_TEMP"]))
        line = format_figure("leak_ua", leak(output_switch_fits(values, ut)[1], ut))
    except (RunError, FitError, MeasureError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    print(line)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["leak"]:
        return leak_main()
    if argv:
        print(f"model: error: unknown arguments {' '.join(argv)}; give none, or leak", file=sys.stderr)
        return 2
    try:
        values = settings()
        run = Path(values["RUN"])
        parameters, ut = fit(values)
        dc_leak = leak(parameters.diode, ut)
        compile_model(values)
        parameters, shift, slope, boot_miss = calibrate(parameters, values)
        (run / "parameters.spice").write_text(parameters.model_line())
        record = {
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
            "temperature": float(values["SIGNOFF_TEMP"]),
            "parameters": parameters.card(),
        }
        (run / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")

        model = rectify(simulate("model", values))
        rectifier_netlist(values)
        transistors = rectify(simulate("transistors", values))

        results = {
            "pce_error": abs(model["pce"] - transistors["pce"]),
            "pce_model": model["pce"],
            "pce_transistors": transistors["pce"],
            "vout_model": model["vout"],
            "vout_transistors": transistors["vout"],
        }
        results.update(figures(parameters, ut))
        results["leak_ua"] = dc_leak
        results["vth_shift_v"] = shift
        results["vth_slope_shift"] = slope
        results["boot_miss_mv"] = 1000 * float(max(abs(boot_miss)))
        results.update(parameters.card())
        lines = [format_figure(name, value) for name, value in results.items()]
    except (RunError, FitError, MeasureError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
