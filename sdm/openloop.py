"""An integrator's loop opened at its amplifier's outputs, inside a netlist that may be hierarchical or flat.

The stability bench needs a break between the amplifier's output devices and the feedback network on the same net.
A schematic has the amplifier as one instance; an extracted netlist is flat, so there the devices are sorted by
what they are: on an output net, every MOS terminal and every capacitor whose far plate reaches the rest of the
circuit only through resistors (the Miller capacitor with its nulling resistor) belong to the amplifier. The bank
units, the common-mode sense network and every plain wiring capacitor stay on the feedback side.
"""

import re

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
CAP_MODELS = {"cap_cmim"}
RES_MODELS = {"rppd", "rsil", "rhigh"}


class NetlistError(ValueError):
    """The netlist can't be opened as asked."""


def logical_lines(text):
    """Lines with continuations joined and comments dropped, as (kept) strings."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if line.lstrip().startswith("$"):
            continue
        line = re.sub(r"\s\$\s.*$", "", line)
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError("continuation line before any statement")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def subckt(lines, name):
    """(index of .subckt, index of .ends) of the named subcircuit."""
    start = None
    for i, line in enumerate(lines):
        words = line.split()
        if start is None and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            start = i
        elif start is not None and words[0].lower() == ".ends":
            return start, i
    raise NetlistError(f"no subcircuit {name}")


def terminals(line):
    """(nodes, model) of an element line: X instances, MOS (M), two-terminal R and C."""
    words = [w for w in line.split() if "=" not in w]
    kind = words[0][0].upper()
    if kind == "X":
        if len(words) < 3:
            raise NetlistError(f"instance without nodes: {line}")
        return words[1:-1], words[-1].lower()
    if kind == "M":
        return words[1:5], words[5].lower() if len(words) > 5 else ""
    if kind in "RC":
        return words[1:3], kind
    return words[1:], kind


def amplifier_side(body, net, amplifier_cells):
    """Indices of the body lines whose terminals on `net` belong to the amplifier."""
    parsed = [terminals(line) for line in body]
    on_net = {}
    for i, (nodes, _) in enumerate(parsed):
        for node in nodes:
            on_net.setdefault(node.lower(), set()).add(i)
    chosen = set()
    for i in sorted(on_net.get(net.lower(), ())):
        nodes, model = parsed[i]
        if model in amplifier_cells or model in MOS_MODELS:
            chosen.add(i)
        elif model in CAP_MODELS:
            others = [n.lower() for n in nodes if n.lower() != net.lower()]
            if len(others) != 1:
                continue
            neighbours = on_net.get(others[0], set()) - {i}
            if neighbours and all(parsed[k][1] in RES_MODELS or parsed[k][1] == "C" for k in neighbours):
                chosen.add(i)
    return chosen


def rename(line, old, new):
    """The line with every node `old` renamed `new` (parameters and the instance name untouched)."""
    words = line.split()
    nodes, _ = terminals(line)
    count = len(nodes)
    out, seen = [words[0]], 0
    for w in words[1:]:
        if "=" not in w and seen < count:
            seen += 1
            if w.lower() == old.lower():
                w = new
        out.append(w)
    return " ".join(out)


def open_at_outputs(text, cell, outputs, opened_name, amplifier_cells=()):
    """A copy of subcircuit `cell` named `opened_name`, whose amplifier reaches each output net through a new port.

    outputs maps each output net to the new port's name, e.g. {"vop": "aop", "von": "aon"}; the new ports follow
    the cell's own. Returns (subcircuit text, {output: number of lines moved}); fails when an output has no
    amplifier device on it or is not a port.
    """
    lines = logical_lines(text)
    start, end = subckt(lines, cell)
    header = lines[start].split()
    ports = [p.lower() for p in header[2:] if "=" not in p]
    body = lines[start + 1:end]
    moved = {}
    for net, port in outputs.items():
        if net.lower() not in ports:
            raise NetlistError(f"{net} is not a port of {cell}")
        chosen = amplifier_side(body, net, {c.lower() for c in amplifier_cells})
        if not chosen:
            raise NetlistError(f"no amplifier device on {net} in {cell}")
        body = [rename(line, net, port) if i in chosen else line for i, line in enumerate(body)]
        moved[net] = len(chosen)
    params = [p for p in header[2:] if "=" in p]
    new_header = " ".join([".subckt", opened_name] + header[2:2 + len(ports)] + list(outputs.values()) + params)
    return "\n".join([new_header] + body + [f".ends {opened_name}"]) + "\n", moved


def defined_subckts(text):
    """Names (lower case) of every subcircuit the netlist defines."""
    return {line.split()[1].lower() for line in logical_lines(text)
            if line.split()[0].lower() == ".subckt" and len(line.split()) > 1}
