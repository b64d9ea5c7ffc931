"""Time from a start instant until a waveform stays within a band about its settled mean."""

import argparse
import sys

import numpy as np

from .waveform import MeasurementError, load, report, settled_mean, window


def quiet_time(time, value, start, band=1e-3, mean=None, hold=5e-6):
    """Seconds from start until |value - mean| stays below band to the end of the record.

    The record must go on for hold seconds after that instant, or the answer is not known.
    """
    time, value = window(time, value, start)
    centre = settled_mean(time, value) if mean is None else mean
    outside = np.flatnonzero(np.abs(value - centre) >= band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if time[-1] - time[last] < hold:
        raise MeasurementError(f"the output is {abs(value[last] - centre) * 1e3:.3g} mV from its mean less than {hold * 1e6:g} us before the end of the record")
    # crossing back into the band, between the last sample outside and the next
    deviation = np.abs(value[last:last + 2] - centre)
    share = (deviation[0] - band) / (deviation[0] - deviation[1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.quiet")
    parser.add_argument("file", help="wrdata file of time and output")
    parser.add_argument("--start", type=float, required=True, help="instant the time counts from (s)")
    parser.add_argument("--band", type=float, default=1e-3, help="half width of the band (V)")
    parser.add_argument("--name", default="quiet_us")
    args = parser.parse_args(argv)
    return report("quiet", lambda: {args.name: quiet_time(*load(args.file), args.start, args.band) * 1e6})


if __name__ == "__main__":
    sys.exit(main())
