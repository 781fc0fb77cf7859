"""Model records over load, supply and clock, from a signoff sim run of tb/records.toml (make records)."""

import argparse
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pump import records as bench  # noqa: E402

sys.path.insert(0, str(ROOT / "doc"))
from plots import COLOURS, CORNERS, DataError, axes, number, read_csv  # noqa: E402

DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "pump.limits.toml"
BENCH = "records"
LIMIT_V = 4.6

# sweep files of the bench, their first column, and its format and unit in the text
SWEEPS = {
    "load": ("load.csv", "load_ua", "g", "uA"),
    "supply": ("supply.csv", "vdd_v", ".2f", "V"),
    "clock": ("clock.csv", "clock_mhz", "g", "MHz"),
    "start": ("start.csv", "vdd_v", ".2f", "V"),
}
VALUES = tuple(name for name in bench.COLUMNS if name != "operating")
STAIRCASE_COLUMNS = ("load_ua", "transistor_vout_v", "model_vout_v", "settled")

# rows of the tables
LOAD_ROWS_UA = (0, 20, 40, 60)
EFFICIENCY_ROWS_UA = (10, 20, 40, 60)
SUPPLY_ROWS_V = (1.40, 1.50, 1.62, 1.80, 1.98)
CLOCK_ROWS_MHZ = (10, 16, 20, 24, 30)


def read_rows(path, columns):
    """[(line, {column: text})] of a CSV file that holds the given columns."""
    return read_csv(path, columns, ())


def read_sweep(path, column):
    """[(value, {figure: number} or None)] of one sweep, None where the model has no operating point."""
    found = []
    for line, record in read_rows(path, (column,) + bench.COLUMNS):
        place = f"{path}, line {line}"
        where = number(record[column], f"{place}, {column}")
        operating = record["operating"]
        if operating not in ("0", "1"):
            raise DataError(f"{place}, operating: {operating!r} is neither 0 nor 1")
        if operating == "0":
            found.append((where, None))
        else:
            found.append((where, {name: number(record[name], f"{place}, {name}") for name in VALUES}))
    return found


def read_staircase(path):
    found = []
    for line, record in read_rows(path, STAIRCASE_COLUMNS):
        found.append({name: number(record[name], f"{path}, line {line}, {name}") for name in STAIRCASE_COLUMNS})
    return sorted(found, key=lambda level: level["load_ua"])


def read_model_limit(path=LIMITS):
    """The bar in mV of the specification's row on the model against the transistors, model_vout."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    rows = [row for row in tomllib.loads(path.read_text()).get("spec", []) if row.get("name") == "model_vout"]
    if len(rows) != 1 or "max" not in rows[0] or rows[0].get("unit") != "mV":
        raise DataError(f"{path}: no row model_vout with a max in mV")
    return float(rows[0]["max"])


def read_corner(folder, corner):
    """The sweeps, staircase and failure of one corner. A file may be missing only after a failure."""
    place = Path(folder) / "spec" / BENCH / corner
    if not place.is_dir():
        raise DataError(f"{place}: no run of corner {corner}")
    failure = place / bench.FAILURE
    data = {"failure": failure.read_text().strip() if failure.is_file() else None}
    for name, (file, column, _, _) in SWEEPS.items():
        path = place / file
        data[name] = read_sweep(path, column) if path.is_file() or data["failure"] is None else None
    path = place / "staircase.csv"
    data["staircase"] = read_staircase(path) if path.is_file() or data["failure"] is None else None
    return data


# figures

def point_at(sweep, value, place):
    for where, point in sweep:
        if abs(where - value) <= 1e-6 * max(abs(value), 1.0):
            return point
    raise DataError(f"{place}: no point at {value:g}")


def highest_load(sweep):
    """Highest load up to which every step of the load sweep has an operating point, or None."""
    highest = None
    for load, point in sorted(sweep, key=lambda entry: entry[0]):
        if point is None:
            break
        highest = load
    return highest


def largest_error(levels):
    """Largest |model - transistors| of a staircase in mV."""
    return max(1e3 * abs(level["model_vout_v"] - level["transistor_vout_v"]) for level in levels)


def worst_error(corners):
    """(error in mV, corner, load in uA) of the largest model error against the transistors, or None."""
    found = None
    for corner, data in corners.items():
        for level in data["staircase"] or ():
            error = 1e3 * (level["model_vout_v"] - level["transistor_vout_v"])
            if found is None or abs(error) > abs(found[0]):
                found = (error, corner, level["load_ua"])
    return found


def runs(sweep):
    """[(first, last)] of the runs of neighbouring points without an operating point."""
    found, first, last = [], None, None
    for where, point in sweep:
        if point is None:
            first, last = (where if first is None else first), where
        elif first is not None:
            found.append((first, last))
            first = None
    if first is not None:
        found.append((first, last))
    return found


def span_text(first, last, form, unit):
    if first == last:
        return f"{first:{form}} {unit}"
    return f"{first:{form}} to {last:{form}} {unit}"


# tables

def table(header, rows):
    """A list-table with a label column and a column for each corner."""
    lines = [".. list-table::", "   :header-rows: 1", "", f"   * - {header}",
             *[f"     - {corner}" for corner in CORNERS]]
    for label, cells in rows:
        lines += [f"   * - {label}", *[f"     - {text}" for text in cells]]
    return lines + [""]


def sweep_cells(corners, name, value, figure, digits):
    cells = []
    for corner in CORNERS:
        sweep = corners[corner][name]
        if sweep is None:
            cells.append("failed")
            continue
        point = point_at(sweep, value, f"{corner}, {SWEEPS[name][0]}")
        cells.append("none" if point is None else f"{point[figure]:.{digits}f}")
    return cells


def start_cell(scan):
    if scan is None:
        return "failed"
    lowest = bench.lowest_start(scan)
    if lowest is None:
        return "none"
    floor = min(supply for supply, _ in scan)
    return f"{lowest:.2f} or less" if lowest == floor else f"{lowest:.2f}"


def load_cell(sweep):
    if sweep is None:
        return "failed"
    highest = highest_load(sweep)
    if highest is None:
        return "none"
    top = max(load for load, _ in sweep)
    return f"{highest:g} or more" if highest == top else f"{highest:g}"


def staircase_cells(corners, load):
    cells = []
    for corner in CORNERS:
        levels = corners[corner]["staircase"]
        level = next((level for level in levels or () if level["load_ua"] == load), None)
        if level is None:
            cells.append("failed" if levels is None else "")
            continue
        mark = "" if level["settled"] else " (not settled)"
        cells.append(f"{level['transistor_vout_v']:.3f}{mark} / {level['model_vout_v']:.3f}")
    return cells


def error_cells(corners):
    cells = []
    for corner in CORNERS:
        levels = corners[corner]["staircase"]
        if levels is None:
            cells.append("failed")
        else:
            cells.append(f"{largest_error(levels):.0f}")
    return cells


def failures(corners, limit_mv):
    """Sentences that state every failed run, every point without an operating point, every unsettled level
    and every corner at which the model misses the bar of model_vout."""
    found = []
    for corner in CORNERS:
        data = corners[corner]
        if data["failure"]:
            missing = [name for name in ("load", "supply", "clock", "start") if data[name] is None]
            lost = "its model sweeps and transistor points are" if missing else "its transistor points are"
            found.append(f"The run at {corner} failed ({data['failure']}), so {lost} missing.")
        gaps = []
        for name, words in (("load", "load sweep"), ("supply", "supply sweep at 20 uA"),
                            ("clock", "clock sweep at 20 uA")):
            if data[name] is not None:
                form, unit = SWEEPS[name][2:]
                gaps += [f"at {span_text(first, last, form, unit)} in the {words}" for first, last in runs(data[name])]
        if gaps:
            found.append(f"At {corner} the model has no operating point {join(gaps)}.")
        if data["start"] is not None and bench.lowest_start(data["start"]) is None:
            found.append(f"At {corner} the model has no operating point at 20 uA even at the top of the scan.")
        unsettled = [level["load_ua"] for level in data["staircase"] or () if not level["settled"]]
        if unsettled:
            loads = join([f"{load:g}" for load in unsettled])
            found.append(f"At {corner} the staircase level at {loads} uA did not settle, and its transistor "
                         "point is the output at the end of the level.")
        if data["staircase"] and largest_error(data["staircase"]) > limit_mv:
            found.append(f"At {corner} the model is {largest_error(data['staircase']):.0f} mV from the transistors, "
                         f"over the {limit_mv:g} mV of the model_vout row.")
    return found


def join(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def document(corners, run, limit_mv):
    """The text of doc/model_records.rst."""
    lines = [
        ".. generated by doc/records.py from a signoff sim run of tb/records.toml (make records). "
        "Do not edit by hand.",
        "",
        f".. |run| replace:: {run}",
        "",
        "Model records",
        "=============",
        "",
        "These records give the pump model of pump/model.py over load, supply and clock at the five corners "
        "of the specification. At each corner the model is fitted to stage runs of the extracted pump core at "
        "the corner's own supply and temperature and a 20 MHz clock, and it is then evaluated at the other "
        "loads, supplies and clocks without a new fit, always at the corner's own temperature. The transistor "
        "points are the settled load staircase of the whole pump in the same run, from 0 to 40 uA at the "
        "corner's own supply and 20 MHz, with the pump core extracted from its layout and the clock generator "
        "and drivers as schematics. Every figure here comes from the |run|.",
        "",
        "The model gives the settled operating point alone. It leaves out start-up, so a supply at which the "
        "chain has an operating point is not shown to start from 0 V, and it takes the clock generator and the "
        "drivers to work at every supply and clock. Away from the fitted point, the charge that the gates and "
        "drivers move every cycle is scaled with f VDD and the switch resistance follows the gate drive, while "
        "the parasitic ratios, the switch thresholds and the edge step of the ripple keep their fitted values. "
        "The finite plate edges of the drivers are not modelled, and they take a larger part of a shorter "
        "period, so the 30 MHz end of the clock sweep is the least certain. Leakage, junction forward bias and "
        "mismatch are not modelled either. The lowest supply at which the transistors start was measured "
        "separately with the load testbench, and the README gives it.",
        "",
        "Lowest supply and highest load",
        "------------------------------",
        "",
        f"The lowest supply is the lowest step of a {bench.START_STEP_V:g} V scan from "
        f"{bench.START_FLOOR_V:.2f} to {bench.START_TOP_V:.2f} V from which the model has an operating point at "
        "20 uA at every step up to the top. The highest load is the highest step of the 5 uA load sweep up to "
        "which the model has an operating point at the corner's own supply.",
        "",
        *table("Figure", [
            ("Lowest supply with an operating point at 20 uA (V)", [start_cell(corners[corner]["start"])
                                                                   for corner in CORNERS]),
            ("Highest load with an operating point (uA)", [load_cell(corners[corner]["load"]) for corner in CORNERS]),
        ]),
        "Output and efficiency against load",
        "----------------------------------",
        "",
        "The model at each corner's own supply and 20 MHz. A cell that reads none is a point at which the model "
        "has no operating point, and failed marks a corner whose run failed.",
        "",
        *table("Figure", [(f"Output at {load} uA (V)", sweep_cells(corners, "load", load, "vout_v", 3))
                         for load in LOAD_ROWS_UA]
               + [(f"Efficiency at {load} uA (%)", sweep_cells(corners, "load", load, "efficiency_pct", 1))
                  for load in EFFICIENCY_ROWS_UA]),
        ".. figure:: records_load.png",
        "",
        "   Output against load, model lines and transistor points of the extracted core (|run|). "
        "A hollow marker is a level that did not settle.",
        "",
        "Output against supply",
        "---------------------",
        "",
        "The model at 20 uA and 20 MHz, fitted at the corner's own supply.",
        "",
        *table("Figure", [(f"Output at {supply:.2f} V (V)", sweep_cells(corners, "supply", supply, "vout_v", 3))
                         for supply in SUPPLY_ROWS_V]),
        ".. figure:: records_supply.png",
        "",
        "   Output at 20 uA against supply, model (|run|).",
        "",
        "Output against clock frequency",
        "------------------------------",
        "",
        "The model at 20 uA and each corner's own supply, fitted at 20 MHz.",
        "",
        *table("Figure", [(f"Output at {clock} MHz (V)", sweep_cells(corners, "clock", clock, "vout_v", 3))
                         for clock in CLOCK_ROWS_MHZ]),
        ".. figure:: records_clock.png",
        "",
        "   Output at 20 uA against clock frequency, model (|run|).",
        "",
        "Model against transistors",
        "-------------------------",
        "",
        "Each cell gives the output in volts of the whole pump with the extracted core, then the model's, at the "
        "corner's own supply and 20 MHz.",
        "",
    ]
    loads = sorted({level["load_ua"] for data in corners.values() for level in data["staircase"] or ()})
    lines += table("Load", [(f"{load:g} uA", staircase_cells(corners, load)) for load in loads]
                   + [("Largest difference (mV)", error_cells(corners))])
    worst = worst_error(corners)
    if worst is None:
        lines += ["No corner has transistor points.", ""]
    else:
        error, corner, load = worst
        side = "above" if error > 0 else "below"
        lines += [f"The largest difference is {abs(error):.0f} mV, at {corner} and {load:g} uA, where the model "
                  f"lies {side} the transistors.", ""]
    lines += ["Failures", "--------", ""]
    found = failures(corners, limit_mv)
    if found:
        lines += [f"- {sentence}" for sentence in found] + [""]
    else:
        lines += ["Every corner ran, every staircase level settled, and the model has an operating point at every "
                  "point of its load, supply and clock sweeps.", ""]
    return "\n".join(lines)


# curves

def model_line(axis, sweep, colour):
    # a point without an operating point breaks the line
    axis.plot([where for where, _ in sweep],
              [math.nan if point is None else point["vout_v"] for _, point in sweep], color=colour, linewidth=1.5)


def finish(drawing, axis, corners, labels, path, kinds=()):
    handles = [Line2D([], [], color=COLOURS[corner], linewidth=1.5, label=corner) for corner in corners]
    handles += list(kinds)
    handles.append(axis.axhline(LIMIT_V, color="0.5", linestyle=":", linewidth=1.2, label="limit at 20 uA"))
    axis.legend(handles=handles, loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
    axis.set_xlabel(labels[0])
    axis.set_ylabel(labels[1])
    drawing.savefig(path)
    pyplot.close(drawing)


def plot_load(corners, path):
    drawing, axis = axes()
    unsettled = False
    for corner, data in corners.items():
        if data["load"] is not None:
            model_line(axis, data["load"], COLOURS[corner])
        for level in data["staircase"] or ():
            unsettled |= not level["settled"]
            axis.plot(level["load_ua"], level["transistor_vout_v"], marker="o", linestyle="none",
                      color=COLOURS[corner], markerfacecolor=COLOURS[corner] if level["settled"] else "white")
    kinds = [Line2D([], [], color="0.3", linewidth=1.5, label="model"),
             Line2D([], [], color="0.3", marker="o", linestyle="none", label="transistors")]
    if unsettled:
        kinds.append(Line2D([], [], color="0.3", marker="o", markerfacecolor="white", linestyle="none",
                            label="not settled"))
    finish(drawing, axis, corners, ("Load current (uA)", "Output voltage (V)"), path, kinds)


def plot_sweep(corners, name, xlabel, path):
    drawing, axis = axes()
    for corner, data in corners.items():
        if data[name] is not None:
            model_line(axis, data[name], COLOURS[corner])
    finish(drawing, axis, corners, (xlabel, "Output voltage at 20 uA (V)"), path)


def run_name(folder):
    """The run as the documents name it, with the commit of the working tree where git gives one."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                timeout=10).stdout.strip()
    except (OSError, subprocess.TimeoutExpired):
        commit = ""
    return f"make records run in {folder}" + (f", working tree at commit {commit}" if commit else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/records", type=Path,
                        help="out folder of the signoff sim run (default build/records)")
    parser.add_argument("--run", help='the run as the documents name it, such as "make records run on commit abc1234"')
    arguments = parser.parse_args(argv)

    # every input is read before anything is written
    try:
        corners = {corner: read_corner(arguments.folder, corner) for corner in CORNERS}
        text = document(corners, arguments.run or run_name(arguments.folder), read_model_limit())
    except DataError as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1

    plot_load(corners, DOC / "records_load.png")
    plot_sweep(corners, "supply", "Supply voltage (V)", DOC / "records_supply.png")
    plot_sweep(corners, "clock", "Clock frequency (MHz)", DOC / "records_clock.png")
    (DOC / "model_records.rst").write_text(text)
    failed = [corner for corner, data in corners.items() if data["failure"]]
    if failed:
        print(f"records.py: the run failed at {', '.join(failed)}, as doc/model_records.rst states", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
