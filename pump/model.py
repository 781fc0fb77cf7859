"""Model of the pump's output, losses and ripple, with per-stage parameters fitted from stage runs.

Each stage k lifts its input by a step that falls with the charge its pump capacitors pass:

    step_k = VDD / (1 + alpha_k) - I_k * R_k
    R_k = sqrt(R_ssl,k^2 + R_fsl,k^2)
    R_ssl,k = 1 / (2 f C_k)                      charge transfer, two paths a period
    R_fsl,k = rho_k / Vov(drive_k - Vt_k)         switch resistance at the stage's gate drive

alpha_k is the top-plate parasitic ratio Ct/C with the reverse charge folded in, Vt_k is the switch
threshold, and Vov is a smooth overdrive that turns exponential under threshold. The precharge gates
of stage 1 swing over VDD, and those of stages 2 and 3 over the step of the stage below, so the
chain is solved bottom up and collapses once a step nears threshold:

    Vout = VDD + step_1 + step_2 + step_3        ideally (N + 1) VDD

Stage 1 passes its input current, its output and what its own gates take:

    I_1 = I_n1(I) + loss_1(I_n1)

where I_n1 is what stages 2 and 3 draw from n1 at the load I, less what stage 3's gates return into
it. Stages 2 and 3 run together in their stage run, so their charge is referred to the load itself,
I_2 = I_3 = I, with their own gate charge in the fitted resistance.

The supply delivers stage 1's input less stage 2's return into VDD, the drivers' plate charge (the
pumped charge, the bottom-plate parasitic and their own switching, q f + beta I) and the clock
generator. The output ripple is the load's droop between the transfer edges of the two paths, on
the load and the stage-3 pump capacitance that the open transfer switch joins to it, plus the step
of the transfer edge itself:

    ripple = I / (2 f C_ripple) + V_edge

Charge that the gates and drivers move every cycle scales with the clock and the supply, so at
another clock or supply those offsets scale with f VDD.
"""

import math
from dataclasses import dataclass

import numpy

FREQUENCY = 20e6
CAPACITANCE = (10e-12, 5e-12, 5e-12)  # a path: stage 1 takes two 5 pF, stage 3 two 10 pF in series
LOAD_CAPACITANCE = 20e-12
BOLTZMANN_OVER_Q = 8.617333e-5
SLOPE_FACTOR = 1.4
THRESHOLD_SPAN = 0.3


class ModelError(ValueError):
    pass


def overdrive(drive, threshold, temperature):
    """Smooth overdrive: drive - Vt well above threshold, exponential in it below."""
    width = 2 * SLOPE_FACTOR * BOLTZMANN_OVER_Q * (temperature + 273.15)
    return width * numpy.logaddexp(0.0, (numpy.asarray(drive, float) - threshold) / width)


def transfer_resistance(capacitance, frequency=FREQUENCY):
    """Slow-switching limit of one dual-path stage."""
    return 1.0 / (2 * frequency * capacitance)


@dataclass
class Line:
    """y = offset + slope x, fitted by least squares."""
    offset: float
    slope: float

    @classmethod
    def fit(cls, x, y):
        x, y = numpy.asarray(x, float), numpy.asarray(y, float)
        if len(x) < 2 or len(x) != len(y) or numpy.ptp(x) == 0:
            raise ModelError("a line needs two or more distinct points")
        if not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(y))):
            raise ModelError("a line's points must be finite")
        slope, offset = numpy.polyfit(x, y, 1)
        return cls(float(offset), float(slope))

    def __call__(self, x, scale=1.0):
        """The line at x, its offset scaled (charge per cycle at another clock or supply)."""
        return scale * self.offset + self.slope * x


@dataclass
class Stage:
    capacitance: float
    alpha: float  # top-plate parasitic ratio, reverse charge folded in
    rho: float  # switch resistance times overdrive (ohm V)
    threshold: float  # switch threshold Vt (V)

    def resistance(self, drive, temperature, frequency=FREQUENCY):
        switch = self.rho / float(overdrive(drive, self.threshold, temperature))
        return math.hypot(transfer_resistance(self.capacitance, frequency), switch)

    def step(self, current, supply, drive, temperature, frequency=FREQUENCY):
        return supply / (1 + self.alpha) - current * self.resistance(drive, temperature, frequency)


def _fit_switch(capacitance, threshold, temperature, points, frequency):
    """(rho, swing, squared error) at one threshold, by least squares over the switch term with the
    swing that best fits each candidate."""
    current, drive, step = points.T
    inverse_overdrive = 1 / overdrive(drive, threshold, temperature)
    transfer = transfer_resistance(capacitance, frequency)

    def residual(rho):
        resistance = numpy.hypot(transfer, rho * inverse_overdrive)
        swing = numpy.mean(step + current * resistance)
        return float(numpy.sum((swing - current * resistance - step) ** 2)), float(swing)

    candidates = numpy.concatenate([[0.0], numpy.logspace(0, 5, 400)])
    best = min(candidates, key=lambda rho: residual(rho)[0])
    fine = numpy.linspace(best * 0.95, best * 1.05, 41) if best > 0 else [0.0]
    rho = float(min(fine, key=lambda value: residual(value)[0]))
    error, swing = residual(rho)
    return rho, swing, error


def fit_stage(capacitance, supply, temperature, points, threshold, fit_threshold=False, frequency=FREQUENCY):
    """A stage fitted to points of (current through its capacitors, drive, step).

    Where the drive moves along the points (stages 2 and 3, whose drive is the step below), the
    threshold is fitted too, within 0.3 V of the one given, because the knee of the collapse at
    40 uA sits on it. A stage whose drive stays put takes the threshold it is given.
    """
    points = numpy.asarray(points, float)
    if points.ndim != 2 or points.shape[1] != 3 or len(points) < 3:
        raise ModelError("a stage fit needs three or more points of current, drive and step")
    if not numpy.all(numpy.isfinite(points)):
        raise ModelError("a stage fit needs finite points")
    current, drive, step = points.T
    if numpy.ptp(current) == 0:
        raise ModelError("a stage fit needs more than one current")
    if numpy.any(step <= 0) or numpy.any(drive <= 0):
        raise ModelError("the stage does not pump at every point")
    if fit_threshold:
        candidates = numpy.linspace(threshold - THRESHOLD_SPAN, threshold + THRESHOLD_SPAN, 61)
        threshold = float(min(candidates, key=lambda value: _fit_switch(
            capacitance, value, temperature, points, frequency)[2]))
    rho, swing, _ = _fit_switch(capacitance, threshold, temperature, points, frequency)
    if swing <= 0:
        raise ModelError("the fitted swing is not positive")
    return Stage(capacitance, supply / swing - 1, rho, threshold)


@dataclass
class Operating:
    vout_v: float
    steps_v: tuple
    supply_w: float
    ripple_v: float
    load_a: float

    @property
    def efficiency(self):
        return self.vout_v * self.load_a / self.supply_w


@dataclass
class Pump:
    stages: tuple
    supply: float  # of the stage runs
    temperature: float
    n1_current: Line  # drawn from n1 by stages 2 and 3, against the load
    loss_1: Line  # taken by stage 1's gates beyond its output, against its output
    core_1: Line  # stage 1's input from VDD, against its output
    return_2: Line  # returned into VDD by stage 2's gates, against the load
    drivers_1: Line  # stage 1's two drivers, against its output
    drivers_23: Line  # the four drivers of stages 2 and 3, against the load
    clock_current: float
    edge_v: float  # ripple of the transfer edge
    ripple_capacitance: float  # what the load discharges between transfer edges
    frequency: float = FREQUENCY

    def solve(self, load, supply=None, frequency=None):
        """The chain's operating point at a load current (A), supply (V) and clock (Hz)."""
        supply = supply or self.supply
        frequency = frequency or self.frequency
        scale = frequency / self.frequency * supply / self.supply
        output_1 = self.n1_current(load, scale)
        currents = (output_1 + self.loss_1(output_1, scale), load, load)

        steps, drive = [], supply
        for stage, current in zip(self.stages, currents):
            step = stage.step(current, supply, drive, self.temperature, frequency)
            if step <= 0:
                raise ModelError(f"the chain has no operating point at {load * 1e6:g} uA and {supply:g} V")
            steps.append(step)
            drive = step

        drawn = (self.core_1(output_1, scale) - self.return_2(load, scale) + self.drivers_1(output_1, scale)
                 + self.drivers_23(load, scale) + scale * self.clock_current)
        ripple = load / (2 * frequency * self.ripple_capacitance) + self.edge_v
        return Operating(supply + sum(steps), tuple(steps), supply * drawn, ripple, load)
