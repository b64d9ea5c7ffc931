"""Phase margin from a loop gain written by ngspice's wrdata (frequency, real, imaginary)."""

import argparse
import math
import sys

import numpy as np

from .waveform import MeasurementError, load, report


def phase_margin(frequency, loop_gain):
    """(margin in degrees, unity-gain frequency) of the worst crossing of |T| = 1.

    T is the loop gain whose closed loop is 1/(1 + T), so its phase starts near 0 at low frequency
    for negative feedback.
    """
    magnitude = np.abs(loop_gain)
    if not magnitude[0] > 1:
        raise MeasurementError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so it has no unity-gain crossing")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * round(phase[0] / 360)
    crossings = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if crossings.size == 0:
        raise MeasurementError("the loop gain stays above 1 over the whole sweep")
    found = []
    for k in crossings:
        share = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
        at = math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))
        found.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), at))
    return min(found)


def from_file(path, negate=False):
    frequency, real, imaginary = load(path, 3)
    gain = real + 1j * imaginary
    return phase_margin(frequency, -gain if negate else gain)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.phase_margin")
    parser.add_argument("files", nargs="+", help="wrdata files of the loop gain; the worst margin is printed")
    parser.add_argument("--negate", action="store_true", help="the files hold the return ratio -T")
    parser.add_argument("--name", default="pm_deg")
    args = parser.parse_args(argv)

    def figures():
        margin, frequency = min(from_file(path, args.negate) for path in args.files)
        return {args.name: margin, f"{args.name.removesuffix('_deg')}_ugf_mhz": frequency / 1e6}

    return report("phase_margin", figures)


if __name__ == "__main__":
    sys.exit(main())
