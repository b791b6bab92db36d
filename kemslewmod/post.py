"""Figures of the signoff benches, printed as 'name = value' from the data a deck wrote.

Run from the project root as `python3 -m kemslewmod.post BENCH`; signoff sets
SIGNOFF_DIR and the corner and row parameters.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .waveform import MeasurementError, column, crossings, read_row, read_table, value_at

WINDOW_CYCLES = 256
STARTUP_BAND = 0.03
SETTLE_BAND = 0.6e-3
SAMPLING_START = 3
OP_LIMIT = 0.02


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
    return {"cycles": cycles, "run_cycles": run_cycles}


def settle(directory):
    table = read_table(directory / "settle.dat")
    vdd = parameter("vdd")
    t = column(table, "time")
    clock = column(table, "v(clk)")
    od = column(table, "od")
    falls = crossings(t, clock, vdd / 2, -1)
    rises = crossings(t, clock, vdd / 2, 1)
    lows = [(fall, rises[rises > fall][0]) for fall in falls if np.any(rises > fall)]
    if not lows:
        raise MeasurementError("no complete integrating phase in the record")
    start, end = max(lows, key=lambda low: low[1] - low[0])
    after = falls[falls > end]
    if after.size == 0:
        raise MeasurementError("the record stops before the recovery phase ends")

    window = (t >= start) & (t <= end)
    cm = column(table, "cm")
    # The charge is sampled when CLK falls, just before the internal P1 edge, whose
    # feedthrough is not a settling error. The first three samples are taken while the
    # bias is still coming up.
    sampled = falls[SAMPLING_START:]
    if sampled.size < 4:
        raise MeasurementError(f"{sampled.size} p1 samples after the bias start-up, 4 or more expected")
    return {
        "t_settle_ns": measure.settling_time(t, od, start, end, SETTLE_BAND) * 1e9,
        "step_v": float(value_at(t, od, end) - value_at(t, od, start)),
        "cm_excursion_mv": float(np.max(np.abs(cm[window] - value_at(t, cm, start)))) * 1e3,
        "isrc_peak_ua": float(np.max(column(table, "isrc")[window])) * 1e6,
        "isnk_peak_ua": float(np.max(column(table, "isnk")[window])) * 1e6,
        "p1_recovery_ns": measure.recovery_time(t, od, end, float(after[0]), SETTLE_BAND) * 1e9,
        "sample_err_mv": abs(measure.worst_at(t, (column(table, "sp_err"), column(table, "sn_err")),
                                              sampled)) * 1e3,
    }


def operating_point(path):
    deviations = read_row(path, "dev")
    worst = max(abs(value) for value in deviations.values())
    if worst > OP_LIMIT:
        off = ", ".join(f"{name} {value * 1e3:.1f} mV" for name, value in deviations.items())
        raise MeasurementError(f"operating point off by more than {OP_LIMIT * 1e3:.0f} mV ({off})")
    return worst * 1e3


def loop_margin(path):
    table = read_table(path)
    return measure.phase_margin(column(table, "frequency"), column(table, "lg"))


def stab1(directory):
    figures = {"op_err_mv": operating_point(directory / "stab1_op.dat")}
    for loop, name in (("dm", "pm_deg"), ("cm", "cm_pm_deg"), ("p1", "p1_pm_deg"), ("rst", "rst_pm_deg")):
        figures[name] = loop_margin(directory / f"stab1_{loop}.dat")
    return figures


def stab2(directory):
    figures = {"op_err_mv": operating_point(directory / "stab2_op.dat")}
    for loop, name in (("dm", "pm_deg"), ("cm", "cm_pm_deg")):
        figures[name] = loop_margin(directory / f"stab2_{loop}.dat")
    return figures


def psrr(directory):
    return {"op_err_mv": operating_point(directory / "psrr_op.dat")}


BENCHES = {"dc": dc, "startup": startup, "settle": settle, "stab1": stab1, "stab2": stab2,
           "psrr": psrr}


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
