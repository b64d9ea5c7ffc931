import math
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


class Withheld(MeasurementError):
    """Some figures stand and others are withheld; the run still fails."""

    def __init__(self, message, found):
        super().__init__(message)
        self.found = found


def load(path, columns=2):
    """Columns of an ngspice wrdata file; each vector is written as its own scale and value pair."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) < columns or not all(map(math.isfinite, values)):
            raise MeasurementError(f"{path}:{number}: expected {columns} finite columns, got {line.strip()[:60]}")
        rows.append(values[:columns])
    if len(rows) < 8:
        raise MeasurementError(f"{path}: {len(rows)} rows is too short a record")
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasurementError(f"{path}: the scale column runs backwards")
    # ngspice writes a breakpoint twice; the later row stands
    keep = np.append(steps > 0, True)
    return data[keep].T


def first_rise(time, value, level):
    """First time value crosses level upwards, by linear interpolation."""
    above = value >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if rising.size == 0:
        raise MeasurementError(f"the signal never rises through {level:g}")
    k = rising[0]
    return float(time[k] + (level - value[k]) / (value[k + 1] - value[k]) * (time[k + 1] - time[k]))


def window(time, value, start=None, stop=None):
    keep = np.ones(time.size, bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if keep.sum() < 8:
        raise MeasurementError(f"only {keep.sum()} samples between {start} and {stop}")
    return time[keep], value[keep]


def settled_mean(time, value, share=0.2):
    """Time-weighted mean of the last share of the record."""
    begin = time[-1] - share * (time[-1] - time[0])
    t, v = window(time, value, begin)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def level_at(time, value, at):
    """Value at an instant, by linear interpolation; the instant must lie inside the record."""
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"{at * 1e6:.4g} us lies outside the record")
    return float(np.interp(at, time, value))


def calibrated(time, done, error, at, level=0.5):
    """Why the calibration cannot be trusted at an instant, or None when cal_done is high and cal_err low."""
    if level_at(time, done, at) < level:
        return f"cal_done is low at {at * 1e6:.4g} us"
    if level_at(time, error, at) > level:
        return f"cal_err is high at {at * 1e6:.4g} us"
    return None


def report(program, compute):
    """Print each figure that compute() returns as 'name = value', or why there is none, and give the exit code."""
    status = 0
    try:
        found = compute()
    except Withheld as withheld:
        print(f"{program}: {withheld}", file=sys.stderr)
        found, status = withheld.found, 1
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not math.isfinite(value):
            print(f"{program}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return status
