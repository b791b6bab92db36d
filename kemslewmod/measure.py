"""Figures of the transistor benches, from their waveforms."""

import math

import numpy as np

from .waveform import MeasurementError, crossings, ordered_time, value_at


# bitstream

def sample_bits(t, clock, dout, vdd, start, count):
    """DOUT at the first `count` falling CLK edges after `start`, as +1 and -1."""
    falls = crossings(t, clock, vdd / 2, -1)
    falls = falls[falls > start]
    if len(falls) < count:
        raise MeasurementError(f"only {len(falls)} clock falls after {start:g} s, {count} needed")
    levels = value_at(t, dout, falls[:count])
    undecided = np.abs(levels - vdd / 2) < 0.3 * vdd
    if np.any(undecided):
        raise MeasurementError(f"DOUT is not at a logic level at {np.count_nonzero(undecided)} samples")
    return np.where(levels > vdd / 2, 1, -1), falls[:count]


def bitstream_mean(bits):
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasurementError("empty bitstream")
    if not np.all(np.isin(bits, (-1, 1))):
        raise MeasurementError("bits must be +1 or -1")
    return float(np.mean(bits))


# power

def average_power(t, supply_current, vdd, start, end):
    """VDD times the supply current averaged over [start, end], with the current flowing out of the supply."""
    t = ordered_time(t)
    supply_current = np.asarray(supply_current, dtype=float)
    if supply_current.shape != t.shape or not np.all(np.isfinite(supply_current)):
        raise MeasurementError("supply current does not match its time or is not finite")
    if not end > start:
        raise MeasurementError("empty power window")
    if start < t[0] or end > t[-1]:
        raise MeasurementError("power window outside the record")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    currents = np.concatenate(([np.interp(start, t, supply_current)], supply_current[inside],
                               [np.interp(end, t, supply_current)]))
    return vdd * float(np.trapezoid(currents, times)) / (end - start)


def supply_energy(t, supply_current, vdd, start, end):
    """Energy drawn from VDD over [start, end]."""
    return average_power(t, supply_current, vdd, start, end) * (end - start)


def load_energy(cs, cf, cl, step_in, vdd):
    """E_L of one transfer, Eq. 8 to 12 of the reference paper's Section 3, with the OTA input capacitance left out.

    step_in is the differential input step at the sampling capacitor (delta V_S).
    """
    if min(cs, cf, cl) <= 0 or not step_in or vdd <= 0:
        raise MeasurementError("load energy needs positive capacitors, a step and a supply")
    load = cl + cf * cs / (cs + cf)
    initial = cs * (cf + cl) / (cs * (cf + cl) + cf * cl) * abs(step_in)
    final = cs / cf * abs(step_in)
    return 0.5 * load * (initial + final) * vdd


# settling

def band_error(t, v, start, end, band):
    """Times in [start, end] and |v - v(end)| at them."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if band <= 0:
        raise MeasurementError("band must be positive")
    final = value_at(t, v, end)
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("too few samples in the settling window")
    return t[inside], np.abs(v[inside] - final)


def settling_time(t, v, start, end, band):
    """Time from `start` until v stays within `band` of its value at `end`."""
    times, error = band_error(t, v, start, end, band)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        raise MeasurementError("the output never leaves the band, so there is no step to time")
    last = outside[-1]
    if last + 1 >= times.size:
        raise MeasurementError("still outside the band at the end of the window")
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def recovery_time(t, v, start, end, band):
    """Time from `start` until v stays within `band` of its value at `end`; 0 if it never leaves."""
    _, error = band_error(t, v, start, end, band)
    if np.all(error <= band):
        return 0.0
    return settling_time(t, v, start, end, band)


def worst_at(t, values, when):
    """The value of largest magnitude among every column of values at the times in when, with its sign."""
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if when.size == 0:
        raise MeasurementError("no sampling instants")
    samples = np.concatenate([value_at(t, v, when) for v in values])
    return float(samples[np.argmax(np.abs(samples))])


# stability

def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity crossing of a loop gain L (closed loop 1/(1+L))."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasurementError("loop gain is not finite")
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below one at the lowest frequency")
    if not -135 < phase[0] < 45:
        raise MeasurementError(f"loop gain starts at {phase[0]:.0f} degrees, so its sign is wrong")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls below one")
    k = below[0]
    position = (math.log(magnitude[k - 1])) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing_phase = phase[k - 1] + position * (phase[k] - phase[k - 1])
    return 180.0 + crossing_phase


# start-up

def startup_cycles(sample_times, deviations, ramp_end, period, run_cycles, band=0.03):
    """Cycles after the ramp until every later sample of every deviation lies within band.

    deviations holds one row per common mode (in volts from VCM), sampled at
    sample_times. A run that never settles reports run_cycles.
    """
    sample_times = np.asarray(sample_times, dtype=float)
    deviations = np.atleast_2d(np.asarray(deviations, dtype=float))
    if deviations.shape[1] != sample_times.size or sample_times.size == 0:
        raise MeasurementError("samples and times do not match")
    if not (np.all(np.isfinite(deviations)) and np.all(np.isfinite(sample_times))):
        raise MeasurementError("non-finite samples")
    if np.any(np.diff(sample_times) <= 0):
        raise MeasurementError("sample times must rise")
    if not (period > 0 and band > 0):
        raise MeasurementError("period and band must be positive")
    after = sample_times > ramp_end
    if not np.any(after):
        raise MeasurementError("no sample after the ramp")
    times = sample_times[after]
    outside = np.any(np.abs(deviations[:, after]) > band, axis=0)
    if outside[-1]:
        return run_cycles
    if not np.any(outside):
        return 0
    settled_at = times[np.nonzero(outside)[0][-1] + 1]
    return int(math.ceil((settled_at - ramp_end) / period - 1e-6))
