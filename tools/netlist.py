#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# netlist.py: xschem leaf cell to SPICE with wire loads
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent.parent
SUPPLIES = {"vdd", "vss", "0", "gnd"}
WIRE_LOAD = "{0.15f*wire_scale}"


class NetlistError(RuntimeError):
    pass


def xschem(schematic, folder):
    # xschem exits 1 with no netlist where HOME has no .xschem folder.
    home = Path(os.environ.get("HOME") or tempfile.mkdtemp())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "--rcfile", str(HERE / "sch" / "xschemrc"), "-n", "-s", "-q", "-x",
               "--tcl", "set undo_type memory", "-o", str(folder), str(schematic)]
    done = subprocess.run(command, capture_output=True, text=True, env=os.environ | {"HOME": str(home)})
    output = folder / (schematic.stem + ".spice")
    if done.returncode != 0 or not output.is_file():
        raise NetlistError(f"xschem gave no netlist of {schematic}: {done.stderr.strip()[:300]}")
    return output.read_text()


def subcircuits(text):
    """[(name, ports, element lines)] of every .subckt block in an xschem netlist."""
    found, current = [], None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if current is not None:
                raise NetlistError(f"{current[0]} is not closed before {words[1]}")
            current = (words[1], words[2:], [])
        elif words[0].lower() == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found.append(current)
            current = None
        elif current is not None:
            current[2].append(line)
        elif words[0].lower() != ".end":
            raise NetlistError(f"line outside any .subckt: {line[:80]}")
    if current is not None or not found:
        raise NetlistError("expected whole .subckt blocks")
    return found


def nets(body):
    """Every node named by an element line, less parameters and model names."""
    found = []
    for line in body:
        words = re.sub(r"\{[^}]*\}", "{}", line).split()
        kind = words[0][0].lower()
        if kind in "nm":
            nodes = words[1:5]
        elif kind in "rc":
            nodes = words[1:3]
        elif kind == "x":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
        else:
            raise NetlistError(f"element {words[0]} is not a transistor, resistor, capacitor or subcircuit")
        for node in nodes:
            if node not in found:
                found.append(node)
    return found


def loaded(name, ports, body):
    ground = next((port for port in ports if port.lower() == "vss"), None)
    if ground is None:
        raise NetlistError(f"{name} has no VSS port for its wire loads")
    # Port nets are loaded once, by the level that joins them.
    loads = [f"Cwire_{re.sub(r'[^A-Za-z0-9_]', '_', net)} {net} {ground} {WIRE_LOAD}"
             for net in nets(body) if net.lower() not in SUPPLIES and net not in ports]
    return [f".subckt {name} {' '.join(ports)}", *body, "* wire loads", *loads, f".ends {name}", ""]


def with_wire_loads(text, top):
    parts = subcircuits(text)
    if [part[0] for part in parts].count(top) != 1:
        raise NetlistError(f"the netlist holds no single .subckt {top}")
    # The top goes last, after the sub-cells that it uses.
    parts.sort(key=lambda part: part[0] == top)
    lines = [f"* {top}: netlisted from sch/{top}.sch by tools/netlist.py, with 0.15 fF times wire_scale on each inner net"]
    for part in parts:
        lines += loaded(*part)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Netlist a leaf cell and add its wire loads")
    parser.add_argument("schematic", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as folder:
        text = xschem(arguments.schematic.resolve(), Path(folder))
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(with_wire_loads(text, arguments.schematic.stem))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NetlistError as error:
        sys.exit(f"netlist.py: {error}")
