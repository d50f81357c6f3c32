"""Small-signal, mismatch, noise and wake-up equations of the Meeda FDDA in its gain-11 loop."""

import cmath
import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    pass


@dataclass
class Amplifier:
    """Half-circuit parameters of the two-stage FDDA, its load and its divider."""
    gm1: float          # pair A, one side (S)
    gm_ratio: float     # gmB / gmA
    r1: float           # stage-1 output resistance (Ohm)
    gm2: float          # stage 2 (S)
    r2: float           # stage-2 output resistance with the divider and load (Ohm)
    c2: float           # output node with the load (F)
    cc: float           # Miller capacitor (F)
    rz: float           # nulling resistor (Ohm)
    fold_pole: float    # folding node (rad/s)
    beta: float         # divider ratio R1 / (R1 + R2)
    r_th: float         # divider seen from a tap (Ohm)
    c_in_a: float       # pair A input, one side (F)
    c_in_b: float       # pair B input, one side (F)
    r_source: float     # bench source resistor, one side (Ohm)

    # Open loop, C1 neglected against Cc

    def dc_gain(self):
        return self.gm1 * self.r1 * self.gm2 * self.r2

    def miller_zero(self, s):
        return 1 + s * self.cc * (self.rz - 1 / self.gm2)

    def miller_poles(self, s):
        b1 = self.r2 * self.c2 + self.rz * self.cc + self.cc * (self.r1 + self.r2 + self.gm2 * self.r1 * self.r2)
        b2 = self.r2 * self.cc * self.c2 * (self.r1 + self.rz)
        return 1 + b1 * s + b2 * s * s

    def folding(self, s):
        return 1 / (1 + s / self.fold_pole)

    def open_loop(self, s, folding=True):
        gain = self.dc_gain() * self.miller_zero(s) / self.miller_poles(s)
        return gain * self.folding(s) if folding else gain

    def output_admittance(self, s):
        miller = s * self.cc / (1 + s * self.rz * self.cc)
        g1, g2 = 1 / self.r1, 1 / self.r2 + s * self.c2
        return (g1 * g2 + miller * (g1 + g2 + self.gm2)) / (g1 + miller)

    # Loop

    def feedback(self, s):
        return self.beta / (1 + s * self.r_th * self.c_in_b)

    def loop_gain(self, s):
        return self.feedback(s) * self.gm_ratio * self.open_loop(s)

    def source(self, s):
        return 1 / (1 + s * self.r_source * self.c_in_a)

    def closed_loop(self, s):
        divider_gain = 1 / self.beta
        loop = self.loop_gain(s)
        return divider_gain / self.gm_ratio * loop / (1 + loop) * (1 + s * self.r_th * self.c_in_b) * self.source(s)

    def dc_loop_gain(self):
        return self.beta * self.gm_ratio * self.dc_gain()

    def low_frequency_gain(self):
        return abs(self.closed_loop(0j))

    def bandwidth(self, low=1e3, high=1e9):
        """Closed-loop -3 dB frequency in Hz."""
        corner = self.low_frequency_gain() / math.sqrt(2)
        return first_crossing(lambda f: abs(self.closed_loop(2j * math.pi * f)) - corner, low, high, "closed-loop -3 dB")

    def crossover(self, low=1e3, high=1e9):
        return first_crossing(lambda f: abs(self.loop_gain(2j * math.pi * f)) - 1, low, high, "loop gain unity")

    def phase_margin(self):
        loop = self.loop_gain(2j * math.pi * self.crossover())
        return 180 + math.degrees(cmath.phase(loop))


def first_crossing(function, low, high, what, points=2000):
    """First frequency where function goes from positive to negative, on a log grid, then bisected."""
    ratio = (high / low) ** (1 / points)
    previous, value = low, function(low)
    if value <= 0:
        raise ModelError(f"no {what} above {low:g} Hz: the function starts negative")
    for k in range(1, points + 1):
        frequency = low * ratio ** k
        value = function(frequency)
        if value <= 0:
            lower, upper = previous, frequency
            for _ in range(60):
                middle = math.sqrt(lower * upper)
                if function(middle) > 0:
                    lower = middle
                else:
                    upper = middle
            return math.sqrt(lower * upper)
        previous = frequency
    raise ModelError(f"no {what} between {low:g} and {high:g} Hz")


# Offset spread

@dataclass
class Branch:
    """One side of a device group, as its unit's gm and current times the units a side."""
    units: int
    area_um2: float
    gm_unit: float
    current_unit: float
    vth_mismatch: float      # V um
    factor_mismatch: float   # um

    @property
    def gm(self):
        return self.units * self.gm_unit

    @property
    def current(self):
        return self.units * self.current_unit


def offset_sigma(pair_a, others, weights=None):
    """Input-referred offset sigma (V): each group's threshold and current-factor difference between the sides,
    carried to pair A's gate by its gm or current over pair A's gm. weights scales a group's gm (pair B by the gm ratio)."""
    weights = weights or {}
    variance = 0.0
    for name, branch in {"pair_a": pair_a, **others}.items():
        gm = branch.gm * weights.get(name, 1.0)
        sigma_vth = branch.vth_mismatch / math.sqrt(branch.area_um2)
        sigma_factor = branch.factor_mismatch / math.sqrt(branch.area_um2)
        variance += 2 * (gm / pair_a.gm * sigma_vth) ** 2 + 2 * (branch.current / pair_a.gm * sigma_factor) ** 2
    return math.sqrt(variance)


# Noise density

def noise_density(pair_a, unit_noise, others, gm_ratio, divider_noise):
    """Input-referred differential noise density (V/rtHz) from each group's unit gate noise (V/rtHz),
    carried to pair A's gate, and the divider's differential tap noise (V/rtHz) through the gm ratio."""
    density = unit_noise["pair_a"] ** 2 / pair_a.units
    for name, branch in others.items():
        gm = branch.gm * (gm_ratio if name == "pair_b" else 1.0)
        density += (gm / pair_a.gm) ** 2 * unit_noise[name] ** 2 / branch.units
    return math.sqrt(2 * density + (gm_ratio * divider_noise) ** 2)


def thermal_density(resistance, temp_c):
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * resistance)


# Wake-up

def release_time(clock, sequencer):
    """en edge to the output shorts opening (s). Edge n after en clocks the synchroniser's n-th flop,
    and the gated counter reaches k on edge synchroniser_flops + k."""
    return clock.first_edge_after_enable() + (sequencer.synchroniser_flops + sequencer.open_cycle - 1) * clock.period


def wake_time(clock, sequencer, bandwidth, band=0.01):
    """Release time plus a whole output step settling into the band with the closed-loop time constant,
    a bound: the outputs that the shorts release are already close to their final value."""
    tau = 1 / (2 * math.pi * bandwidth)
    return release_time(clock, sequencer) + tau * math.log(1 / band)
