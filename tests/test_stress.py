import numpy
import pytest

from pump import netlist, spice, stress

TIME = numpy.linspace(0, 10e-6, 1001)


def ramp(peak, at):
    """A triangle that reaches peak at time at."""
    return peak * numpy.clip(1 - numpy.abs(TIME - at) / 2e-6, 0, None)


def test_kinds():
    assert stress.kind("sky130_fd_pr__pfet_g5v0d10v5") == "pmos"
    assert stress.kind("sky130_fd_pr__nfet_01v8") == "nmos"
    assert stress.kind("sky130_fd_pr__model__parasitic__diode_pw2dn") == "well"
    assert stress.kind("sky130_fd_pr__diode_pd2nw_05v5") == "diode"
    assert stress.kind("sky130_fd_pr__cap_mim_m3_1") == "mim"
    assert stress.kind("sky130_fd_pr__res_xhigh_po") is None


def test_gate_and_drain_known_answer():
    devices = [("x.m", "sky130_fd_pr__pfet_g5v0d10v5", ["d", "g", "s", "b"])]
    waves = {"v(d)": ramp(1.0, 3e-6), "v(g)": ramp(-4.0, 5e-6), "v(s)": ramp(6.0, 5e-6), "v(b)": ramp(6.0, 5e-6)}
    found = stress.worst(stress.pairs(devices), waves, TIME)
    assert found["gate"][0] == pytest.approx(10.0)
    assert found["gate"][3] == pytest.approx(5e-6)
    assert found["drain"][0] == pytest.approx(6.0)


def test_worst_is_kept_in_either_order():
    first = ("x.first", "sky130_fd_pr__nfet_01v8", ["d1", "g1", "0", "0"])
    second = ("x.second", "sky130_fd_pr__nfet_01v8", ["d2", "g2", "0", "0"])
    waves = {"v(d1)": ramp(1.0, 2e-6), "v(g1)": ramp(2.0, 2e-6), "v(d2)": ramp(3.0, 4e-6), "v(g2)": ramp(1.5, 4e-6)}
    for devices in ([first, second], [second, first]):
        found = stress.worst(stress.pairs(devices), waves, TIME)
        assert found["drain"][:2] == (pytest.approx(3.0), "x.second")
        assert found["gate"][0] == pytest.approx(2.0)
        assert found["gate"][1] == "x.first"


def test_forward_bias_sign_follows_the_device():
    zero = numpy.zeros_like(TIME)
    body_high = {"v(d)": zero, "v(g)": zero, "v(s)": zero, "v(b)": ramp(0.5, 1e-6)}
    nmos = [("x.n", "sky130_fd_pr__nfet_g5v0d10v5", ["d", "g", "s", "b"])]
    pmos = [("x.p", "sky130_fd_pr__pfet_g5v0d10v5", ["d", "g", "s", "b"])]
    assert stress.worst(stress.pairs(nmos), body_high, TIME)["forward"][0] == pytest.approx(0.5)
    # the same voltages reverse-bias a pmos, whose forward bias is then never above 0
    assert stress.worst(stress.pairs(pmos), body_high, TIME)["forward"][0] == pytest.approx(0.0)


def test_steady_window_and_circuit_diode():
    devices = [("x.m", "sky130_fd_pr__pfet_01v8", ["d", "g", "s", "b"]),
               ("x.start", "sky130_fd_pr__diode_pd2nw_05v5", ["a", "c"])]
    waves = {"v(d)": ramp(0.2, 9.8e-6), "v(g)": 0 * TIME, "v(s)": 0 * TIME, "v(b)": 0 * TIME,
             "v(a)": ramp(0.8, 1e-6), "v(c)": 0 * TIME}
    found = stress.worst(stress.pairs(devices), waves, TIME)
    # the start-up diode conducts early by design, so it counts only in the steady window
    assert found["forward"][:2] == (pytest.approx(0.2), "x.m")
    assert found["forward_steady"][0] == pytest.approx(0.2, abs=0.01)


def test_missing_node_fails():
    devices = [("x.m", "sky130_fd_pr__pfet_01v8", ["d", "g", "s", "b"])]
    with pytest.raises(spice.SimulationError, match="no waveform"):
        stress.worst(stress.pairs(devices), {"v(d)": TIME}, TIME)


def test_unknown_kit_device_fails():
    with pytest.raises(Exception, match="no stress rule"):
        stress.pairs([("x.r", "sky130_fd_pr__res_high_po", ["a", "b"])])


def test_bench_places_the_top_cell():
    label, nodes, model = stress.device_under_test(stress.BENCH.read_text())
    assert (label, model) == ("xdut", "decant_pump")
    assert len(nodes) == 5


def test_spice_numbers():
    assert stress.spice_number("8u") == pytest.approx(8e-6)
    assert stress.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert stress.spice_number("20e-6") == pytest.approx(20e-6)
    assert stress.spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(ValueError):
        stress.spice_number("eight")


def test_stop_window_counts_only_after_enable_falls():
    devices = [("x.early", "sky130_fd_pr__pfet_01v8", ["d1", "g", "s", "b"]),
               ("x.late", "sky130_fd_pr__pfet_01v8", ["d2", "g", "s", "b"])]
    zero = 0 * TIME
    waves = {"v(d1)": ramp(0.5, 4.5e-6), "v(d2)": ramp(0.4, 8e-6), "v(g)": zero, "v(s)": zero, "v(b)": zero}
    found = stress.worst(stress.pairs(devices), waves, TIME, stop_s=6e-6)
    assert found["forward_stop"][:2] == (pytest.approx(0.4), "x.late")
    assert found["forward"][:2] == (pytest.approx(0.5), "x.early")
    # the steady window is the microsecond before EN falls, where the early bump is still falling
    assert found["forward_steady"][:2] == (pytest.approx(0.375), "x.early")
    assert "forward_stop" not in stress.worst(stress.pairs(devices), waves, TIME)


def test_stop_before_any_steady_window_fails():
    devices = [("x.m", "sky130_fd_pr__pfet_01v8", ["d", "g", "s", "b"])]
    zero = 0 * TIME
    waves = {"v(d)": zero, "v(g)": zero, "v(s)": zero, "v(b)": zero}
    with pytest.raises(spice.SimulationError, match="before a steady window"):
        stress.worst(stress.pairs(devices), waves, TIME, stop_s=0.5e-6)


def test_core_devices():
    assert stress.core("sky130_fd_pr__nfet_01v8")
    assert stress.core("sky130_fd_pr__pfet_01v8_hvt")
    assert not stress.core("sky130_fd_pr__pfet_g5v0d10v5")


def test_core_known_answer_takes_every_pair():
    devices = [("x.n", "sky130_fd_pr__nfet_01v8", ["d", "g", "s", "b"])]
    # drain to body is the largest pair here, which the gate and drain figures never look at
    waves = {"v(d)": ramp(1.9, 5e-6), "v(g)": ramp(1.0, 5e-6), "v(s)": ramp(0.5, 5e-6), "v(b)": ramp(-0.2, 5e-6)}
    found = stress.worst(stress.pairs(devices), waves, TIME)
    assert found["core"][:3] == (pytest.approx(2.1), "x.n", "db")
    assert found["core"][3] == pytest.approx(5e-6)
    thick = [("x.t", "sky130_fd_pr__nfet_g5v0d10v5", ["d", "g", "s", "b"])]
    assert "core" not in stress.worst(stress.pairs(thick), waves, TIME)


def test_core_worst_is_kept_in_either_order():
    zero = 0 * TIME
    low = ("x.low", "sky130_fd_pr__pfet_01v8", ["d1", "g1", "0", "0"])
    high = ("x.high", "sky130_fd_pr__nfet_01v8", ["d2", "g2", "0", "0"])
    waves = {"v(d1)": ramp(1.8, 2e-6), "v(g1)": zero, "v(d2)": zero, "v(g2)": ramp(-1.97, 7e-6)}
    for devices in ([low, high], [high, low]):
        found = stress.worst(stress.pairs(devices), waves, TIME)
        assert found["core"][:3] == (pytest.approx(1.97), "x.high", "gs")


def test_core_with_a_missing_node_fails():
    devices = [("x.n", "sky130_fd_pr__nfet_01v8", ["d", "g", "s", "b"])]
    waves = {"v(d)": TIME, "v(g)": TIME, "v(s)": TIME}
    with pytest.raises(spice.SimulationError, match="no waveform"):
        stress.worst(stress.pairs(devices), waves, TIME)


def test_core_with_a_garbled_card_fails():
    with pytest.raises(Exception, match="terminals"):
        stress.pairs([("x.n", "sky130_fd_pr__nfet_01v8", ["d", "g", "s"])])


def test_middle_nodes_are_those_only_mims_touch():
    devices = [("x.xupper.xc", "sky130_fd_pr__cap_mim_m3_1", ["x.top", "x.middle"]),
               ("x.xlower.xc", "sky130_fd_pr__cap_mim_m3_1", ["x.middle", "x.bottom"]),
               ("x.xswitch", "sky130_fd_pr__pfet_g5v0d10v5", ["x.top", "x.gate", "x.bottom", "x.top"])]
    assert stress.middle_nodes(devices) == ["x.middle"]
    assert stress.middle_nodes(list(reversed(devices))) == ["x.middle"]


def test_no_middle_node_fails():
    devices = [("x.xc", "sky130_fd_pr__cap_mim_m3_1", ["x.top", "0"]),
               ("x.xswitch", "sky130_fd_pr__pfet_g5v0d10v5", ["x.top", "x.gate", "0", "x.top"])]
    with pytest.raises(netlist.NetlistError):
        stress.middle_nodes(devices)


def enable_wave(*edges):
    """EN at 1.8 V from 10 ns, toggling at each of edges in turn"""
    wave = numpy.where(TIME >= 10e-9, 1.8, 0.0)
    for index, at in enumerate(edges):
        wave = numpy.where(TIME >= at, 0.0 if index % 2 == 0 else 1.8, wave)
    return wave


def test_enable_edges_known_answer():
    supply = numpy.full_like(TIME, 1.8)
    assert stress.enable_edges(TIME, enable_wave(4e-6), supply) == (pytest.approx(4e-6), None)
    stop, restart = stress.enable_edges(TIME, enable_wave(3e-6, 5e-6), supply)
    assert (stop, restart) == (pytest.approx(3e-6), pytest.approx(5e-6))
    assert stress.enable_edges(TIME, enable_wave(), supply) == (None, None)


def test_enable_that_never_rises_fails():
    with pytest.raises(spice.SimulationError, match="never rises"):
        stress.enable_edges(TIME, 0 * TIME, numpy.full_like(TIME, 1.8))


def test_windows_split_at_the_enable_edges():
    devices = [("x.start", "sky130_fd_pr__pfet_01v8", ["d1", "g", "s", "b"]),
               ("x.stop", "sky130_fd_pr__pfet_01v8", ["d2", "g", "s", "b"]),
               ("x.again", "sky130_fd_pr__pfet_01v8", ["d3", "g", "s", "b"])]
    zero = 0 * TIME
    waves = {"v(d1)": ramp(0.3, 1e-6), "v(d2)": ramp(0.6, 4.5e-6), "v(d3)": ramp(0.9, 8e-6),
             "v(g)": zero, "v(s)": zero, "v(b)": zero}
    found = stress.worst(stress.pairs(devices), waves, TIME, stop_s=3e-6, restart_s=6e-6)
    # x.stop has reached 0.15 V when EN falls, under the start-up bump of x.start
    assert found["forward"][:2] == (pytest.approx(0.3), "x.start")
    assert found["forward_stop"][:2] == (pytest.approx(0.6), "x.stop")
    assert found["forward_restart"][:2] == (pytest.approx(0.9), "x.again")
    # without a restart the stop window runs to the end
    found = stress.worst(stress.pairs(devices), waves, TIME, stop_s=3e-6)
    assert found["forward_stop"][:2] == (pytest.approx(0.9), "x.again")
    assert "forward_restart" not in found


def test_stop_output_known_answer():
    supply = numpy.full_like(TIME, 1.8)
    vout = numpy.where(TIME < 2e-6, 6.5, 1.8 + 0.25 * numpy.exp(-(TIME - 2e-6) / 1e-6))
    found = stress.outputs(TIME, {"v(vout)": vout, "v(vdd)": supply}, 2e-6, None)
    assert found["stop_output"] == pytest.approx(0.25 * numpy.exp(-5), rel=1e-3)
    # a run that ends before the output is read fails
    with pytest.raises(spice.SimulationError, match="before"):
        stress.outputs(TIME, {"v(vout)": vout, "v(vdd)": supply}, 6e-6, None)


def test_restart_ratio_known_answer():
    supply = numpy.full_like(TIME, 1.8)
    time = numpy.linspace(0, 20e-6, 2001)
    vout = numpy.where(time < 3e-6, 6.0, numpy.where(time < 5e-6, 1.8, 5.4))
    found = stress.outputs(time, {"v(vout)": vout, "v(vdd)": numpy.full_like(time, 1.8)}, 3e-6, 5e-6)
    assert found["restart_ratio"] == pytest.approx(0.9)
    # a run that settled before 10 us is read at its end
    short = time <= 9e-6
    found = stress.outputs(time[short], {"v(vout)": vout[short], "v(vdd)": supply[:short.sum()]}, 3e-6, 5e-6)
    assert found["restart_ratio"] == pytest.approx(0.9)
