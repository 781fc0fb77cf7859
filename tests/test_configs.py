"""The stage-run configuration repeats parts of the pump's: they must stay the same."""

import tomllib
from pathlib import Path

SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"


def load(name):
    return tomllib.loads((SIGNOFF / name).read_text())


def test_stage_run_corners_are_the_locked_ones():
    locked = {corner["name"]: corner for corner in load("pump.limits.toml")["corner"]}
    for corner in load("pump_stages.toml")["corner"]:
        assert corner == locked[corner["name"]]


def test_stage_step_rows_differ_only_in_their_figure():
    def row(name):
        found = [spec for spec in load(name)["spec"] if spec["name"] == "stage_step"]
        assert len(found) == 1
        return {key: value for key, value in found[0].items() if key != "figure"}

    assert row("pump.toml") == row("pump_stages.toml")


def test_stage_step_corners_are_defined_where_it_runs():
    stages = load("pump_stages.toml")
    row, = [spec for spec in stages["spec"] if spec["name"] == "stage_step"]
    assert set(row["corners"]) <= {corner["name"] for corner in stages["corner"]}
