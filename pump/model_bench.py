"""Model testbench: the model fitted from the stage runs against the whole pump over a load staircase.

Run by signoff as a command testbench. It prints vout_error_mv, the largest difference in output
voltage between the model and the transistors over 0 to 40 uA, and the model's own vout_v, ripple_mv
and efficiency_pct at 20 uA. It writes each level of the staircase to staircase.csv in the run's folder,
the start-up at 20 uA to startup.csv and the settled ripple at 20 uA to ripple.csv.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from pump import spice, stages

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuit" / "decant_pump.sp"
BENCH = ROOT / "tb" / "pump_bench.sp"
STAIRCASE = ROOT / "tb" / "staircase.sp"
LEVELS_A = stages.LOADS_A
RUN_LIMIT_S = 70e-6
WINDOW_S = 0.2e-6  # four clock periods
POWER_WINDOW_S = 1e-6


@dataclass
class Level:
    current: float
    end_s: float
    settled: bool
    vout_v: float
    ripple_v: float
    supply_w: float

    @property
    def efficiency(self):
        return self.vout_v * self.current / self.supply_w


def deck(header, cells):
    return "\n".join([
        "* decant-pump model staircase",
        ".param iload=0",
        f".include {header}",
        f".include {cells}",
        f".include {TOP}",
        f".include {BENCH}",
        f".param run_limit={RUN_LIMIT_S:g}",
        "fsupply_meter 0 supply_charge vsupply 1",
        "csupply_meter supply_charge 0 1",
        ".save v(vout) v(vdd) v(supply_charge) v(xdut.n1) v(xdut.n2)",
        ".control",
        "compose levels values " + " ".join(f"{current:g}" for current in LEVELS_A),
        ".endc",
        f".include {STAIRCASE}",
        ".control",
        "set filetype=binary",
        "write staircase.raw",
        ".endc",
    ])


def measure(waves, ends):
    """Output, ripple and supply power at the end of each level."""
    time = waves["time"]
    found = []
    for index, (end, settled) in enumerate(ends):
        start = end - WINDOW_S
        inside = (time >= start) & (time <= end)
        if inside.sum() < 10:
            raise spice.SimulationError(f"fewer than ten points at the end of level {index}")
        vout = stages.average(time, waves["v(vout)"], start, end)
        charge = numpy.interp([end - POWER_WINDOW_S, end], time, waves["v(supply_charge)"])
        supply = stages.average(time, waves["v(vdd)"], end - POWER_WINDOW_S, end)
        found.append(Level(LEVELS_A[index], end, settled, vout, float(numpy.ptp(waves["v(vout)"][inside])),
                           -supply * (charge[1] - charge[0]) / POWER_WINDOW_S))
    return sorted(found, key=lambda level: level.current)


def compare(pump, levels, vdd):
    """Largest |model - transistors| in output voltage (V), and the model's point at each level."""
    points = [pump.solve(level.current, vdd) for level in levels]
    errors = [point.vout_v - level.vout_v for point, level in zip(points, levels)]
    return max(abs(error) for error in errors), points


def write_waves(folder, waves, ends):
    """The start-up at 20 uA, every 20 ns, and the ripple over its last four periods, as CSV."""
    time, vout = waves["time"], waves["v(vout)"]
    first_end = ends[0][0]
    grid = numpy.arange(0, first_end, 20e-9)
    rows = [f"{at * 1e6:.3f},{value:.5f}" for at, value in zip(grid, numpy.interp(grid, time, vout))]
    Path(folder, "startup.csv").write_text("time_us,vout_v\n" + "\n".join(rows) + "\n")
    inside = (time >= first_end - WINDOW_S) & (time <= first_end)
    rows = [f"{at * 1e9:.3f},{value:.6f}" for at, value in zip(time[inside] - first_end + WINDOW_S, vout[inside])]
    Path(folder, "ripple.csv").write_text("time_ns,vout_v\n" + "\n".join(rows) + "\n")


def write_table(path, levels, points):
    lines = ["load_ua,transistor_vout_v,model_vout_v,transistor_ripple_mv,model_ripple_mv,"
             "transistor_supply_uw,model_supply_uw,level_end_us,settled"]
    for level, point in zip(levels, points):
        lines.append(f"{level.current * 1e6:g},{level.vout_v:.5f},{point.vout_v:.5f},{level.ripple_v * 1e3:.3f},"
                     f"{point.ripple_v * 1e3:.3f},{level.supply_w * 1e6:.2f},{point.supply_w * 1e6:.2f},"
                     f"{level.end_s * 1e6:.2f},{int(level.settled)}")
    Path(path).write_text("\n".join(lines) + "\n")


def staircase(log, folder, pump, vdd):
    """Read the whole pump's staircase run, write its files, and compare it with the model.

    Returns (largest error, [Level], [Operating of the model at each level]).
    """
    waves, ends = spice.read_raw(Path(folder) / "staircase.raw"), stages.level_ends(log)
    levels = measure(waves, ends)
    write_waves(folder, waves, ends)
    error, points = compare(pump, levels, vdd)
    write_table(Path(folder) / "staircase.csv", levels, points)
    return error, levels, points


def main():
    header, cells, folder, vdd, temperature = stages.environment()

    # the whole pump's staircase needs no fit, so it runs beside the stage runs, one thread each
    with ThreadPoolExecutor(max_workers=1) as pool:
        running = pool.submit(spice.run, deck(header, cells), folder, "staircase")
        result = stages.characterise(header, cells, folder, vdd, temperature)
        log = running.result()
    stages.report(result, vdd)
    pump = result.pump

    error, levels, points = staircase(log, folder, pump, vdd)
    for level, point in zip(levels, points):
        print(f"# {level.current * 1e6:2.0f} uA: transistors {level.vout_v:.4f} V to {level.end_s * 1e6:.2f} us"
              f"{'' if level.settled else ' (not settled)'}, model {point.vout_v:.4f} V, "
              f"supply {level.supply_w * 1e6:.1f} against {point.supply_w * 1e6:.1f} uW")

    at_20 = pump.solve(20e-6, vdd)
    print(f"vout_error_mv = {error * 1e3:.2f}")
    print(f"vout_v = {at_20.vout_v:.4f}")
    print(f"ripple_mv = {at_20.ripple_v * 1e3:.3f}")
    print(f"efficiency_pct = {100 * at_20.efficiency:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
