"""Stress testbench: the worst terminal voltages of every device over start-up, steady state, stop and restart.

Run by signoff as a command testbench. It flattens the netlist that signoff supplies under the top cell and
simulates the pump testbench at the row's load until the output settles. EN then falls and the run goes on
for 5 us, or, where the row gives restart, EN rises again that long after it fell. It prints gate_v, drain_v,
forward_v, forward_steady_v, forward_stop_v, mim_v and core_v, then stop_output_v, or forward_restart_v and
restart_ratio.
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
STOP_OUTPUT_S = 5e-6
EDGE_S = 2e-9
RESTART_S = 10e-6
TRAPEZOID = getattr(numpy, "trapezoid", None) or getattr(numpy, "trapz")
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


def worst(watched, waves, time, steady_s=STEADY_S, stop_s=None, restart_s=None):
    """{figure: (value, device, label, time)} over the run.

    gate, drain, mim and core take the magnitude over the whole run; forward and diode take the signed
    p-to-n voltage, so a reverse-biased junction never counts. forward covers start-up and steady state up
    to stop_s, where EN falls, and forward_steady the last steady_s of it. forward_stop covers EN low, from
    stop_s to restart_s or the end, and forward_restart the whole run where EN rises again at restart_s.
    """
    if len(time) < 2 or not numpy.all(numpy.diff(time) >= 0):
        raise spice.SimulationError("the time vector is missing or not monotonic")
    stopping = bool(stop_s is not None and stop_s < time[-1])
    restarting = bool(stopping and restart_s is not None and restart_s < time[-1])
    if stopping and stop_s - steady_s < time[0]:
        raise spice.SimulationError(f"EN falls at {stop_s:g} s, before a steady window of {steady_s:g} s")
    # the EN edge itself belongs to the stop window
    end = stop_s - EDGE_S if stopping else time[-1]
    running = time <= end
    steady = (time >= end - steady_s) & running
    low = (time > end) & (time < restart_s - EDGE_S if restarting else True) if stopping else None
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

    def keep_within(figure, difference, path, label, window):
        index = int(numpy.argmax(numpy.where(window, difference, -numpy.inf)))
        keep(figure, difference[index], path, label, time[index])

    for figure, path, label, plus, minus in watched:
        difference = voltage(plus) - voltage(minus)
        if figure in ("gate", "drain", "mim", "core"):
            index = int(numpy.argmax(numpy.abs(difference)))
            keep(figure, abs(difference[index]), path, label, time[index])
            continue
        if figure == "forward":
            keep_within("forward", difference, path, label, running)
            if restarting:
                keep_within("forward_restart", difference, path, label, numpy.ones_like(running))
        keep_within("forward_steady", difference, path, label, steady)
        if stopping:
            keep_within("forward_stop", difference, path, label, low)
    expected = ("gate", "drain", "forward", "forward_steady") + (("forward_stop",) if stopping else ())
    for figure in expected + (("forward_restart",) if restarting else ()):
        if figure not in found:
            raise spice.SimulationError(f"the netlist has no device for the figure {figure}")
    return found


def enable_edges(time, enable, supply):
    """(stop_s, restart_s): where EN first falls through half the supply after it rose, and where it rises again.

    Either is None where EN does not move so within the run.
    """
    high = enable > 0.5 * supply
    if not high.any():
        raise spice.SimulationError("EN never rises")
    first = int(numpy.argmax(high))
    falls = numpy.nonzero(~high[first:])[0]
    if not len(falls):
        return None, None
    stop = first + int(falls[0])
    rises = numpy.nonzero(high[stop:])[0]
    return float(time[stop]), (float(time[stop + int(rises[0])]) if len(rises) else None)


def value_at(time, wave, when):
    """wave at time when, interpolated; the run must reach it"""
    if when > time[-1] + 1e-12:
        raise spice.SimulationError(f"the run ends at {time[-1]:g} s, before {when:g} s")
    return float(numpy.interp(when, time, wave))


def average(time, wave, start, end):
    """mean of wave over start to end, which must hold samples"""
    window = (time >= start) & (time <= end)
    if window.sum() < 2:
        raise spice.SimulationError(f"no samples between {start:g} and {end:g} s")
    return float(TRAPEZOID(wave[window], time[window]) / (time[window][-1] - time[window][0]))


def outputs(time, waves, stop_s, restart_s):
    """stop_output_v, |VOUT - VDD| 5 us after EN fell, or restart_ratio, VOUT 10 us after EN rose again (or at the
    end of a run that settled sooner) over its mean in the 0.2 us before EN fell."""
    vout, supply = waves["v(vout)"], waves["v(vdd)"]
    if restart_s is None:
        when = stop_s + STOP_OUTPUT_S
        return {"stop_output": abs(value_at(time, vout, when) - value_at(time, supply, when))}
    before = average(time, vout, stop_s - 0.2e-6 - EDGE_S, stop_s - EDGE_S)
    return {"restart_ratio": value_at(time, vout, min(restart_s + RESTART_S, time[-1])) / before}


def stop_control(low_s):
    """The control lines that follow the settled run: EN falls and the run goes on 5 us, or EN falls, rises
    again low_s later, and the run goes on until the output has settled again or for 10 us."""
    lines = [".control", "delete all", "let low_v = -supply_v", "alter @vstop[dc] = $&low_v"]
    if low_s is None:
        lines += [f"let next_s = end_s + {STOP_OUTPUT_S + 0.1e-6:g}", "stop when time > $&next_s", "resume"]
    else:
        lines += [
            f"let rise_s = end_s + {low_s:g}", "stop when time > $&rise_s", "resume",
            "delete all", "alter @vstop[dc] = 0",
            "* pause every quarter microsecond from 3 us after the rise, and end once vout has moved by no",
            "* more than 0.2 % over the last microsecond, or 10 us after the rise",
            "let check_s = rise_s + 3e-6",
            f"let last_s = rise_s + {RESTART_S:g}",
            "stop when time > $&check_s", "resume",
            "while check_s < last_s",
            "  let early_s = check_s - 1e-6",
            "  let early_end_s = check_s - 0.95e-6",
            "  let late_s = check_s - 0.05e-6",
            "  meas tran start_v avg v(vout) from=$&early_s to=$&early_end_s",
            "  meas tran end_v avg v(vout) from=$&late_s to=$&check_s",
            "  if abs(end_v - start_v) <= 0.002*abs(end_v)",
            "    break",
            "  end",
            "  let check_s = check_s + 0.25e-6",
            "  delete all",
            "  stop when time > $&check_s",
            "  resume",
            "end",
        ]
    return "\n".join(lines + ["write stress.raw", ".endc"])


def main():
    header, cells, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and cells and folder):
        print("stress: run by signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR", file=sys.stderr)
        return 2
    if not re.search(r"(?m)^\.param\s+iload\s*=", Path(header).read_text()):
        print("stress: the header sets no iload; the rows give it in 'at'", file=sys.stderr)
        return 2
    low_s = spice_number(os.environ["SIGNOFF_RESTART"]) if os.environ.get("SIGNOFF_RESTART") else None

    text = "\n".join(Path(path).read_text() for path in (cells, TOP))
    label, nodes, top = device_under_test(BENCH.read_text())
    devices = netlist.flatten(text, top, label, nodes)
    watched = pairs(devices)
    if not any(figure == "core" for figure, *_ in watched):
        raise netlist.NetlistError("the netlist has no core device for the figure core_v")
    saved = sorted({node for _, _, _, plus, minus in watched for node in (plus, minus)} - {"0"} | {"vout", "vdd", "en"})

    # start every floating middle node off its divided value, as process charging could leave it
    offset = os.environ.get("SIGNOFF_MIDDLE_OFFSET")
    starts = [f".ic v({node})={spice_number(offset):g}" for node in middle_nodes(devices)] if offset else []

    body = "\n".join([
        "* decant-pump stress testbench",
        f".include {header}",
        f".include {cells}",
        f".include {TOP}",
        f".include {BENCH}",
        f".param after_s={(low_s + RESTART_S if low_s is not None else STOP_OUTPUT_S) + 0.5e-6:g}",
        ".csparam supply_v={vdd}",
        *starts,
        ".save " + " ".join(f"v({node})" for node in saved),
        ".control",
        "set filetype=binary",
        ".endc",
        f".include {SETTLE}",
        stop_control(low_s),
    ])
    spice.run(body, folder, "stress")
    waves = spice.read_raw(Path(folder) / "stress.raw")
    time = waves["time"]
    stop_s, restart_s = enable_edges(time, waves["v(en)"], waves["v(vdd)"])
    if stop_s is None or (low_s is not None and restart_s is None):
        raise spice.SimulationError("EN did not fall, or did not rise again, within the run")
    found = worst(watched, waves, time, stop_s=stop_s, restart_s=restart_s)
    found_outputs = outputs(time, waves, stop_s, restart_s)

    print(f"devices = {len(devices)}")
    print(f"# run ends at {waves['time'][-1] * 1e6:.2f} us")
    if starts:
        print(f"# {len(starts)} middle nodes start at {spice_number(offset):g} V")
    print(f"# EN falls at {stop_s * 1e6:.3f} us" + (f" and rises again at {restart_s * 1e6:.3f} us" if restart_s else ""))
    for figure in ("gate", "drain", "forward", "forward_steady", "forward_stop", "forward_restart", "mim", "core"):
        if figure in found:
            value, path, pair, when = found[figure]
            print(f"{figure}_v = {value:.4f}")
            print(f"# worst {figure}: {pair} of {path}, {value:.3f} V at {when * 1e6:.3f} us")
    if "stop_output" in found_outputs:
        print(f"stop_output_v = {found_outputs['stop_output']:.4f}")
    else:
        print(f"restart_ratio = {found_outputs['restart_ratio']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
