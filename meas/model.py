"""The real-number model against the transistors on calibrated Q, at signoff's corner.

Short block decks give the model's parameters, the model calibrates in Icarus, and the whole
circuit calibrates on transistors through benches/cal.sp. Both Q figures come from the same
ring-down measurement of their records."""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cal, whole
from .waveform import MeasurementError, Withheld, level_at, load

ROOT = Path(__file__).resolve().parent.parent

SOURCES = ["model/qtrim_model_run.sv", "model/qtrim_section.sv", "model/qtrim_aon_model.sv",
           "rtl/qtrim_clock_gate.sv", "rtl/qtrim_ctrl.sv"]

# block decks and the figures that the model takes from each
BLOCKS = {
    "ota": ("benches/ota.sp", ["ota_vl_half_mv", "ota_vl_mv", "ota_vl_double_mv", "ota_vl_3u_mv"]),
    "sos_ring": ("benches/sos_ring.sp", ["f0_khz", "edge_alpha_half", "edge_alpha", "edge_alpha_double"]),
    "kick": ("benches/kick.sp", ["kick_ring_mv"]),
    "model_edge": ("benches/model_edge.sp", ["edge_alpha_search"]),
    "model_alpha": ("benches/model_alpha.sp", ["alpha_pedestal", "alpha_lsb", "tail_ua"]),
    "detector": ("benches/detector.sp", ["det_notrip_mv", "det_threshold_mv", "det_trip30_us",
                                         "det_release_us"]),
}

# timing of benches/cal.sp, which the model's own run repeats
BEFORE_STEP, RESET_RELEASE, AFTER_STEP = 5e-6, 30.05e-6, 320e-6

# the sos_ring bench runs its section at 1 uA
RING_TAIL = 1e-6


def parameters(found, scale=1.0):
    """The model's plusargs from the figures of the block runs, with the run that gave each.

    found maps a block name to the figures it printed. scale is the I_T factor of the run, and
    picks the edge that sos_ring found at that current."""
    missing = [f"{block}.{name}" for block, (_, names) in BLOCKS.items() for name in names
               if name not in found.get(block, {})]
    if missing:
        raise MeasurementError(f"no figure {missing[0]} from the block runs")
    ota, ring, alpha, detector = (found[name] for name in ("ota", "sos_ring", "model_alpha", "detector"))
    search = found["model_edge"]["edge_alpha_search"]
    edges = {0.5: "edge_alpha_half", 1.0: "edge_alpha", 2.0: "edge_alpha_double"}
    if scale not in edges:
        raise MeasurementError(f"sos_ring gives no edge at {scale:g}x I_T")

    # the node capacitance that puts the ring at f0 with the linear range of a 1 uA cell
    if ring["f0_khz"] <= 0 or ota["ota_vl_mv"] <= 0:
        raise MeasurementError("f0 and V_L must be positive")
    node = RING_TAIL / (2 * math.pi * ring["f0_khz"] * 1e3 * ota["ota_vl_mv"] * 1e-3)

    # the threshold lies between the largest quiet ring and the smallest that trips; the
    # integration time follows from the trip time of a 30 mV ring
    quiet, tripped = detector["det_notrip_mv"], detector["det_threshold_mv"]
    if not 0 < quiet < tripped <= 30:
        raise MeasurementError(f"detector bracket {quiet:g} to {tripped:g} mV does not hold a threshold below 30 mV")
    threshold = math.sqrt(quiet * tripped)
    if detector["det_trip30_us"] <= 0 or detector["det_release_us"] <= 0:
        raise MeasurementError("detector trip and release times must be positive")

    table = [
        ("tail_ua", alpha["tail_ua"], "model_alpha"),
        ("alpha_pedestal", alpha["alpha_pedestal"], "model_alpha"),
        ("alpha_lsb", alpha["alpha_lsb"], "model_alpha"),
        ("vl_half_mv", ota["ota_vl_half_mv"], "ota"),
        ("vl_mv", ota["ota_vl_mv"], "ota"),
        ("vl_double_mv", ota["ota_vl_double_mv"], "ota"),
        ("vl_triple_mv", ota["ota_vl_3u_mv"], "ota"),
        ("node_ff", node * 1e15, "sos_ring f0 and ota V_L"),
        ("edge_alpha", ring[edges[scale]], "sos_ring"),
        ("search_edge", search, "model_edge"),
        ("kick_mv", found["kick"]["kick_ring_mv"], "kick"),
        ("threshold_mv", threshold, "detector"),
        ("integrate_us", detector["det_trip30_us"] * (30 / threshold - 1), "detector"),
        ("release_us", detector["det_release_us"], "detector"),
    ]
    for name, value, _ in table:
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {name} is not finite")
    return table


def build(folder):
    """The model compiled by Icarus into folder."""
    program = Path(folder) / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "qtrim_model_run", "-o", str(program)]
                          + [str(ROOT / source) for source in SOURCES], capture_output=True, text=True)
    if done.returncode or not program.is_file():
        raise MeasurementError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:300]}")
    return program


def simulate(program, plusargs, record, extra=()):
    """One run of the model; the figures it printed, and its record at the path given."""
    arguments = [f"+{name}={value:.9g}" for name, value, _ in plusargs]
    arguments += [f"+record={record}", *extra]
    done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)
    if done.returncode or "error" in done.stdout.lower():
        raise MeasurementError(f"the model failed: {(done.stdout + done.stderr).strip()[:300]}")
    return whole.printed(done.stdout)


def model_q(program, plusargs, folder):
    """Calibrated Q of the model and its code, withheld unless cal_done is high and cal_err low."""
    record = Path(folder) / "model.txt"
    printed = simulate(program, plusargs, record)
    for name in ("cal_done", "cal_err", "code"):
        if name not in printed:
            raise MeasurementError(f"the model printed no {name}")
    found = {"code_model": printed["code"], "cal_err_model": printed["cal_err"]}
    try:
        figures = cal.figures(record, BEFORE_STEP, RESET_RELEASE, AFTER_STEP)
    except Withheld as withheld:
        raise Withheld(f"q_model {withheld}", found) from None
    found["q_model"] = figures["q_after"]
    return found


def error_pct(model, transistor):
    if transistor <= 0 or model <= 0:
        raise MeasurementError("Q must be positive")
    return 100 * abs(model - transistor) / transistor


def environment():
    try:
        return tuple(os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set; this runs as a signoff command bench") from None


def block_runs(header, netlist, folder):
    # every deck runs in the same folder, beside signoff's .spiceinit; their records have their own names
    return {name: whole.printed(whole.run(whole.compose(ROOT / deck, header, netlist), folder, name))
            for name, (deck, _) in BLOCKS.items()}


def transistor_q(header, netlist, folder):
    whole.run(whole.compose(ROOT / "benches/cal.sp", header, netlist), folder, "cal")
    figures = cal.figures(folder / "cal.txt", BEFORE_STEP, RESET_RELEASE, AFTER_STEP)
    time, _, _, code, _ = load(folder / "cal.txt", 5)
    return {"code_transistor": round(level_at(time, code, AFTER_STEP)), "q_transistor": figures["q_after"]}


def compare():
    header, netlist, folder = environment()
    folder = Path(folder)
    # the whole circuit and the block decks run side by side, two ngspice processes at most
    with ThreadPoolExecutor(max_workers=2) as pool:
        whole_run = pool.submit(transistor_q, header, netlist, folder)
        blocks = pool.submit(block_runs, header, netlist, folder)
        found = blocks.result()
        table = parameters(found)
        for name, value, source in table:
            print(f"{name} = {value:.6g}")
            print(f"note: {name} from {source}")
        model = model_q(build(folder), table, folder)
        transistor = whole_run.result()
    figures = {**model, **transistor}
    figures["q_error_pct"] = error_pct(figures["q_model"], figures["q_transistor"])
    return figures


def report(compute):
    try:
        found = compute()
    except Withheld as withheld:
        for name, value in withheld.found.items():
            print(f"{name} = {value:.6g}")
        print(f"model: {withheld}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.model")
    parser.parse_args(argv)
    return report(compare)


if __name__ == "__main__":
    sys.exit(main())
