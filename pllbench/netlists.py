# ------------------------------------------------------------------------------
# netlists.py: subcircuits, nodes and placement of netlisted cells
# ------------------------------------------------------------------------------

import re
from pathlib import Path

SUPPLIES         = ("VDD", "VSS")


class NetlistError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def subcircuits(text):
    """{name in lower case: (ports, element lines)} of the .subckt blocks of a netlist."""
    joined = re.sub(r"\n\s*\+", " ", text)
    found, name, ports, body = {}, None, [], []
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name, ports, body = words[1], [word for word in words[2:] if "=" not in word], []
        elif head == ".ends":
            if name is None:
                raise NetlistError(".ends without .subckt in the netlist")
            found[name.lower()] = (ports, body)
            name = None
        elif name is not None:
            body.append(line.strip())
    if name is not None:
        raise NetlistError(f"the subcircuit {name} has no .ends")
    return found


def element_nodes(line):
    words = line.split()
    kind = words[0][0].upper()
    if kind in "NM":
        return words[1:5]
    if kind in "CRLVI":
        return words[1:3]
    if kind == "X":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    raise NetlistError(f"no rule for the element {words[0]}")


def cell_nodes(cells, cell):
    """(ports, inner nodes) of a cell, inner nodes in the order first met."""
    if cell.lower() not in cells:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    ports, body = cells[cell.lower()]
    inner = []
    for line in body:
        if line.startswith("."):
            continue
        for node in element_nodes(line):
            if node not in ports and node != "0" and node not in inner:
                inner.append(node)
    return ports, inner


def transistors(cells, cell):
    """[(name, drain, gate, source)] of a cell's transistors."""
    _, body = cells[cell.lower()]
    found = []
    for line in body:
        words = line.split()
        if words and words[0][0].upper() in "NM":
            found.append((words[0], words[1], words[2], words[3]))
    return found


def device_terminals(cells, cell):
    """{device: {terminal: node}} of every transistor (d, g, s, b) and resistor (d, s) of a cell, in netlist order.

    Capacitors are noiseless and are not listed; any other element raises, so
    that no noisy element of a cell goes unlisted.
    """
    if cell.lower() not in cells:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    found = {}
    for line in cells[cell.lower()][1]:
        words = line.split()
        if not words or line.startswith("."):
            continue
        kind = words[0][0].upper()
        if kind in "NM":
            found[words[0]] = dict(zip("dgsb", words[1:5]))
        elif kind == "R":
            found[words[0]] = dict(zip("ds", words[1:3]))
        elif kind != "C":
            raise NetlistError(f"{cell}: no noise rule for the element {words[0]}")
    return found


def schematic_outputs(cell, root=None):
    """Output pins of a cell's schematic, in the order drawn."""
    path = Path(root or Path(__file__).resolve().parent.parent) / "sch" / f"{cell}.sch"
    if not path.is_file():
        raise NetlistError(f"{path} does not exist")
    pins = re.findall(r"^C \{opin\.sym\}.*lab=([\w\[\]]+)\}", path.read_text(), re.M)
    if not pins:
        raise NetlistError(f"{path} draws no output pin")
    return pins

# ------------------------------------------------------------------------------
# Placing
# ------------------------------------------------------------------------------

def opened(cells, cell):
    """A copy of a cell, named cell_open, with every inner node made a port after its own ports."""
    ports, inner = cell_nodes(cells, cell)
    _, body = cells[cell.lower()]
    return "\n".join([f".subckt {cell}_open {' '.join(ports + inner)}", *body, f".ends {cell}_open"])


def place(cells, cell, instance, connections, prefix):
    """(instance line of the opened cell, {node: net} for every node of the cell)."""
    ports, inner = cell_nodes(cells, cell)
    missing = [port for port in ports if port not in connections]
    if missing:
        raise NetlistError(f"{cell}: no net for the ports {', '.join(missing)}")
    nets = {port: connections[port] for port in ports}
    nets.update({node: f"{prefix}{node.lower()}" for node in inner})
    return f"{instance} {' '.join(nets[node] for node in ports + inner)} {cell}_open", nets


def instance(cells, cell, name, connections):
    """Instance line of a cell as drawn, its nets given by port name."""
    if cell.lower() not in cells:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    ports, _ = cells[cell.lower()]
    missing = [port for port in ports if port not in connections]
    if missing:
        raise NetlistError(f"{cell}: no net for the ports {', '.join(missing)}")
    return f"{name} {' '.join(connections[port] for port in ports)} {cell}"

# ------------------------------------------------------------------------------
# Ring structure
# ------------------------------------------------------------------------------

def ring_structure(devices, outputs, supplies=SUPPLIES):
    """(stage nodes, rails) of a ring, from its transistors and output ports.

    A stage node is an output port, or a terminal of a device gated by a stage
    node that itself drives a gate. A rail is any other terminal of such a
    device that is not a supply (the starved tail, the latch rails).
    """
    stage = list(outputs)
    gates = {gate for _, _, gate, _ in devices}
    grown = True
    while grown:
        grown = False
        for _, drain, gate, source in devices:
            if gate in stage:
                for node in (drain, source):
                    if node not in stage and node not in supplies and node in gates:
                        stage.append(node)
                        grown = True
    rails = []
    for _, drain, gate, source in devices:
        if gate in stage:
            for node in (drain, source):
                if node not in stage and node not in supplies and node not in rails:
                    rails.append(node)
    return stage, rails


def ring_banks(cells, stage, cell, supplies=SUPPLIES):
    """{bank node: stage node} of the nodes that a capacitor joins to a stage node and a transistor switches."""
    switched = {node for _, drain, _, source in transistors(cells, cell) for node in (drain, source)}
    banks = {}
    for line in cells[cell.lower()][1]:
        words = line.split()
        if words[0][0].upper() == "C":
            for node, other in ((words[1], words[2]), (words[2], words[1])):
                if node in stage and other not in stage and other not in supplies and other in switched:
                    banks[other] = node
    return banks
