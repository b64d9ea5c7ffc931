"""Q and f0 from the free ring-down of a band-pass output, by its log decrement."""

import argparse
import math
import sys

import numpy as np

from .waveform import MeasurementError, load, report, settled_mean, window


def half_cycle_peaks(time, deviation):
    """Time, magnitude and lobe length of the largest |deviation| between successive zero crossings."""
    sign = np.sign(deviation)
    crossings = np.flatnonzero(sign[1:] * sign[:-1] < 0) + 1
    # the lobe before the first crossing counts too, since a step response starts with it
    crossings = np.concatenate([[0], crossings])
    peaks = []
    for begin, end in zip(crossings[:-1], crossings[1:]):
        k = begin + int(np.argmax(np.abs(deviation[begin:end])))
        if 0 < k < time.size - 1:
            t, y = time[k - 1:k + 2], np.abs(deviation[k - 1:k + 2])
            a, b, c = np.polyfit(t - t[1], y, 2)
            shift = -b / (2 * a) if a < 0 else 0.0
            if abs(shift) > max(t[2] - t[1], t[1] - t[0]):
                shift = 0.0
            peaks.append((t[1] + shift, max(c - b * b / (4 * a) if a < 0 else y[1], y[1]), time[end] - time[begin]))
    return peaks


def decaying(peaks):
    """The peaks up to the first that is no smaller than the one before it."""
    cut = next((k for k in range(1, len(peaks)) if peaks[k][1] >= peaks[k - 1][1]), len(peaks))
    return peaks[:cut]


def ringdown(time, value, start=None, floor=1e-3, mean=None):
    """(q, f0) of the ring after start, from the decaying peaks above floor volts.

    The largest peak is left out where two or more follow it. A low Q leaves fewer (at Q 1 a
    40 mV step leaves one above 1 mV), and then the largest counts too, so that one decrement
    still gives Q."""
    time, value = window(time, value, start)
    centre = settled_mean(time, value) if mean is None else mean
    peaks = half_cycle_peaks(time, value - centre)
    if not peaks:
        raise MeasurementError("the output never crosses its settled mean")
    first = int(np.argmax([size for _, size, _ in peaks]))
    used = decaying([peak for peak in peaks[first + 1:] if peak[1] > floor])
    if len(used) < 2:
        used = decaying([peak for peak in peaks[first:] if peak[1] > floor])
    if len(used) < 2:
        raise MeasurementError(f"{len(used)} decaying peaks above {floor * 1e3:g} mV from the largest on; two are needed")
    # two peaks pass the decay test about a wrong baseline too, which then makes the later
    # lobe differ from the half period between them
    if len(used) == 2:
        spacing, lobe = used[1][0] - used[0][0], used[1][2]
        if not 0.85 < lobe / spacing < 1.15:
            raise MeasurementError("the last lobe differs from the half period; the baseline is off")
    t = np.array([one[0] for one in used])
    slope, _ = np.polyfit(t, np.log([one[1] for one in used]), 1)
    sigma = -slope
    if sigma <= 0:
        raise MeasurementError("the ring does not decay")
    omega_d = math.pi / float(np.mean(np.diff(t)))
    omega_0 = math.hypot(omega_d, sigma)
    return omega_0 / (2 * sigma), omega_0 / (2 * math.pi)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.ringdown")
    parser.add_argument("file", help="wrdata file of time and band-pass output")
    parser.add_argument("--start", type=float, help="ignore the record before this time (s)")
    parser.add_argument("--floor", type=float, default=1e-3, help="smallest peak used (V)")
    parser.add_argument("--name", default="q", help="figure name for Q; f0 prints as NAME_f0_khz unless NAME is q")
    args = parser.parse_args(argv)

    def figures():
        q, f0 = ringdown(*load(args.file), args.start, args.floor)
        return {args.name: q, f"{'f0' if args.name == 'q' else args.name + '_f0'}_khz": f0 / 1e3}

    return report("ringdown", figures)


if __name__ == "__main__":
    sys.exit(main())
