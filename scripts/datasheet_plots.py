#!/usr/bin/env python3
"""Draw the datasheet's plots from the run folders that `signoff run` leaves.

Run from the repository root after a whole sign-off run: python3 scripts/datasheet_plots.py
Each plot names the run folders it was drawn from.
"""

import argparse
import pathlib
import sys

import numpy

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "sigma_rail" / "spec"
OUTPUT = ROOT / "doc" / "plots"

CORNERS = ("tt_1p20V_27C", "ss_1p08V_m40C", "ff_1p32V_85C")

# (bench, run folder, label)
TRIM_RUNS = [("trim_sweep", corner, corner) for corner in CORNERS]
STEP_RUNS = [("load_step", "tt_1p20V_27C_vdd_1.08", "tt, 27 C, 1.08 V"),
             ("load_step", "ss_1p08V_m40C_temp_85_vdd_1.08", "ss, 85 C, 1.08 V"),
             ("load_step", "ff_1p32V_85C_vdd_1.08", "ff, 85 C, 1.08 V")]
PSRR_RUNS = [("psrr", "tt_1p20V_27C_cload_1e-10_temp_85_vdd_1.08", "tt, 85 C, 1.08 V"),
             ("psrr", "ss_1p08V_m40C_cload_1e-10_temp_85_vdd_1.08", "ss, 85 C, 1.08 V"),
             ("psrr", "ff_1p32V_85C_cload_1e-10_temp_-40_vdd_1.32", "ff, -40 C, 1.32 V")]
WAKE_RUNS = [("wake", f"{corner}_vdd_1.08", corner.split("_")[0] + ", 1.08 V") for corner in CORNERS]


class PlotError(RuntimeError):
    pass


def read_columns(path):
    """The x and y columns of an ngspice wrdata file."""
    if not path.is_file():
        raise PlotError(f"missing {path}; run the sign-off first")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < 2 or not numpy.all(numpy.isfinite(data[:, :2])):
        raise PlotError(f"{path} holds no usable curve")
    return data[:, 0], data[:, 1]


def source_note(runs):
    names = ", ".join(f"{bench}/{folder}" for bench, folder, _ in runs)
    return f"signoff run, extracted core: {names}"


def figure():
    fig, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.grid(True, alpha=0.3)
    return fig, axes


def finish(fig, runs, name):
    fig.text(0.01, 0.01, source_note(runs), fontsize=5, color="0.4")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(OUTPUT / name)
    plt.close(fig)


def code_levels(time, volts, window=2e-6, average=0.4e-6):
    """VOUT at each code of the trim sweep: the mean of the last 0.4 us of its 2 us window."""
    levels = []
    for code in range(32):
        end = (code + 1) * window
        inside = (time >= end - average) & (time <= end)
        if inside.sum() < 2:
            raise PlotError(f"the trim sweep has no points in the window of code {code}")
        levels.append(numpy.trapezoid(volts[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return numpy.arange(32), numpy.array(levels)


def plot_trim(runs):
    fig, axes = figure()
    for bench, folder, label in runs:
        time, volts = read_columns(runs_root / bench / folder / "trim_sweep_vout.txt")
        codes, levels = code_levels(time, volts)
        axes.plot(codes, levels, marker=".", label=label)
    axes.axhline(0.9, color="0.5", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("VOUT against trim code, VREF 0.6 V, 1 mA")
    axes.legend(fontsize=7)
    finish(fig, runs, "vout_code.png")


def plot_curves(runs, data_file, name, title, xlabel, ylabel, x_scale=1.0, log_x=False, marker_x=None):
    """One curve for each run, read from the same file in each run folder."""
    fig, axes = figure()
    for bench, folder, label in runs:
        x, y = read_columns(runs_root / bench / folder / data_file)
        (axes.semilogx if log_x else axes.plot)(x * x_scale, y, label=label, linewidth=0.9)
    if marker_x is not None:
        axes.axvline(marker_x, color="0.5", linewidth=0.8)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.legend(fontsize=7)
    finish(fig, runs, name)


def main():
    global runs_root
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS,
                        help="the spec folder of a sign-off run")
    arguments = parser.parse_args()
    runs_root = arguments.runs
    OUTPUT.mkdir(parents=True, exist_ok=True)
    try:
        plot_trim(TRIM_RUNS)
        plot_curves(STEP_RUNS, "load_step_vout.txt", "load_step.png",
                    "Load step 0 to 10 mA and back in 100 ns, 100 pF", "time (us)", "VOUT (V)",
                    x_scale=1e6)
        plot_curves(PSRR_RUNS, "psrr_curve.txt", "psrr.png", "Supply rejection at 10 mA, 100 pF",
                    "frequency (Hz)", "VOUT / VIN (dB)", log_x=True, marker_x=1e5)
        plot_curves(WAKE_RUNS, "wake_vout.txt", "wake.png", "Wake-up from EN, 1 mA into 100 pF",
                    "time (us), EN rises at 1 us", "VOUT (V)", x_scale=1e6, marker_x=1.0)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


runs_root = RUNS

if __name__ == "__main__":
    sys.exit(main())
