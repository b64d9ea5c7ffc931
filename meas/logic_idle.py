"""Average vddd current of the routed search logic while it idles with its clock gate closed."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from .waveform import MeasurementError, report

PERIOD = 4e-6
EDGE = 5e-9
RAMP = 1e-6
RESET_PERIODS = 2
SETTLE_PERIODS = 5
MEASURED_PERIODS = 5
SOURCE_OHMS = 1e3
LOAD = "10f"

# input levels after the supply ramp; clk and reset_n have waveforms of their own
INPUTS = {"clk": None, "reset_n": None, "done_kept": True, "pd_req": False, "cal_req": False, "trip": False}
SUPPLIES = {"VDD": "vddd", "VSS": "0"}

RESULT = re.compile(r"^\s*(idle_avg|busy_max)\s*=\s*(\S+)(.*)$", re.MULTILINE)
SPAN = re.compile(r"from=\s*(\S+)\s+to=\s*(\S+)")
FAILURE = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation(s)? aborted.*|.*measure.*failed.*)$")


def stdcell_spice():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def ports(cdl):
    """Pin names of qtrim_ctrl in the order of its .SUBCKT line."""
    path = Path(cdl)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == "qtrim_ctrl":
            names = words[2:]
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                names += following[1:].split()
            break
    else:
        raise MeasurementError(f"{path}: no .SUBCKT qtrim_ctrl")
    missing = [name for name in [*INPUTS, "busy", *SUPPLIES] if name not in names]
    if missing:
        raise MeasurementError(f"{path}: qtrim_ctrl has no pin {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: a pin of qtrim_ctrl is listed twice")
    return names


def node(pin):
    return SUPPLIES.get(pin) or re.sub(r"\W", "", pin)


def window():
    start = (RESET_PERIODS + SETTLE_PERIODS) * PERIOD + PERIOD / 8
    return start, start + MEASURED_PERIODS * PERIOD


def deck(header, cdl, vddd, pins):
    start, stop = window()
    release = RESET_PERIODS * PERIOD
    high = f"{vddd:.6g}"
    drives = {
        "clk": f"pulse(0 {high} {PERIOD / 2:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
        "reset_n": f"pwl(0 0 {release:g} 0 {release + EDGE:g} {high})",
    }
    for name, level in INPUTS.items():
        if level is not None:
            drives[name] = f"pwl(0 0 {RAMP:g} {high})" if level else "0"
    lines = [
        "* routed qtrim_ctrl idling on vddd",
        f'.include "{Path(header).resolve()}"',
        f'.include "{stdcell_spice()}"',
        f'.include "{Path(cdl).resolve()}"',
        "",
        "* supply ramped from zero",
        f"vsupply vddd 0 pwl(0 0 {RAMP:g} {high})",
        "",
        "xlogic " + " ".join(node(pin) for pin in pins) + " qtrim_ctrl",
        "",
        "* inputs through their source resistance",
    ]
    for name, drive in drives.items():
        lines.append(f"v{name} {name}_source 0 {drive}")
        lines.append(f"r{name} {name}_source {name} {SOURCE_OHMS:g}")
    lines += ["", "* outputs loaded by the receivers in aon"]
    for pin in pins:
        if pin not in INPUTS and pin not in SUPPLIES:
            lines.append(f"xload_{node(pin)} {node(pin)} 0 cparasitic c={LOAD}")
    lines += [
        "",
        "* at the default charge tolerance the time step can collapse at a clock edge, and at",
        "* 1e-16 it did so at the first edge on the netlist routed with the stair code",
        ".options chgtol=1e-15",
        f".tran {EDGE:g} {stop:g}",
        f".meas tran idle_avg avg i(vsupply) from={start:g} to={stop:g}",
        f".meas tran busy_max max v(busy) from={start:g} to={stop:g}",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_result(log, vddd):
    """Average current drawn from vddd in amperes, from ngspice's output."""
    failure = FAILURE.search(log)
    if failure:
        raise MeasurementError(f"ngspice: {failure[1].strip()[:80]}")
    found = {}
    for name, value, rest in RESULT.findall(log):
        if name in found:
            raise MeasurementError(f"ngspice printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasurementError(f"ngspice printed {name} = {value}") from None
        if name == "idle_avg":
            span = SPAN.search(rest)
            if not span:
                raise MeasurementError("ngspice printed idle_avg without its interval")
            start, stop = (float(time) for time in span.groups())
            if stop - start < MEASURED_PERIODS * PERIOD * 0.999:
                raise MeasurementError(f"idle_avg spans {(stop - start) * 1e6:.3g} us, short of {MEASURED_PERIODS} periods")
    for name in ("idle_avg", "busy_max"):
        if name not in found:
            raise MeasurementError(f"ngspice printed no {name}")
    if found["busy_max"] > vddd / 2:
        raise MeasurementError(f"busy reaches {found['busy_max']:.3g} V, so the logic is not idle")
    current = -found["idle_avg"]
    if not current > 0:
        raise MeasurementError(f"the logic draws {current:g} A from vddd")
    return current


def simulate(header, cdl, folder, vddd):
    """(average vddd current in A, ngspice's CPU time in s)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(header).is_file():
        raise MeasurementError(f"{header}: no such file")
    if not stdcell_spice().is_file():
        raise MeasurementError(f"{stdcell_spice()}: no such file")
    text = deck(header, cdl, vddd, ports(cdl))
    (folder / "logic_idle.sp").write_text(text)

    # outside signoff the kit's own start-up file is placed beside the deck
    environment = dict(os.environ)
    if "SPICE_SCRIPTS" not in environment and not (folder / ".spiceinit").exists():
        kit = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        shutil.copy(kit, folder / ".spiceinit")
        with open(folder / ".spiceinit", "a") as startup:
            startup.write("set num_threads=1\n")
        environment["PDK"] = "ihp-sg13g2"

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "logic_idle.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / "logic_idle.log").write_text(log)
    if done.returncode:
        raise MeasurementError(f"ngspice exited with {done.returncode}, see {folder / 'logic_idle.log'}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return read_result(log, vddd), cpu


def idle_current(header, cdl, folder, vddd):
    return simulate(header, cdl, folder, vddd)[0]


def header_vddd(header):
    match = re.search(r"(?m)^\.param\s+vddd\s*=\s*([0-9.eE+-]+)\s*$", Path(header).read_text())
    if not match:
        raise MeasurementError(f"{header}: no .param vddd line")
    return float(match[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.logic_idle")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--cdl", default="build/flow/qtrim_ctrl.cdl", help="routed netlist in the kit's pin order")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vddd", type=float, help="logic supply in V (default: the header's .param vddd)")
    parser.add_argument("--name", default="logic_idle_na")
    args = parser.parse_args(argv)
    if not args.header:
        parser.error("give --header or set SIGNOFF_HEADER")

    def figures():
        vddd = args.vddd if args.vddd is not None else header_vddd(args.header)
        current, cpu = simulate(args.header, args.cdl, args.folder, vddd)
        print(f"logic_idle: ngspice took {cpu:.0f} s of CPU time", file=sys.stderr)
        return {args.name: current * 1e9}

    return report("logic_idle", figures)


if __name__ == "__main__":
    sys.exit(main())
