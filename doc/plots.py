"""Writes the datasheet's plots, doc/cal_tt.png and doc/q_corners.png, from a signoff run folder."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent


def calibration(run, target):
    data = np.loadtxt(run / "spec" / "cal" / "tt" / "cal.txt")
    time = data[:, 0] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=110)
    upper.plot(time, data[:, 1] * 1e3, lw=0.6)
    upper.set_ylabel("bp (mV)")
    upper.set_title("power-on calibration at tt, whole circuit (schematic)")
    lower.step(time, data[:, 3], where="post", lw=0.8, color="tab:red")
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def corners(run, target):
    rows = {}
    with open(run / "spec" / "values.csv") as stream:
        for row in csv.DictReader(stream):
            rows.setdefault(row["row"], []).append((row["where"], float(row["value"])))
    groups = [("q_cal", "1x I_T"), ("q_half_it", "0.5x I_T"), ("q_double_it", "2x I_T")]
    names = ["tt", "ss_cold", "ff_hot"]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=110)
    width = 0.25
    for index, (row, label) in enumerate(groups):
        values = [next((value for where, value in rows.get(row, []) if where == name), np.nan) for name in names]
        axes.bar(np.arange(3) + (index - 1) * width, values, width, label=label)
    samples = [value for where, value in rows.get("q_cal_mismatch", [])]
    if samples:
        axes.plot(np.full(len(samples), -0.35), samples, "k.", ms=4, label="tt mismatch samples")
    axes.axhspan(1.7, 2.3, color="green", alpha=0.08)
    axes.set_xticks(range(3), names)
    axes.set_ylim(1.4, 2.6)
    axes.set_ylabel("Q after trim")
    axes.set_title("trimmed Q, whole circuit (schematic)")
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("run", nargs="?", default="build/signoff/sutqtrim", help="signoff run folder")
    args = parser.parse_args()
    run = Path(args.run)
    calibration(run, HERE / "cal_tt.png")
    corners(run, HERE / "q_corners.png")


if __name__ == "__main__":
    main()
