"""Calibration yield of the real-number model over fixed-seed mismatch draws at tt.

The nominal parameters are those that the model bench printed at tt; the spreads come from the
block benches run over mismatch samples (signoff sim ... --samples N), and from
benches/model_alpha.sp run with each sample's corner header."""

import argparse
import math
import re
import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model, whole
from .ringdown import ringdown
from .waveform import MeasurementError, calibrated, load, window

ROOT = Path(__file__).resolve().parent.parent

# calibrated Q at 1x I_T, and Q from the retained code at 0.5x and 2x
LIMITS = {1.0: (1.7, 2.3), 0.5: (1.65, 2.35), 2.0: (1.65, 2.35)}
EDGES = {0.5: "edge_alpha_half", 1.0: "edge_alpha", 2.0: "edge_alpha_double"}
LEAST_SAMPLES = 5


def nominal(log):
    """Parameters as the model bench printed them, in the model's own order."""
    path = Path(log)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; run the model bench at tt first")
    printed = whole.printed(path.read_text())
    names = [name for name, _, _ in model.parameters(EXAMPLE)]
    missing = [name for name in names if name not in printed]
    if missing:
        raise MeasurementError(f"{path}: the model bench printed no {missing[0]}")
    return {name: printed[name] for name in names}


# figures of the right shape, only to list the model's parameter names
EXAMPLE = {block: {name: 1.0 for name in names} for block, (_, names) in model.BLOCKS.items()}
EXAMPLE["detector"].update(det_notrip_mv=10.0, det_threshold_mv=20.0)


def samples(folder, bench, names):
    """The figures of every mismatch sample of one bench at tt, from signoff's run folders."""
    runs = sorted(Path(folder).glob(f"{bench}/spec/{bench}/tt_sample_*/run.log"))
    found = []
    for run in runs:
        printed = whole.printed(run.read_text())
        missing = [name for name in names if name not in printed]
        if missing:
            raise MeasurementError(f"{run}: no {missing[0]}")
        found.append({name: printed[name] for name in names})
    if len(found) < LEAST_SAMPLES:
        raise MeasurementError(f"{len(found)} mismatch samples of {bench} under {folder}; {LEAST_SAMPLES} are needed")
    return found


def alpha_samples(folder):
    """benches/model_alpha.sp under the corner header of each sos_ring sample, which carries its seed."""
    runs = sorted(Path(folder).glob("sos_ring/spec/sos_ring/tt_sample_*/run.sp"))
    if len(runs) < LEAST_SAMPLES:
        raise MeasurementError(f"{len(runs)} sos_ring samples under {folder}; {LEAST_SAMPLES} are needed")
    init = Path(folder) / "sos_ring" / "spice" / ".spiceinit"
    netlist = Path(folder) / "model_alpha" / "cells.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text("".join((ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
                               for cell in ("bias", "alpha_dac")))
    found = []
    for run in runs:
        lines = run.read_text().splitlines()
        end = next((k for k, line in enumerate(lines) if line.startswith(".include cells.spice")), None)
        if end is None or not re.search(r"seed=\d+", "\n".join(lines[:end])):
            raise MeasurementError(f"{run}: no corner header with a seed")
        work = Path(folder) / "model_alpha" / run.parent.name
        work.mkdir(exist_ok=True)
        shutil.copy(init, work / ".spiceinit")
        header = work / "header.spice"
        header.write_text("\n".join(lines[:end]) + "\n")
        printed = whole.printed(whole.run(whole.compose(ROOT / "benches/model_alpha.sp", header, netlist),
                                          work, "model_alpha"))
        if not {"alpha_pedestal", "alpha_lsb"} <= printed.keys():
            raise MeasurementError(f"{work}: model_alpha printed no alpha")
        found.append(printed)
    return found


def spreads(folder, base):
    """Standard deviations of what the draws move, from the mismatch samples."""
    ring = samples(folder, "sos_ring", list(EDGES.values()) + ["kick_ring_mv"])
    ota = samples(folder, "ota", ["ota_vl_mv"])
    detector = samples(folder, "detector", ["det_trip30_us"])
    alpha = alpha_samples(folder)

    def sigma(values):
        return float(np.std(values, ddof=1))

    # V_L of FI2 against FI1: two cells, each with the spread of one
    vl_ratio = math.sqrt(2) * sigma([one["ota_vl_mv"] for one in ota]) / base["vl_mv"]

    # the edge's spread holds that of the linear ranges, since the edge lies at 1 + tau1/tau2;
    # what is left is drawn as a move of the edge
    edge = {scale: math.sqrt(max(sigma([one[name] for one in ring]) ** 2 - vl_ratio ** 2, 0.0))
            for scale, name in EDGES.items()}

    # threshold of each sample at the nominal integration time, from its 30 mV trip time
    threshold = sigma([30 / (1 + base["integrate_us"] / one["det_trip30_us"]) for one in detector])

    pairs = np.array([[one["alpha_pedestal"], one["alpha_lsb"]] for one in alpha])
    return {
        "edge": edge,
        "vl2_ratio": vl_ratio,
        "threshold_mv": threshold,
        "kick_mv": sigma([one["kick_ring_mv"] for one in ring]),
        "alpha": np.cov(pairs.T),
        "samples": {"sos_ring": len(ring), "ota": len(ota), "detector": len(detector), "model_alpha": len(alpha)},
    }


def draws(base, spread, count, seed):
    """count parameter sets, each a mismatch draw about the nominal, the same for a given seed."""
    rng = np.random.default_rng(seed)
    sets = []
    for _ in range(count):
        edge = rng.standard_normal()
        pedestal, lsb = rng.multivariate_normal([base["alpha_pedestal"], base["alpha_lsb"]], spread["alpha"])
        one = dict(base,
                   vl2_ratio=1 + spread["vl2_ratio"] * rng.standard_normal(),
                   threshold_mv=base["threshold_mv"] + spread["threshold_mv"] * rng.standard_normal(),
                   kick_mv=base["kick_mv"] + spread["kick_mv"] * rng.standard_normal(),
                   alpha_pedestal=pedestal, alpha_lsb=lsb)
        one["edge_offset"] = edge
        sets.append(one)
    return sets


def plusargs(one, spread, edges, scale):
    values = {name: value for name, value in one.items() if name != "edge_offset"}
    values["scale"] = scale
    values["edge_alpha"] = edges[scale] + one["edge_offset"] * spread["edge"][scale]
    values["search_edge"] = one["search_edge"] + one["edge_offset"] * spread["edge"][1.0]
    return [(name, value, "draw") for name, value in values.items()]


def ring_q(record, start, stop=None):
    time, bp = load(record, 5)[:2]
    return ringdown(*window(time, bp, start, stop), start=start)[0]


def part(program, one, spread, edges, work):
    """Calibrated Q at 1x, then Q at 0.5x and 2x from the retained code; None where it fails."""
    work.mkdir(parents=True, exist_ok=True)
    record = work / "model.txt"
    printed = model.simulate(program, plusargs(one, spread, edges, 1.0), record, ["+record_ns=20"])
    result = {"code": printed.get("code", -1), "cal_err": printed.get("cal_err", 1), 1.0: None, 0.5: None, 2.0: None}
    time, _, done, _, error = load(record, 5)
    if calibrated(time, done, error, model.AFTER_STEP):
        return result
    try:
        result[1.0] = ring_q(record, model.AFTER_STEP)
    except MeasurementError:
        return result
    for scale in (0.5, 2.0):
        extra = ["+code=%d" % int(result["code"]), "+stop_us=%g" % (5 + 40 / scale), "+record_ns=10"]
        model.simulate(program, plusargs(one, spread, edges, scale), record, extra)
        try:
            result[scale] = ring_q(record, 5e-6)
        except MeasurementError:
            pass
    return result


def share(results, scale):
    low, high = LIMITS[scale]
    return sum(1 for one in results if one[scale] is not None and low <= one[scale] <= high) / len(results)


def summary(results, spread, base, seed):
    def inside(one):
        return all(one[scale] is not None and LIMITS[scale][0] <= one[scale] <= LIMITS[scale][1] for scale in LIMITS)

    lines = [f"draws = {len(results)}", f"seed = {seed}"]
    for scale, name in ((1.0, "yield_q_pct"), (0.5, "yield_q_half_it_pct"), (2.0, "yield_q_double_it_pct")):
        lines.append(f"{name} = {100 * share(results, scale):.4g}")
    lines.append(f"yield_all_pct = {100 * sum(map(inside, results)) / len(results):.4g}")
    lines.append(f"cal_err_parts = {sum(1 for one in results if one['cal_err'])}")
    for scale, name in ((1.0, "q"), (0.5, "q_half_it"), (2.0, "q_double_it")):
        values = [one[scale] for one in results if one[scale] is not None]
        if values:
            lines.append(f"{name}_min = {min(values):.4g}")
            lines.append(f"{name}_max = {max(values):.4g}")
            lines.append(f"{name}_sigma = {float(np.std(values)):.4g}")
        lines.append(f"{name}_unmeasured = {len(results) - len(values)}")
    codes = [int(one["code"]) for one in results]
    lines.append(f"code_min = {min(codes)}")
    lines.append(f"code_max = {max(codes)}")
    lines.append("note: spreads from mismatch samples at tt: " + ", ".join(f"{k} {v}" for k, v in spread["samples"].items()))
    for scale, name in EDGES.items():
        lines.append(f"sigma_{name} = {spread['edge'][scale]:.4g}")
    lines.append(f"sigma_vl2_ratio = {spread['vl2_ratio']:.4g}")
    lines.append(f"sigma_threshold_mv = {spread['threshold_mv']:.4g}")
    lines.append(f"sigma_kick_mv = {spread['kick_mv']:.4g}")
    lines.append(f"sigma_alpha_pedestal = {math.sqrt(spread['alpha'][0][0]):.4g}")
    lines.append(f"sigma_alpha_lsb = {math.sqrt(spread['alpha'][1][1]):.4g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.model_yield")
    parser.add_argument("folder", help="folder of the mismatch runs (signoff sim --out FOLDER/BENCH)")
    parser.add_argument("--nominal", default="build/signoff/model_tt/spec/model/tt/command.log",
                        help="log of the model bench at tt")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        base = nominal(args.nominal)
        edges = {1.0: base["edge_alpha"]}
        ring = whole.printed((folder / "sos_ring/spec/sos_ring/tt/run.log").read_text()) \
            if (folder / "sos_ring/spec/sos_ring/tt/run.log").is_file() else {}
        for scale, name in EDGES.items():
            if name not in ring:
                raise MeasurementError(f"the nominal sos_ring run under {folder} printed no {name}")
            edges[scale] = ring[name]
        spread = spreads(folder, base)
        sets = draws(base, spread, args.draws, args.seed)
        program = model.build(folder)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda one: part(program, one, spread, edges,
                                                     folder / "draws" / f"worker_{threading.get_ident()}"), sets))
    except MeasurementError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    text = summary(results, spread, base, args.seed)
    (folder / "result.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
