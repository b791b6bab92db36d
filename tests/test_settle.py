import math

import numpy as np
import pytest

from kemslewmod import post
from kemslewmod.waveform import MeasurementError
from conftest import write_table

VDD = 1.2
PERIOD = 25e-9
HALF = PERIOD / 2
STRETCH = HALF + 40e-9
STEP_TIME = 0.25e-9  # the deck's largest step, period / 100
BAND = post.SETTLE_BAND






def record(steps, cycles=9, recovery_kick=5e-3, delays=None):
    """Normal cycles, then one stretched p2 a step (size, tau, source, sink, cm dip), each
    followed by a p1, with the recovery kick after the last step and one more fall."""
    starts = [cycles * PERIOD + k * (STRETCH + HALF) for k in range(len(steps))]
    stop = starts[-1] + STRETCH + HALF + 2e-9
    t = np.arange(int(round(stop / STEP_TIME))) * STEP_TIME
    clock = np.full_like(t, VDD)
    lows = [(k * PERIOD, k * PERIOD + HALF) for k in range(cycles)]
    lows += [(start, start + STRETCH) for start in starts] + [(starts[-1] + STRETCH + HALF, stop + 1)]
    for fall, rise in lows:
        clock[(t >= fall) & (t < rise)] = 0.0

    od = np.full_like(t, -0.3)
    cm = np.full_like(t, 0.6)
    isrc = np.zeros_like(t)
    isnk = np.zeros_like(t)
    level = -0.3
    for start, (size, tau, source, sink, dip) in zip(starts, steps):
        inside = t >= start
        od[inside] = level + size * (1 - np.exp(-(t[inside] - start) / tau))
        pulse = (t > start + 0.5e-9) & (t < start + 2.5e-9)
        isrc[pulse] = source
        isnk[pulse] = sink
        # each window's common mode starts from a level of its own, set in the p1 before
        cm[t >= start - 5e-9] = 0.6 + 0.01 * start / stop
        cm[pulse] -= dip
        level += size
    # int2's sampling kick lands after the internal P1 edge, 0.5 ns into p1
    kick = starts[-1] + STRETCH + 0.5e-9
    od = od + np.where(t > kick, recovery_kick * np.exp(-(t - kick) / 1e-9), 0.0)
    zeros = np.zeros_like(t)
    phases = phase_lines(t, clock, [size for size, *_ in steps], starts, delays or DELAYS)
    names = ["time", "v(clk)", "od", "cm", "isrc", "isnk", "sp_err", "sn_err",
             "v(p1)", "v(p1d)", "v(p2)", "v(p2d)", "v(dp)", "v(dn)", "isup"]
    return names, [t, clock, od, cm, isrc, isnk, zeros, zeros.copy()] + phases + [np.full_like(t, 400e-6)]


# delays after the CLK edges, on the 0.25 ns grid: P1 and P2 early lines, bottom-plate lines after them
DELAYS = {"p1_off": 0.5e-9, "p1d_off": 1.0e-9, "p2_on": 1.0e-9, "p2d_on": 1.25e-9,
          "p2_off": 0.5e-9, "p2d_off": 1.0e-9, "p1_on": 1.0e-9, "p1d_on": 1.5e-9}


def phase_lines(t, clock, sizes, starts, delays):
    """Phase lines that follow CLK by whole samples; D = 1 only for the falling step."""
    high = clock > VDD / 2
    edges = np.nonzero(np.diff(high.astype(int)))[0] + 1
    late = {name: int(round(delay / (t[1] - t[0]))) for name, delay in delays.items()}
    index = np.arange(len(t))
    p1 = np.zeros_like(t)
    p1d = np.zeros_like(t)
    p2 = np.zeros_like(t)
    p2d = np.zeros_like(t)
    for number, edge in enumerate(edges):
        until = edges[number + 1] if number + 1 < len(edges) else len(t)
        after = index[edge:until] - edge
        span = slice(edge, until)
        if high[edge]:
            p1[span] = np.where(after >= late["p1_on"], VDD, 0)
            p1d[span] = np.where(after >= late["p1d_on"], VDD, 0)
            p2[span] = np.where(after < late["p2_off"], VDD, 0)
            p2d[span] = np.where(after < late["p2d_off"], VDD, 0)
        else:
            p1[span] = np.where(after < late["p1_off"], VDD, 0)
            p1d[span] = np.where(after < late["p1d_off"], VDD, 0)
            p2[span] = np.where(after >= late["p2_on"], VDD, 0)
            p2d[span] = np.where(after >= late["p2d_on"], VDD, 0)
    dp = np.zeros_like(t)
    dn = np.zeros_like(t)
    for start, size in zip(starts, sizes):
        window = (t >= start) & (t < start + STRETCH + HALF)
        line = dp if size < 0 else dn
        line[window] = p2d[window]
    return [p1, p1d, p2, p2d, dp, dn]


STEPS = [(0.2, 1.0e-9, 100e-6, 80e-6, 0.004),
         (0.4, 1.2e-9, 200e-6, 250e-6, 0.008),
         (-0.6, 1.1e-9, 300e-6, 330e-6, 0.012),
         (0.6, 0.9e-9, 450e-6, 400e-6, 0.02)]


def expected_settling(size, tau):
    return tau * math.log(abs(size) / BAND) * 1e9


def test_every_step_measured(tmp_path, corner):
    write_table(tmp_path / "settle.dat", *record(STEPS))
    figures = post.settle(tmp_path)
    for (size, tau, source, sink, dip), name in zip(STEPS, ("0p2", "0p4", "m0p6", "0p6")):
        assert figures[f"t_settle_{name}_ns"] == pytest.approx(expected_settling(size, tau), abs=0.26)
        assert figures[f"isrc_peak_{name}_ua"] == pytest.approx(source * 1e6)
        assert figures[f"isnk_peak_{name}_ua"] == pytest.approx(sink * 1e6)
        assert figures[f"cm_excursion_{name}_mv"] == pytest.approx(dip * 1e3, abs=1e-6)
        assert figures[f"enhancer_mismatch_{name}_pct"] == pytest.approx(
            abs(source - sink) / max(source, sink) * 100)
    assert figures["t_settle_ns"] == figures["t_settle_0p6_ns"]
    assert figures["t_settle_steps_ns"] == pytest.approx(expected_settling(0.4, 1.2e-9), abs=0.26)
    assert figures["enhancer_mismatch_pct"] == pytest.approx(20)
    assert figures["step_v"] == pytest.approx(0.6, rel=1e-3)
    assert figures["p1_recovery_ns"] == pytest.approx(0.5 + math.log(5e-3 / BAND), abs=0.26)


def test_slowest_step_wins_in_either_place(tmp_path, corner):
    slow_first = [(0.2, 2.5e-9, 100e-6, 100e-6, 0.0)] + STEPS[1:]
    write_table(tmp_path / "settle.dat", *record(slow_first))
    assert post.settle(tmp_path)["t_settle_steps_ns"] == pytest.approx(
        expected_settling(0.2, 2.5e-9), abs=0.26)
    slow_last = STEPS[:3] + [(0.6, 2.0e-9, 450e-6, 400e-6, 0.02)]
    write_table(tmp_path / "settle.dat", *record(slow_last))
    figures = post.settle(tmp_path)
    assert figures["t_settle_steps_ns"] == pytest.approx(expected_settling(0.6, 2.0e-9), abs=0.26)
    assert figures["t_settle_ns"] == figures["t_settle_steps_ns"]


def test_rest_current_is_the_largest_at_a_window_end(tmp_path, corner):
    names, columns = record(STEPS)
    t = columns[0]
    starts = [9 * PERIOD + k * (STRETCH + HALF) for k in range(len(STEPS))]
    # 30 nA sourced up to 0.25 ns before the end of the second window, 40 nA sunk 3 ns
    # before the end of the third, which lies outside the 2 ns rest window, and a 50 nA
    # spike of CLK feedthrough in the last 0.1 ns of the first and the last
    columns[4][(t > starts[1] + STRETCH - 1.5e-9) & (t < starts[1] + STRETCH - 0.25e-9)] = 30e-9
    columns[5][(t > starts[2] + STRETCH - 3.5e-9) & (t < starts[2] + STRETCH - 2.5e-9)] = -40e-9
    for start in (starts[0], starts[3]):
        columns[5][(t > start + STRETCH - 0.1e-9) & (t < start + STRETCH)] = 50e-9
    write_table(tmp_path / "settle.dat", names, columns)
    figures = post.settle(tmp_path)
    assert figures["enhancer_rest_0p4_na"] == pytest.approx(30)
    assert figures["enhancer_rest_m0p6_na"] == pytest.approx(0, abs=1e-6)
    assert figures["enhancer_rest_0p2_na"] == pytest.approx(0, abs=1e-6)
    assert figures["enhancer_rest_na"] == pytest.approx(30)


def test_rest_current_just_inside_the_window_counts(tmp_path, corner):
    names, columns = record(STEPS)
    t = columns[0]
    start = 9 * PERIOD + 3 * (STRETCH + HALF)
    # 45 nA from 2.1 to 1.9 ns before the end, inside the window that stops 0.2 ns short
    columns[4][(t > start + STRETCH - 2.1e-9) & (t < start + STRETCH - 1.9e-9)] = 45e-9
    write_table(tmp_path / "settle.dat", names, columns)
    assert post.settle(tmp_path)["enhancer_rest_0p6_na"] == pytest.approx(45)


def test_peaks_outside_the_window_are_left_out(tmp_path, corner):
    names, columns = record(STEPS)
    t = columns[0]
    # a large current in the p1 before the first step
    columns[4][(t > 8.6 * PERIOD) & (t < 8.7 * PERIOD)] = 5e-3
    write_table(tmp_path / "settle.dat", names, columns)
    assert post.settle(tmp_path)["isrc_peak_0p2_ua"] == pytest.approx(100)


def test_single_main_step_is_enough(tmp_path, corner):
    write_table(tmp_path / "settle.dat", *record(STEPS[3:]))
    figures = post.settle(tmp_path)
    assert figures["t_settle_steps_ns"] == figures["t_settle_ns"]


@pytest.mark.parametrize("steps", [
    STEPS[:3],                      # no full-scale step
    [STEPS[3], STEPS[0]],           # the full-scale step is not the last
    [STEPS[0], STEPS[0], STEPS[3]],  # the same size twice
    [(0.3, 1e-9, 1e-4, 1e-4, 0.0), STEPS[3]],  # no multiple of 0.2 V
    [(0.2, 1e-9, 0.0, 0.0, 0.0), STEPS[3]],  # an enhancer that never fires
])
def test_bad_step_plans_fail(tmp_path, corner, steps):
    write_table(tmp_path / "settle.dat", *record(steps))
    with pytest.raises(MeasurementError):
        post.settle(tmp_path)


def test_no_stretched_phase_fails(tmp_path, corner):
    names, columns = record(STEPS)
    t, clock = columns[0], columns[1]
    keep = t < 9 * PERIOD
    write_table(tmp_path / "settle.dat", names, [column[keep] for column in columns])
    with pytest.raises(MeasurementError):
        post.settle(tmp_path)


def test_phase_delay_and_gaps(tmp_path, corner):
    write_table(tmp_path / "settle.dat", *record(STEPS))
    figures = post.settle(tmp_path)
    assert figures["phase_delay_ns"] == pytest.approx(1.25)
    # top plates: P1 off to P2 on 0.5 ns, P2 off to P1 on 0.5 ns
    assert figures["nonoverlap_ns"] == pytest.approx(0.5)
    # bottom plates: P1D off to the reference on 0.25 ns, the reference off to P1D on 0.5 ns
    assert figures["bottom_nonoverlap_ns"] == pytest.approx(0.25)
    # P1D opens 0.5 ns behind P1, the reference 0.5 ns behind P2
    assert figures["bottom_delay_ns"] == pytest.approx(0.5)


def test_phase_delay_waits_for_the_later_switch(tmp_path, corner):
    # the references close before the top plates, so the transfer starts at P2
    delays = dict(DELAYS, p2_on=1.5e-9)
    write_table(tmp_path / "settle.dat", *record(STEPS, delays=delays))
    figures = post.settle(tmp_path)
    assert figures["phase_delay_ns"] == pytest.approx(1.5)


def test_overlap_is_printed_negative(tmp_path, corner):
    delays = dict(DELAYS, p2_on=0.25e-9, p2d_on=0.75e-9)
    write_table(tmp_path / "settle.dat", *record(STEPS, delays=delays))
    figures = post.settle(tmp_path)
    assert figures["nonoverlap_ns"] == pytest.approx(-0.25)
    assert figures["bottom_nonoverlap_ns"] == pytest.approx(-0.25)
    assert figures["bottom_nonoverlap_ns"] < 0


def test_glitch_on_a_phase_line_fails(tmp_path, corner):
    names, columns = record(STEPS)
    t = columns[0]
    start = 9 * PERIOD
    p2 = columns[names.index("v(p2)")]
    p2[(t >= start + 2e-9) & (t < start + 2.5e-9)] = 0.0
    write_table(tmp_path / "settle.dat", names, columns)
    with pytest.raises(MeasurementError, match="once expected"):
        post.settle(tmp_path)


def test_missing_reference_edge_fails(tmp_path, corner):
    names, columns = record(STEPS)
    columns[names.index("v(dn)")][:] = 0.0
    write_table(tmp_path / "settle.dat", names, columns)
    with pytest.raises(MeasurementError):
        post.settle(tmp_path)
