"""Inner nodes of the front end as the simulated netlist names them."""

import re
from pathlib import Path

from . import MeasureError

FRONTEND = "frontend"
INSTANCE = "xfe"
LATCH_OUTPUTS = ("out_p", "out_n")
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")

# Probes of each threshold's holding path
# V_T is the replica's gate voltage across R_T, and the holding current enters the latch on hold_rise or hold_fall.
THRESHOLDS = {
    "rise": {"gate_p": ("xtrim_rise", "gate_p"), "gate_n": ("xtrim_rise", "gate_n"), "hold": "hold_rise"},
    "fall": {"gate_p": ("xtrim_fall", "gate_p"), "gate_n": ("xtrim_fall", "gate_n"), "hold": "hold_fall"},
}


def subcircuits(text):
    """{name: (ports, instance lines as token lists)} of every subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, name = {}, None
    for line in lines:
        tokens = line.split("$")[0].split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            name = tokens[1].lower()
            found[name] = ([port.lower() for port in tokens[2:] if "=" not in port], [])
        elif keyword == ".ends":
            name = None
        elif name and not keyword.startswith("."):
            found[name][1].append([token.lower() for token in tokens])
    return found


def frontend(text):
    cells = subcircuits(text)
    if FRONTEND not in cells:
        raise MeasureError(f"the netlist has no subcircuit {FRONTEND}")
    return cells


def net(text, instance, node, copy="xlink"):
    """The vector name of a node inside one of the front end's cells, as a schematic or as an extraction."""
    cells = frontend(text)
    ports, body = cells[FRONTEND]
    if any(tokens[0] == instance for tokens in body):
        return f"v({copy}.{INSTANCE}.{instance}.{node})"
    flat = f"{instance}_{node}"
    if any(flat in tokens[1:] for tokens in body):
        return f"v({copy}.{INSTANCE}.{flat})"
    raise MeasureError(f"the front end has no node {instance}.{node} (nor {flat})")


def devices(cells, cell, path, nets=None, inner=""):
    """(path, model, drain, gate, source) of every kit MOS device below cell, its nets named as the front end's."""
    ports, body = cells[cell]
    found = []
    for tokens in body:
        name, rest = tokens[0], tokens[1:]
        if not name.startswith("x"):
            continue
        words = [word for word in rest if "=" not in word]
        model = words[-1] if words else ""
        local = lambda node: node if nets is None else nets.get(node, f"{inner}{node}")
        if MOS.fullmatch(model) and len(words) >= 5:
            drain, gate, source = (local(node) for node in words[:3])
            found.append((f"{path}.{name}", model, drain, gate, source))
        elif model in cells:
            inner_ports = cells[model][0]
            if len(words) - 1 != len(inner_ports):
                raise MeasureError(f"{name} gives {len(words) - 1} nodes to {model}, which has {len(inner_ports)}")
            mapping = {port: local(node) for port, node in zip(inner_ports, words[:-1])}
            found += devices(cells, model, f"{path}.{name}", mapping, f"{inner}{name}.")
    return found


def hold_current(text, hold, copy="xlink"):
    """Drain current vectors of the latch's steering devices on the hold net, whose magnitudes add up to the holding current.

    The steering devices have a gate on a latch output and a channel end on the hold net. An extraction may swap drain
    and source, and ngspice then reports the current of the device as it conducts, so only magnitudes are added."""
    cells = frontend(text)
    found = []
    for path, model, drain, gate, source in devices(cells, FRONTEND, f"{copy}.{INSTANCE}"):
        if gate in LATCH_OUTPUTS and hold in (drain, source) and drain != source:
            found.append(f"@m.{path}.m{model}[id]")
    if not found:
        raise MeasureError(f"no latch device of the front end steers current into {hold}")
    return found


def holding_path(netlist, copy="xlink"):
    """{edge: {'gate_p', 'gate_n': vector, 'hold': [vectors]}} of both thresholds of one link copy."""
    try:
        text = Path(netlist).read_text()
    except OSError as problem:
        raise MeasureError(f"the netlist can't be read: {problem}") from None
    found = {}
    for edge, names in THRESHOLDS.items():
        found[edge] = {"gate_p": net(text, *names["gate_p"], copy), "gate_n": net(text, *names["gate_n"], copy),
                       "hold": hold_current(text, names["hold"], copy)}
    return found


def vectors(path):
    """Every vector that one copy's holding path needs saved."""
    return [vector for edge in path.values() for vector in (edge["gate_p"], edge["gate_n"])] + \
        [vector for edge in path.values() for vector in edge["hold"]]
