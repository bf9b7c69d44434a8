"""Deck pieces shared by the flop benches: supplies, clock, the flop, its divide-by-2 loop and load."""

from dataclasses import dataclass

from ogee.bench import sim
from ogee.bench.sim import number

INVERTER = "sg13g2_inv_1"
# the kit buffer that drives an input pin in the driven delay of the versus_kit comparison
DRIVER = "sg13g2_buf_2"

# full 0% to 100% ramp of a straight edge over its 20% to 80% time
RAMP_PER_SLEW = 1 / 0.6

# Reset and set pins are held inactive, so a flop with either behaves as a plain D flop.
INACTIVE = {"RESET_B": "VDD", "SET_B": "VDD"}


@dataclass(frozen=True)
class Clock:
    """A square clock starting low. Rising edge k starts at delay + k * period."""
    period: float
    slew: float
    delay: float

    @property
    def ramp(self):
        return self.slew * RAMP_PER_SLEW

    def rise(self, cycle):
        return self.delay + cycle * self.period

    def fall(self, cycle):
        return self.rise(cycle) + self.period / 2

    def line(self, vdd):
        width = self.period / 2 - self.ramp
        if width <= 0:
            raise sim.BenchError(f"clock edge of {self.slew * 1e12:.0f} ps is too slow "
                                 f"for a {self.period * 1e12:.0f} ps period")
        return (f"vclk CLK 0 pulse(0 {number(vdd)} {number(self.delay)} {number(self.ramp)} "
                f"{number(self.ramp)} {number(width)} {number(self.period)})")


def square(frequency, slew):
    """A square clock at a frequency, whose first rising edge starts half a period in."""
    period = 1 / frequency
    return Clock(period, slew, period / 2)


def pwl(name, node, points):
    """A PWL source through (time, value) points.

    Times carry 15 digits, because nine round the corners of a 42 ps ramp to whole ps at 10 kHz,
    and would merge the 90 ps pieces of a cut edge seconds into a slow run."""
    return f"{name} {node} 0 pwl(" + " ".join(f"{when:.15g} {number(value)}" for when, value in points) + ")"


def supplies(vdd):
    return [f"vvdd VDD 0 {number(vdd)}", "vvss VSS 0 0"]


def flop(cell, path, data="D", output="Q"):
    connections = {"D": data, "CLK": "CLK", "Q": output, "VDD": "VDD", "VSS": "VSS", **INACTIVE}
    return sim.instance("xdut", cell, path, connections)


def inverter(name, output, data, path):
    return sim.instance(name, INVERTER, path, {"Y": output, "A": data, "VDD": "VDD", "VSS": "VSS"})


def divider(point, cell, path, clock, inverter_path):
    """The divide-by-2: Q through a kit inverter back to D, and a second kit inverter as load."""
    return [*point.models, f".include {path}", f".include {inverter_path}",
            *supplies(point.vdd), clock.line(point.vdd), flop(cell, path),
            inverter("xfeedback", "D", "Q", inverter_path), inverter("xload", "LOAD", "Q", inverter_path)]
