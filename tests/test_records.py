import importlib.util
from pathlib import Path

import pytest

from pump import model, records

HERE = Path(__file__).resolve().parent
LOADER = importlib.util.spec_from_file_location("records_document", HERE.parent / "doc" / "records.py")
document = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(document)

HEADER = "load_ua,vout_v,efficiency_pct,supply_uw,ripple_mv,operating"


def chain(rho=0.0, threshold=1.0):
    """Three stages of 10, 5 and 5 pF, no parasitics and every loss line zero but the load itself."""
    first = model.Stage(10e-12, 0.0, rho, threshold)
    upper = model.Stage(5e-12, 0.0, rho, threshold)
    zero = model.Line(0.0, 0.0)
    return model.Pump(stages=(first, upper, upper), supply=1.8, temperature=27.0,
                      n1_current=model.Line(0.0, 1.0), loss_1=zero, core_1=model.Line(0.0, 1.0), return_2=zero,
                      drivers_1=zero, drivers_23=model.Line(0.0, 2.0), clock_current=10e-6,
                      edge_v=0.0, ripple_capacitance=25e-12)


# sweeps of the bench

def test_load_sweep_gives_known_steps():
    # with no switch resistance each stage falls by I / (2 f C): 2.5 kohm in stage 1, 5 kohm above
    sweep = records.sweep_load(chain(), [0.0, 20e-6])
    assert [load for load, _ in sweep] == [0.0, 20e-6]
    idle, loaded = (point for _, point in sweep)
    assert idle.vout_v == pytest.approx(4 * 1.8)
    assert loaded.steps_v == pytest.approx((1.8 - 0.05, 1.8 - 0.1, 1.8 - 0.1))
    assert loaded.vout_v == pytest.approx(6.95)


def test_clock_and_supply_sweeps_scale_the_transfer_resistance():
    (_, slow_clock), = records.sweep_clock(chain(), [10e6])
    assert slow_clock.steps_v == pytest.approx((1.8 - 0.1, 1.8 - 0.2, 1.8 - 0.2))
    (_, low_supply), = records.sweep_supply(chain(), [1.4])
    assert low_supply.vout_v == pytest.approx(4 * 1.4 - 0.25)


def test_point_without_operating_point_is_kept():
    # at 400 uA the 5 kohm stages lose 2 V, more than the supply
    sweep = records.sweep_load(chain(), [20e-6, 400e-6])
    assert len(sweep) == 2
    assert sweep[0][1] is not None
    assert sweep[1] == (400e-6, None)


def test_start_is_the_lowest_supply_that_holds_up_to_the_top():
    pump = chain(rho=1000.0, threshold=1.2)
    scan = records.scan_start(pump)
    supplies = [supply for supply, _ in scan]
    assert supplies[0] == records.START_FLOOR_V and supplies[-1] == records.START_TOP_V
    assert len(supplies) == 149
    lowest = records.lowest_start(scan)
    assert records.START_FLOOR_V < lowest < 1.8
    assert records.operating(pump, 20e-6, round(lowest - 0.01, 2)) is None
    assert all(point is not None for supply, point in scan if supply >= lowest)


def test_start_ignores_an_island_under_a_gap():
    scan = [(0.5, object()), (0.6, None), (0.7, object()), (0.8, object())]
    assert records.lowest_start(scan) == 0.7
    assert records.lowest_start([(0.5, object()), (0.6, None)]) is None


def test_written_sweep_reads_back(tmp_path):
    path = tmp_path / "load.csv"
    records.write_sweep(path, "load_ua", 1e6, records.sweep_load(chain(), [0.0, 20e-6, 400e-6]))
    assert path.read_text().splitlines()[0] == HEADER
    found = document.read_sweep(path, "load_ua")
    assert [where for where, _ in found] == [0, 20, 400]
    assert found[1][1]["vout_v"] == pytest.approx(6.95)
    assert found[2][1] is None


def test_figures_name_a_missing_point():
    pump = chain()
    sweeps = records.evaluate(pump)
    found = dict(records.figures(sweeps))
    assert found["start_supply_v"] == records.START_FLOOR_V
    assert found["vout_60ua_v"] == pytest.approx(pump.solve(60e-6).vout_v)
    sweeps["load.csv"] = ("load_ua", 1e6, [(60e-6, None)])
    assert dict(records.figures(sweeps))["vout_60ua_v"] is None


# reading the run

def write(path, *lines):
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("line", ["20,6.6.9,39.0,330,9.1,1", "20,,39.0,330,9.1,1", "20,nan,39.0,330,9.1,1",
                                  "20,6.69,39.0,330,9.1,yes"])
def test_garbled_sweep_fails(tmp_path, line):
    path = write(tmp_path / "load.csv", HEADER, "0,6.96,0,160,0.8,1", line)
    with pytest.raises(document.DataError, match="line 3"):
        document.read_sweep(path, "load_ua")


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(document.DataError, match="no such file"):
        document.read_sweep(tmp_path / "load.csv", "load_ua")
    path = write(tmp_path / "clock.csv", HEADER, "0,6.96,0,160,0.8,1")
    with pytest.raises(document.DataError, match="no column clock_mhz"):
        document.read_sweep(path, "clock_mhz")


def corner_folder(root, corner, failure=None, staircase=True):
    place = root / "spec" / "records" / corner
    place.mkdir(parents=True)
    if failure:
        (place / "failure.txt").write_text(failure + "\n")
    if failure and failure.startswith("stage runs"):
        return
    for name, (file, column, _, _) in document.SWEEPS.items():
        values = {"load": (0, 10, 20, 40, 60), "supply": (1.4, 1.5, 1.62, 1.8, 1.98),
                  "clock": (10, 16, 20, 24, 30), "start": (1.50, 1.51, 1.52)}[name]
        lines = [f"{column},vout_v,efficiency_pct,supply_uw,ripple_mv,operating"]
        for value in values:
            missing = (name == "load" and value == 60) or (name in ("supply", "start") and value < 1.51)
            lines.append(f"{value},,,,,0" if missing else f"{value},6.5,40.0,300,9.0,1")
        write(place / file, *lines)
    if staircase:
        write(place / "staircase.csv", "load_ua,transistor_vout_v,model_vout_v,transistor_ripple_mv,model_ripple_mv,"
              "transistor_supply_uw,model_supply_uw,level_end_us,settled",
              "0,6.900,6.950,1,1,200,210,4,1", "20,6.700,6.680,9,9,340,330,6,1", "40,6.400,6.600,12,12,480,470,9,0")


def test_document_states_every_failure(tmp_path):
    corner_folder(tmp_path, "tt")
    corner_folder(tmp_path, "slow")
    corner_folder(tmp_path, "fast", "load staircase: ngspice failed on staircase.sp: timestep too small",
                  staircase=False)
    corner_folder(tmp_path, "sf", "stage runs and fit: the stage does not pump at every point")
    corner_folder(tmp_path, "fs")
    corners = {corner: document.read_corner(tmp_path, corner) for corner in document.CORNERS}
    text = document.document(corners, "test run", 150.0)

    assert text.startswith(".. generated by doc/records.py")
    assert ".. |run| replace:: test run" in text
    assert "     - 1.51\n" in text
    assert "     - none\n" in text and "     - failed\n" in text
    assert "6.900 / 6.950" in text and "6.400 (not settled) / 6.600" in text
    assert "The largest difference is 200 mV, at tt and 40 uA, where the model lies above" in text
    assert "- The run at fast failed (load staircase: ngspice failed" in text
    assert "so its transistor points are missing" in text
    assert "- The run at sf failed (stage runs and fit" in text
    assert "its model sweeps and transistor points are missing" in text
    assert "- At slow the model has no operating point at 60 uA in the load sweep and at 1.40 to 1.50 V" in text
    assert "over the 150 mV of the model_vout row" in text


def test_missing_corner_and_missing_file_without_failure_fail(tmp_path):
    with pytest.raises(document.DataError, match="no run of corner tt"):
        document.read_corner(tmp_path, "tt")
    corner_folder(tmp_path, "tt", staircase=False)
    with pytest.raises(document.DataError, match="staircase.csv: no such file"):
        document.read_corner(tmp_path, "tt")


def test_start_cell_marks_the_floor():
    point = {"vout_v": 5.0}
    assert document.start_cell([(0.5, point), (0.51, point)]) == "0.50 or less"
    assert document.start_cell([(0.5, None), (0.51, point)]) == "0.51"
    assert document.start_cell([(0.5, None), (0.51, None)]) == "none"
    assert document.start_cell(None) == "failed"


def test_model_limit_of_the_locked_limits():
    assert document.read_model_limit() > 0
