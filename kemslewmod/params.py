"""Parameters of the real-number model, from short block simulations at the run's corner."""

import json
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, spice
from .waveform import MeasurementError, column, crossings, read_table, value_at

FULL_SCALE = 0.6
BOLTZMANN = 1.380649e-23
UNIT_CAP = "cap_cmim"

RESET_CYCLES = 4
STRETCH = 2.0
EDGE_SEARCH = 5e-9
FINAL_GUARD = 0.3e-9
SETTLE_BAND = 0.6e-3
DRIFT_WINDOW = 2e-9
DRIFT_LIMIT = 0.06e-3
ON_CURRENT = 20e-6
HALF_CURRENT = 0.5
SLEW_WINDOW = (0.1, 0.4)
COMPARATOR_INPUTS = (1e-3, -1e-3, 100e-6, -100e-6, 1e-3, -1e-3, 10e-6, -10e-6, 1e-3, -1e-3, 1e-6, -1e-6)
GAIN_DROP_DB = 6.0
THRESHOLD_FRACTION = 0.1
GM_SPAN = 2e-3
NOISE_START = 10e6
NOISE_AGREEMENT = 0.02
FLICKER_LIMIT = 0.05

# Cycles of the measured sequence after the reset: differential input sampled in p1, the
# decision D for the p2 that follows (+1 or -1), and whether that p2 is stretched. int1
# starts at -0.3 V and each p2 moves it by a1 (x - D FS), so it stays within 0.3 V of zero.
# The enhanced steps and the sampling table come first. The enhancer is then disabled for
# two normal cycles and the plain steps, and a last cycle closes the record.
ENHANCED_SEQUENCE = [(0.0, 1, False),
                     (0.6, -1, True), (-0.6, 1, True), (0.2, -1, True), (0.2, 1, True),
                     (-0.2, -1, True), (-0.2, 1, True), (-0.4, -1, True), (0.4, 1, True),
                     (0.0, -1, False), (0.6, 1, False), (-0.6, -1, False), (-0.4, -1, False),
                     (0.4, 1, False), (0.4, 1, False), (0.0, -1, False), (0.0, 1, False)]
PLAIN_SEQUENCE = [(0.4, 1, False), (0.4, 1, False), (0.6, -1, True), (0.4, 1, True), (0.0, 1, False)]


@dataclass
class Cycle:
    rise: float
    fall: float
    end: float
    vin: float
    decision: int
    stretched: bool
    reset: bool
    enhanced: bool


def schedule(period, enhanced=ENHANCED_SEQUENCE, plain=PLAIN_SEQUENCE, reset_cycles=RESET_CYCLES):
    """Every cycle's CLK rise and fall and the next rise, reset cycles first."""
    half = period / 2
    rows = ([(0.0, 1, False, True, True)] * reset_cycles + [row + (False, True) for row in enhanced]
            + [row + (False, False) for row in plain])
    cycles = []
    rise = half
    for vin, decision, stretched, reset, on in rows:
        low = STRETCH * half if stretched else half
        cycles.append(Cycle(rise, rise + half, rise + half + low, vin, decision, stretched, reset, on))
        rise += half + low
    return cycles


def pwl(points):
    return " ".join(f"{t * 1e9:.4f}n {v}" for t, v in points)


def stimulus(period, enhanced=ENHANCED_SEQUENCE, plain=PLAIN_SEQUENCE):
    """ngspice cards for CLK, the input, D, RST, SRE_EN and the test comparator's input."""
    cycles = schedule(period, enhanced, plain)
    tend = cycles[-1].fall + 1e-9
    clock = [(0.0, 0.0)]
    vin = [(0.0, 0.0), (20e-9, "{vcm}")]
    vinn = [(0.0, 0.0), (20e-9, "{vcm}")]
    decision = [(0.0, 0.0), (20e-9, "{vdd}")]
    test = [(0.0, COMPARATOR_INPUTS[0])]
    level = 0.0
    state = 1
    for number, cycle in enumerate(cycles):
        clock += [(cycle.rise, 0.0), (cycle.rise + 0.1e-9, "{vdd}"),
                  (cycle.fall, "{vdd}"), (cycle.fall + 0.1e-9, 0.0)]
        if cycle.vin != level:
            vin += [(cycle.rise + 0.3e-9, f"{{vcm + {level / 2}}}"),
                    (cycle.rise + 1.3e-9, f"{{vcm + {cycle.vin / 2}}}")]
            vinn += [(cycle.rise + 0.3e-9, f"{{vcm - {level / 2}}}"),
                     (cycle.rise + 1.3e-9, f"{{vcm - {cycle.vin / 2}}}")]
            level = cycle.vin
        if cycle.decision != state:
            old, new = ("{vdd}", 0.0) if state > 0 else (0.0, "{vdd}")
            decision += [(cycle.rise + 1e-9, old), (cycle.rise + 1.1e-9, new)]
            state = cycle.decision
        value = COMPARATOR_INPUTS[number % len(COMPARATOR_INPUTS)]
        test += [(cycle.fall + 1e-9, test[-1][1]), (cycle.fall + 1.1e-9, value)]
    release = cycles[RESET_CYCLES].rise + period / 4
    disable = next(cycle.rise for cycle in cycles if not cycle.enhanced) + 0.3e-9
    lines = [f".param period = {period:g}",
             f".param tend = {tend:g}",
             f"VSE se 0 pwl(0 0 20n {{vdd}} {disable * 1e9:.4f}n {{vdd}} {(disable + 0.1e-9) * 1e9:.4f}n 0)",
             f"VCK ck 0 pwl({pwl(clock)})",
             f"VIP inp 0 pwl({pwl(vin)})",
             f"VIN inn 0 pwl({pwl(vinn)})",
             f"VD dsrc 0 pwl({pwl(decision)})",
             f"VRS rs 0 pwl(0 0 20n {{vdd}} {release * 1e9:.4f}n {{vdd}} {(release + 0.1e-9) * 1e9:.4f}n 0)",
             f"VTC cin 0 pwl({pwl(test)})"]
    return "\n".join(wrap(line) for line in lines), cycles


def wrap(line, width=100):
    """A long card folded onto continuation lines."""
    words = line.split(" ")
    out, current = [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    out.append(current)
    return "\n".join(out)


# transfer and sampling windows

def edge_after(t, v, level, direction, after, before, what):
    found = crossings(t, v, level, direction)
    found = found[(found > after) & (found < before)]
    if found.size == 0:
        raise MeasurementError(f"{what}: no edge between {after * 1e9:.2f} and {before * 1e9:.2f} ns")
    return float(found[0])


def phase_windows(table, cycles, vdd):
    """Each measured cycle's transfer start and end (the later of P2 and the selected
    reference line closing, then P2 opening) and its sampling window (the later of P1 and
    P1D closing, then P1 opening)."""
    t = column(table, "time")
    level = vdd / 2
    windows = []
    for number, cycle in enumerate(cycles[:-1]):
        if cycle.reset:
            continue
        line = "v(dp)" if cycle.decision > 0 else "v(dn)"
        p2_on = edge_after(t, column(table, "v(p2)"), level, 1, cycle.fall, cycle.fall + EDGE_SEARCH, "P2 closing")
        line_on = edge_after(t, column(table, line), level, 1, cycle.fall, cycle.fall + EDGE_SEARCH,
                             f"{line} closing")
        p2_off = edge_after(t, column(table, "v(p2)"), level, -1, cycle.end - EDGE_SEARCH, cycle.end + EDGE_SEARCH,
                            "P2 opening")
        p1_on = edge_after(t, column(table, "v(p1)"), level, 1, cycle.rise, cycle.rise + EDGE_SEARCH, "P1 closing")
        p1d_on = edge_after(t, column(table, "v(p1d)"), level, 1, cycle.rise, cycle.rise + EDGE_SEARCH,
                            "P1D closing")
        p1_off = edge_after(t, column(table, "v(p1)"), level, -1, cycle.fall - EDGE_SEARCH, cycle.fall + EDGE_SEARCH,
                            "P1 opening")
        windows.append({"cycle": number, "start": max(p2_on, line_on), "end": p2_off,
                        "sample": p1_off - max(p1_on, p1d_on)})
    return windows


# settling of one step

def settling_constant(t, v, start, end, final):
    """Single-pole constant that reaches SETTLE_BAND in the same time as v, from start.

    The linear steps of both integrators overshoot by a few percent and ring, so a fitted
    exponential depends on its window, while a single pole of this constant takes as long
    as the step into the band that the modulator needs."""
    size = abs(float(value_at(t, v, start)) - final)
    if not size > SETTLE_BAND:
        raise MeasurementError("the step is smaller than the settling band")
    drift = abs(final - float(value_at(t, v, end - DRIFT_WINDOW)))
    if drift > DRIFT_LIMIT:
        raise MeasurementError(f"still moving by {drift * 1e3:.3f} mV in the last "
                               f"{DRIFT_WINDOW * 1e9:.0f} ns of the phase")
    return measure.settling_time(t, v, start, end, SETTLE_BAND) / math.log(size / SETTLE_BAND)


def overshoot(t, v, start, end, final):
    """Largest excursion beyond final in the step's direction, in parts of the step."""
    inside = (t >= start) & (t <= end)
    step = final - float(value_at(t, v, start))
    return max(0.0, float(np.max((v[inside] - final) * np.sign(step)))) / abs(step)


def slew_rate(t, v, start, end, final):
    """Mean slope of v between SLEW_WINDOW fractions of its way from v(start) to final."""
    initial = float(value_at(t, v, start))
    step = final - initial
    inside = (t >= start) & (t <= end)
    times, progress = t[inside], (v[inside] - initial) / step
    edges = []
    for fraction in SLEW_WINDOW:
        found = crossings(times, progress, fraction, 1)
        if found.size == 0:
            raise MeasurementError(f"the step never gets {fraction:.0%} of its way")
        edges.append(float(found[-1]))
    if not edges[1] > edges[0]:
        raise MeasurementError("the slewing window runs backwards")
    return abs(step) * (SLEW_WINDOW[1] - SLEW_WINDOW[0]) / (edges[1] - edges[0])


def step_name(step_v, unit=0.1, tolerance=0.03):
    """Name of a nominal step: 0p2 for +0.2 V, m0p6 for -0.6 V."""
    nominal = round(step_v / unit) * unit
    if nominal == 0 or abs(step_v - nominal) > tolerance:
        raise MeasurementError(f"a step of {step_v:.4f} V is no multiple of {unit} V")
    return ("m" if nominal < 0 else "") + f"{abs(nominal):.1f}".replace(".", "p")


def steps(table, cycles, windows, enhanced):
    """Every stretched p2 of int1 and int2: step, final value, error left after the normal
    transfer time, settling time from the CLK fall and enhancer currents, with the tail
    constants and slew rate of some."""
    t = column(table, "time")
    od = column(table, "od")
    od2 = column(table, "od2")
    vid = column(table, "vid")
    enhancer = column(table, "isrc") + column(table, "isnk")
    normal = [w["end"] - w["start"] for w in windows if not cycles[w["cycle"]].stretched]
    if not normal:
        raise MeasurementError("no normal transfer phase in the record")
    transfer = min(normal)
    found = {}
    for window in windows:
        cycle = cycles[window["cycle"]]
        if not cycle.stretched or cycle.enhanced != enhanced:
            continue
        start, stop = window["start"], cycle.end - FINAL_GUARD
        final = float(value_at(t, od, stop))
        step = final - float(value_at(t, od, cycle.fall))
        name = step_name(step)
        if name in found:
            raise MeasurementError(f"two steps of {name} V in the record")
        inside = (t >= start) & (t <= stop)
        final2 = float(value_at(t, od2, stop))
        record = {
            "start": start, "fall": cycle.fall, "stop": stop, "step": step, "final": final,
            "error": float(value_at(t, od, start + transfer)) - final,
            "settle": measure.settling_time(t, od, cycle.fall, stop, SETTLE_BAND),
            "isrc": float(np.max(column(table, "isrc")[inside])),
            "isnk": float(np.max(column(table, "isnk")[inside])),
            "peak": float(np.max(enhancer[inside])),
            "step2": final2 - float(value_at(t, od2, cycle.fall)),
        }
        # Only steps that stay linear give a time constant: the smallest of int1 and the
        # largest of int2, which are 0.22 V.
        if name in ("0p1", "m0p1"):
            record["tau"] = settling_constant(t, od, start, stop, final)
            record["overshoot"] = overshoot(t, od, start, stop, final)
        if name in ("0p6", "m0p6"):
            record["slew"] = slew_rate(t, od, start, stop, final)
            record["tau2"] = settling_constant(t, od2, start, stop, final2)
        record["t"], record["vid"], record["enhancer"] = t[inside], vid[inside], enhancer[inside]
        found[name] = record
    if not found:
        raise MeasurementError("no stretched transfer phase in the record")
    return transfer, found


def enhancer_delays(record, threshold):
    """Turn-on delay from the transfer start to half the enhancer's peak current, and
    turn-off delay from |Vid| falling below the threshold to the current falling below half
    of its peak again."""
    t, vid, current = record["t"], record["vid"], record["enhancer"]
    half = HALF_CURRENT * record["peak"]
    on = crossings(t, current, half, 1)
    if on.size == 0:
        raise MeasurementError("the enhancer current never reaches half its peak")
    peak_time = t[np.argmax(current)]
    off = crossings(t, current, half, -1)
    off = off[off > peak_time]
    below = crossings(t, np.abs(vid), threshold, -1)
    if off.size == 0 or below.size == 0:
        raise MeasurementError("the enhancer current or the OTA input never falls back")
    return float(on[0] - record["start"]), float(off[0] - below[0])


def worst(values, pick):
    """The worst of several figures: pick is max or min."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no figure to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("a non-finite figure among those compared")
    return pick(values)


def sampling_errors(table, cycles):
    """Differential error of the charge on Cs1 at the end of each p1, against the input in FS
    and the decision of the cycle before, duplicates averaged."""
    t = column(table, "time")
    error = -(column(table, "sp_err") - column(table, "sn_err"))
    groups = {}
    for number, cycle in enumerate(cycles[:-1]):
        if cycle.reset:
            continue
        key = (round(cycle.vin / FULL_SCALE, 4), cycles[number - 1].decision)
        groups.setdefault(key, []).append(float(value_at(t, error, cycle.fall)))
    keys = sorted(groups)
    return ([x for x, _ in keys], [d for _, d in keys], [float(np.mean(groups[key])) for key in keys])


def comparator(table, cycles, vdd):
    """Offset, regeneration constant and latch delay of the test comparator, and the smallest
    of COMPARATOR_INPUTS that it resolves in time.

    The comparator has decided when its two StrongARM outputs are half the supply apart,
    which they are once every p1 whatever the last decision was, and its decision times run
    from the PC rise. An input counts as resolved when every decision on it and on its
    negative has the input's sign and comes before the CLK fall, after which p2 uses D."""
    t = column(table, "time")
    level = vdd / 2
    split = column(table, "tdiff")
    parting = {1: crossings(t, split, level, 1), -1: crossings(t, split, -level, -1)}
    latched = {1: crossings(t, column(table, "v(tq)"), level, 1),
               -1: crossings(t, column(table, "v(tqb)"), level, 1)}
    largest = max(COMPARATOR_INPUTS)
    decisions, latch = {}, {1: [], -1: []}
    for cycle in cycles[RESET_CYCLES + 1:-1]:
        start = edge_after(t, column(table, "v(pc)"), level, 1, cycle.rise, cycle.rise + EDGE_SEARCH, "PC rise")
        value = float(value_at(t, column(table, "v(cin)"), start))
        key = min(COMPARATOR_INPUTS, key=lambda known: abs(known - value))
        if abs(key - value) > 1e-3 * abs(key):
            raise MeasurementError(f"the test comparator's input of {value * 1e6:.3f} uV is not in the list")
        found = [(float(edges[(edges > start) & (edges < cycle.fall)][0]), sign)
                 for sign, edges in parting.items() if np.any((edges > start) & (edges < cycle.fall))]
        when, sign = min(found) if found else (None, 0)
        decisions.setdefault(key, []).append((sign, None if when is None else when - start))
        if abs(key) == largest and sign == np.sign(key):
            edges = latched[sign]
            edges = edges[(edges > start) & (edges < cycle.fall)]
            if edges.size:
                latch[sign].append(float(edges[0]) - start)

    if set(decisions) != set(COMPARATOR_INPUTS):
        raise MeasurementError("the test comparator saw too few of its inputs")
    sizes = sorted({abs(value) for value in COMPARATOR_INPUTS}, reverse=True)
    resolved = []
    for size in sizes:
        if not all(sign == np.sign(value) for value in (size, -size) for sign, _ in decisions[value]):
            break
        resolved.append(size)
    if len(resolved) < 2:
        raise MeasurementError(f"the test comparator does not resolve {sizes[len(resolved)] * 1e6:g} uV in time")
    if not latch[1] or not latch[-1]:
        raise MeasurementError("the test comparator's latch never flips on a full input")

    def delay(value):
        return float(np.mean([when for _, when in decisions[value]]))

    largest, second, smallest = resolved[0], resolved[1], resolved[-1]
    tau = np.mean([(delay(sign * second) - delay(sign * largest)) / math.log(largest / second) for sign in (1, -1)])
    if not tau > 0:
        raise MeasurementError("the comparator decides no later on the smaller input")
    ratio = math.exp((delay(smallest) - delay(-smallest)) / tau)
    return {"comp_offset_mv": smallest * (ratio - 1) / (ratio + 1) * 1e3, "comp_tau_ns": float(tau) * 1e9,
            "comp_delay_ns": max(np.mean(latch[1]), np.mean(latch[-1])) * 1e9,
            "comp_min_input_mv": smallest * 1e3}


# open-loop output current

def open_loop(table, prefix):
    """Gm at zero input, the output current limit (the smaller of the two polarities at the
    sweep ends) and Vdmax = Iomax / Gm.

    Vdmax is the knee of the piecewise Iod(Vid) fit of "Energy Efficiency in Slew-Rate
    Enhanced Single-Stage OTAs for Switched-Capacitor Applications", Section 2.3, with
    Iod = Iop - Ion and Vid = Vip - Vin."""
    vid = column(table, "v-sweep")
    iod = column(table, prefix)
    if not np.all(np.diff(vid) > 0):
        raise MeasurementError("the input sweep is not increasing")
    gm = float((np.interp(GM_SPAN, vid, iod) - np.interp(-GM_SPAN, vid, iod)) / (2 * GM_SPAN))
    if not gm > 0:
        raise MeasurementError(f"{prefix}: Gm of {gm:.3g} S, the output current falls with the input")
    iomax = worst((iod[-1], -iod[0]), min)
    if not iomax > 0:
        raise MeasurementError(f"{prefix}: no output current at the sweep ends")
    return gm, iomax, iomax / gm


def threshold(table):
    """Input at which each enhancer half, in each polarity, reaches THRESHOLD_FRACTION of its
    current at the sweep end; the largest of the four."""
    vid = column(table, "v-sweep")
    found = []
    for name in ("isrc", "isnk"):
        current = column(table, name)
        for side in (vid >= 0, vid <= 0):
            x, i = np.abs(vid[side]), current[side]
            order = np.argsort(x)
            x, i = x[order], i[order]
            if not i[-1] > ON_CURRENT:
                raise MeasurementError(f"the {name} half never turns on in the DC sweep")
            level = THRESHOLD_FRACTION * i[-1]
            above = np.nonzero(i >= level)[0][0]
            if above == 0:
                raise MeasurementError(f"the {name} half conducts at zero input")
            found.append(float(np.interp(level, i[above - 1:above + 1], x[above - 1:above + 1])))
    return worst(found, max)


# gain against output level

SWEEP_MEET_V = 1e-3


def joined_sweep(directory, name):
    """The two halves of a DC sweep, NAME_down.dat (falling) and NAME_up.dat (rising), each
    started a little beyond zero, as one table in rising order: the down half up to zero and
    the up half from zero, with the zero point once. Both halves must reach zero with every
    column within SWEEP_MEET_V of each other."""
    down = read_table(directory / f"{name}_down.dat", falling=True)
    up = read_table(directory / f"{name}_up.dat")
    scale = next(iter(up))
    if set(down) != set(up):
        raise MeasurementError(f"{name}: the two halves of the sweep have different columns")
    low = np.nonzero(np.isclose(down[scale], 0, rtol=0, atol=1e-9))[0]
    high = np.nonzero(np.isclose(up[scale], 0, rtol=0, atol=1e-9))[0]
    if low.size != 1 or high.size != 1:
        raise MeasurementError(f"{name}: the two halves of the sweep do not meet at zero")
    last, first = low[0], high[0]
    apart = max(abs(down[key][last] - up[key][first]) for key in up if key != scale)
    if apart > SWEEP_MEET_V:
        raise MeasurementError(f"{name}: the two halves of the sweep are {apart * 1e3:.3g} mV apart at zero")
    return {key: np.concatenate([down[key][:last + 1], up[key][first + 1:]]) for key in up}


def gain_curve(table, points):
    """A0 at zero output, offset, the gain at each differential output level in points, and
    the output range a side where the gain is GAIN_DROP_DB below A0."""
    od = column(table, "od")
    vid = column(table, "vid")
    side = column(table, "side")
    if not np.all(np.diff(od) > 0):
        raise MeasurementError("the output does not rise steadily with the sweep")
    gain = np.gradient(od) / np.gradient(vid)
    if np.any(gain <= 0):
        raise MeasurementError("the incremental gain changes sign in the sweep")
    gdb = 20 * np.log10(gain)
    a0 = float(np.interp(0.0, od, gdb))
    offset = float(np.interp(0.0, od, vid))
    edge = a0 - GAIN_DROP_DB
    high = np.nonzero((od > 0) & (gdb < edge))[0]
    low = np.nonzero((od < 0) & (gdb < edge))[0]
    if high.size == 0 or low.size == 0:
        raise MeasurementError("the gain does not fall by 6 dB within the sweep")
    rise, fall = high[0], low[-1]
    range_high = float(np.interp(edge, [gdb[rise], gdb[rise - 1]], [side[rise], side[rise - 1]]))
    range_low = -float(np.interp(edge, [gdb[fall], gdb[fall + 1]], [side[fall], side[fall + 1]]))
    levels = [level for level in points if od[0] <= level <= od[-1]]
    curve = [[level, float(np.interp(level, od, gdb))] for level in levels]
    return a0, offset, curve, worst((range_high, range_low), min)


# thermal noise

def psd_integral(frequency, density, start):
    """Integral of density squared (density in V/sqrt(Hz)) from start to the last frequency,
    each interval taken as a power law, and the band below start at the density there.

    The band below start stands for thermal noise only, which is flat there, so flicker
    noise, which rises below start, is left out."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or frequency.shape != power.shape:
        raise MeasurementError("the noise spectrum has fewer than two points")
    if not (np.all(np.isfinite(power)) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise MeasurementError("the noise spectrum is not finite or its frequencies do not rise")
    if not frequency[0] <= start < frequency[-1]:
        raise MeasurementError(f"the noise spectrum does not span {start:g} Hz")
    first = np.searchsorted(frequency, start, side="right")
    floor = float(np.exp(np.interp(math.log(start), np.log(frequency), np.log(power + 1e-300))))
    points = [(start, floor)] + list(zip(frequency[first:], power[first:]))
    total = floor * start
    for (low, p_low), (high, p_high) in zip(points, points[1:]):
        if p_low > 0 and p_high > 0 and not math.isclose(p_low, p_high):
            slope = math.log(p_high / p_low) / math.log(high / low)
            if math.isclose(slope, -1.0):
                total += p_low * low * math.log(high / low)
            else:
                total += p_low * low / (slope + 1) * ((high / low) ** (slope + 1) - 1)
        else:
            total += 0.5 * (p_low + p_high) * (high - low)
    return total, floor * start


def read_summary(path):
    """Integrated output noise of a .noise run with a summary, from its ASCII raw file:
    the total and each device's sources, as squared volts."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such noise summary")
    head, marker, body = path.read_text(errors="replace").partition("\nValues:\n")
    _, found, listing = head.partition("\nVariables:\n")
    if not marker or not found:
        raise MeasurementError(f"{path}: not an ASCII raw file")
    names = []
    for line in listing.strip("\n").splitlines():
        fields = line.split("\t")
        if len(fields) != 4:
            raise MeasurementError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[2])
    words = body.split()
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    if len(values) != len(names) or not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{path}: {len(values)} values for {len(names)} variables")
    prefix = "v(onoise_total"
    entries = [(name[len(prefix):-1].lstrip("_"), value) for name, value in zip(names, values)
               if name.startswith(prefix)]
    totals = [value for name, value in entries if not name]
    if len(totals) != 1:
        raise MeasurementError(f"{path}: no single onoise_total")
    # ngspice also gives every device's own total, which for the OSDI models is a few volts
    # and wrong, so the devices' sources are summed instead.
    labels = {name for name, _ in entries if name}
    devices = set()
    for label in labels:
        for position, character in enumerate(label):
            if character == "_" and label[:position] in labels:
                devices.add(label[:position])
    sources = {}
    for label, value in entries:
        if not label or label in devices:
            continue
        cuts = [position for position, character in enumerate(label) if character == "_"]
        device = next((label[:position] for position in reversed(cuts) if label[:position] in devices), None)
        if device is None:
            raise MeasurementError(f"{path}: noise source {label!r} belongs to no device")
        sources.setdefault(device, []).append((label[len(device) + 1:], value ** 2))
    return totals[0] ** 2, sources


FLICKER = ("flicker", "1overf", "1/f")


def noise_groups(sources, stage, ota):
    """Squared noise of the OTA, of the stage's other devices (its switches) and of the rest
    of the circuit, and the flicker part of all of them. A bench element (a name without
    hierarchy) in the summary fails, because the bench resistors must be noiseless."""
    groups = {"ota": 0.0, "switch": 0.0, "other": 0.0, "flicker": 0.0}
    for device, parts in sources.items():
        if "." not in device:
            raise MeasurementError(f"the bench element {device} adds noise")
        path = device.split(".", 1)[1]
        if path.startswith(ota + "."):
            group = "ota"
        elif path.startswith(stage + "."):
            group = "switch"
        else:
            group = "other"
        for source, power in parts:
            groups[group] += power
            if any(word in source for word in FLICKER):
                groups["flicker"] += power
    return groups


def sampled_noise(spectrum, summary, stage, ota, start, gain, sampling):
    """One integrator's noise a cycle, referred to its input: the p2 noise across Ci divided
    by the stage's gain (Cs / Ci), with the p1 sampling variance added. The breakdown splits
    the p2 part in the shares of the summary's groups. Flicker noise above FLICKER_LIMIT of
    the p2 part fails, because the start frequency must leave it out."""
    table = read_table(spectrum)
    ci, below = psd_integral(column(table, "frequency"), column(table, "onoise_spectrum"), start)
    total, sources = read_summary(summary)
    groups = noise_groups(sources, stage, ota)
    parts = groups["ota"] + groups["switch"] + groups["other"]
    if not total > 0 or abs(parts / total - 1) > NOISE_AGREEMENT:
        raise MeasurementError(f"{summary}: the sources add up to {parts:.4g} V^2 of {total:.4g} V^2")
    if abs((ci - below) / total - 1) > NOISE_AGREEMENT:
        raise MeasurementError(f"{spectrum}: {ci - below:.4g} V^2 from {start:g} Hz against "
                               f"{total:.4g} V^2 in the summary")
    if groups["flicker"] > FLICKER_LIMIT * parts:
        raise MeasurementError(f"{summary}: flicker noise is {groups['flicker'] / parts:.1%} of the noise "
                               f"above {start:g} Hz, which is not thermal noise")
    referred = ci / gain ** 2
    return {"total": math.sqrt(referred + sampling), "sampling": math.sqrt(sampling),
            "ota": math.sqrt(referred * groups["ota"] / parts),
            "switch": math.sqrt(referred * groups["switch"] / parts),
            "other": math.sqrt(referred * groups["other"] / parts),
            "ci": math.sqrt(ci), "flicker": groups["flicker"] / parts, "below": float(below / ci)}


# capacitors of the assembly

def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnumk]?)", text.strip().lower())
    if not match:
        raise MeasurementError(f"unreadable value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def assembly_capacitors(path):
    """Units of cap_cmim between each pair of nets, and the wire loads on each net, of one
    .subckt file."""
    units, loads = {}, {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        name = words[0].upper()
        if name.startswith("X") and UNIT_CAP in words:
            pair = tuple(words[1:3])
            units[pair] = units.get(pair, 0) + 1
        elif name.startswith("C") and len(words) >= 4:
            loads[words[1]] = loads.get(words[1], 0.0) + spice_value(words[3])
    if not units:
        raise MeasurementError(f"{path}: no {UNIT_CAP} unit found")
    return units, loads


def count(units, pair, path):
    if pair not in units:
        raise MeasurementError(f"{path}: no {UNIT_CAP} between {pair[0]} and {pair[1]}")
    return units[pair]


# extraction

GAIN_POINTS = [round(level, 3) for level in np.arange(-1.0, 1.0001, 0.05)]


def simulate(template, directory, name, **values):
    path = spice.deck(template, directory, name, **values)
    _, figures = spice.run(path)
    return figures


def extract(directory, corner, slow):
    """Every model parameter at one corner and mode, simulated in directory, as the JSON
    object of the parameter file. The decks take the corner's models and netlist from
    SIGNOFF_HEADER and SIGNOFF_NETLIST and its supply and temperature from SIGNOFF_VDD and
    SIGNOFF_TEMP. Raises MeasurementError when a run fails or a figure is missing or
    non-finite."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    vdd = float(spice.environment("vdd"))
    temperature = float(spice.environment("temp"))
    period = 200e-9 if slow else 25e-9
    values = {}

    def put(name, value, unit):
        if isinstance(value, list):
            flat = np.array(value, dtype=float).ravel()
        else:
            flat = np.array([value], dtype=float)
        if flat.size == 0 or not np.all(np.isfinite(flat)):
            raise MeasurementError(f"{name} is empty or not finite")
        values[name] = {"value": value if isinstance(value, list) else float(value), "unit": unit}

    # open loop and port capacitances
    figures = simulate("ota_open.sp", directory, "open.sp")

    def number(name):
        return spice.number(figures, name, "open.sp")

    on, off = read_table(directory / "open_on.dat"), read_table(directory / "open_off.dat")
    gm, iomax, vdmax = open_loop(off, "iod1")
    gm_on, iomax_dc, _ = open_loop(on, "iod1")
    gm2, iomax2, vdmax2 = open_loop(on, "iod2")
    sre_threshold = threshold(on)
    if np.max(np.abs(np.concatenate([column(off, "isrc"), column(off, "isnk")]))) > ON_CURRENT:
        raise MeasurementError("the enhancer conducts while it is disabled")
    unit = number("cunit_f")

    units1, loads1 = assembly_capacitors(spice.ROOT / "assembly" / "int1.sp")
    units2, loads2 = assembly_capacitors(spice.ROOT / "assembly" / "int2.sp")
    cs1 = count(units1, ("TP", "BP"), "int1.sp") * unit
    ci1 = count(units1, ("GP", "O1P"), "int1.sp") * unit
    cp1 = number("cin1_f") + loads1.get("GP", 0.0) + loads1.get("TP", 0.0)
    cl1 = number("cout1_f") + loads1.get("O1P", 0.0)
    cs2 = count(units2, ("TOPP", "BSP"), "int2.sp") * unit
    cff = count(units2, ("TOPP", "BFP"), "int2.sp") * unit
    ci2 = count(units2, ("VGP", "O2P"), "int2.sp") * unit
    cp2 = number("cin2_f") + loads2.get("VGP", 0.0) + loads2.get("TOPP", 0.0)
    cl2 = number("cout2_f") + loads2.get("O2P", 0.0)
    for name, value in (("cs1_f", cs1), ("ci1_f", ci1), ("cp1_f", cp1), ("cl1_f", cl1),
                        ("cs2_f", cs2), ("cff_f", cff), ("ci2_f", ci2), ("cp2_f", cp2),
                        ("cl2_f", cl2), ("cap_unit_f", unit)):
        put(name, value, "F")
    put("int1_gm_s", gm, "S")
    put("int1_gm_sre_s", gm_on, "S")
    put("int1_vdmax_v", vdmax, "V")
    put("int1_iomax_ua", iomax * 1e6, "uA")
    put("int1_iomax_sre_dc_ua", iomax_dc * 1e6, "uA")
    put("int1_sre_threshold_v", sre_threshold, "V")
    put("int2_gm_s", gm2, "S")
    put("int2_vdmax_v", vdmax2, "V")
    put("int2_iomax_ua", iomax2 * 1e6, "uA")
    loaded = (cs1 + cp1) * (1 + cl1 / ci1) + cl1
    put("int1_tau_calc_ns", loaded / gm * 1e9, "ns")
    loaded2 = (cs2 + cff + cp2) * (1 + cl2 / ci2) + cl2
    put("int2_tau_calc_ns", loaded2 / gm2 * 1e9, "ns")

    # gain curves, offset and noise in DC closure
    figures = simulate("loop_dc.sp", directory, "loop.sp", NOISE_START=f"{NOISE_START:g}")
    if spice.number(figures, "prerun_settled", "loop.sp") != 1:
        raise MeasurementError("loop.sp: the clocked pre-run did not settle")
    if spice.number(figures, "op_off", "loop.sp") != 0:
        raise MeasurementError("loop.sp: the operating point is off its common modes")
    a0, offset, curve, out_range = gain_curve(joined_sweep(directory, "gain1"), GAIN_POINTS)
    a0_2, offset2, _, out_range2 = gain_curve(joined_sweep(directory, "gain2"), GAIN_POINTS)
    put("int1_gain_db", a0, "dB")
    put("int1_gain", curve, "V, dB")
    put("int1_out_range_v", out_range, "V")
    put("int1_offset_mv", offset * 1e3, "mV")
    put("int2_gain_db", a0_2, "dB")
    put("int2_out_range_v", out_range2, "V")
    put("int2_offset_mv", offset2 * 1e3, "mV")
    # thermal noise a cycle
    # int1's is referred to the modulator input, int2's to its own input, int1's output. p1
    # samples kT/C onto each side's Cs1, and onto int2's Cs2 and Cff, whose charge reaches
    # Ci2 as int1's output would through Cs2.
    kt = BOLTZMANN * (temperature + 273.15)
    put("noise_start_hz", NOISE_START, "Hz")
    stages = (("int1", "xint1", "xint1.xota", cs1 / ci1, 2 * kt / cs1,
               "V rms differential, referred to the modulator input"),
              ("int2", "xint2", "xint2.xamp", cs2 / ci2, 2 * kt * (cs2 + cff) / cs2 ** 2,
               "V rms differential, referred to int2's input (int1's output)"))
    for stage, prefix, ota, gain, sampling, referred in stages:
        index = stage[-1]
        noise = sampled_noise(directory / f"noise{index}.dat", directory / f"noise{index}_parts.raw",
                              prefix, ota, NOISE_START, gain, sampling)
        put(f"{stage}_noise_v", noise["total"], referred)
        put(f"{stage}_noise_ktc_v", noise["sampling"], f"{referred}, p1 sampling kT/C")
        put(f"{stage}_noise_ota_v", noise["ota"], f"{referred}, OTA in p2")
        put(f"{stage}_noise_switch_v", noise["switch"], f"{referred}, the stage's switches in p2")
        put(f"{stage}_noise_other_v", noise["other"], f"{referred}, bias and other stages in p2")
        put(f"{stage}_noise_ci_v", noise["ci"], "V rms differential across Ci at the end of p2")
        put(f"{stage}_noise_flicker_pct", noise["flicker"] * 100, "% of the p2 noise power")
        put(f"{stage}_noise_below_pct", noise["below"] * 100, "% of the p2 noise power, below the start")

    # steps with the enhancer enabled and then disabled, sampling errors and the comparator
    text, cycles = stimulus(period)
    simulate("int1_step.sp", directory, "step.sp", STIMULUS=text)
    table = read_table(directory / "step.dat")
    windows = phase_windows(table, cycles, vdd)
    transfer, found = steps(table, cycles, windows, True)
    put("t_transfer_ns", transfer * 1e9, "ns")
    put("t_sample_ns", min(window["sample"] for window in windows) * 1e9, "ns")
    full = [found[name] for name in ("0p6", "m0p6") if name in found]
    if len(full) != 2:
        raise MeasurementError("the enhanced steps lack the +0.6 or the -0.6 V one")
    for record in full:
        for half in ("isrc", "isnk"):
            if not record[half] > ON_CURRENT:
                raise MeasurementError(f"the enhancer's {half} half never turns on in a 0.6 V step")
    delays = [enhancer_delays(record, sre_threshold) for record in full]
    put("int1_sre_delay_ns", worst([on for on, _ in delays], max) * 1e9, "ns")
    put("int1_sre_off_delay_ns", worst([off for _, off in delays], max) * 1e9, "ns")
    put("int1_iomax_sre_ua", (iomax + worst([record["peak"] for record in full], min)) * 1e6, "uA")
    for name, record in found.items():
        put(f"int1_step_{name}_v", record["step"], "V")
        put(f"int1_step_{name}_err_mv", record["error"] * 1e3, "mV")
        put(f"int1_step_{name}_settle_ns", record["settle"] * 1e9, "ns")
        put(f"int1_step_{name}_sre_peak_ua", record["peak"] * 1e6, "uA")
        if record["peak"] > ON_CURRENT:
            put(f"int1_step_{name}_sre_delay_ns", enhancer_delays(record, sre_threshold)[0] * 1e9, "ns")
    small = [found[name] for name in ("0p1", "m0p1") if name in found]
    if len(small) != 2:
        raise MeasurementError("the enhanced steps lack the +0.1 or the -0.1 V one")
    put("int1_tau_sre_ns", worst([record["tau"] for record in small], max) * 1e9, "ns")
    put("int2_tau_ns", worst([record["tau2"] for record in full], max) * 1e9, "ns")
    x, d, error = sampling_errors(table, cycles)
    put("samp_error", [[a, b, c] for a, b, c in zip(x, d, error)], "FS, 1, V")
    found = comparator(table, cycles, vdd)
    put("comp_offset_mv", found["comp_offset_mv"], "mV")
    put("comp_tau_ns", found["comp_tau_ns"], "ns")
    put("comp_delay_ns", found["comp_delay_ns"], "ns")
    sizes = ", ".join(f"{size * 1e6:g}" for size in sorted({abs(value) for value in COMPARATOR_INPUTS}, reverse=True))
    put("comp_min_input_mv", found["comp_min_input_mv"],
        f"mV, the smallest of {sizes} uV that the comparator resolved, both signs, before the CLK fall")

    _, plain = steps(table, cycles, windows, False)
    if any(record["peak"] > ON_CURRENT for record in plain.values()):
        raise MeasurementError("the enhancer conducts in a step while it is disabled")
    if "m0p1" not in plain or "0p6" not in plain:
        raise MeasurementError("the plain steps lack the +0.6 or the -0.1 V one")
    put("int1_tau_ns", plain["m0p1"]["tau"] * 1e9, "ns")
    put("int1_step_m0p1_sre0_overshoot_pct", plain["m0p1"]["overshoot"] * 100, "%")
    # The output slews at Iod (Ci + Cs + Cp) / (Ci C'), where C' = (Cs + Cp)(1 + Cl / Ci) + Cl
    # a side.
    slew = plain["0p6"]["slew"]
    put("int1_slew_sre0_v_per_ns", slew * 1e-9, "V/ns")
    put("int1_iomax_step_ua", slew * ci1 * loaded / (ci1 + cs1 + cp1) * 1e6, "uA")
    for name, record in plain.items():
        put(f"int1_step_{name}_sre0_err_mv", record["error"] * 1e3, "mV")
        put(f"int1_step_{name}_sre0_settle_ns", record["settle"] * 1e9, "ns")

    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise MeasurementError(f"no figure for {', '.join(missing)}")
    netlist = "extracted ota1" if extracted_ota1() else "ota1 schematic"
    return {"corner": corner, "slow": int(slow),
            "source": f"benches/blocks decks at {corner}, {vdd:g} V, {temperature:g} C, "
                      f"{'slow' if slow else 'fast'} mode, {netlist}, other blocks from their "
                      "schematics; noise is a thermal estimate from .noise",
            "parameters": values}


REQUIRED = ["t_transfer_ns", "t_sample_ns", "cs1_f", "ci1_f", "cp1_f", "cl1_f", "int1_gm_s",
            "int1_tau_ns", "int1_vdmax_v", "int1_iomax_ua", "int1_iomax_sre_ua",
            "int1_sre_threshold_v", "int1_sre_delay_ns", "int1_sre_off_delay_ns", "int1_gain",
            "int1_out_range_v", "int1_offset_mv", "samp_error", "int2_gain_db", "int2_tau_ns",
            "int2_iomax_ua", "int2_out_range_v", "comp_offset_mv", "comp_min_input_mv",
            "int1_noise_v", "int2_noise_v"]


def extracted_ota1():
    """Whether the run's netlist holds ota1 as Magic extracted it, whose devices are
    numbered rather than named."""
    text = Path(spice.environment("netlist")).read_text()
    start = text.lower().find(".subckt ota1 ")
    if start < 0:
        raise MeasurementError("the run's netlist holds no ota1")
    body = text[start:text.lower().find(".ends", start)]
    return "XM1 " not in body and "xm1 " not in body


def main():
    started = time.process_time()
    try:
        directory = Path(spice.environment("dir"))
        corner = spice.environment("corner")
        slow = float(spice.environment("slow")) > 0.5
        result = extract(directory, corner, slow)
    except MeasurementError as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    (directory / "params.json").write_text(json.dumps(result, indent=1) + "\n")
    for name, entry in result["parameters"].items():
        if not isinstance(entry["value"], list):
            print(f"{name} = {entry['value']:.6g}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
