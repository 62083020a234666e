#!/usr/bin/env python3
# Model parameter fits
import math

import numpy as np

from measure.enc import MeasureError

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
CELSIUS = 273.15


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + CELSIUS) / ELECTRON


def complex_columns(rows, first):
    """Complex vector from the real and imaginary columns that wrdata writes after each frequency."""
    return np.asarray(rows[first]) + 1j * np.asarray(rows[first + 1])


def preamp_ac(frequency, in_open, out_open, out_closed, in_closed):
    """Open-loop gain, pole, feedback and input capacitance from the open and closed preamp.

    in_open and out_open answer 1 A drawn out of the open copy's input, out_closed and in_closed
    1 A drawn out of the channel's input. The closed loop's capacitance, less the total input
    capacitance over the open-loop gain, is CF plus the Krummenacher path's share. Between the
    Krummenacher corner and the loop's crossover that share dies out and the capacitance is flat,
    and CF is its largest value there.
    """
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("AC sweep needs ten or more rising frequencies")
    if frequency[0] > 10:
        raise MeasureError(f"AC sweep starts at {frequency[0]:.3g} Hz, above 10 Hz")
    omega = 2 * math.pi * frequency
    gain = -out_open / in_open
    if abs(np.angle(gain[0], deg=True)) > 5:
        raise MeasureError("open-loop gain at the lowest frequency is not real")
    a0 = abs(gain[0])
    sum_capacitance = (-1 / in_open).imag / omega
    closed = 1 / (1j * omega * out_closed)

    # grounded input capacitance and CF, each from the other, until they settle
    cf = float(np.max(closed.real))
    if not 0 < cf < 1e-12:
        raise MeasureError(f"feedback capacitance {cf:.3g} F is not a capacitor of this preamp")
    for _ in range(5):
        grounded = (-(1 + 1j * omega * cf * (in_closed - out_closed)) / (1j * omega * in_closed)).real
        total = grounded + cf
        feedback = (closed - total / gain).real
        band = (abs(gain) * cf > total) & (total > 0) & (omega * cf > abs(1 / out_closed[0]))
        if not np.any(band):
            raise MeasureError("no band between the Krummenacher corner and the loop's crossover")
        index = int(np.argmax(np.where(band, feedback, -np.inf)))
        cf = float(feedback[index])
    if not 0 < cf < 1e-12:
        raise MeasureError(f"feedback capacitance {cf:.3g} F is not a capacitor of this preamp")
    return {
        "a0": a0,
        "f_pole": abs(gain[index]) * frequency[index] / a0,
        "cf": cf,
        "c_in": float(sum_capacitance[index]) - cf,
        "c_total": float(total[index]),
        "f_cf": float(frequency[index]),
        "krummenacher_ac_s": float(1 / out_closed[0].real),
    }


def return_slope(time, out, baseline, start, stop, low=0.35, high=0.65):
    """Falling slope (V/s, positive) of out after the peak that follows start, fitted before stop
    where the height above the baseline lies between low and high times the peak height."""
    time = np.asarray(time, dtype=float)
    keep = time < stop
    time = time[keep]
    height = np.asarray(out, dtype=float)[keep] - baseline
    after = np.nonzero(time >= start)[0]
    if len(after) == 0:
        raise MeasureError("no samples after the charge")
    peak_index = after[0] + int(np.argmax(height[after]))
    peak = height[peak_index]
    if peak <= 0:
        raise MeasureError("no pulse above the baseline")
    # A slow return may not reach the lower bound before stop, so the ramp is fitted as far as it goes
    falling = np.arange(peak_index, len(height))
    end = np.nonzero(height[falling] < low * peak)[0]
    if len(end):
        falling = falling[: end[0]]
    inside = falling[height[falling] <= high * peak]
    if len(inside) < 5 or time[inside[-1]] - time[inside[0]] < 1e-6:
        raise MeasureError("too little of the return ramp lies inside the run")
    slope, _ = np.polyfit(time[inside], height[inside], 1)
    if slope >= 0:
        raise MeasureError("the return ramp does not fall")
    return -slope, peak, time[inside]


def peak_height(time, out, baseline, start, stop):
    time = np.asarray(time, dtype=float)
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise MeasureError("no samples in the peak window")
    return float(np.max(np.asarray(out, dtype=float)[window]) - baseline)


def linear_response(times, charge, a0, f_pole, cf, c_total, conductance, f_mirror):
    """Output of the linearised preamp model after a charge drawn out of in at time zero.

    States are the input's and the amplifier's deviations and the mirror's current into in.
    """
    tau_amplifier = 1 / (2 * math.pi * f_pole)
    tau_mirror = 1 / (2 * math.pi * f_mirror)
    matrix = np.array([
        [-cf * a0 / (tau_amplifier * c_total), -cf / (tau_amplifier * c_total), 1 / c_total],
        [-a0 / tau_amplifier, -1 / tau_amplifier, 0.0],
        [0.0, conductance / tau_mirror, -1 / tau_mirror],
    ])
    values, vectors = np.linalg.eig(matrix)
    if np.any(values.real >= 0):
        return np.full(len(times), np.inf)
    weights = np.linalg.solve(vectors, np.array([-charge / c_total, 0.0, 0.0]))
    return (np.exp(np.outer(times, values)) @ (vectors[1] * weights)).real


def fit_small_return(time, out, baseline, start, charge, a0, f_pole, cf, c_total, span=8e-6):
    """Krummenacher conductance and mirror pole that fit the small-signal return from its peak."""
    grid = np.linspace(0, span, 801)
    time = np.asarray(time, dtype=float)
    if time[-1] < start + span:
        raise MeasureError("the run ends before the small-signal return does")
    measured = np.interp(start + grid, time, np.asarray(out, dtype=float)) - baseline
    peak = int(np.argmax(measured))
    if measured[peak] <= 0:
        raise MeasureError("no small-signal pulse above the baseline")
    window = slice(peak, None)
    scale = measured[peak]

    def error(conductance, f_mirror):
        model = linear_response(grid, charge, a0, f_pole, cf, c_total, conductance, f_mirror)
        if not np.all(np.isfinite(model)):
            return math.inf
        return float(np.mean(((model[window] - measured[window]) / scale) ** 2))

    # Coarse grid, then a few rounds of shrinking the grid about the best point
    corner = cf * 2 * math.pi / span
    conductances = np.geomspace(corner, corner * 1e3, 31)
    mirrors = np.geomspace(1e4, 1e8, 41)
    best = None
    for _ in range(6):
        for conductance in conductances:
            for f_mirror in mirrors:
                value = error(conductance, f_mirror)
                if best is None or value < best[0]:
                    best = (value, conductance, f_mirror)
        _, conductance, f_mirror = best
        ratio_g = math.sqrt(conductances[1] / conductances[0])
        ratio_m = math.sqrt(mirrors[1] / mirrors[0])
        conductances = np.geomspace(conductance / ratio_g**2, conductance * ratio_g**2, 9)
        mirrors = np.geomspace(f_mirror / ratio_m**2, f_mirror * ratio_m**2, 9)
    value, conductance, f_mirror = best
    return conductance, f_mirror, math.sqrt(value)


def krummenacher(slope, cf, leakage, conductance, heights, temperature_c):
    """I_K and n of I_K tanh((V(out) - V_base)/(2 n U_T)) from the saturated return and the
    small-signal conductance at the leakage's operating point."""
    if slope <= 0 or cf <= 0 or conductance <= 0:
        raise MeasureError("slope, CF and conductance must be positive")
    thermal = thermal_voltage(temperature_c)
    heights = np.asarray(heights, dtype=float)
    saturation = 1.0
    for _ in range(20):
        current = (slope * cf + leakage) / saturation
        if current <= leakage:
            raise MeasureError("the return current does not exceed the leakage")
        slope_factor = current * (1 - (leakage / current) ** 2) / (2 * thermal * conductance)
        saturation = float(np.mean(np.tanh(heights / (2 * slope_factor * thermal))))
    return current, slope_factor


def decision_pole(below, far, near, delay_far, delay_near):
    """Pole ahead of a sharp decision that crosses zero as late as the transistors do.

    A step of the input from below (under the trip point) to an overdrive x crosses after
    tau ln((x - below)/x). tau is the geometric mean of what the two steps ask for, and the
    delays that it gives are returned beside it.
    """
    if not below < 0 < near < far or not 0 < delay_far < delay_near:
        raise MeasureError("the delays must fall with overdrive from a level under the trip point")
    log_far = math.log((far - below) / far)
    log_near = math.log((near - below) / near)
    tau = math.sqrt(delay_far / log_far * delay_near / log_near)
    return 1 / (2 * math.pi * tau), tau * log_far, tau * log_near
