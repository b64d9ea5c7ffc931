"""Figures of the calibration bench from its record (time, bp, cal_done, code, cal_err).

With --deck it runs as a signoff command bench: the whole-circuit deck first, at the corner and
sample of $SIGNOFF_HEADER, then the figures of its record."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .quiet import quiet_time
from .ringdown import ringdown
from . import logic_idle, whole
from .waveform import MeasurementError, Withheld, calibrated, first_rise, load, report, window


def figures(path, before_step, reset_release, after_step, stop=None):
    time, bp, done, _, error = load(path, 5)
    done_at = first_rise(time, done, done.max() / 2)
    if not reset_release < done_at < after_step:
        raise MeasurementError(f"cal_done rises at {done_at * 1e6:.4g} us, outside the search")
    found = {}
    # the untrimmed ring says nothing of the trim, so a failed q_before only goes to the log
    try:
        found["q_before"], found["f0_before_khz"] = ringdown(*window(time, bp, before_step, reset_release), start=before_step)
        found["f0_before_khz"] /= 1e3
    except MeasurementError as failure:
        print(f"cal: q_before not measured: {failure}", file=sys.stderr)
    found["quiet_us"] = quiet_time(*window(time, bp, done_at, after_step), start=done_at) * 1e6

    # a search that failed leaves an old code, whose Q says nothing of the calibration
    problem = calibrated(time, done, error, after_step)
    if problem:
        raise Withheld(f"q_after withheld, {problem}", found)
    found["q_after"], found["f0_khz"] = ringdown(*window(time, bp, after_step, stop), start=after_step)
    found["f0_khz"] /= 1e3
    return found


ROUTED = Path(__file__).resolve().parent.parent / "build" / "flow" / "qtrim_ctrl.cdl"


def run_deck(deck, routed=ROUTED):
    """The whole-circuit deck in $SIGNOFF_DIR, and at tt without mismatch the routed logic idling.

    The co-simulated logic draws nothing, so the supply row adds the routed netlist's own idle
    current from vddd. That deck costs about seven minutes of CPU, and the row holds at tt alone,
    so it runs only there, beside the whole-circuit deck so that the bench ends no later than it."""
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set; --deck runs as a signoff command bench") from None
    text = whole.compose(deck, header, netlist)
    if os.environ.get("SIGNOFF_CORNER") != "tt" or os.environ.get("SIGNOFF_SEED"):
        return whole.printed(whole.run(text, folder, "run"))
    with ThreadPoolExecutor(max_workers=1) as pool:
        idle = pool.submit(logic_idle.idle_current, header, routed, folder, logic_idle.header_vddd(header))
        found = whole.printed(whole.run(text, folder, "run"))
        found["i_logic_idle_ua"] = idle.result() * 1e6
    missing = [name for name in ("i_vdd_ua", "i_vddd_pins_ua") if name not in found]
    if missing:
        raise MeasurementError(f"the deck printed no {missing[0]}")
    found["i_active_ua"] = found["i_vdd_ua"] + found["i_vddd_pins_ua"] + found["i_logic_idle_ua"]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.cal")
    parser.add_argument("file", nargs="?", help="record written by the bench (default: $SIGNOFF_DIR/cal.txt)")
    parser.add_argument("--deck", help="run this whole-circuit deck first, as a signoff command bench")
    parser.add_argument("--before-step", type=float, required=True, help="step applied in reset (s)")
    parser.add_argument("--reset-release", type=float, required=True, help="por_n release (s)")
    parser.add_argument("--after-step", type=float, required=True, help="step applied after calibration (s)")
    args = parser.parse_args(argv)
    path = args.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "cal.txt"
    if args.deck:
        status = report("cal", lambda: run_deck(args.deck))
        if status:
            return status
    return report("cal", lambda: figures(path, args.before_step, args.reset_release, args.after_step))


if __name__ == "__main__":
    sys.exit(main())
