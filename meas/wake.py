"""Figures of the wake bench from its record (time, bp, cal_done, cal_err, pd)."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .quiet import quiet_time
from .ringdown import ringdown
from .settle import settle_time
from .waveform import MeasurementError, Withheld, calibrated, first_rise, load, report, settled_mean, window


def transients(time, bp, pd, wake, tone_stop, quiet_wakes):
    """What the next stage sees on bp: its drift over the first sleep, about the awake mean, and
    the step and settling time at each later wake (a wake time and the end of its quiet stretch)."""
    awake = settled_mean(*window(time, bp, tone_stop - 20e-6, tone_stop), share=1.0)
    asleep = first_rise(time, pd, pd.max() / 2)
    if not asleep < wake:
        raise MeasurementError(f"pd first rises at {asleep * 1e6:.4g} us, after the wake")
    found = {"sleep_drift_mv": float(np.max(np.abs(window(time, bp, asleep, wake)[1] - awake))) * 1e3}
    steps, quiet = [], []
    for start, stop in quiet_wakes:
        t, v = window(time, bp, start, stop)
        steps.append(float(np.max(np.abs(v - settled_mean(t, v)))))
        quiet.append(quiet_time(t, v, start, hold=1e-6))
    found["wake_step_mv"] = max(steps) * 1e3
    found["wake_quiet_us"] = max(quiet) * 1e6
    return found


def figures(path, wake, tone_stop, half_step, half_stop, double_step, half_wake, double_wake, frequency=1e6):
    time, bp, done, error, pd = load(path, 5)
    found = {"gain_settle_us": settle_time(*window(time, bp, wake, tone_stop), frequency, wake) * 1e6}
    found.update(transients(time, bp, pd, wake, tone_stop, ((half_wake, half_step), (double_wake, double_step))))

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
    parser.add_argument("--half-wake", type=float, required=True, help="pd_req falls, 0.5x (s)")
    parser.add_argument("--double-wake", type=float, required=True, help="pd_req falls, 2x (s)")
    args = parser.parse_args(argv)
    path = args.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "wake.txt"
    return report("wake", lambda: figures(path, args.wake, args.tone_stop, args.half_step, args.half_stop, args.double_step,
                                                  args.half_wake, args.double_wake))


if __name__ == "__main__":
    sys.exit(main())
