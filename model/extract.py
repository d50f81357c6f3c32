"""Model parameters from the block runs' terminal responses."""

import cmath
import math

import numpy as np

from model.amplifier import Amplifier, ModelError


def at(frequency, response, wanted):
    """Complex response at one frequency, interpolated in log frequency, log magnitude and unwrapped phase."""
    if not frequency[0] <= wanted <= frequency[-1]:
        raise ModelError(f"{wanted:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    x = np.log(frequency)
    magnitude = np.interp(math.log(wanted), x, np.log(np.abs(response)))
    phase = np.interp(math.log(wanted), x, np.unwrap(np.angle(response)))
    return cmath.rect(math.exp(magnitude), phase)


def check_sweep(frequency, responses):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 20 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the sweep needs at least 20 rising frequencies")
    for name, values in responses.items():
        values = np.asarray(values)
        if values.shape != frequency.shape:
            raise ModelError(f"{name} holds {values.size} points against {frequency.size} frequencies")
        if not np.all(np.isfinite(values)) or np.any(values == 0):
            raise ModelError(f"{name} holds zero, NaN or infinite values")
    return frequency


def low_frequency_phase(response, name):
    # the lowest point must lie well below the dominant pole, where the gain is real
    phase = math.degrees(cmath.phase(response[0]))
    if min(abs(phase), 180 - abs(phase)) > 5:
        raise ModelError(f"{name} has a phase of {phase:.1f} deg at the lowest frequency, so the sweep starts too high")
    return response * (abs(response[0]) / response[0])


def amplifier(frequency, pair_a, pair_b, impedance, miller_c, nulling_r, beta, r_th, c_in_a, c_in_b, r_source,
              transit=3e5, output=3e6, rounds=6):
    """pair_a and pair_b are the open-loop gains from either pair's pins to the output, impedance the differential
    open-loop output impedance with the load, all against frequency."""
    frequency = check_sweep(frequency, {"pair A gain": pair_a, "pair B gain": pair_b, "output impedance": impedance})
    pair_a = low_frequency_phase(np.asarray(pair_a), "pair A gain")
    pair_b = low_frequency_phase(np.asarray(pair_b), "pair B gain")
    if not 0 < beta < 1 or min(miller_c, nulling_r, r_th, c_in_a, c_in_b, r_source) <= 0:
        raise ModelError("divider ratio, Miller units, tap resistance and input capacitances must be positive")

    dc_gain = abs(pair_a[0])
    gm_ratio = abs(pair_b[0]) / dc_gain

    # stage 2 from the half-circuit output admittance: its conductance at DC, and gm2 and C2 in the mid band,
    # where the Miller path leaves gm2 (G1 + gm2) / (G1 + Yc) besides G2 + s C2
    admittance = 2 / np.asarray(impedance)
    r2 = 1 / admittance[0].real
    mid = at(frequency, admittance, output)
    s_output = 2j * math.pi * output
    miller = s_output * miller_c / (1 + s_output * nulling_r * miller_c)

    # gm1 from the integrator region, R1 from the DC gain, and the folding pole from the phase left
    # at the loop's crossover once the Miller terms are accounted for
    s_transit = 2j * math.pi * transit
    gm1 = abs(at(frequency, pair_a, transit)) * 2 * math.pi * transit * miller_c
    crossover = loop_crossover(frequency, pair_a, beta * gm_ratio)
    s_crossover = 2j * math.pi * crossover
    measured = at(frequency, pair_a, crossover)
    fold_pole, g1 = math.inf, 0.0
    for _ in range(rounds):
        share = miller / (g1 + miller)
        gm2 = (mid.real - 1 / r2) / share.real - g1
        c2 = (mid.imag - (g1 + gm2) * share.imag) / s_output.imag
        if r2 <= 0 or gm2 <= 0 or c2 <= 0:
            raise ModelError(f"output admittance gives r2 {r2:.3g}, gm2 {gm2:.3g}, c2 {c2:.3g}: not an amplifier output")
        r1 = dc_gain / (gm1 * gm2 * r2)
        model = Amplifier(gm1, gm_ratio, r1, gm2, r2, c2, miller_c, nulling_r, fold_pole, beta, r_th, c_in_a, c_in_b, r_source)
        excess = cmath.phase(measured / model.open_loop(s_crossover, folding=False))
        fold_pole = 2 * math.pi * crossover / math.tan(-excess) if excess < 0 else math.inf
        model.fold_pole = fold_pole
        gm1 *= abs(at(frequency, pair_a, transit)) / abs(model.open_loop(s_transit))
        g1 = gm1 * gm2 * r2 / dc_gain
    model.r1 = dc_gain / (gm1 * gm2 * r2)
    model.gm1 = gm1
    return model


def loop_crossover(frequency, gain, feedback):
    loop = np.abs(gain) * feedback
    below = np.flatnonzero(loop < 1)
    if loop[0] <= 1 or below.size == 0:
        raise ModelError("the open-loop response never crosses the loop's unity gain inside the sweep")
    k = below[0]
    x = np.log(frequency[k - 1:k + 1])
    y = np.log(loop[k - 1:k + 1])
    return float(math.exp(x[0] + (0 - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def solve_open_loop(excitations):
    """Open-loop pair A gain, pair B gain and output impedance from three closed-loop excitations.
    Each excitation gives (v_in, v_fb, i_out, v_out) against frequency, all differential, and
    v_out = a v_in + b v_fb + z i_out holds in each."""
    if len(excitations) != 3:
        raise ModelError("three excitations are needed")
    matrix = np.stack([np.stack(run[:3], axis=-1) for run in excitations], axis=1)
    outputs = np.stack([run[3] for run in excitations], axis=-1)
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(outputs)):
        raise ModelError("the excitations hold NaN or infinite values")
    if np.min(np.abs(np.linalg.det(matrix))) == 0:
        raise ModelError("the three excitations are not independent")
    solution = np.linalg.solve(matrix, outputs[..., None])[..., 0]
    return solution[:, 0], solution[:, 1], solution[:, 2]
