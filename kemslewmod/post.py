"""Figures of the signoff benches, printed as 'name = value' from the data a deck wrote.

Run from the project root as `python3 -m kemslewmod.post BENCH`; signoff sets
SIGNOFF_DIR and the corner and row parameters.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, spectrum
from .waveform import MeasurementError, column, crossings, read_row, read_table, value_at

WINDOW_CYCLES = 256
STARTUP_BAND = 0.03
STEADY_CYCLES = 32
SETTLE_BAND = 0.6e-3
SETTLE_STEP_UNIT = 0.2
SETTLE_STEP_TOLERANCE = 0.03
STRETCH_FACTOR = 1.5
MAIN_STEP = "0p6"
REST_WINDOW = 2e-9
REST_GUARD = 0.2e-9
PHASE_SEARCH = 5e-9
SAMPLING_START = 3
OP_LIMIT = 0.02
PRERUN_DRIFT = 1e-3
# int1 in p2 for the energy figure: Cs, Ci and the CMFB sense capacitor as the load, a side
INT1_CS = 500e-15
INT1_CI = 1e-12
INT1_CL = 125e-15
SINE_SETTLING = 64
SINE_CYCLES = 4096
SINE_BIN = 5
SIGNAL_BAND = 156e3


def parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasurementError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def one_edge(t, v, level, direction, what):
    edges = crossings(t, v, level, direction)
    if edges.size != 1:
        raise MeasurementError(f"{what}: {edges.size} edges found, one expected")
    return float(edges[0])


def dc(directory):
    table = read_table(directory / "dc.dat")
    vdd = parameter("vdd")
    xin = parameter("xin")
    t = column(table, "time")
    release = one_edge(t, column(table, "v(rst)"), vdd / 2, -1, "RST release")
    bits, times = measure.sample_bits(t, column(table, "v(clk)"), column(table, "v(dout)"),
                                      vdd, release, WINDOW_CYCLES)
    mean = measure.bitstream_mean(bits)
    power = measure.average_power(t, -column(table, "i(vvdd)"), vdd, times[0], times[-1])
    return {"mean": mean, "mean_err": mean - xin, "power_mw": power * 1e3,
            "cmi_err_mv": max(abs(float(value_at(t, column(table, name), release)))
                              for name in ("cmi1", "cmi2")) * 1e3}


def startup(directory):
    table = read_table(directory / "startup.dat")
    vdd = parameter("vdd")
    t = column(table, "time")
    supply = column(table, "v(vdd)")
    reached = np.nonzero(supply >= 0.999 * vdd)[0]
    if reached.size == 0:
        raise MeasurementError("the supply never reaches its level")
    ramp_end = float(t[reached[0]])
    clock = column(table, "v(clk)")
    edges = np.sort(np.concatenate((crossings(t, clock, vdd / 2, 1), crossings(t, clock, vdd / 2, -1))))
    edges = edges[edges > ramp_end]
    if edges.size < 4:
        raise MeasurementError("too few clock edges after the ramp")
    period = 2 * float(np.median(np.diff(edges)))
    samples = edges - 0.2e-9
    vcm = value_at(t, column(table, "v(vcm)"), samples)
    deviations = [value_at(t, column(table, name), samples) - vcm for name in ("cm1", "cm2")]
    run_cycles = int(round((t[-1] - ramp_end) / period))
    cycles = measure.startup_cycles(samples, deviations, ramp_end, period, run_cycles, STARTUP_BAND)

    # int1's output common mode at the phase ends once the loop has run for a while
    steady = samples > samples[-1] - STEADY_CYCLES * period
    if np.count_nonzero(steady) < 2 * STEADY_CYCLES - 1:
        raise MeasurementError(f"the record holds fewer than {STEADY_CYCLES} cycles after the ramp")
    return {"cycles": cycles, "run_cycles": run_cycles,
            "int1_ocm_err_mv": float(np.max(np.abs(deviations[0][steady]))) * 1e3}


def sine(directory):
    table = read_table(directory / "sine.dat")
    vdd = parameter("vdd")
    t = column(table, "time")
    clock = column(table, "v(clk)")
    release = one_edge(t, column(table, "v(rst)"), vdd / 2, -1, "RST release")
    falls = crossings(t, clock, vdd / 2, -1)
    falls = falls[falls > release]
    if falls.size <= SINE_SETTLING:
        raise MeasurementError(f"{falls.size} clock falls after RST release, "
                               f"{SINE_SETTLING + SINE_CYCLES} needed")
    bits, times = measure.sample_bits(t, clock, column(table, "v(dout)"), vdd,
                                      falls[SINE_SETTLING - 1], SINE_CYCLES)
    rate = 1 / float(np.median(np.diff(times)))
    return spectrum.bitstream(bits, SINE_BIN, SIGNAL_BAND, rate)


def step_name(step_v):
    """Name of a nominal step: 0p2 for +0.2 V, m0p6 for -0.6 V."""
    nominal = round(step_v / SETTLE_STEP_UNIT) * SETTLE_STEP_UNIT
    if nominal == 0 or abs(step_v - nominal) > SETTLE_STEP_TOLERANCE:
        raise MeasurementError(f"a step of {step_v:.4f} V is no multiple of {SETTLE_STEP_UNIT} V")
    return ("m" if nominal < 0 else "") + f"{abs(nominal):.1f}".replace(".", "p")


def settle(directory):
    table = read_table(directory / "settle.dat")
    vdd = parameter("vdd")
    t = column(table, "time")
    clock = column(table, "v(clk)")
    od = column(table, "od")
    cm = column(table, "cm")
    isrc = column(table, "isrc")
    isnk = column(table, "isnk")
    falls = crossings(t, clock, vdd / 2, -1)
    rises = crossings(t, clock, vdd / 2, 1)

    # Integrating phases stretched beyond a normal half period are the measured steps.
    lows = [(fall, rises[rises > fall][0]) for fall in falls if np.any(rises > fall)]
    if not lows:
        raise MeasurementError("no complete integrating phase in the record")
    normal = min(end - start for start, end in lows)
    steps = [(start, end) for start, end in lows if end - start > STRETCH_FACTOR * normal]
    if not steps:
        raise MeasurementError("no stretched integrating phase in the record")
    after = falls[falls > steps[-1][1]]
    if after.size == 0:
        raise MeasurementError("the record stops before the recovery phase ends")

    figures = {}
    order = []
    for start, end in steps:
        window = (t >= start) & (t <= end)
        step_v = float(value_at(t, od, end) - value_at(t, od, start))
        name = step_name(step_v)
        order.append((name, step_v))
        if f"t_settle_{name}_ns" in figures:
            raise MeasurementError(f"two steps of {name} V in the record")
        source = float(np.max(isrc[window])) * 1e6
        sink = float(np.max(isnk[window])) * 1e6
        figures[f"t_settle_{name}_ns"] = measure.settling_time(t, od, start, end, SETTLE_BAND) * 1e9
        figures[f"cm_excursion_{name}_mv"] = float(np.max(np.abs(cm[window] - value_at(t, cm, start)))) * 1e3
        figures[f"isrc_peak_{name}_ua"] = source
        figures[f"isnk_peak_{name}_ua"] = sink
        figures[f"enhancer_mismatch_{name}_pct"] = peak_mismatch(source, sink)
        # The phase gates take CLK straight from the pin, so the feedthrough of the CLK edge
        # reaches the outputs 50 ps before CLK crosses mid-supply; the rest window stops short.
        rest = (t >= end - REST_GUARD - REST_WINDOW) & (t <= end - REST_GUARD)
        figures[f"enhancer_rest_{name}_na"] = float(max(np.max(np.abs(isrc[rest])),
                                                        np.max(np.abs(isnk[rest])))) * 1e9
    # The last step is the full-scale one that the binding row judges.
    if order[-1][0] != MAIN_STEP:
        raise MeasurementError(f"the last step is not the {MAIN_STEP} V one")
    figures.update(phase_timing(t, table, vdd, steps))
    start, end = steps[-1]
    names = [name for name in figures if name.startswith("t_settle_")]
    mismatches = [figures[name] for name in figures if name.startswith("enhancer_mismatch_")]

    # The charge is sampled when CLK falls, just before the internal P1 edge, whose
    # feedthrough is not a settling error. The first three samples are taken while the
    # bias is still coming up.
    sampled = falls[SAMPLING_START:]
    if sampled.size < 4:
        raise MeasurementError(f"{sampled.size} p1 samples after the bias start-up, 4 or more expected")
    figures.update({
        "t_settle_ns": figures[f"t_settle_{MAIN_STEP}_ns"],
        "t_settle_steps_ns": max(figures[name] for name in names),
        "step_v": order[-1][1],
        "cm_excursion_mv": figures[f"cm_excursion_{MAIN_STEP}_mv"],
        "isrc_peak_ua": figures[f"isrc_peak_{MAIN_STEP}_ua"],
        "isnk_peak_ua": figures[f"isnk_peak_{MAIN_STEP}_ua"],
        "enhancer_mismatch_pct": max(mismatches),
        "enhancer_rest_na": max(figures[name] for name in figures if name.startswith("enhancer_rest_")),
        "p1_recovery_ns": measure.recovery_time(t, od, end, float(after[0]), SETTLE_BAND) * 1e9,
        "sample_err_mv": abs(measure.worst_at(t, (column(table, "sp_err"), column(table, "sn_err")),
                                              sampled)) * 1e3,
    })

    # supply energy of the full-scale transfer, from its start to the end of its settling
    settled = start + figures["t_settle_ns"] * 1e-9
    supply = measure.supply_energy(t, column(table, "isup"), vdd, start, settled)
    load = measure.load_energy(INT1_CS, INT1_CI, INT1_CL, figures["step_v"] * INT1_CI / INT1_CS, vdd)
    figures.update({"esup_pj": supply * 1e12, "el_pj": load * 1e12, "esup_el": supply / load})
    return figures


def phase_timing(t, table, vdd, steps):
    """Delay from the CLK fall to the start of the transfer (the later of P2 and the reference
    switch closing), the shortest gaps between the top-plate phases and between the
    bottom-plate ones, and the shortest delay of a bottom-plate switch opening behind its top
    plate, over every step."""
    level = vdd / 2

    def edge(name, direction, after, before):
        found = crossings(t, column(table, name), level, direction)
        found = found[(found > after) & (found < before)]
        if found.size > 1:
            raise MeasurementError(f"{name} crosses mid-supply {found.size} times between "
                                   f"{after * 1e9:.1f} and {before * 1e9:.1f} ns, once expected")
        return float(found[0]) if found.size else None

    delays, top, bottom, late = [], [], [], []
    for start, end in steps:
        limit = start + PHASE_SEARCH
        p1_off = edge("v(p1)", -1, start - PHASE_SEARCH, limit)
        p1d_off = edge("v(p1d)", -1, start - PHASE_SEARCH, limit)
        p2_on = edge("v(p2)", 1, start, limit)
        rising = {line: edge(line, 1, start, limit) for line in ("v(dp)", "v(dn)")}
        active = [line for line, time in rising.items() if time is not None]
        if None in (p1_off, p1d_off, p2_on) or len(active) != 1:
            raise MeasurementError(f"at the step from {start * 1e9:.1f} ns a phase edge is missing, "
                                   "or both reference lines rise")
        active = active[0]
        reference_on = rising[active]
        limit = end + PHASE_SEARCH
        p2_off = edge("v(p2)", -1, end - PHASE_SEARCH, limit)
        reference_off = edge(active, -1, end - PHASE_SEARCH, limit)
        p1_on = edge("v(p1)", 1, end, limit)
        p1d_on = edge("v(p1d)", 1, end, limit)
        if None in (p2_off, reference_off, p1_on, p1d_on):
            raise MeasurementError(f"a phase edge at the end of the step at {end * 1e9:.1f} ns is missing")
        delays.append(max(reference_on, p2_on) - start)
        top += [p2_on - p1_off, p1_on - p2_off]
        bottom += [reference_on - p1d_off, p1d_on - reference_off]
        late += [p1d_off - p1_off, reference_off - p2_off]
    return {"phase_delay_ns": max(delays) * 1e9, "nonoverlap_ns": min(top) * 1e9,
            "bottom_nonoverlap_ns": min(bottom) * 1e9, "bottom_delay_ns": min(late) * 1e9}


def peak_mismatch(source, sink):
    """Difference of the two halves' peaks in percent of the larger one."""
    larger = max(source, sink)
    if larger <= 0:
        raise MeasurementError("neither enhancer half delivered current")
    return abs(source - sink) / larger * 100


def operating_point(path):
    deviations = read_row(path, "dev")
    worst = max(abs(value) for value in deviations.values())
    if worst > OP_LIMIT:
        off = ", ".join(f"{name} {value * 1e3:.1f} mV" for name, value in deviations.items())
        raise MeasurementError(f"operating point off by more than {OP_LIMIT * 1e3:.0f} mV ({off})")
    return worst * 1e3


def prerun(path):
    """Output common-mode error of a deck's clocked pre-run and its settling, in mV.

    The drift is the change of the sense-capacitor voltage over the pre-run's last two
    cycles. A larger one means that the closure was read before the refresh had settled.
    """
    row = read_row(path, "prerun")
    for name in ("prerun_ocm", "prerun_drift"):
        if name not in row:
            raise MeasurementError(f"{path}: no {name} column")
    if abs(row["prerun_drift"]) > PRERUN_DRIFT:
        raise MeasurementError(f"pre-run not settled: the sense voltage moved {row['prerun_drift'] * 1e3:.2f} mV "
                               f"over its last two cycles, against {PRERUN_DRIFT * 1e3:.0f} mV")
    return {"prerun_ocm_mv": row["prerun_ocm"] * 1e3, "prerun_drift_mv": row["prerun_drift"] * 1e3}


def loop_margin(path):
    table = read_table(path)
    return measure.phase_margin(column(table, "frequency"), column(table, "lg"))


def stab1(directory):
    figures = {"op_err_mv": operating_point(directory / "stab1_op.dat")}
    figures.update(prerun(directory / "stab1_op.dat"))
    for loop, name in (("dm", "pm_deg"), ("cm", "cm_pm_deg"), ("p1", "p1_pm_deg"), ("rst", "rst_pm_deg")):
        figures[name] = loop_margin(directory / f"stab1_{loop}.dat")
    return figures


def stab2(directory):
    figures = {"op_err_mv": operating_point(directory / "stab2_op.dat")}
    for loop, name in (("dm", "pm_deg"), ("cm", "cm_pm_deg")):
        figures[name] = loop_margin(directory / f"stab2_{loop}.dat")
    return figures


def psrr(directory):
    figures = {"op_err_mv": operating_point(directory / "psrr_op.dat")}
    figures.update(prerun(directory / "psrr_op.dat"))
    return figures


BENCHES = {"dc": dc, "startup": startup, "settle": settle, "stab1": stab1, "stab2": stab2,
           "psrr": psrr, "sine": sine}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m kemslewmod.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](Path(directory))
    except MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
