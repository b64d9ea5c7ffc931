"""Figures of the wake bench from its record (time, bp, cal_done, cal_err)."""

import argparse
import os
import sys
from pathlib import Path

from .ringdown import ringdown
from .settle import settle_time
from .waveform import Withheld, calibrated, load, report, window


def figures(path, wake, tone_stop, half_step, half_stop, double_step, frequency=1e6):
    time, bp, done, error = load(path, 4)
    found = {"gain_settle_us": settle_time(*window(time, bp, wake, tone_stop), frequency, wake) * 1e6}

    # Q of a code that no good search stored is withheld
    problems = [problem for problem in (calibrated(time, done, error, at) for at in (half_step, double_step)) if problem]
    if problems:
        raise Withheld(f"q_half_it and q_double_it withheld, {problems[0]}", found)
    found["q_half_it"], found["f0_half_khz"] = ringdown(*window(time, bp, half_step, half_stop), start=half_step)
    found["q_double_it"], found["f0_double_khz"] = ringdown(*window(time, bp, double_step), start=double_step)
    found["f0_half_khz"] /= 1e3
    found["f0_double_khz"] /= 1e3
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.wake")
    parser.add_argument("file", nargs="?", help="record written by the bench (default: $SIGNOFF_DIR/wake.txt)")
    parser.add_argument("--wake", type=float, required=True, help="pd_req falls, 1x (s)")
    parser.add_argument("--tone-stop", type=float, required=True)
    parser.add_argument("--half-step", type=float, required=True)
    parser.add_argument("--half-stop", type=float, required=True)
    parser.add_argument("--double-step", type=float, required=True)
    args = parser.parse_args(argv)
    path = args.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "wake.txt"
    return report("wake", lambda: figures(path, args.wake, args.tone_stop, args.half_step, args.half_stop, args.double_step))


if __name__ == "__main__":
    sys.exit(main())
