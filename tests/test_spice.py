import numpy
import pytest

from pump import spice


def write_raw(path, names, table, points=None):
    header = ["Title: case", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + numpy.asarray(table, "<f8").tobytes())


def test_raw_known_answer(tmp_path):
    table = numpy.array([[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5], [2e-9, 3.0, 4.0]])
    write_raw(tmp_path / "a.raw", ["time", "v(x)", "v(y.z)"], table)
    waves = spice.read_raw(tmp_path / "a.raw")
    assert list(waves) == ["time", "v(x)", "v(y.z)"]
    assert waves["v(y.z)"][1] == -2.5
    assert waves["time"][2] == 2e-9


def test_raw_cut_short_fails(tmp_path):
    table = numpy.zeros((3, 2))
    write_raw(tmp_path / "b.raw", ["time", "v(x)"], table, points=5)
    with pytest.raises(spice.SimulationError, match="cut short"):
        spice.read_raw(tmp_path / "b.raw")


def test_raw_missing_or_garbled_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no raw file"):
        spice.read_raw(tmp_path / "absent.raw")
    (tmp_path / "c.raw").write_text("Title: nothing here\n")
    with pytest.raises(spice.SimulationError, match="not a binary raw"):
        spice.read_raw(tmp_path / "c.raw")


def test_values_parse_and_failed_measure():
    log = "vout_v = 6.25e+00\nripple_mv = 1.2e+01 \nnoise\n"
    assert spice.values(log) == {"vout_v": 6.25, "ripple_mv": 12.0}
    with pytest.raises(spice.SimulationError, match="failed"):
        spice.values("meas tran settle_s when v(vout)=1 failed!\n")


def test_models_rejects_unknown_corner():
    with pytest.raises(spice.SimulationError):
        spice.models("nokit")


def test_run_reports_ngspice_errors(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nr1 a 0 1k\n.control\nrun\nprint v(nothere)\n.endc\n", tmp_path)
