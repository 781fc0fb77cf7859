"""Stage runs of the pump core for the model, and the model fitted to them.

Run by signoff as a command testbench, it characterises the stages of the netlist it is given (the
extracted core where it is drawn, driven through its n1 and n2 pins) and prints each stage's step at
20 uA from the fitted model.

Stage 1 runs alone into a sink. Stages 2 and 3 run together, fed at n1 by a source that stands for
stage 1 as the first run fitted it: its swing behind its output resistance, with one pump capacitor
of a path behind its transfer switch. Stages 2 and 3 are not split, because the precharge draw of
one stage on the pump node of the one below sets how far that node falls inside the window. With
the pump capacitor right at n1 instead, the collapse of the pump at 40 uA at slow (4.54 V) read
5.16 V.
"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from pump import model, spice

ROOT = Path(__file__).resolve().parent.parent
STAIRCASE = ROOT / "tb" / "staircase.sp"
WARM_S = 1.0e-6
LEVEL_S = 0.8e-6
WINDOW_S = 0.2e-6  # four clock periods
EDGE_S = 2e-9
RUN_LIMIT_S = 70e-6
STEP_AT_A = 20e-6
# the cold start at 20 uA gives the start-up of the specification's load
LOADS_A = (20e-6, 0.0, 10e-6, 30e-6, 40e-6)
# stage 1 carries the load and what the stages above take from n1
STAGE_1_EXTRA_A = 10e-6
STAGE_1_OUTPUT_CAPACITANCE = model.CAPACITANCE[1]
THRESHOLD_SQUARES = 32  # the transfer switch, 16/0.5
THRESHOLD_CURRENT = 0.1e-6  # a square
PARKED = "vparked parked_source 0 pwl(0 0 20n 0 21n {vdd} 40n {vdd} 41n 0)\nrparked parked_source parked_enable 1k"


@dataclass
class Level:
    load_a: float
    n1_v: float
    n2_v: float
    vout_v: float
    n1_a: float  # into the stages from n1
    core_a: float  # from VDD into the core
    driver_a: float
    clock_a: float
    ripple_v: float


def staircase(values, warm=WARM_S, level=LEVEL_S, edge=EDGE_S):
    """PWL pairs that hold values[0] through the warm-up and one level, then each further value a level."""
    pairs = [(0.0, values[0])]
    for index, value in enumerate(values[1:]):
        at = warm + (index + 1) * level
        pairs += [(at, values[index]), (at + edge, value)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in pairs)


def fixed_windows(count, warm=WARM_S, level=LEVEL_S, window=WINDOW_S):
    """(from, to) of the averaging window at the end of each level of a fixed staircase."""
    return [(warm + (index + 1) * level - window, warm + (index + 1) * level) for index in range(count)]


def common(header, cells, vdd, active):
    """Supplies, clock, the active stages' drivers and the core, every other stage parked.

    A parked stage keeps its plates low and gets one enable pulse, whose falling edge closes every
    precharge window that powered up open. No stage is held: a held stage's clamp would draw from the
    node below while it is pumped, which a running pump never does for long.
    """
    phases = {1: ("q1", "q2"), 2: ("q2", "q1"), 3: ("q1", "q2")}
    plates, enables, drivers = [], [], []
    for number in (1, 2, 3):
        for path, phase in zip(("a", "b"), phases[number]):
            plates.append(f"plate_{path}{number}" if number in active else "0")
            enables.append(f"enable_{path}{number}" if number in active else "parked_enable")
            if number in active:
                drivers += [f"xdrive_{path}{number} {phase} vdd_drivers plate_{path}{number} enable_{path}{number} vdd_drivers 0 "
                            "pump_driver", f"cwire_plate_{path}{number} plate_{path}{number} 0 10f"]
    return [
        f".include {header}",
        f".include {cells}",
        "",
        "* supplies, each block on its own meter",
        f"vsupply vdd 0 {vdd:.6g}",
        "vcore vdd vdd_core 0",
        "vdrivers vdd vdd_drivers 0",
        "vclocks vdd vdd_clocks 0",
        "",
        "* clock and enables through 1 kohm",
        f"vclock clock_source 0 pulse(0 {vdd:.6g} 0 1n 1n 24n 50n)",
        "rclock clock_source clk 1k",
        f"venable enable_source 0 {vdd:.6g}",
        "renable enable_source en 1k",
        PARKED.format(vdd=f"{vdd:.6g}"),
        "",
        "xclock clk en q1 q2 vdd_clocks 0 pump_clockgen",
        *drivers,
        "xcore vdd_core 0 n1 n2 vout a1 b1 a2 b2 a3 b3 " + " ".join(plates) + " " + " ".join(enables) + " 0 0 0 pump_core",
        "",
    ]


def first_deck(header, cells, vdd):
    """Stage 1 alone into a sink, at fixed load steps, with a diode-connected switch for the threshold."""
    loads = [load + STAGE_1_EXTRA_A for load in LOADS_A]
    tstop = WARM_S + len(loads) * LEVEL_S
    return "\n".join(["* decant-pump stage 1 run", *common(header, cells, vdd, {1}),
        "* load, a sink that stays compliant near 0 V",
        f"cload n1 0 {STAGE_1_OUTPUT_CAPACITANCE:.6g}",
        f"vstair stair 0 pwl({staircase(loads)})",
        "vsense n1 load 0",
        "bload load 0 i=v(stair)*tanh(v(load)/0.1)",
        "",
        "* switch threshold, a transfer-sized pfet as a diode",
        f"vthreshold vdd_threshold 0 {vdd:.6g}",
        "xthreshold threshold threshold vdd_threshold vdd_threshold sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5",
        f"ithreshold threshold 0 {THRESHOLD_SQUARES * THRESHOLD_CURRENT:.6g}",
        "",
        ".options method=trap reltol=1e-3",
        f".tran 1n {tstop:.6g} 0 1n uic",
        ".save v(n1) v(threshold) i(vcore) i(vdrivers) i(vclocks) i(vsense)",
        ".control", "set filetype=binary", "run", "write stage1.raw", ".endc"])


def source_network(vdd, first, temperature):
    """(source level, series resistance, capacitance, switch resistance) standing for stage 1 at n1."""
    stage, loss = first
    resistance = stage.resistance(vdd, temperature)
    switch = stage.rho / float(model.overdrive(vdd, stage.threshold, temperature))
    total = resistance * (1 + loss.slope)
    level = vdd + vdd / (1 + stage.alpha) - resistance * loss.offset
    # The pump node is seen through the whole fitted switch resistance. With half of it, stages 2 and 3
    # kept 0.2 V more output at 40 uA at sf than the whole pump, where n1 dips deeper in their window.
    series = max(total - switch, 0.0)
    return level, series, stage.capacitance, total - series


def upper_deck(header, cells, vdd, network):
    """Stages 2 and 3 on the stand-in for stage 1, into the 20 pF load over the settled staircase."""
    level, series, capacitance, switch = network
    return "\n".join(["* decant-pump stage 2 and 3 run", ".param tstop=%g" % RUN_LIMIT_S,
        *common(header, cells, vdd, {2, 3}),
        "* stage 1 as fitted",
        f"vstage1 stage1_source 0 {level:.6g}",
        f"rstage1 stage1_source stage1_node {max(series, 1.0):.6g}",
        f"cstage1 stage1_node 0 {capacitance:.6g}",
        f"rstage1_switch stage1_node n1 {max(switch, 1.0):.6g}",
        "",
        "* program-path load",
        "cload vout 0 20p",
        "vsense vout load 0",
        ".options method=trap reltol=1e-3",
        ".tran 1n {tstop} 0 1n uic",
        ".save v(n1) v(n2) v(vout) i(vstage1) i(vcore) i(vdrivers) i(vclocks)",
        ".control", "compose levels values " + " ".join(f"{load:g}" for load in LOADS_A), ".endc",
        f".include {STAIRCASE}",
        ".control", "set filetype=binary", "write stages23.raw", ".endc"])


def level_ends(log, count=len(LOADS_A)):
    """[(end in s, settled)] of each level of a settled staircase, in order, from its printed lines."""
    ends = [float(value) * 1e-6 for value in re.findall(rf"(?m)^level_end_us\s*=\s*({spice.NUMBER})\s*$", log)]
    settled = [float(value) != 0 for value in re.findall(rf"(?m)^level_settled\s*=\s*({spice.NUMBER})\s*$", log)]
    if len(ends) != count or len(settled) != count:
        raise spice.SimulationError(f"the staircase ended {len(ends)} of {count} levels")
    if any(later <= earlier for earlier, later in zip(ends, ends[1:])):
        raise spice.SimulationError("the staircase's level ends do not rise")
    return list(zip(ends, settled))


def average(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise spice.SimulationError(f"fewer than ten points between {start:g} and {stop:g} s")
    return float(numpy.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def ripple(time, wave):
    """Peak to peak about the straight line through the window, so a slow drift is not counted."""
    slope, offset = numpy.polyfit(time - time[0], wave, 1)
    return float(numpy.ptp(wave - offset - slope * (time - time[0])))


def vector(waves, name):
    if name not in waves:
        raise spice.SimulationError(f"no vector {name} in the run")
    return waves[name]


def first_levels(waves):
    """[(output current, input current, step, core current, driver current, clock current)] of stage 1."""
    time = waves["time"]
    if time[-1] < WARM_S + len(LOADS_A) * LEVEL_S - 1e-9:
        raise spice.SimulationError(f"the stage 1 run ended at {time[-1]:g} s")
    found = []
    for start, stop in fixed_windows(len(LOADS_A)):
        n1 = average(time, vector(waves, "v(n1)"), start, stop)
        core = average(time, vector(waves, "i(vcore)"), start, stop)
        # stages 2 and 3 are parked, so the core's supply pin carries stage 1's input alone
        found.append((average(time, vector(waves, "i(vsense)"), start, stop), core, n1, core,
                      average(time, vector(waves, "i(vdrivers)"), start, stop),
                      average(time, vector(waves, "i(vclocks)"), start, stop)))
    return found


def upper_levels(waves, ends):
    """The settled figures of each load of the stage 2 and 3 run, sorted by load."""
    time = waves["time"]
    found = []
    for load, (end, _) in zip(LOADS_A, ends):
        start = end - WINDOW_S
        inside = (time >= start) & (time <= end)
        n1, n2, vout, supplied, core, drivers, clock = (
            average(time, vector(waves, name), start, end)
            for name in ("v(n1)", "v(n2)", "v(vout)", "i(vstage1)", "i(vcore)", "i(vdrivers)", "i(vclocks)"))
        # the stand-in's source delivers into the circuit, which ngspice counts negative
        found.append(Level(load, n1, n2, vout, -supplied, core, drivers, clock,
                           ripple(time[inside], vector(waves, "v(vout)")[inside])))
    return sorted(found, key=lambda level: level.load_a)


@dataclass
class Characterisation:
    first: list  # stage 1 levels, as first_levels gives them
    upper: list  # stages 2 and 3, [Level]
    upper_settled: list
    threshold: float
    pump: model.Pump


def fit_first(first, vdd, threshold, temperature):
    """Stage 1 and its gate loss from its run."""
    output, input_current, n1 = (numpy.array([row[index] for row in first]) for index in (0, 1, 2))
    stage = model.fit_stage(model.CAPACITANCE[0], vdd, temperature,
                            numpy.column_stack([input_current, numpy.full_like(n1, vdd), n1 - vdd]), threshold)
    return stage, model.Line.fit(output, input_current - output)


def characterise(header, cells, folder, vdd, temperature):
    """Run stage 1, stand it in for stages 2 and 3, and fit the model to both runs."""
    spice.run(first_deck(header, cells, vdd), folder, "stage1")
    waves = spice.read_raw(Path(folder) / "stage1.raw")
    threshold = float(vdd - numpy.median(vector(waves, "v(threshold)")[-50:]))
    first = first_levels(waves)
    network = source_network(vdd, fit_first(first, vdd, threshold, temperature), temperature)
    log = spice.run(upper_deck(header, cells, vdd, network), folder, "stages23")
    ends = level_ends(log)
    upper = upper_levels(spice.read_raw(Path(folder) / "stages23.raw"), ends)
    return fit(first, upper, [settled for _, settled in ends], threshold, vdd, temperature)


def pumping(points):
    """The points at which a stage still lifts its output over its input.

    A stage that has stopped pumping passes its load through its start-up device instead, which the
    model does not describe, so those loads are left to the stage's fit at the loads below.
    """
    return [point for point in points if point[2] > 0]


def fit(first, upper, settled, threshold, vdd, temperature):
    """The model fitted to the figures of both stage runs."""
    stage_1, loss_1 = fit_first(first, vdd, threshold, temperature)
    loads = [level.load_a for level in upper]
    stage_2 = model.fit_stage(model.CAPACITANCE[1], vdd, temperature, pumping(
        [(level.load_a, level.n1_v - vdd, level.n2_v - level.n1_v) for level in upper]), threshold, fit_threshold=True)
    stage_3 = model.fit_stage(model.CAPACITANCE[2], vdd, temperature, pumping(
        [(level.load_a, level.n2_v - level.n1_v, level.vout_v - level.n2_v) for level in upper]), threshold,
        fit_threshold=True)
    outputs = [row[0] for row in first]
    ripple_line = model.Line.fit(loads, [level.ripple_v for level in upper])
    if ripple_line.slope <= 0:
        raise model.ModelError("the output ripple does not grow with the load")
    pump = model.Pump(
        stages=(stage_1, stage_2, stage_3), supply=vdd, temperature=temperature,
        n1_current=model.Line.fit(loads, [level.n1_a for level in upper]),
        loss_1=loss_1,
        core_1=model.Line.fit(outputs, [row[3] for row in first]),
        return_2=model.Line.fit(loads, [-level.core_a for level in upper]),
        drivers_1=model.Line.fit(outputs, [row[4] for row in first]),
        drivers_23=model.Line.fit(loads, [level.driver_a for level in upper]),
        clock_current=float(numpy.mean([row[5] for row in first] + [level.clock_a for level in upper])),
        edge_v=max(ripple_line.offset, 0.0),
        ripple_capacitance=1 / (2 * model.FREQUENCY * ripple_line.slope))
    return Characterisation(first, upper, settled, threshold, pump)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    found = {name: os.environ.get(name) for name in names}
    missing = [name for name, value in found.items() if not value]
    if missing:
        raise spice.SimulationError("run by signoff, which sets " + ", ".join(missing))
    return (found["SIGNOFF_HEADER"], found["SIGNOFF_NETLIST"], found["SIGNOFF_DIR"],
            float(found["SIGNOFF_VDD"]), float(found["SIGNOFF_TEMP"]))


def report(result, vdd):
    pump = result.pump
    for output, input_current, n1, _, drivers, _ in result.first:
        print(f"# stage 1 at {output * 1e6:5.1f} uA: step {n1 - vdd:.4f} V, input {input_current * 1e6:.2f} uA, "
              f"drivers {drivers * 1e6:.2f} uA")
    for level, settled in zip(result.upper, result.upper_settled):
        print(f"# stages 2 and 3 at {level.load_a * 1e6:4.1f} uA: n1 {level.n1_v:.4f} V, steps "
              f"{level.n2_v - level.n1_v:.4f} and {level.vout_v - level.n2_v:.4f} V, n1 draw {level.n1_a * 1e6:.2f} uA, "
              f"ripple {level.ripple_v * 1e3:.2f} mV{'' if settled else ' (not settled)'}")
    for number, stage in enumerate(pump.stages, 1):
        print(f"# stage {number} fit: alpha {stage.alpha:.4f}, rho {stage.rho:.1f} ohm V, "
              f"threshold {stage.threshold:.3f} V")
    print(f"# switch threshold of the diode {result.threshold:.4f} V, n1 draw {pump.n1_current.offset * 1e6:.2f} uA + "
          f"{pump.n1_current.slope:.3f} I, ripple {pump.edge_v * 1e3:.2f} mV + I / (2 f "
          f"{pump.ripple_capacitance * 1e12:.1f} pF)")
    point = pump.solve(STEP_AT_A, vdd)
    for number, step in enumerate(point.steps_v, 1):
        print(f"step{number}_v = {step:.4f}")
    print(f"step_min_v = {min(point.steps_v):.4f}")
    return point


def main():
    header, cells, folder, vdd, temperature = environment()
    report(characterise(header, cells, folder, vdd, temperature), vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
