"""Stress testbench: the worst terminal voltages of every device over start-up, steady state and stop.

Run by signoff as a command testbench. It flattens the netlist that signoff supplies under the top cell,
simulates the pump testbench at the row's load, and prints gate_v, drain_v, forward_v, forward_steady_v,
mim_v and core_v, and forward_stop_v where the row lowers EN during the run.
"""

import os
import re
import sys
from pathlib import Path

import numpy

from pump import netlist, spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "pump_bench.sp"
SETTLE = ROOT / "tb" / "settle.sp"
TOP = ROOT / "circuit" / "decant_pump.sp"
STEADY_S = 1e-6
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with an optional scale suffix (8u, 1.5meg, 20e-6)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*", str(text), re.I)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def kind(model):
    """nmos, pmos, diode (a circuit element), well (a parasitic junction), mim, or None."""
    name = model.removeprefix(netlist.KIT)
    if re.match(r"nfet_", name) or re.match(r"esd_nfet_", name):
        return "nmos"
    if re.match(r"pfet_", name) or re.match(r"esd_pfet_", name):
        return "pmos"
    if name.startswith("model__parasitic__diode_"):
        return "well"
    if name.startswith("diode_"):
        return "diode"
    if name.startswith("cap_mim_"):
        return "mim"
    return None


def core(model):
    """True for the kit's 1.8 V core devices (nfet_01v8, pfet_01v8_hvt and the like)."""
    return "_01v8" in model.removeprefix(netlist.KIT)


def device_under_test(bench_text):
    """Instance name, nodes and subcircuit of the testbench line that places the top cell."""
    for line in netlist.logical_lines(bench_text):
        if line.startswith("x") and line.split()[-1] == "decant_pump":
            label, nodes, model = netlist.split_card(line)
            return label, nodes, model
    raise netlist.NetlistError("the testbench places no decant_pump")


def pairs(devices):
    """The voltage pairs to watch, as (figure, device path, label, plus node, minus node).

    gate: gate to source, drain and body; drain: drain to source; forward: p side minus n side of a
    junction; mim: across a MIM capacitor; core: every terminal pair of a core device.
    """
    watched = []
    for path, model, nodes in devices:
        sort = kind(model)
        if sort in ("nmos", "pmos"):
            if len(nodes) != 4:
                raise netlist.NetlistError(f"{path} ({model}) has {len(nodes)} terminals, not 4")
            drain, gate, source, body = nodes
            watched += [("gate", path, "gs", gate, source), ("gate", path, "gd", gate, drain),
                        ("gate", path, "gb", gate, body), ("drain", path, "ds", drain, source)]
            if sort == "nmos":
                watched += [("forward", path, "bd", body, drain), ("forward", path, "bs", body, source)]
            else:
                watched += [("forward", path, "db", drain, body), ("forward", path, "sb", source, body)]
            if core(model):
                watched += [("core", path, "gs", gate, source), ("core", path, "gd", gate, drain),
                            ("core", path, "gb", gate, body), ("core", path, "ds", drain, source),
                            ("core", path, "db", drain, body), ("core", path, "sb", source, body)]
        elif sort in ("diode", "well"):
            if len(nodes) != 2:
                raise netlist.NetlistError(f"{path} ({model}) has {len(nodes)} terminals, not 2")
            watched.append(("forward" if sort == "well" else "diode", path, "ac", nodes[0], nodes[1]))
        elif sort == "mim":
            if len(nodes) != 2:
                raise netlist.NetlistError(f"{path} ({model}) has {len(nodes)} terminals, not 2")
            watched.append(("mim", path, "c0c1", nodes[0], nodes[1]))
        else:
            raise netlist.NetlistError(f"{path}: no stress rule for the kit device {model}")
    return watched


def middle_nodes(devices):
    """Nodes that only MIM capacitors touch, such as the middle of a series pair, which have no DC path."""
    touching = {}
    for _, model, nodes in devices:
        for node in nodes:
            touching.setdefault(node, set()).add(kind(model))
    middles = sorted(node for node, kinds in touching.items() if node != "0" and kinds == {"mim"})
    if not middles:
        raise netlist.NetlistError("the netlist has no node between MIM capacitors alone")
    return middles


def worst(watched, waves, time, steady_s=STEADY_S, stop_s=None):
    """{figure: (value, device, label, time)} over the whole run, with forward_steady over the last steady_s.

    gate, drain, mim and core take the magnitude; forward and diode take the signed p-to-n voltage, so a
    reverse-biased junction never counts. Where EN falls at stop_s inside the run, the steady window
    ends there, and forward_stop covers every junction from stop_s to the end.
    """
    if len(time) < 2 or not numpy.all(numpy.diff(time) >= 0):
        raise spice.SimulationError("the time vector is missing or not monotonic")
    stopping = bool(stop_s is not None and stop_s < time[-1])
    if stopping and stop_s - steady_s < time[0]:
        raise spice.SimulationError(f"EN falls at {stop_s:g} s, before a steady window of {steady_s:g} s")
    end = stop_s if stopping else time[-1]
    steady = (time >= end - steady_s) & (time <= end)
    after = time >= stop_s if stopping else None
    found = {}

    def voltage(node):
        if node == "0":
            return numpy.zeros_like(time)
        name = f"v({node})"
        if name not in waves:
            raise spice.SimulationError(f"no waveform of node {node}")
        return waves[name]

    def keep(figure, value, path, label, when):
        if figure not in found or value > found[figure][0]:
            found[figure] = (float(value), path, label, float(when))

    for figure, path, label, plus, minus in watched:
        difference = voltage(plus) - voltage(minus)
        if figure in ("gate", "drain", "mim", "core"):
            index = int(numpy.argmax(numpy.abs(difference)))
            keep(figure, abs(difference[index]), path, label, time[index])
            continue
        if figure == "forward":
            index = int(numpy.argmax(difference))
            keep("forward", difference[index], path, label, time[index])
        index = int(numpy.argmax(numpy.where(steady, difference, -numpy.inf)))
        keep("forward_steady", difference[index], path, label, time[index])
        if stopping:
            index = int(numpy.argmax(numpy.where(after, difference, -numpy.inf)))
            keep("forward_stop", difference[index], path, label, time[index])
    for figure in ("gate", "drain", "forward", "forward_steady") + (("forward_stop",) if stopping else ()):
        if figure not in found:
            raise spice.SimulationError(f"the netlist has no device for the figure {figure}")
    return found


def main():
    header, cells, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and cells and folder):
        print("stress: run by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR", file=sys.stderr)
        return 2
    if not re.search(r"(?m)^\.param\s+iload\s*=", Path(header).read_text()):
        print("stress: the header sets no iload; the rows give it in 'at'", file=sys.stderr)
        return 2
    stop_s = spice_number(os.environ["SIGNOFF_ENABLE_OFF"]) if os.environ.get("SIGNOFF_ENABLE_OFF") else None

    text = "\n".join(Path(path).read_text() for path in (cells, TOP))
    label, nodes, top = device_under_test(BENCH.read_text())
    devices = netlist.flatten(text, top, label, nodes)
    watched = pairs(devices)
    if not any(figure == "core" for figure, *_ in watched):
        raise netlist.NetlistError("the netlist has no core device for the figure core_v")
    saved = sorted({node for _, _, _, plus, minus in watched for node in (plus, minus)} - {"0"} | {"vout"})

    # start every floating middle node off its divided value, as process charging could leave it
    offset = os.environ.get("SIGNOFF_MIDDLE_OFFSET")
    starts = [f".ic v({node})={spice_number(offset):g}" for node in middle_nodes(devices)] if offset else []

    body = "\n".join([
        "* decant-pump stress testbench",
        ".param enable_off=1",
        f".include {header}",
        f".include {cells}",
        f".include {TOP}",
        f".include {BENCH}",
        *starts,
        ".save " + " ".join(f"v({node})" for node in saved),
        ".control",
        "set filetype=binary",
        ".endc",
        # a run with EN falling goes to the stop; any other ends once the output has settled
        ".control\nrun\n.endc" if stop_s is not None else f".include {SETTLE}",
        ".control",
        "write stress.raw",
        ".endc",
    ])
    spice.run(body, folder, "stress")
    waves = spice.read_raw(Path(folder) / "stress.raw")
    found = worst(watched, waves, waves["time"], stop_s=stop_s)

    print(f"devices = {len(devices)}")
    print(f"# run ends at {waves['time'][-1] * 1e6:.2f} us")
    if starts:
        print(f"# {len(starts)} middle nodes start at {spice_number(offset):g} V")
    for figure in ("gate", "drain", "forward", "forward_steady", "forward_stop", "mim", "core"):
        if figure in found:
            value, path, pair, when = found[figure]
            print(f"{figure}_v = {value:.4f}")
            print(f"# worst {figure}: {pair} of {path}, {value:.3f} V at {when * 1e6:.3f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
