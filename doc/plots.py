"""Datasheet curves and the electrical characteristics table, from a sign-off run of signoff/pump.toml."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CONFIG = ROOT / "signoff" / "pump.toml"
CORNERS = ("tt", "slow", "fast", "sf", "fs")
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
SIZE_IN = (6.4, 4.0)
DPI = 100

# table lines: figure and the configuration's rows that give it
TABLE = (
    ("Output at 20 uA", ("function_typical", "function")),
    ("Output at VDD 1.62 V, 125 C", ("vout_worst_hot",)),
    ("Settling to 90 % after clock start", ("settling",)),
    ("Ripple, peak to peak", ("ripple",)),
    ("Ripple with mismatch, 10 fixed seeds", ("ripple_mismatch",)),
    ("Supply power", ("supply_power",)),
    ("Efficiency", ("efficiency",)),
    ("Gate-source, gate-drain or gate-well voltage", ("stress_gate",)),
    ("Drain-source voltage", ("stress_drain",)),
    ("Junction forward bias, start-up and steady state", ("forward_v",)),
    ("Junction forward bias in the 5 us after EN falls", ("stop_forward",)),
    ("Junction forward bias over a restart 2 us after EN fell", ("restart_forward",)),
    ("Output distance from VDD 5 us after EN falls", ("stop_output",)),
    ("Output 10 us after a restart, over its value before EN fell", ("restart_output",)),
    ("Shorter gap between two stage releases", ("release_gap",)),
    ("EN falling to every stage held", ("hold_delay",)),
    ("Model against transistors, 0 to 40 uA", ("model_vout",)),
    ("Smallest stage step of the model at 20 uA", ("stage_step",)),
)

VALUES_COLUMNS = ("row", "where", "value", "unit")
STAIRCASE_COLUMNS = ("load_ua", "transistor_vout_v", "model_vout_v", "transistor_supply_uw", "model_supply_uw",
                     "settled")
STARTUP_COLUMNS = ("time_us", "vout_v")
RIPPLE_COLUMNS = ("time_ns", "vout_v")


class DataError(Exception):
    pass


# reading

def read_csv(path, columns, numeric):
    """[(line, {column: text or float})] of a CSV file, numeric columns parsed."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    records = []
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [column for column in columns if column not in (reader.fieldnames or ())]
        if missing:
            raise DataError(f"{path}: no column {', '.join(missing)}")
        for record in reader:
            line = reader.line_num
            for column in numeric:
                record[column] = number(record[column], f"{path}, line {line}, {column}")
            records.append((line, record))
    if not records:
        raise DataError(f"{path}: no data lines")
    return records


def number(text, place):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DataError(f"{place}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{place}: {text!r} is not a finite number")
    return value


def read_values(path):
    """[(row, corner, value, unit)] of a values.csv."""
    found = []
    for line, record in read_csv(path, VALUES_COLUMNS, ("value",)):
        corner = (record["where"] or "").split()[:1]
        if not corner or corner[0] not in CORNERS:
            raise DataError(f"{path}, line {line}: where {record['where']!r} does not start with one of "
                            f"{', '.join(CORNERS)}")
        found.append((record["row"], corner[0], record["value"], record["unit"]))
    return found


def read_limits(config=CONFIG):
    """{row: (minimum, maximum, unit)} of a sign-off configuration and the files it includes."""
    limits, pending = {}, [Path(config)]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise DataError(f"{path}: no such configuration")
        data = tomllib.loads(path.read_text())
        included = data.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        for spec in data.get("spec", []):
            limits[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""))
    return limits


def read_corner(folder, corner):
    """Staircase, start-up and ripple of one corner of the model testbench."""
    place = Path(folder) / "spec" / "model" / corner
    staircase = [record for _, record in read_csv(place / "staircase.csv", STAIRCASE_COLUMNS, STAIRCASE_COLUMNS)]
    staircase.sort(key=lambda record: record["load_ua"])
    startup = [record for _, record in read_csv(place / "startup.csv", STARTUP_COLUMNS, STARTUP_COLUMNS)]
    ripple = [record for _, record in read_csv(place / "ripple.csv", RIPPLE_COLUMNS, RIPPLE_COLUMNS)]
    for name, records in (("startup.csv", startup), ("ripple.csv", ripple)):
        if len(records) < 2:
            raise DataError(f"{place / name}: fewer than two points")
    if not any(record["load_ua"] > 0 for record in staircase):
        raise DataError(f"{place / 'staircase.csv'}: no level above 0 uA")
    for record in staircase:
        if record["transistor_supply_uw"] <= 0 or record["model_supply_uw"] <= 0:
            raise DataError(f"{place / 'staircase.csv'}: supply power at {record['load_ua']:g} uA is not positive")
    return {"staircase": staircase, "startup": startup, "ripple": ripple}


# characteristics table

def margin(value, limit):
    minimum, maximum, _ = limit
    if minimum is None and maximum is None:
        raise DataError("a table row has no limit to judge its worst value by")
    return min(value - minimum if minimum is not None else math.inf,
               maximum - value if maximum is not None else math.inf)


def worst(values, limits, rows):
    """{corner: worst value} over the given rows, the value with the least margin to its limit."""
    found = {}
    for row, corner, value, unit in values:
        if row not in rows:
            continue
        if unit != limits[row][2]:
            raise DataError(f"row {row} is given in {unit!r}, and the configuration has {limits[row][2]!r}")
        if corner not in found or margin(value, limits[row]) < margin(found[corner], limits[row]):
            found[corner] = value
    return found


def significant(value):
    """Three significant figures, never in exponent form."""
    if value == 0:
        return "0"
    decimals = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def limit_text(limit):
    minimum, maximum, _ = limit
    if minimum is not None and maximum is not None:
        return f"{minimum:g} to {maximum:g}"
    return f"at least {minimum:g}" if minimum is not None else f"at most {maximum:g}"


def characteristics(values, limits, run, table=TABLE):
    """The RST of the characteristics table, and the table lines that had no figure."""
    lines = [
        ".. generated by doc/plots.py from a sign-off run of signoff/pump.toml (make datasheet). "
        "Do not edit by hand.",
        "",
        f".. |run| replace:: {run}",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Limit",
        *[f"     - {corner}" for corner in CORNERS],
    ]
    empty = []
    for label, rows in table:
        unknown = [row for row in rows if row not in limits]
        if unknown:
            raise DataError(f"the configuration has no row {', '.join(unknown)}")
        if len({limits[row] for row in rows}) > 1:
            raise DataError(f"rows {', '.join(rows)} share a table line but not their limits")
        limit = limits[rows[0]]
        found = worst(values, limits, rows)
        if not found:
            empty.append(label)
        lines += [f"   * - {label}" + (f" ({limit[2]})" if limit[2] else ""), f"     - {limit_text(limit)}"]
        lines += [f"     - {significant(found[corner])}" if corner in found else "     -" for corner in CORNERS]
    lines += [
        "",
        "Each cell is the worst figure over the row's conditions at that corner (|run|). A blank cell is "
        "a corner at which the row does not run.",
    ]
    return "\n".join(lines) + "\n", empty


# curves

def axes():
    drawing, axis = pyplot.subplots(figsize=SIZE_IN, dpi=DPI, layout="constrained")
    axis.grid(True, color="0.88", linewidth=0.6)
    return drawing, axis


def kinds_legend(axis, corners, unsettled, extra=()):
    handles = [Line2D([], [], color=COLOURS[corner], linewidth=1.5, label=corner) for corner in corners]
    handles += [Line2D([], [], color="0.3", linewidth=1.5, label="model"),
                Line2D([], [], color="0.3", marker="o", linestyle="none", label="transistors")]
    if unsettled:
        handles.append(Line2D([], [], color="0.3", marker="o", markerfacecolor="white", linestyle="none",
                              label="not settled"))
    handles += extra
    axis.legend(handles=handles, loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)


def staircase_markers(axis, loads, values, settled, colour):
    for load, value, done in zip(loads, values, settled):
        axis.plot(load, value, marker="o", linestyle="none", color=colour,
                  markerfacecolor=colour if done else "white")


def plot_output(curves, path):
    drawing, axis = axes()
    unsettled = False
    for corner, data in curves.items():
        levels = data["staircase"]
        loads = [level["load_ua"] for level in levels]
        settled = [level["settled"] != 0 for level in levels]
        unsettled |= not all(settled)
        axis.plot(loads, [level["model_vout_v"] for level in levels], color=COLOURS[corner], linewidth=1.5)
        staircase_markers(axis, loads, [level["transistor_vout_v"] for level in levels], settled, COLOURS[corner])
    limit = axis.axhline(4.6, color="0.5", linestyle=":", linewidth=1.2, label="limit at 20 uA")
    axis.set_xlabel("Load current (uA)")
    axis.set_ylabel("Output voltage (V)")
    kinds_legend(axis, curves, unsettled, [limit])
    drawing.savefig(path)
    pyplot.close(drawing)


def plot_efficiency(curves, path):
    drawing, axis = axes()
    unsettled = False
    for corner, data in curves.items():
        # no output power at 0 uA
        levels = [level for level in data["staircase"] if level["load_ua"] > 0]
        loads = [level["load_ua"] for level in levels]
        settled = [level["settled"] != 0 for level in levels]
        unsettled |= not all(settled)
        model = [100 * level["model_vout_v"] * level["load_ua"] / level["model_supply_uw"] for level in levels]
        transistors = [100 * level["transistor_vout_v"] * level["load_ua"] / level["transistor_supply_uw"]
                       for level in levels]
        axis.plot(loads, model, color=COLOURS[corner], linewidth=1.5)
        staircase_markers(axis, loads, transistors, settled, COLOURS[corner])
    axis.set_xlabel("Load current (uA)")
    axis.set_ylabel("Efficiency, output over supply power (%)")
    kinds_legend(axis, curves, unsettled)
    drawing.savefig(path)
    pyplot.close(drawing)


def plot_startup(curves, path):
    drawing, axis = axes()
    for corner in [corner for corner in curves if corner != "tt"] + ["tt"]:
        points = curves[corner]["startup"]
        typical = corner == "tt"
        axis.plot([point["time_us"] for point in points], [point["vout_v"] for point in points],
                  color=COLOURS[corner], linewidth=1.8 if typical else 1.0, alpha=1.0 if typical else 0.45,
                  label=corner, zorder=3 if typical else 2)
    handles, labels = axis.get_legend_handles_labels()
    order = sorted(range(len(labels)), key=lambda index: CORNERS.index(labels[index]))
    axis.legend([handles[index] for index in order], [labels[index] for index in order], loc="lower right")
    axis.set_xlim(left=0)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("Time from clock start (us)")
    axis.set_ylabel("Output voltage at 20 uA (V)")
    drawing.savefig(path)
    pyplot.close(drawing)


def plot_ripple(data, path):
    drawing, axis = axes()
    points = data["ripple"]
    vout = [point["vout_v"] for point in points]
    mean = sum(vout) / len(vout)
    axis.plot([point["time_ns"] for point in points], [1e3 * (value - mean) for value in vout],
              color=COLOURS["tt"], linewidth=1.2,
              label=f"tt, 20 uA, mean {mean:.3f} V, {1e3 * (max(vout) - min(vout)):.1f} mV peak to peak")
    axis.legend(loc="lower left", bbox_to_anchor=(0, 1), frameon=False)
    axis.set_xlabel("Time (ns)")
    axis.set_ylabel("Output less its mean (mV)")
    drawing.savefig(path)
    pyplot.close(drawing)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff/pump", type=Path,
                        help="out folder of the sign-off run (default build/signoff/pump)")
    parser.add_argument("--run", help='the run as the documents name it, such as "CI run on commit abc1234"')
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners whose curves are drawn, with commas between them (default all five)")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    if unknown := [corner for corner in corners if corner not in CORNERS]:
        parser.error(f"unknown corner {', '.join(unknown)}")
    if "tt" not in corners:
        parser.error("the start-up and ripple curves need tt")

    # every input is read before anything is written
    try:
        values = read_values(arguments.folder / "spec" / "values.csv")
        text, empty = characteristics(values, read_limits(), arguments.run or f"sign-off run in {arguments.folder}")
        curves = {corner: read_corner(arguments.folder, corner) for corner in CORNERS if corner in corners}
    except DataError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    plot_output(curves, DOC / "output_load.png")
    plot_efficiency(curves, DOC / "efficiency_load.png")
    plot_startup(curves, DOC / "startup.png")
    plot_ripple(curves["tt"], DOC / "ripple.png")
    (DOC / "characteristics.rst").write_text(text)
    for label in empty:
        print(f"plots.py: note: no figure for '{label}' in the run", file=sys.stderr)
    if len(corners) < len(CORNERS):
        print(f"plots.py: note: curves drawn for {', '.join(corners)} only", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
