"""The datasheet's plots: doc/startup.png, doc/ramp.png and doc/pce_amplitude.png.

python doc/plots.py [SIGNOFF_RUN]   (make plots, after make plot-data, make model-records and a
sign-off run, whose folder defaults to build/signoff/rectifier)
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.crossing import AMPLITUDES, read_figures  # noqa: E402
from measure.metrics import MovingMean  # noqa: E402
from measure.waveform import read_waveform  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
MODES = {"auto": ("automatic", "-"), "cross": ("forced cross", "--"), "boot": ("forced boot", ":")}
PLOTS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
DPI = 100


def startup():
    figure, axes = plt.subplots(1, 2, figsize=(8, 2.8), sharey=False)
    for axis, amplitude in zip(axes, ("0.7", "1.8")):
        for corner in CORNERS:
            wave = read_waveform(PLOTS / f"rectify_{corner}" / "spec" / "rectify" / f"{corner}_vdd_{amplitude}"
                                 / "rectify.dat", ("vout",))
            keep = wave.time <= 10e-6
            axis.plot(1e6 * wave.time[keep], wave["vout"][keep], color=COLOURS[corner], lw=0.4, label=corner)
        axis.set_title(f"{amplitude} V peak", fontsize=9)
        axis.set_xlabel("time (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("vout (V)")
    axes[0].legend(fontsize=8, loc="lower right")
    save(figure, "startup.png")


def ramp():
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 4.2), sharex=True)
    for corner in CORNERS:
        wave = read_waveform(PLOTS / f"sweep_{corner}" / "spec" / "sweep" / corner / "sweep.dat",
                             ("amplitude", "vout", "flag"))
        time = wave.time
        inside = time[time >= time[0] + 1 / 13.56e6]
        pick = inside[:: max(1, len(inside) // 4000)]
        mean_vout = MovingMean(time, wave["vout"])(pick)
        upper.plot(1e6 * pick, mean_vout, color=COLOURS[corner], lw=0.9, label=f"{corner} vout")

        # the flag only means something once the logic runs, above about 0.3 V of vout
        running = wave["vout"] >= 0.3
        step = max(1, int(running.sum()) // 4000)
        flag_high = (wave["flag"] > wave["vout"] / 2)[running][::step]
        lower.step(1e6 * time[running][::step], flag_high, color=COLOURS[corner], lw=0.9, where="post",
                   label=corner)
    amplitude = read_waveform(PLOTS / "sweep_tt" / "spec" / "sweep" / "tt" / "sweep.dat", ("amplitude",))
    upper.plot(1e6 * amplitude.time, amplitude["amplitude"], color="grey", lw=0.8, label="coil amplitude")
    upper.set_ylabel("V (one-period mean)")
    upper.legend(fontsize=7, ncol=4, loc="upper left")
    upper.grid(alpha=0.3)
    lower.set_ylabel("flag")
    lower.set_yticks([0, 1], ["low", "high"])
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    save(figure, "ramp.png")


def model_curves():
    curves = {}
    with open(ROOT / "records" / "model_sweep.csv", newline="") as stream:
        for row in csv.DictReader(stream):
            curves.setdefault((row["corner"], row["mode"]), []).append(
                (float(row["amplitude_v"]), float(row["pce_pct"])))
    return {key: sorted(points) for key, points in curves.items()}


def transistor_points(run):
    points = {}
    for corner in CORNERS:
        for amplitude in AMPLITUDES:
            figures = read_figures(Path(run) / "spec" / "modes" / f"{corner}_vdd_{amplitude}" / "post.log")
            for mode in MODES:
                points.setdefault((corner, mode), []).append((float(amplitude), figures[f"pce_{mode}"]))
    return points


def pce_amplitude(run):
    curves = model_curves()
    points = transistor_points(run)
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for mode, (name, style) in MODES.items():
            amplitude, pce = zip(*curves[corner, mode])
            axis.plot(amplitude, pce, style, color="black", lw=0.9, label=f"{name}, model")
            amplitude, pce = zip(*points[corner, mode])
            axis.plot(amplitude, pce, "o^s"[list(MODES).index(mode)], color=COLOURS[corner], ms=4,
                      mfc="none", label=f"{name}, extracted")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("coil amplitude (V peak)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("PCE (%)")
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, ncol=3, loc="lower center")
    save(figure, "pce_amplitude.png", bottom=0.12)


def save(figure, name, bottom=0.0):
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}")


def main(argv):
    run = argv[0] if argv else ROOT / "build" / "signoff" / "rectifier"
    startup()
    ramp()
    pce_amplitude(run)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
