from pathlib import Path

import pytest

from pump import spice

SETTLE = Path(__file__).resolve().parent.parent / "tb" / "settle.sp"


def run(tmp_path, source, tstop="12u"):
    deck = "\n".join([
        "* settle case",
        f".param tstop={tstop} run_limit={tstop}",
        source,
        ".tran 1n {tstop} 0 1n uic",
        f".include {SETTLE}",
        ".control\nlet last_us = time[length(time) - 1]*1e6\nprint last_us\n.endc",
    ])
    return spice.values(spice.run(deck, tmp_path, "settle"))


def test_exponential_stops_at_its_known_time(tmp_path):
    # 1 V through 1 us: the averages over the first and last 50 ns of the last microsecond, 0.95 us apart,
    # differ by 1.63 e^-t, under 0.2 % of the output from 6.70 us, so the check at 6.75 us ends the run
    found = run(tmp_path, "vstep source 0 1\nrcharge source vout 1k\ncvout vout 0 1n")
    assert found["run_us"] == pytest.approx(6.75)
    assert found["last_us"] == pytest.approx(6.75, abs=0.002)


def test_slower_exponential_runs_longer(tmp_path):
    # 2 us: settled from 11.46 us, so a stop at 11 us comes first
    source = "vstep source 0 1\nrcharge source vout 2k\ncvout vout 0 1n"
    assert run(tmp_path / "short", source, "11u")["run_us"] == pytest.approx(11.0)
    assert run(tmp_path / "long", source, "15u")["run_us"] == pytest.approx(11.5)


def test_ramp_runs_to_the_stop(tmp_path):
    found = run(tmp_path, "vramp vout 0 pwl(0 0 12u 1)", "8u")
    assert found["run_us"] == pytest.approx(8.0)
    assert found["last_us"] == pytest.approx(8.0)


def test_missing_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(tmp_path, "vstep source 0 1\nrcharge source other 1k\ncother other 0 1n")
