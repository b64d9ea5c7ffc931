"""Small-signal capacitance of the section's nodes v1 and v2 at 1 MHz, with the input wells counted.

vin, v1 and v2 are driven together by one AC source, so no amplifier sees a differential input
and the current into each node is that of its capacitance alone. The cap_cmim units on each node
are read from the section's netlist and driven as a separate copy, which gives their share."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from .trim import section, wells
from .whole import printed, run
from .waveform import MeasurementError, report

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 1e6

CIRCUIT = """* section nodes at 1 MHz
.include "{header}"
.include "{netlist}"
{section}
.include "{wells}"
vdd vdd 0 {{vdd}}
* the meters read the current that flows from cm into each node as negative
vcm cm 0 dc {{vdd/2}} ac 1
vin_meter cm vin 0
v1_meter cm v1 0
v2_meter cm v2 0
ifi1 vdd tail_fi1 1u
ifi2 vdd tail_fi2 1u
ifb vdd tail_fb 1.5u
vkick kick 0 0
vmute mute 0 0
vpd pd 0 0
xsos vin vin_m v1 v2 kick mute pd tail_fi1 tail_fi2 tail_fb vdd 0 sos
xwells vin_m v1 v2 0 sos_wells
* next stage on v1 and v2, and the hair cell input on v2
xload1 v1 vref load1 tail_l1 0 vdd vdd 0 wlr_ota
xload2 v2 vref load2 tail_l2 0 vdd vdd 0 wlr_ota
il1 vdd tail_l1 1u
il2 vdd tail_l2 1u
vref vref 0 {{vdd/2}}
vload1 load1 0 {{vdd/2}}
vload2 load2 0 {{vdd/2}}
xhair v2 0 cparasitic c=20f
* copies of the cap_cmim units of each node
vmim1_meter cm mim1 0
vmim2_meter cm mim2 0
{copies}
.control
ac lin 1 {frequency} {frequency}
let scale = 1e15 / (2 * pi * {frequency})
let c_v1 = imag(i(v1_meter)) * scale
let c_v2 = imag(i(v2_meter)) * scale
let c_mim1 = imag(i(vmim1_meter)) * scale
let c_mim2 = imag(i(vmim2_meter)) * scale
print c_v1 c_v2 c_mim1 c_mim2
.endc
.end
"""


def micrometres(value):
    """A SPICE length in um: 3.57u, 3.57e-6 or 3.57um."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)(u|um)?", value.strip("'\""), re.IGNORECASE)
    if not match:
        raise MeasurementError(f"{value} is not a length")
    return float(match[1]) * (1 if match[2] else 1e6)


def units(text, cell="sos"):
    """The cap_cmim devices of a subcircuit on v1 and on v2 to vss, as (node, w, l) in um."""
    body = re.search(rf"(?ims)^\s*\.subckt\s+{cell}\s.*?^\s*\.ends", text)
    if not body:
        raise MeasurementError(f"the netlist defines no {cell}")
    lines = re.sub(r"\n\+", " ", body[0]).splitlines()
    found = []
    for line in lines:
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("x") or words[3].lower() != "cap_cmim":
            continue
        plate, bottom = words[1].lower(), words[2].lower()
        if plate not in ("v1", "v2") or bottom != "vss":
            continue
        size = {name.lower(): value for name, value in re.findall(r"\b([wl])\s*=\s*(\S+)", line, re.IGNORECASE)}
        try:
            width, length = (micrometres(size[name]) for name in ("w", "l"))
        except KeyError:
            raise MeasurementError(f"a cap_cmim without w and l: {line.strip()[:60]}") from None
        found.append((plate, width, length))
    if not {node for node, _, _ in found} >= {"v1", "v2"}:
        raise MeasurementError("the section has no cap_cmim on one of v1 and v2")
    return found


def copies(found):
    return "\n".join(f"xmim{k} mim{node[1]} 0 cap_cmim w={width:.4g}u l={length:.4g}u"
                     for k, (node, width, length) in enumerate(found))


def figures(values):
    """Node capacitances, their mismatch and the smaller cap_cmim share, from the printed values in fF."""
    missing = [name for name in ("c_v1", "c_v2", "c_mim1", "c_mim2") if name not in values]
    if missing:
        raise MeasurementError(f"the deck printed no {missing[0]}")
    if min(values.values()) <= 0:
        raise MeasurementError("a node capacitance is not positive")
    c1, c2 = values["c_v1"], values["c_v2"]
    return {
        "c_v1_ff": c1,
        "c_v2_ff": c2,
        "node_mismatch_pct": 100 * abs(c1 - c2) / ((c1 + c2) / 2),
        "mim_share_v1": values["c_mim1"] / c1,
        "mim_share_v2": values["c_mim2"] / c2,
        "mim_share": min(values["c_mim1"] / c1, values["c_mim2"] / c2),
    }


def measure():
    try:
        header, netlist, folder = (Path(os.environ[f"SIGNOFF_{name}"]) for name in ("HEADER", "NETLIST", "DIR"))
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set; this runs as a signoff command bench") from None
    text = netlist.read_text() if netlist.is_file() else ""
    source = text if re.search(r"(?im)^\s*\.subckt\s+sos\s", text) else (ROOT / "spice" / "sos.spice").read_text()
    deck = CIRCUIT.format(header=header, netlist=netlist, section=section(netlist), wells=wells(),
                          copies=copies(units(source)), frequency=f"{FREQUENCY:g}")
    return figures(printed(run(deck, folder, "nodes")))


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m meas.nodes").parse_args(argv)
    return report("nodes", measure)


if __name__ == "__main__":
    sys.exit(main())
