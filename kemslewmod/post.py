"""Figures of the signoff benches, printed as 'name = value' from the data a deck wrote.

Run from the project root as `python3 -m kemslewmod.post BENCH`; signoff sets
SIGNOFF_DIR and the corner and row parameters.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .waveform import MeasurementError, column, crossings, read_table, value_at

WINDOW_CYCLES = 256
STARTUP_BAND = 0.03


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
    return {"mean": mean, "mean_err": mean - xin, "power_mw": power * 1e3}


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


BENCHES = {"dc": dc, "startup": startup}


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
