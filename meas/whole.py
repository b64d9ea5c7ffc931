"""A whole-circuit deck of benches/, run by a command bench at signoff's corner and sample."""

import re
import subprocess
from pathlib import Path

from .logic_idle import stdcell_spice as kit_cells
from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def subcircuits(path):
    """The names of the subcircuits that a netlist defines, in lower case."""
    if not Path(path).is_file():
        raise MeasurementError(f"{path}: no such file")
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(path).read_text())}


def compose(deck, header, netlist, root=ROOT):
    """The deck with signoff's corner header and cells in place of its own cell includes.

    Includes of the leaf cells' schematic netlists are dropped, since the netlist brings them,
    and so is an include whose every subcircuit the netlist already defines (a drawn block,
    extracted). Other includes are written in whole, and $ROOT is the project's folder. The
    header's .param lines are repeated at the end so that they override the deck's own defaults."""
    deck, header, netlist = Path(deck).resolve(), Path(header).resolve(), Path(netlist).resolve()
    for path in (deck, header, netlist, kit_cells()):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    given = subcircuits(netlist)
    lines = deck.read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise MeasurementError(f"{deck}: a deck begins with its title line")
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.IGNORECASE)
        if match and "build/xschem/" in match[1]:
            continue
        if match:
            included = (deck.parent / match[1]).resolve()
            if not included.is_file():
                raise MeasurementError(f"{deck}: included {match[1]} is missing")
            own = subcircuits(included)
            if own and own <= given:
                body.append(f"* {included.relative_to(root)} comes from the cells' netlist")
                continue
            body.append(f"* from {included.relative_to(root)}")
            body.extend(included.read_text().replace("$ROOT", str(root)).splitlines())
            continue
        body.append(line.replace("$ROOT", str(root)))
    parameters = [line for line in header.read_text().splitlines() if line.lower().startswith(".param")]
    if not any(re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE) for line in parameters):
        raise MeasurementError(f"{header}: the corner header sets no vdd")
    end = next((k for k in range(len(body) - 1, -1, -1) if body[k].strip().lower() == ".end"), None)
    if end is None:
        raise MeasurementError(f"{deck}: no .end line")
    head = [lines[0], f".include \"{header}\"", f".include \"{netlist}\"", f".include \"{kit_cells()}\""]
    return "\n".join(head + body[:end] + parameters + body[end:]) + "\n"


def printed(text):
    """Every 'name = number' line that ngspice printed, the last of each name standing."""
    return {match[1]: float(match[2]) for match in re.finditer(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text)}


def run(text, folder, name):
    """Write and run a deck in folder; its output, or an error on any ngspice failure."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    bad = [line for line in output.splitlines()
           if re.search(r"(?i)^\s*error|timestep too small|aborted|measure.*failed", line)]
    if done.returncode or bad:
        raise MeasurementError(f"ngspice failed on {deck}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    return done.stdout
