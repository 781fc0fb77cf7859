"""Flattening of SPICE subcircuits down to the kit's devices, with ngspice's node names."""

import re

KIT = "sky130_fd_pr__"


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with continuations joined, comments and inline comments removed, in lower case."""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def split_card(line):
    """Instance name, nodes and model of an x line; parameters (name=value) are dropped."""
    line = re.sub(r"\s*=\s*", "=", line)
    words = [word for word in line.split() if "=" not in word and word != "params:"]
    if len(words) < 3:
        raise NetlistError(f"instance with no nodes: {line}")
    return words[0], words[1:-1], words[-1]


def subcircuits(text):
    """{name: (ports, [instance lines])} of every .subckt in the text."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} inside {current}")
            if len(words) < 2:
                raise NetlistError(".subckt with no name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            current = None
        elif current is not None and not words[0].startswith("."):
            found[current][1].append(line)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return found


def flatten(text, top, instance, nodes):
    """Every kit device below one instance of subcircuit top, as (path, model, [terminal nodes]).

    The instance is named and connected as in the testbench, so node names come out as ngspice gives
    them (xdut.xstage1.ga). Plain elements (estimated wire loads) are left out.
    """
    library = subcircuits(text)
    devices = []

    def expand(name, path, connection, depth):
        if depth > 20:
            raise NetlistError(f"subcircuit {name} nests deeper than 20 levels")
        if name not in library:
            raise NetlistError(f"no subcircuit {name}")
        ports, lines = library[name]
        if len(ports) != len(connection):
            raise NetlistError(f"{path} connects {len(connection)} nodes to {name}, which has {len(ports)} ports")
        local = dict(zip(ports, connection))

        def node(word):
            if word in ("0", "gnd"):
                return "0"
            return local.get(word, f"{path}.{word}")

        for line in lines:
            if line[0] != "x":
                continue
            label, terminals, model = split_card(line)
            mapped = [node(word) for word in terminals]
            if model.startswith(KIT):
                devices.append((f"{path}.{label}", model, mapped))
            else:
                expand(model, f"{path}.{label}", mapped, depth + 1)

    expand(top.lower(), instance.lower(), [node.lower() for node in nodes], 0)
    return devices
