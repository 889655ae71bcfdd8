#!/usr/bin/env python3
"""Datasheet plots, drawn from the run folders of the last sign-off run and the model sweep."""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import accuracy  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import post  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["ss_cold", "tt", "ff_hot"]
SIZE = (6.0, 3.6)
DPI = 100


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return fig, axes


def legend(axes, other, loc):
    handles, labels = axes.get_legend_handles_labels()
    more_handles, more_labels = other.get_legend_handles_labels()
    axes.legend(handles + more_handles, labels + more_labels, loc=loc, fontsize=8)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": "scripts/plots.py"})
    plt.close(fig)
    print(f"wrote {path}")


def wakeup(runs, out):
    data = measure.read_wrdata(runs / "wakeup" / "tt" / "wakeup.txt", ["v(en)", "v(ready)", *post.OUTPUTS])
    times = [time * 1e6 for time in data["time"]]
    fig, axes = figure()
    for index, name in enumerate(post.OUTPUTS):
        label = "OUT0, OUT2 at 0.3 V" if index == 0 else "OUT1, OUT3 at 1.1 V" if index == 1 else None
        if label:
            axes.plot(times, [abs(value) * 1e6 for value in data[name]], linewidth=1.0, label=label)
    logic = axes.twinx()
    logic.plot(times, data["v(en)"], color="0.5", linewidth=0.8, linestyle="--", label="EN")
    logic.plot(times, data["v(ready)"], color="k", linewidth=0.8, label="READY")
    logic.set_ylabel("V")
    logic.set_ylim(-0.1, 4.0)
    axes.set_ylim(-0.05, 1.4)
    axes.set_xlim(0, 30)
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("output current (µA)")
    axes.set_title("Wake-up from EN, tt, code 8")
    legend(axes, logic, "center right")
    save(fig, out / "wakeup.png")


def ripple(runs, out, corner):
    data = measure.read_wrdata(runs / "ripple" / corner / "ripple.txt", post.OUTPUTS)
    times = data["time"]
    stop = times[-1]
    start = stop - post.RIPPLE_WINDOW
    shown_from = start - 2e-6
    fig, axes = figure()
    for name, label in ((post.OUTPUTS[0], "OUT0 at 0.3 V"), (post.OUTPUTS[1], "OUT1 at 1.1 V")):
        final = abs(measure.average(times, data[name], start, stop))
        shown = [(time, value) for time, value in zip(times, data[name]) if time >= shown_from]
        axes.plot([(time - shown_from) * 1e6 for time, _ in shown],
                  [(abs(value) / final - 1) * 100 for _, value in shown], linewidth=1.0, label=label)
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("deviation from mean (%)")
    axes.set_title(f"Output current under 100 mV p-p, 1 MHz on VDDA, {corner}")
    axes.legend(fontsize=8)
    save(fig, out / "ripple.png")


def temperature(runs, out):
    names = [f"temp{index}" for index in range(len(model.TEMPS))]
    fig, axes = figure()
    for corner, color in zip(CORNERS, ("tab:blue", "tab:green", "tab:red")):
        folder = runs / "model" / corner
        for stem, style in (("transistors", "o"), ("model", "-")):
            path = folder / f"{stem}.log"
            if not path.is_file():
                raise measure.MeasureError(f"{path} is missing")
            currents = accuracy.parse(path.read_text(), names)
            mean = [sum(currents[name]) / 4 * 1e6 for name in names]
            label = f"{corner}, transistors" if stem == "transistors" else f"{corner}, model"
            axes.plot(model.TEMPS, mean, style, color=color, markersize=3.5, linewidth=1.0,
                      fillstyle="none", label=label)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("output current (µA)")
    axes.set_title("Output current at code 8, mean of four outputs")
    axes.legend(fontsize=7, ncol=3, loc="center", bbox_to_anchor=(0.5, 0.6))
    save(fig, out / "temperature.png")


def trim(sweep, out):
    rows = read_csv(sweep / "trim.csv")
    codes = [int(row["code"]) for row in rows]
    fig, axes = figure()
    axes.plot(codes, [float(row["iout_ua"]) for row in rows], "o-", markersize=3.5, linewidth=1.0,
              label="output current, 27 °C, 1.8 V")
    steps = axes.twinx()
    steps.bar([code for code, row in zip(codes, rows) if row["step_pct"]],
              [float(row["step_pct"]) for row in rows if row["step_pct"]], width=0.5, color="0.75",
              label="step")
    steps.set_ylabel("step (%)")
    steps.set_ylim(0, 12)
    axes.set_zorder(steps.get_zorder() + 1)
    axes.patch.set_visible(False)
    axes.set_xlabel("trim code")
    axes.set_ylabel("output current (µA)")
    axes.set_title("Trim transfer, model fitted at tt")
    legend(axes, steps, "upper left")
    save(fig, out / "trim.png")


def read_csv(path):
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise measure.MeasureError(f"{path} has no rows")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/cotbias/spec")
    parser.add_argument("--sweep", default="build/modelsweep")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--ripple-corner", default="ss_cold")
    args = parser.parse_args()
    runs = ROOT / args.runs
    out = ROOT / args.out
    try:
        wakeup(runs, out)
        ripple(runs, out, args.ripple_corner)
        temperature(runs, out)
        trim(ROOT / args.sweep, out)
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
