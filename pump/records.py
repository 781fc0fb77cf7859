"""Records of the fitted model over load, supply and clock, with the model testbench's transistor points.

Run by signoff as a command testbench (tb/records.toml, make records). It fits the model and runs the
load staircase of the whole pump as the model testbench does, then writes each sweep of the model to
its own CSV in the run's folder. A point at which the chain has no operating point is written with
operating 0 and no values. Should the stage runs or the staircase fail, failure.txt holds the reason.
"""

import sys
import traceback
from pathlib import Path

from pump import model, model_bench, spice, stages

AT_LOAD_A = 20e-6
LOADS_A = tuple(index * 5e-6 for index in range(13))
SUPPLIES_V = tuple(round(1.40 + index * 0.02, 2) for index in range(30))
FREQUENCIES_HZ = tuple(index * 1e6 for index in range(10, 31, 2))
# the model knows no logic threshold, so the scan goes far under where the transistors start
START_FLOOR_V = 0.50
START_TOP_V = 1.98
START_STEP_V = 0.01
COLUMNS = ("vout_v", "efficiency_pct", "supply_uw", "ripple_mv", "operating")
FAILURE = "failure.txt"


def operating(pump, load, supply=None, frequency=None):
    """The model's operating point, or None where the chain has none."""
    try:
        return pump.solve(load, supply, frequency)
    except model.ModelError:
        return None


def sweep_load(pump, loads=LOADS_A):
    return [(load, operating(pump, load)) for load in loads]


def sweep_supply(pump, supplies=SUPPLIES_V, load=AT_LOAD_A):
    return [(supply, operating(pump, load, supply)) for supply in supplies]


def sweep_clock(pump, frequencies=FREQUENCIES_HZ, load=AT_LOAD_A):
    return [(frequency, operating(pump, load, frequency=frequency)) for frequency in frequencies]


def scan_start(pump, load=AT_LOAD_A, floor=START_FLOOR_V, top=START_TOP_V, step=START_STEP_V):
    count = round((top - floor) / step)
    return sweep_supply(pump, [round(floor + index * step, 2) for index in range(count + 1)], load)


def lowest_start(scan):
    """Lowest supply of a scan from which the model has an operating point at every step up to the top.

    The scan is read down from its top, so an island of operating points under a gap does not count.
    None where the top itself has no operating point.
    """
    lowest = None
    for supply, point in sorted(scan, key=lambda entry: entry[0], reverse=True):
        if point is None:
            break
        lowest = supply
    return lowest


def evaluate(pump):
    """{file name: (first column, its scale from SI, sweep)} of every sweep of the model."""
    return {
        "load.csv": ("load_ua", 1e6, sweep_load(pump)),
        "supply.csv": ("vdd_v", 1.0, sweep_supply(pump)),
        "clock.csv": ("clock_mhz", 1e-6, sweep_clock(pump)),
        "start.csv": ("vdd_v", 1.0, scan_start(pump)),
    }


def write_sweep(path, column, scale, sweep):
    lines = [",".join((column,) + COLUMNS)]
    for value, point in sweep:
        where = f"{value * scale:.6g}"
        if point is None:
            lines.append(f"{where},,,,,0")
        else:
            lines.append(f"{where},{point.vout_v:.5f},{100 * point.efficiency:.3f},{point.supply_w * 1e6:.2f},"
                         f"{point.ripple_v * 1e3:.3f},1")
    Path(path).write_text("\n".join(lines) + "\n")


def at(sweep, value):
    """The point of a sweep at one of its values, or None."""
    return next((point for where, point in sweep if abs(where - value) <= 1e-9 * max(abs(value), 1.0)), None)


def figures(sweeps):
    """[(name, value or None)] of the headline figures of the sweeps."""
    loads, supplies, clocks = (sweeps[name][2] for name in ("load.csv", "supply.csv", "clock.csv"))
    at_60, at_1v4 = at(loads, 60e-6), at(supplies, 1.40)
    at_10, at_30 = at(clocks, 10e6), at(clocks, 30e6)
    return [
        ("start_supply_v", lowest_start(sweeps["start.csv"][2])),
        ("vout_60ua_v", at_60 and at_60.vout_v),
        ("efficiency_60ua_pct", at_60 and 100 * at_60.efficiency),
        ("vout_1v4_v", at_1v4 and at_1v4.vout_v),
        ("vout_10mhz_v", at_10 and at_10.vout_v),
        ("vout_30mhz_v", at_30 and at_30.vout_v),
    ]


def print_figures(found):
    for name, value in found:
        if value is None:
            print(f"# {name}: the model has no operating point")
        else:
            print(f"{name} = {value:.4f}")


def fail(folder, what, error):
    """Record a failure for the document, keep the traceback in the log, and give the exit code."""
    message = f"{what}: {error}"
    Path(folder, FAILURE).write_text(message + "\n")
    traceback.print_exc()
    print(f"error: {message}", file=sys.stderr)
    return 1


def main():
    header, cells, folder, vdd, temperature = stages.environment()

    # model from the stage runs, and its sweeps
    # any exception is a failed corner, so the document can state it with its reason
    try:
        result = stages.characterise(header, cells, folder, vdd, temperature)
        stages.report(result, vdd)
        sweeps = evaluate(result.pump)
    except Exception as error:
        return fail(folder, "stage runs and fit", error)
    for name, (column, scale, sweep) in sweeps.items():
        write_sweep(Path(folder) / name, column, scale, sweep)
    print_figures(figures(sweeps))

    # transistor points of the load staircase
    try:
        log = spice.run(model_bench.deck(header, cells), folder, "staircase")
        largest, _, _ = model_bench.staircase(log, folder, result.pump, vdd)
    except Exception as error:
        return fail(folder, "load staircase", error)
    print(f"vout_error_mv = {largest * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
