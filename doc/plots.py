"""Writes the datasheet's plots (doc/cal_tt.png, doc/q_code.png, doc/q_it.png) from a signoff run folder."""

import argparse
import csv
import re
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = ["tt", "ss_cold", "ff_hot"]


def calibration(run, target, source):
    data = np.loadtxt(run / "spec" / "cal" / "tt" / "cal.txt")
    time = data[:, 0] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=110)
    upper.plot(time, data[:, 1] * 1e3, lw=0.6)
    upper.set_ylabel("bp (mV)")
    upper.set_title(f"power-on calibration at tt, whole circuit ({source})")
    lower.step(time, data[:, 3], where="post", lw=0.8, color="tab:red")
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def printed(path):
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", path.read_text())}


def finish(figure, axes, title, target):
    axes.set_title(title)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def q_code(runs, target, source):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=110)
    for corner in CORNERS:
        found = printed(runs / f"qcode_{corner}" / "spec" / "qcode" / corner / "command.log")
        codes = sorted(int(name.split("_")[-1]) for name in found if name.startswith("q_code_"))
        if not codes:
            raise SystemExit(f"the qcode run at {corner} printed no q_code figure")
        axes.plot(codes, [found[f"q_code_{code}"] for code in codes], "o-", ms=3, label=corner)
    axes.axhspan(1.7, 2.3, color="green", alpha=0.08)
    axes.set_xlabel("alpha code")
    axes.set_ylabel("Q")
    finish(figure, axes, f"Q against code, sos, bias and alpha_dac ({source})", target)


def q_current(run, target, source):
    rows = {}
    with open(run / "spec" / "values.csv") as stream:
        for row in csv.DictReader(stream):
            rows.setdefault(row["row"], {})[row["where"]] = float(row["value"])
    scales = [(0.5, "q_half_it"), (1.0, "q_cal"), (2.0, "q_double_it")]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=110)
    for corner in CORNERS:
        values = [rows.get(row, {}).get(corner, np.nan) for _, row in scales]
        axes.plot([scale for scale, _ in scales], values, "o-", ms=4, label=corner)
    samples = list(rows.get("q_cal_mismatch", {}).values())
    if samples:
        axes.plot(np.full(len(samples), 1.0), samples, "k.", ms=3, label="tt mismatch samples")
    axes.axhspan(1.65, 2.35, color="green", alpha=0.08)
    axes.set_xscale("log")
    axes.set_xticks([0.5, 1, 2], ["0.5x", "1x", "2x"])
    axes.xaxis.set_minor_locator(matplotlib.ticker.NullLocator())
    axes.set_ylim(1.5, 2.5)
    axes.set_xlabel("I_T, relative to the calibration")
    axes.set_ylabel("Q")
    finish(figure, axes, f"Q against I_T at the retained code, whole circuit ({source})", target)


def main():
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("run", nargs="?", default="build/signoff/sutqtrim", help="signoff run folder")
    parser.add_argument("--qcode", default="build/signoff", help="folder of the qcode runs, qcode_CORNER")
    parser.add_argument("--source", default="extracted core", help="netlist named in the titles")
    args = parser.parse_args()
    run = Path(args.run)
    calibration(run, HERE / "cal_tt.png", args.source)
    q_code(Path(args.qcode), HERE / "q_code.png", args.source)
    q_current(run, HERE / "q_it.png", args.source)


if __name__ == "__main__":
    main()
