"""Settling of a tone's envelope to within a band in dB of its final amplitude."""

import argparse
import sys

import numpy as np

from .waveform import MeasurementError, load, report, window


def envelope(time, value, frequency, start):
    """(centre times, peak-to-peak halves) over successive whole periods after start."""
    period = 1.0 / frequency
    count = int((time[-1] - start) / period)
    if count < 6:
        raise MeasurementError(f"{count} periods after the start; six or more are needed")
    grid = start + np.arange(count * 64 + 1) * period / 64
    samples = np.interp(grid, time, value)[:-1].reshape(count, 64)
    amplitude = (samples.max(axis=1) - samples.min(axis=1)) / 2
    centres = start + (np.arange(count) + 0.5) * period
    return centres, amplitude


def settle_time(time, value, frequency, start, band_db=1.0, final_periods=5):
    """Seconds from start until the envelope stays within band_db of its mean over the last final_periods."""
    time, value = window(time, value, start)
    centres, amplitude = envelope(time, value, frequency, start)
    final = float(np.mean(amplitude[-final_periods:]))
    if not final > 0:
        raise MeasurementError("the tone has no final amplitude")
    error_db = np.abs(20 * np.log10(np.maximum(amplitude, 1e-30) / final))
    outside = np.flatnonzero(error_db > band_db)
    if outside.size == 0:
        return 0.0
    if outside[-1] >= len(amplitude) - final_periods:
        raise MeasurementError("the envelope is still moving in the periods that define its final value")
    # the period after the last one outside the band is the first to stay in
    return float(centres[outside[-1]] + 0.5 / frequency - start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.settle")
    parser.add_argument("file", help="wrdata file of time and output")
    parser.add_argument("--start", type=float, required=True, help="instant the time counts from (s)")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency (Hz)")
    parser.add_argument("--band-db", type=float, default=1.0)
    parser.add_argument("--name", default="gain_settle_us")
    args = parser.parse_args(argv)
    return report("settle", lambda: {args.name: settle_time(*load(args.file), args.frequency, args.start, args.band_db) * 1e6})


if __name__ == "__main__":
    sys.exit(main())
