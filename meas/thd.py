"""Total harmonic distortion of a tone over whole periods."""

import argparse
import sys

import numpy as np

from .waveform import MeasurementError, load, report, window


def thd(time, value, frequency, start=None, periods=None, harmonics=9):
    """THD in percent: the rms of harmonics 2 to harmonics over the fundamental."""
    time, value = window(time, value, start)
    count = int((time[-1] - time[0]) * frequency) if periods is None else periods
    if count < 4 or time[0] + count / frequency > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"the record holds fewer than {max(count, 4)} periods after the start")
    points = 256 * count
    grid = time[0] + np.arange(points) * count / frequency / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value) - np.mean(np.interp(grid, time, value))))
    fundamental = spectrum[count]
    if not fundamental > 0:
        raise MeasurementError("no fundamental")
    bins = [count * order for order in range(2, harmonics + 1) if count * order < spectrum.size]
    return 100 * float(np.sqrt(np.sum(spectrum[bins] ** 2)) / fundamental)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.thd")
    parser.add_argument("file", help="wrdata file of time and output")
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--start", type=float)
    parser.add_argument("--periods", type=int)
    parser.add_argument("--name", default="thd_pct")
    args = parser.parse_args(argv)
    return report("thd", lambda: {args.name: thd(*load(args.file), args.frequency, args.start, args.periods)})


if __name__ == "__main__":
    sys.exit(main())
