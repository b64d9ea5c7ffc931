"""Trim search on the section and alpha DAC alone, then a THD, .noise or ring-down run at the trimmed code.

The edge is found as the search logic finds it: from the MSB, a trial code is kept when a kicked
ring does not grow. This stands in for the detector, so these figures rest on the filter alone.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from .ringdown import ringdown
from .thd import thd
from .whole import run, subcircuits
from .waveform import MeasurementError, load, window

ROOT = Path(__file__).resolve().parent.parent


def back_off():
    """N_B as the search logic has it, so the two never differ."""
    match = re.search(r"N_B\s*=\s*6'd(\d+)", (ROOT / "rtl" / "qtrim_ctrl.sv").read_text())
    if not match:
        raise MeasurementError("rtl/qtrim_ctrl.sv gives no N_B")
    return int(match[1])

CIRCUIT = """
.include "{netlist}"
{section}
vdd vdd 0 {{vdd}}
biref vdd iref_src i = 1u*(temper + 273.15)/300.15
rsource iref_src 0 100meg
vref_meter iref_src iref 0
vpd pd 0 0
vmute mute 0 0
{code_sources}
vdetpd det_pd 0 0
xbias iref pd det_pd tail_fi1 tail_fi2 bias_dac bias_hc bias_cmp vdd 0 bias
xdac code5 code4 code3 code2 code1 code0 tail_fb pd bias_dac vdd 0 alpha_dac
xsos vin vin_m bp_p bp_n kick mute pd tail_fi1 tail_fi2 tail_fb vdd 0 sos
.include "{wells}"
xwells vin_m bp_p bp_n 0 sos_wells
xnext bp_p bp_n next_out next_tail 0 vdd vdd 0 wlr_ota
inext vdd next_tail 1u
vnext next_out 0 {{vdd/2}}
* bias loads that the detector would present
vhc bias_hc 0 {{vdd - 0.4}}
vcmp bias_cmp 0 {{vdd - 0.4}}
xhair_load bp_n 0 cparasitic c=20f
rsig sig vin 10k
"""


def section(netlist):
    """The include of the section's schematic, unless the cells' netlist brings sos (drawn, extracted)."""
    if "sos" in subcircuits(netlist):
        return "* sos comes from the cells' netlist"
    return f'.include "{ROOT}/spice/sos.spice"'


WELLS = ROOT / "build" / "layout" / "sos_wells.spice"


def wells():
    """The stand-in of the input wells that layout/sos.tcl writes."""
    if not WELLS.is_file():
        raise MeasurementError(f"{WELLS}: no such file; make layout writes it")
    return WELLS


def circuit(environment, code):
    """The section, bias and DAC at a fixed code, with the stand-in of the input wells."""
    return CIRCUIT.format(netlist=environment["netlist"], section=section(environment["netlist"]),
                          code_sources=code_sources(code), wells=wells())


def code_sources(code):
    return "\n".join(f"vcode{bit} code{bit} 0 {{{'vdd' if code >> bit & 1 else '0'}}}" for bit in range(6))


def grows(time, value, kick_at, early=(3e-6, 8e-6), late=(25e-6, 30e-6)):
    """Whether the ring after a kick is larger late than early, measured about its own mean."""
    if time[-1] < kick_at + late[1]:
        raise MeasurementError(f"the record ends at {time[-1] * 1e6:.4g} us, inside the late window")
    spans = []
    for begin, end in (early, late):
        t, v = window(time, value, kick_at + begin, kick_at + end)
        spans.append(float(np.max(v) - np.min(v)))
    return spans[1] > spans[0]


def header(corner_header):
    return f'* trim search\n.include "{corner_header}"\n'


def record(code, environment, folder, name, stimulus, tran):
    """Time and bp of one transient of the trimmed section at a fixed code."""
    body = circuit(environment, code) + stimulus
    # 1 TOhm from every node to ground, as in the benches that hold the wells' stand-in
    body += f".options method=gear reltol=1e-4 rshunt=1e12\n.control\nsave v(bp_p) v(bp_n)\ntran {tran}\n"
    body += f"let bp = v(bp_p) - v(bp_n)\nset wr_singlescale\nwrdata {name}.txt bp\n.endc\n.end\n"
    run(header(environment["header"]) + body, folder, name)
    return load(folder / f"{name}.txt")


def trial(code, environment, folder):
    stimulus = "vsig sig 0 {vdd/2}\nvkick kick 0 pwl(0 0 5u 0 5.005u {vdd})\n"
    # the late window ends at 35 us, and the run stops just after it
    time, bp = record(code, environment, folder, f"trial{code}", stimulus, "10n 36u 0 20n")
    return grows(time, bp, 5e-6)


def search(environment, folder):
    edge = 0
    for bit in range(5, -1, -1):
        if not trial(edge | 1 << bit, environment, folder):
            edge |= 1 << bit
    return edge, max(edge - back_off(), 0)


def measure_ring(code, environment, folder, step=40e-3):
    """(q, f0) of the ring-down of a 40 mV step at a fixed code."""
    stimulus = f"vsig sig 0 pwl(0 {{vdd/2}} 5u {{vdd/2}} 5.01u {{vdd/2 + {step}}})\nvkick kick 0 0\n"
    time, bp = record(code, environment, folder, "step", stimulus, "10n 35u 0 20n")
    return ringdown(time, bp, start=5e-6)


def measure_q(code, environment, folder):
    return measure_ring(code, environment, folder)[0]


def moved(corner_header, folder, name, temp, vdd):
    """A copy of the corner's header at another temperature and supply, the process and passives kept."""
    text = Path(corner_header).read_text()
    for pattern, line in ((r"(?m)^\.temp\s+\S+$", f".temp {temp:g}"),
                          (r"(?m)^\.param\s+vdd\s*=\s*\S+$", f".param vdd={vdd:g}"),
                          (r"(?m)^\.param\s+vddd\s*=\s*\S+$", f".param vddd={vdd:g}")):
        text, count = re.subn(pattern, line, text)
        if count != 1:
            raise MeasurementError(f"{corner_header}: expected one line for {line.split()[0]} {line.split()[1].split('=')[0]}, found {count}")
    path = folder / f"header_{name}.spice"
    path.write_text(text)
    return str(path)


# the ends of the temperature and supply range
ENDS = {"cold": (-20, 1.08), "hot": (85, 1.32)}


def retained(environment, folder):
    """Code found at one end of the range, Q and f0 measured with it at the other, both ways."""
    found = {}
    headers = {end: moved(environment["header"], folder, end, *point) for end, point in ENDS.items()}
    for end, other, figure in (("cold", "hot", "q_retained_warming"), ("hot", "cold", "q_retained_cooling")):
        edge, code = search(dict(environment, header=headers[end]), folder)
        found[f"edge_code_{end}"] = edge
        found[f"trim_code_{end}"] = code
        found[figure], f0 = measure_ring(code, dict(environment, header=headers[other]), folder)
        found[f"f0_{other}_khz"] = f0 / 1e3
    return found


# the trimmed codes of every corner up to the top of the accepted range; below code 16 the
# ring of a 40 mV step has too few peaks above 1 mV for a decrement
SWEEP = (16, 18, 20, 22, 24, 26, 28, 30)


def q_against_code(environment, folder, codes=SWEEP):
    return {f"q_code_{code}": measure_q(code, environment, folder) for code in codes}


def measure_thd(code, environment, folder, amplitude=20e-3, frequency=1e6):
    stimulus = f"vsig sig 0 sin({{vdd/2}} {amplitude} {frequency})\nvkick kick 0 0\n"
    time, bp = record(code, environment, folder, "tone", stimulus, "5n 39u 0 5n")
    return thd(time, bp, frequency, start=18e-6, periods=20)


def measure_noise(code, environment, folder):
    body = circuit(environment, code)
    body += "vsig sig 0 dc {vdd/2} ac 1\nvkick kick 0 0\n"
    body += ".control\nnoise v(bp_p, bp_n) vsig dec 50 200k 5meg\nsetplot noise2\nprint onoise_total\n.endc\n.end\n"
    text = run(header(environment["header"]) + body, folder, "noise")
    match = re.search(r"onoise_total\s*=\s*(\S+)", text)
    if not match:
        raise MeasurementError("the noise run printed no onoise_total")
    return float(match[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.trim")
    parser.add_argument("figure", choices=["thd", "noise", "retained", "qcode"])
    args = parser.parse_args(argv)
    try:
        environment = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir")}
    except KeyError as missing:
        print(f"trim: {missing} is not set; this runs as a signoff command bench", file=sys.stderr)
        return 1
    folder = Path(environment["dir"])
    try:
        if args.figure == "retained":
            print("note: codes from the filter's own growth, standing in for the detector")
            for name, value in retained(environment, folder).items():
                print(f"{name} = {value:.6g}")
            return 0
        if args.figure == "qcode":
            for name, value in q_against_code(environment, folder).items():
                print(f"{name} = {value:.6g}")
            return 0
        edge, code = search(environment, folder)
        print(f"edge_code = {edge}")
        print(f"trim_code = {code}")
        if args.figure == "thd":
            print(f"thd_pct = {measure_thd(code, environment, folder):.6g}")
        else:
            print("note: an estimate from .noise of the trimmed section, which runs unclocked")
            print(f"vn_uv = {measure_noise(code, environment, folder) * 1e6:.6g}")
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
