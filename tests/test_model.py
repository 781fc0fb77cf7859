import math

import numpy
import pytest

from pump import model, model_bench, spice, stages


def chain(threshold=1.0, rho=2000.0):
    first = model.Stage(10e-12, 0.05, 1500.0, threshold)
    upper = model.Stage(5e-12, 0.05, rho, threshold)
    line = model.Line(0.0, 0.0)
    return model.Pump(stages=(first, upper, upper), supply=1.8, temperature=27.0,
                      n1_current=model.Line(0.0, 1.0), loss_1=line, core_1=model.Line(0.0, 1.0), return_2=line,
                      drivers_1=model.Line(0.0, 1.0), drivers_23=model.Line(0.0, 2.0), clock_current=0.0,
                      edge_v=0.002, ripple_capacitance=25e-12)


def test_line_recovers_offset_and_slope():
    line = model.Line.fit([0, 1, 2, 3], [1.0, 3.0, 5.0, 7.0])
    assert line.offset == pytest.approx(1.0)
    assert line.slope == pytest.approx(2.0)
    assert line(2.0, scale=2.0) == pytest.approx(6.0)


@pytest.mark.parametrize("x, y", [([1.0], [2.0]), ([1.0, 1.0], [2.0, 3.0]), ([0.0, 1.0], [1.0, float("nan")])])
def test_line_refuses_what_it_cannot_fit(x, y):
    with pytest.raises(model.ModelError):
        model.Line.fit(x, y)


def test_overdrive_above_and_below_threshold():
    assert model.overdrive(1.5, 1.0, 27.0) == pytest.approx(0.5, rel=1e-3)
    width = 2 * model.SLOPE_FACTOR * model.BOLTZMANN_OVER_Q * 300.15
    assert model.overdrive(1.0, 1.0, 27.0) == pytest.approx(width * math.log(2))
    # every 2 n Ut under threshold the overdrive falls by e
    low = model.overdrive(1.0 - 4 * width, 1.0, 27.0)
    lower = model.overdrive(1.0 - 5 * width, 1.0, 27.0)
    assert low / lower == pytest.approx(math.e, rel=0.02)


def test_transfer_resistance_of_a_5_pf_stage():
    assert model.transfer_resistance(5e-12) == pytest.approx(5000.0)
    assert model.transfer_resistance(5e-12, 10e6) == pytest.approx(10000.0)


def test_fit_recovers_a_known_stage():
    known = model.Stage(5e-12, 0.06, 1800.0, 1.1)
    points = [(current, drive, known.step(current, 1.62, drive, -40.0))
              for current, drive in [(0.0, 1.55), (10e-6, 1.5), (20e-6, 1.42), (30e-6, 1.33), (40e-6, 1.2)]]
    fitted = model.fit_stage(5e-12, 1.62, -40.0, points, 1.0, fit_threshold=True)
    assert fitted.threshold == pytest.approx(1.1, abs=0.02)
    assert fitted.alpha == pytest.approx(0.06, abs=0.005)
    for current, drive, step in points:
        assert fitted.step(current, 1.62, drive, -40.0) == pytest.approx(step, abs=2e-3)


def test_fit_keeps_a_threshold_it_cannot_see():
    known = model.Stage(10e-12, 0.02, 1500.0, 0.9)
    points = [(current, 1.8, known.step(current, 1.8, 1.8, 27.0)) for current in (0.0, 15e-6, 30e-6, 45e-6)]
    fitted = model.fit_stage(10e-12, 1.8, 27.0, points, 0.9)
    assert fitted.threshold == 0.9
    assert fitted.resistance(1.8, 27.0) == pytest.approx(known.resistance(1.8, 27.0), rel=0.01)


@pytest.mark.parametrize("points", [[(0.0, 1.5, 1.4), (1e-5, 1.5, 1.3)], [(0.0, 1.5, 1.4), (1e-5, 1.5, -0.1),
                                    (2e-5, 1.5, 1.2)], [(0.0, 1.5, 1.4)] * 3, [(0.0, 1.5), (1e-5, 1.4), (2e-5, 1.3)]])
def test_fit_refuses_garbled_points(points):
    with pytest.raises(model.ModelError):
        model.fit_stage(5e-12, 1.8, 27.0, points, 1.0)


def test_chain_adds_its_steps_and_feeds_each_drive_from_below():
    pump = chain()
    point = pump.solve(20e-6)
    assert point.vout_v == pytest.approx(1.8 + sum(point.steps_v))
    first, upper, _ = pump.stages
    step_1 = first.step(20e-6, 1.8, 1.8, 27.0)
    step_2 = upper.step(20e-6, 1.8, step_1, 27.0)
    assert point.steps_v == pytest.approx((step_1, step_2, upper.step(20e-6, 1.8, step_2, 27.0)))
    # stage 1's input, its drivers and the four above: 20 + 20 + 40 uA from 1.8 V
    assert point.supply_w == pytest.approx(1.8 * 80e-6)
    assert point.ripple_v == pytest.approx(20e-6 / (2 * 20e6 * 25e-12) + 0.002)
    assert point.efficiency == pytest.approx(point.vout_v * 20e-6 / point.supply_w)


def test_chain_collapses_without_drive():
    with pytest.raises(model.ModelError):
        chain(threshold=1.6, rho=20000.0).solve(40e-6)


def test_clock_scales_the_transfer_resistance():
    pump = chain()
    slow, fast = pump.solve(20e-6, frequency=10e6), pump.solve(20e-6, frequency=30e6)
    assert slow.vout_v < pump.solve(20e-6).vout_v < fast.vout_v


def test_ripple_ignores_a_drift():
    time = numpy.linspace(0, 200e-9, 2001)
    saw = 0.01 * ((time / 25e-9) % 1.0)
    # the line through eight teeth tilts a little, so the figure reads about 10 % over the tooth
    assert stages.ripple(time, 5.0 + saw) == pytest.approx(0.01, rel=0.15)
    assert stages.ripple(time, 5.0 + 2 * saw + 1e5 * time) == pytest.approx(0.02, rel=0.15)


def test_average_of_a_ramp():
    time = numpy.linspace(0, 1e-6, 1001)
    assert stages.average(time, 2 * time / 1e-6, 0.0, 1e-6) == pytest.approx(1.0)
    with pytest.raises(spice.SimulationError):
        stages.average(time, time, 2e-6, 3e-6)


def test_level_ends_are_read_in_order():
    log = "\n".join(f"level_end_us = {end}\nlevel_settled = {settled}" for end, settled in
                    [(4.5, 1), (6.75, 1), (8.5, 0), (10.0, 1), (13.25, 1)])
    ends = stages.level_ends(log)
    assert [end for end, _ in ends] == pytest.approx([4.5e-6, 6.75e-6, 8.5e-6, 10e-6, 13.25e-6])
    assert [settled for _, settled in ends] == [True, True, False, True, True]


@pytest.mark.parametrize("log", ["", "level_end_us = 4.5\nlevel_settled = 1",
                                 "\n".join(f"level_end_us = {end}\nlevel_settled = 1" for end in (4, 6, 5, 7, 8)),
                                 "\n".join("level_end_us = 4.x\nlevel_settled = 1" for _ in range(5))])
def test_level_ends_refuse_a_short_or_garbled_log(log):
    with pytest.raises(spice.SimulationError):
        stages.level_ends(log)


def test_staircase_holds_each_level_for_its_time():
    text = stages.staircase([1.0, 2.0, 3.0], warm=1e-6, level=0.5e-6, edge=1e-9)
    assert text == "0 1 1.5e-06 1 1.501e-06 2 2e-06 2 2.001e-06 3"
    windows = stages.fixed_windows(2, warm=1e-6, level=0.5e-6, window=0.2e-6)
    assert [edge for window in windows for edge in window] == pytest.approx([1.3e-6, 1.5e-6, 1.8e-6, 2e-6])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_compare_takes_the_largest_difference_either_way(order):
    pump = chain()
    exact = [pump.solve(load).vout_v for load in (0.0, 20e-6)]
    offsets = [0.03, -0.08]
    levels = [model_bench.Level(load, 1e-6, True, exact[index] + offsets[index], 0.01, 1e-4)
              for index, load in ((index, (0.0, 20e-6)[index]) for index in order)]
    error, _ = model_bench.compare(pump, levels, 1.8)
    assert error == pytest.approx(0.08)


def test_fit_leaves_out_loads_where_a_stage_stopped_pumping():
    points = [(0.0, 1.5, 1.5), (1e-5, 1.49, 1.1), (2e-5, 1.4, 0.36), (4e-5, 1.17, -0.53)]
    assert stages.pumping(points) == points[:3]
    with pytest.raises(model.ModelError):
        model.fit_stage(5e-12, 1.62, -40.0, stages.pumping(points[2:]), 1.1)
