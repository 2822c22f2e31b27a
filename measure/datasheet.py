"""Electrical characteristics for the datasheet, from the folder of a sign-off run.

python3 -m measure.datasheet RUN prints the tables of doc/datasheet.rst (electrical
characteristics, model parameters, model against transistors), where RUN is the folder
that `signoff run signoff/rectifier.toml` leaves (build/signoff/rectifier).
"""

import sys
from pathlib import Path

from measure.crossing import CORNERS, read_figures, table_main
from measure.waveform import MeasureError

# label, testbench, coil amplitude (None: the corner's own), figure, unit, decimals
CHARACTERISTICS = (
    ("PCE, automatic mode, 0.85 V peak", "rectify", "0.85", "pce", "%", 1),
    ("PCE, automatic mode, 1.3 V peak", "modes", "1.3", "pce_auto", "%", 1),
    ("PCE, automatic mode, 1.8 V peak", "rectify", "1.8", "pce", "%", 1),
    ("VCE, 0.7 V peak", "rectify", "0.7", "vce", "%", 1),
    ("vout, 0.7 V peak", "rectify", "0.7", "vout", "V", 3),
    ("vout, 1.8 V peak", "rectify", "1.8", "vout", "V", 3),
    ("vout ripple, peak to peak, 1.8 V peak", "rectify", "1.8", "ripple_mv", "mV", 0),
    ("reverse charge, share of forward charge, 1.8 V peak", "rectify", "1.8", "reverse_pct", "%", 1),
    ("start-up to 90 % of vout, 0.7 V peak", "rectify", "0.7", "t90_us", "us", 2),
    ("start-up to 90 % of vout, 1.8 V peak", "rectify", "1.8", "t90_us", "us", 2),
    ("rising transition (vout, flag goes high)", "sweep", None, "vt_up", "V", 3),
    ("falling transition (vout, flag goes low)", "sweep", None, "vt_down", "V", 3),
    ("automatic less the better forced mode, 1.1 V peak", "modes", "1.1", "auto_vs_best", "points", 1),
    ("vout dip at a mode change, 1.8 V peak", "modes", "1.8", "droop_mv", "mV", 0),
    ("vout less gate of M5, forced boot, 1.8 V peak", "modes", "1.8", "boot_gate_drop_v", "V", 2),
    ("cross back high after a fall from 1.8 to 0.7 V peak", "fall", None, "cross_return_us", "us", 1),
    ("model PCE less transistors' PCE, 0.85 V peak", "model", "0.85", "pce_model_less", "points", 1),
    ("model PCE less transistors' PCE, 1.8 V peak", "model", "1.8", "pce_model_less", "points", 1),
)

# files that hold a testbench's figures: a deck's post-processing, or a command's own output
FIGURE_FILES = ("post.log", "command.log")


def figures_of(run, bench, corner, amplitude):
    folder = Path(run) / "spec" / bench / (f"{corner}_vdd_{amplitude}" if amplitude else corner)
    for name in FIGURE_FILES:
        if (folder / name).is_file():
            figures = read_figures(folder / name)
            if "pce_model" in figures and "pce_transistors" in figures:
                figures["pce_model_less"] = figures["pce_model"] - figures["pce_transistors"]
            return figures
    raise MeasureError(f"{folder}: no {' or '.join(FIGURE_FILES)}")


def spread(run, bench, amplitude, figure):
    """The figure at tt, and its least and greatest value over the corners."""
    values = {}
    for corner in CORNERS:
        figures = figures_of(run, bench, corner, amplitude)
        if figure not in figures:
            raise MeasureError(f"{bench} at {corner}: no figure {figure}")
        values[corner] = figures[figure]
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    return values["tt"], (values[low], low), (values[high], high)


# model parameters, as the model testbench prints them at 1.8 V peak: name, figure, decimals
MODEL_PARAMETERS = (
    ("beta_p (A/V2)", "beta_p", 3), ("vt_p (V)", "vt_p", 3), ("n_p", "n_p", 2),
    ("beta_n (A/V2)", "beta_n", 3), ("vt_n (V)", "vt_n", 3), ("n_n", "n_n", 2),
    ("beta_s (A/V2)", "beta_s", 3), ("vt_s (V)", "vt_s", 3), ("n_s", "n_s", 2),
    ("beta_b (A/V2)", "beta_b", 3), ("vth_b (V)", "vth_b", 3), ("vth_b_slope", "vth_b_slope", 3),
    ("n_b", "n_b", 2), ("g_off (uS/V)", "g_off_us", 2),
    ("vt_up (V)", "vt_up", 3), ("vt_down (V)", "vt_down", 3),
    ("g_cross (uS)", "g_cross_us", 2), ("g_boot (uS)", "g_boot_us", 2),
    ("c_in (pF)", "c_in_pf", 2), ("c_vx (pF)", "c_vx_pf", 2),
    ("path resistance at 0.85 V of drive (ohm)", "r_path_ohm", 1),
    ("reverse leak, bootstrapped, DC fit (uA)", "leak_ua", 1),
    ("worst miss of the boot calibration (mV)", "boot_miss_mv", 1),
)
MODEL_AMPLITUDES = ("0.85", "1.8")


def model_figures(run, corner, amplitude):
    figures = figures_of(run, "model", corner, amplitude)
    if "g_off" in figures:
        figures["g_off_us"] = 1e6 * figures["g_off"]
    return figures


def model_parameters(run):
    rows = []
    found = {corner: model_figures(run, corner, "1.8") for corner in CORNERS}
    for label, figure, decimals in MODEL_PARAMETERS:
        cells = [label]
        for corner in CORNERS:
            if figure not in found[corner]:
                raise MeasureError(f"model at {corner}: no figure {figure}")
            cells.append(f"{found[corner][figure]:.{decimals}f}")
        rows.append(tuple(cells))
    return grid(("Parameter", *CORNERS), rows)


def model_agreement(run):
    rows = []
    for corner in CORNERS:
        for amplitude in MODEL_AMPLITUDES:
            figures = model_figures(run, corner, amplitude)
            model, transistors = figures["pce_model"], figures["pce_transistors"]
            rows.append((corner, amplitude, f"{transistors:.1f}", f"{model:.1f}", f"{model - transistors:+.1f}",
                         f"{figures['vout_transistors']:.3f}", f"{figures['vout_model']:.3f}"))
    return grid(("Corner", "Amplitude (V peak)", "PCE, extracted (%)", "PCE, model (%)", "Difference (points)",
                 "vout, extracted (V)", "vout, model (V)"), rows)


def table(run):
    rows = []
    for label, bench, amplitude, figure, unit, decimals in CHARACTERISTICS:
        typical, (low, low_corner), (high, high_corner) = spread(run, bench, amplitude, figure)
        rows.append((label, f"{low:.{decimals}f} ({low_corner})", f"{typical:.{decimals}f}",
                     f"{high:.{decimals}f} ({high_corner})", unit))
    return grid(("Characteristic", "Min", "Typ (tt)", "Max", "Unit"), rows)


def grid(header, rows):
    """A simple reStructuredText table."""
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def tables(run):
    return "\n\n".join((table(run), model_parameters(run), model_agreement(run)))


def main(argv=None):
    return table_main("measure.datasheet", tables, argv)


if __name__ == "__main__":
    sys.exit(main())
