import math
import re
from pathlib import Path

import numpy as np
import pytest

from kemslewmod import params, spice
from kemslewmod.waveform import MeasurementError, read_table
from conftest import write_table

CASES = Path(__file__).parent / "cases" / "params"
ROOT = Path(__file__).parent.parent
VDD = 1.2


def first_order(step, tau, slew, start=1e-9, stop=30e-9, points=6000):
    """A first-order step from 0 to step, slewing at a constant slope until the error is
    slew * tau, then an exponential with the same slope."""
    t = np.linspace(0, stop, points)
    elapsed = np.clip(t - start, 0, None)
    sign = math.copysign(1, step)
    if slew * tau >= abs(step):
        return t, step * (1 - np.exp(-elapsed / tau))
    knee = (abs(step) - slew * tau) / slew
    v = np.where(elapsed < knee, sign * slew * elapsed,
                 step - sign * slew * tau * np.exp(-(elapsed - knee) / tau))
    return t, v


# settling

BAND = params.SETTLE_BAND


@pytest.mark.parametrize("step", [0.1, -0.1])
def test_linear_first_order_step_gives_back_its_time_constant(step):
    t, v = first_order(step, tau=1.2e-9, slew=1e12)
    assert params.settling_constant(t, v, 1e-9, 30e-9, step) == pytest.approx(1.2e-9, rel=0.005)


def test_time_constant_twice_as_long_is_seen():
    t, v = first_order(0.1, tau=2.4e-9, slew=1e12)
    assert params.settling_constant(t, v, 1e-9, 30e-9, 0.1) == pytest.approx(2.4e-9, rel=0.005)


@pytest.mark.parametrize("step", [0.6, -0.4])
def test_slewing_first_order_step_gives_back_its_slew_rate_and_constant(step):
    tau, slew = 0.4e-9, 0.25e9
    t, v = first_order(step, tau=tau, slew=slew)
    assert params.slew_rate(t, v, 1e-9, 30e-9, step) == pytest.approx(slew, rel=0.005)
    # slewing until the error is slew * tau, then the exponential into the band
    knee = (abs(step) - slew * tau) / slew
    expected = (knee + tau * math.log(slew * tau / BAND)) / math.log(abs(step) / BAND)
    assert params.settling_constant(t, v, 1e-9, 30e-9, step) == pytest.approx(expected, rel=0.005)


def test_overshooting_step_takes_as_long_as_its_last_exit_from_the_band():
    t = np.linspace(0, 30e-9, 30001)
    v = 0.1 - 0.1 * np.exp(-t / 1e-9) * np.cos(2 * np.pi * t / 8e-9)
    exits = t[np.abs(v - 0.1) > BAND]
    constant = params.settling_constant(t, v, 0, 30e-9, 0.1)
    assert constant == pytest.approx(exits[-1] / math.log(0.1 / BAND), rel=0.001)
    assert params.overshoot(t, v, 0, 30e-9, 0.1) > 0


def test_step_inside_the_band_fails():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(MeasurementError):
        params.settling_constant(t, 0.3 - 1e-4 * np.exp(-t / 1e-9), 0, 10e-9, 0.3)


def test_step_still_outside_the_band_at_the_end_fails():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(MeasurementError):
        params.settling_constant(t, 0.3 - 0.1 * np.exp(-t / 5e-9), 0, 10e-9, 0.3)


def test_step_that_stops_short_fails_the_slew_rate():
    t = np.linspace(0, 10e-9, 1000)
    v = np.minimum(t * 0.01e9, 0.02)
    with pytest.raises(MeasurementError):
        params.slew_rate(t, v, 0, 10e-9, 0.6)


@pytest.mark.parametrize("size, name", [(0.598, "0p6"), (-0.401, "m0p4"), (0.1, "0p1")])
def test_step_names(size, name):
    assert params.step_name(size) == name


def test_step_off_the_grid_fails():
    with pytest.raises(MeasurementError):
        params.step_name(0.15)


def test_sequences_stay_in_range_and_hold_every_step():
    level = 0.0
    names = {True: set(), False: set()}
    # the last cycle only closes the record
    for cycle in params.schedule(25e-9)[params.RESET_CYCLES:-1]:
        step = 0.5 * (cycle.vin - params.FULL_SCALE * cycle.decision)
        level += step
        assert abs(level) <= 0.3 + 1e-9
        if cycle.stretched:
            assert params.step_name(step) not in names[cycle.enhanced]
            names[cycle.enhanced].add(params.step_name(step))
    assert names[True] == {"0p6", "m0p6", "0p4", "m0p4", "0p2", "m0p2", "0p1", "m0p1"}
    assert names[False] == {"0p6", "m0p1"}


# worst of several

@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_in_either_order(values):
    assert params.worst(values, max) == 2.0
    assert params.worst(values, min) == 1.0


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasurementError):
        params.worst([], max)
    with pytest.raises(MeasurementError):
        params.worst([1.0, float("nan")], max)


# open-loop output current

def open_table(path, positive=150e-6, negative=150e-6, gm=1.5e-3, source=500e-6, sink=450e-6):
    vid = np.linspace(-0.9, 0.9, 721)
    iod = np.where(vid >= 0, positive * np.tanh(gm * vid / positive), negative * np.tanh(gm * vid / negative))
    bend = lambda x, limit, knee: limit * np.clip(np.abs(x) - knee, 0, None) ** 2 / (
        (np.abs(x) - knee) ** 2 + 0.01 ** 2 + 1e-30)
    isrc = bend(vid, source, 0.08)
    isnk = bend(vid, sink, np.where(vid > 0, 0.07, 0.09))
    write_table(path, ["v-sweep", "iod1", "isrc", "isnk"], [vid, iod, isrc, isnk])
    return read_table(path)


def test_open_loop_gives_gm_and_current_limit(tmp_path):
    table = open_table(tmp_path / "open.dat")
    gm, iomax, vdmax = params.open_loop(table, "iod1")
    assert gm == pytest.approx(1.5e-3, rel=0.001)
    assert iomax == pytest.approx(150e-6, rel=0.001)
    assert vdmax == pytest.approx(0.1, rel=0.002)


@pytest.mark.parametrize("positive, negative", [(120e-6, 150e-6), (150e-6, 120e-6)])
def test_open_loop_takes_the_weaker_polarity(tmp_path, positive, negative):
    table = open_table(tmp_path / "open.dat", positive=positive, negative=negative)
    assert params.open_loop(table, "iod1")[1] == pytest.approx(120e-6, rel=0.001)


def test_open_loop_with_a_swapped_sign_fails(tmp_path):
    table = open_table(tmp_path / "open.dat")
    table["iod1"] = -table["iod1"]
    with pytest.raises(MeasurementError):
        params.open_loop(table, "iod1")


def test_threshold_is_the_latest_half_and_polarity(tmp_path):
    table = open_table(tmp_path / "open.dat")
    found = params.threshold(table)
    assert 0.09 < found < 0.1


def test_threshold_of_a_half_that_never_conducts_fails(tmp_path):
    table = open_table(tmp_path / "open.dat", sink=1e-9)
    with pytest.raises(MeasurementError):
        params.threshold(table)


# gain curve

def gain_table(path, a0_db=53.0, swing=0.6, shift=0.0):
    gain = 10 ** (a0_db / 20)
    vid = np.linspace(-3, 3, 4001) * swing / gain
    od = swing * np.tanh(gain * vid / swing)
    side = od / 2 + shift * np.abs(od)
    write_table(path, ["v-sweep", "od", "vid", "side"], [vid, od, vid + 1e-4, side])
    return read_table(path)


def test_tanh_gain_curve_gives_gain_range_and_offset(tmp_path):
    a0, offset, curve, out_range = params.gain_curve(gain_table(tmp_path / "gain.dat"), [-0.4, 0.0, 0.4])
    assert a0 == pytest.approx(53.0, abs=0.01)
    assert offset == pytest.approx(1e-4, rel=1e-6)
    # 6 dB down where sech^2 = 1/2, so at od = swing / sqrt(2), half of it a side
    assert out_range == pytest.approx(0.6 / math.sqrt(2) / 2, rel=0.01)
    expected = 53.0 + 20 * math.log10(1 - (0.4 / 0.6) ** 2)
    assert curve[0] == pytest.approx([-0.4, expected], abs=0.02)
    assert curve[2] == pytest.approx([0.4, expected], abs=0.02)


@pytest.mark.parametrize("shift", [0.05, -0.05])
def test_output_range_takes_the_narrower_side(tmp_path, shift):
    _, _, _, out_range = params.gain_curve(gain_table(tmp_path / "gain.dat", shift=shift), [0.0])
    knee = 0.6 / math.sqrt(2)
    assert out_range == pytest.approx(knee * (0.5 - abs(shift)), rel=0.01)


def test_gain_curve_with_an_inverted_output_fails(tmp_path):
    table = gain_table(tmp_path / "gain.dat")
    table["od"] = -table["od"]
    with pytest.raises(MeasurementError):
        params.gain_curve(table, [0.0])


def halves(path_down, path_up, start=0.05, step=5e-3, lost=0, apart=0.0):
    """A tanh output against VX, written as ngspice writes a sweep from +start down to -1.3 V
    and one from -start up to +1.3 V. The first lost points of each sit near VSS, as a
    first point from gmin stepping did, and apart shifts the up half's output."""
    count = round((1.3 + start) / step) + 1
    for path, vx, shift in ((path_down, np.linspace(start, -1.3, count), 0.0),
                            (path_up, np.linspace(-start, 1.3, count), apart)):
        od = 1.07 * np.tanh(vx / 1.07) + shift
        side = od / 2
        od[:lost], side[:lost] = 0.0, -0.54
        write_table(path, ["v-sweep", "od", "vid", "side"], [vx, od, od / 450, side])


def test_sweep_halves_join_into_one_rising_table(tmp_path):
    halves(tmp_path / "gain1_down.dat", tmp_path / "gain1_up.dat", lost=2)
    table = params.joined_sweep(tmp_path, "gain1")
    vx = table["v-sweep"]
    assert vx.size == 521 and vx[0] == pytest.approx(-1.3) and vx[-1] == pytest.approx(1.3)
    assert np.all(np.diff(vx) > 0) and np.count_nonzero(np.abs(vx) < 1e-9) == 1
    assert np.all(np.diff(table["od"]) > 0)


def test_sweep_halves_apart_at_zero_fail(tmp_path):
    halves(tmp_path / "gain1_down.dat", tmp_path / "gain1_up.dat", apart=2e-3)
    with pytest.raises(MeasurementError, match="apart at zero"):
        params.joined_sweep(tmp_path, "gain1")


def test_sweep_halves_still_lost_at_zero_fail(tmp_path):
    halves(tmp_path / "gain1_down.dat", tmp_path / "gain1_up.dat", start=0.005, lost=3)
    with pytest.raises(MeasurementError, match="rise steadily"):
        params.gain_curve(params.joined_sweep(tmp_path, "gain1"), [0.0])


def test_a_falling_half_read_as_rising_fails(tmp_path):
    halves(tmp_path / "gain1_down.dat", tmp_path / "gain1_up.dat")
    with pytest.raises(MeasurementError, match="runs backwards"):
        read_table(tmp_path / "gain1_down.dat")
    with pytest.raises(MeasurementError, match="does not run down"):
        read_table(tmp_path / "gain1_up.dat", falling=True)


# clock phases, sampling errors and comparator

def clocked_record(path, sequence, decide=None, p2_edge=True):
    """CLK, the phases and the test comparator of a schedule, on a 10 ps grid. decide maps the
    comparator's input to its decision (+1 or -1) and the time from the PC rise, or to None
    when it does not decide in that p1."""
    period = 25e-9
    cycles = params.schedule(period, sequence, [])
    t = np.arange(0, cycles[-1].end + 2e-9, 10e-12)
    columns = {name: np.zeros_like(t) for name in
               ("v(clk)", "v(p1)", "v(p1d)", "v(p2)", "v(dp)", "v(dn)", "v(pc)", "v(tq)", "v(tqb)",
                "tdiff", "v(cin)", "sp_err", "sn_err")}
    state = 1
    columns["v(tq)"][:] = VDD
    for number, cycle in enumerate(cycles):
        high = (t >= cycle.rise) & (t < cycle.fall)
        low = (t >= cycle.fall + 0.5e-9) & (t < cycle.end - 0.2e-9)
        columns["v(clk)"][high] = VDD
        columns["v(p1)"][(t >= cycle.rise + 0.3e-9) & (t < cycle.fall + 0.3e-9)] = VDD
        columns["v(p1d)"][(t >= cycle.rise + 0.5e-9) & (t < cycle.fall + 0.6e-9)] = VDD
        # PC rises on an exact ramp, because the decision times are timed from it
        up = np.clip((t - cycle.rise - 0.3e-9) / 50e-12 + 0.5, 0, 1)
        inside = (t >= cycle.rise) & (t < cycle.fall + 0.3e-9)
        columns["v(pc)"][inside] = VDD * up[inside]
        if p2_edge:
            columns["v(p2)"][low] = VDD
        line = "v(dp)" if cycle.decision > 0 else "v(dn)"
        columns[line][(t >= cycle.fall + 0.6e-9) & (t < cycle.end - 0.1e-9)] = VDD
        value = params.COMPARATOR_INPUTS[(number - 1) % len(params.COMPARATOR_INPUTS)]
        columns["v(cin)"][t >= cycle.rise - 0.5 * (cycle.rise - cycles[number - 1].fall)] = value
        columns["sp_err"][t >= cycle.rise] = 1e-6 * cycle.vin + 2e-6
        columns["sn_err"][t >= cycle.rise] = -1e-6 * cycle.vin + 2e-6 * cycles[number - 1].decision
        verdict = decide(value) if decide else None
        if verdict is None:
            continue
        sign, delay = verdict
        when = cycle.rise + 0.3e-9 + delay
        ramp = np.clip((t - when) / 50e-12 + 0.5, 0, 1)
        parted = (t >= when - 25e-12) & (t < cycle.fall + 0.3e-9)
        columns["tdiff"][parted] = sign * VDD * ramp[parted]
        # the SR latch moves only when the decision changes, 0.2 ns after the outputs part
        if sign != state:
            rising, falling = ("v(tq)", "v(tqb)") if sign > 0 else ("v(tqb)", "v(tq)")
            latch = np.clip((t - when - 0.2e-9) / 50e-12 + 0.5, 0, 1)
            after = t >= when + 0.2e-9 - 25e-12
            columns[rising][after] = VDD * latch[after]
            columns[falling][after] = VDD * (1 - latch[after])
            state = sign
    # soften every edge a little, so that crossings are interpolated
    kernel = np.ones(5) / 5
    for name in ("v(clk)", "v(p1)", "v(p1d)", "v(p2)", "v(dp)", "v(dn)"):
        columns[name] = np.convolve(columns[name], kernel, mode="same")
    write_table(path, ["time"] + list(columns), [t] + list(columns.values()))
    return read_table(path), cycles


SEQUENCE = [(0.0, 1, False), (0.6, -1, True), (-0.6, 1, False), (0.3, 1, False), (0.3, -1, False),
            (0.0, 1, False), (0.0, 1, False), (0.0, 1, False), (0.0, 1, False)]


def test_phase_windows_give_transfer_and_sampling_times(tmp_path):
    table, cycles = clocked_record(tmp_path / "step.dat", SEQUENCE)
    windows = params.phase_windows(table, cycles, VDD)
    normal = [w["end"] - w["start"] for w in windows if not cycles[w["cycle"]].stretched]
    # transfer from the reference line at fall + 0.6 ns to P2 opening at the next rise - 0.2 ns
    assert min(normal) == pytest.approx(12.5e-9 - 0.8e-9, abs=0.03e-9)
    assert min(w["sample"] for w in windows) == pytest.approx(12.5e-9 - 0.2e-9, abs=0.03e-9)


def test_missing_p2_edge_fails(tmp_path):
    table, cycles = clocked_record(tmp_path / "step.dat", SEQUENCE, p2_edge=False)
    with pytest.raises(MeasurementError):
        params.phase_windows(table, cycles, VDD)


def test_sampling_errors_are_differential_and_grouped(tmp_path):
    table, cycles = clocked_record(tmp_path / "step.dat", SEQUENCE)
    x, d, error = params.sampling_errors(table, cycles)
    groups = dict(zip(zip(x, d), error))
    # -(sp - sn) = -(2 uV/V vin + 2 uV - 2 uV D_before)
    assert groups[(1.0, 1)] == pytest.approx(-1.2e-6, abs=1e-12)
    assert groups[(-1.0, -1)] == pytest.approx(-2.8e-6, abs=1e-12)
    assert groups[(0.5, 1)] == pytest.approx(-0.6e-6, abs=1e-12)
    assert len(x) == len(set(zip(x, d)))


def regenerating(tau, offset, base=0.2e-9, deadline=12.2e-9):
    """A latch that decides on the sign of its input less its offset, tau ln(1 mV / |input|)
    later than on 1 mV, and not at all when that is past the CLK fall."""
    def decide(value):
        delay = base + tau * math.log(1e-3 / abs(value - offset))
        return (1 if value > offset else -1, delay) if delay < deadline else None
    return decide


COMPARATOR_CYCLES = [(0.0, 1, False)] * 26


@pytest.mark.parametrize("offset", [5e-6, -5e-6])
def test_comparator_gives_back_its_offset_and_constant(tmp_path, offset):
    table, cycles = clocked_record(tmp_path / "step.dat", COMPARATOR_CYCLES, decide=regenerating(40e-12, offset))
    found = params.comparator(table, cycles, VDD)
    assert found["comp_tau_ns"] == pytest.approx(0.040, rel=0.05)
    assert found["comp_offset_mv"] == pytest.approx(offset * 1e3, rel=0.02)
    assert found["comp_delay_ns"] == pytest.approx(0.4, abs=0.01)
    # 1 uV is taken for the offset's sign on one side, 10 uV is not
    assert found["comp_min_input_mv"] == pytest.approx(0.01)


def test_fast_comparator_without_offset_resolves_the_smallest_input(tmp_path):
    table, cycles = clocked_record(tmp_path / "step.dat", COMPARATOR_CYCLES, decide=regenerating(40e-12, 0.0))
    assert params.comparator(table, cycles, VDD)["comp_min_input_mv"] == pytest.approx(0.001)


def test_slow_comparator_leaves_the_smallest_input_undecided_at_the_clk_fall(tmp_path):
    # 1 uV needs 0.2 + 2 ln(1000) = 14 ns, 10 uV 9.4 ns, of the 12.2 ns from the PC rise
    table, cycles = clocked_record(tmp_path / "step.dat", COMPARATOR_CYCLES, decide=regenerating(2e-9, 0.0))
    found = params.comparator(table, cycles, VDD)
    assert found["comp_min_input_mv"] == pytest.approx(0.01)
    assert found["comp_tau_ns"] == pytest.approx(2.0, rel=0.01)


def test_comparator_deciding_against_its_input_fails(tmp_path):
    against = regenerating(40e-12, 0.0)
    table, cycles = clocked_record(tmp_path / "step.dat", COMPARATOR_CYCLES,
                                   decide=lambda value: (-against(value)[0], against(value)[1]))
    with pytest.raises(MeasurementError):
        params.comparator(table, cycles, VDD)


def test_comparator_that_cannot_resolve_100_uv_fails(tmp_path):
    table, cycles = clocked_record(tmp_path / "step.dat", COMPARATOR_CYCLES,
                                   decide=regenerating(40e-12, 150e-6))
    with pytest.raises(MeasurementError, match="100 uV"):
        params.comparator(table, cycles, VDD)


# thermal noise

DECADES = np.logspace(3, 11, 81)


def one_pole(frequency, floor, pole, corner=0.0):
    """Density in V/sqrt(Hz) of a white floor with a flicker corner, behind one pole."""
    return np.sqrt(floor ** 2 * (1 + corner / frequency) / (1 + (frequency / pole) ** 2))


def one_pole_power(floor, pole, low, high, corner=0.0):
    white = floor ** 2 * pole * (math.atan(high / pole) - math.atan(low / pole))
    if not corner:
        return white
    return white + floor ** 2 * corner * (math.log(high / low) - 0.5 * math.log((1 + (high / pole) ** 2)
                                                                              / (1 + (low / pole) ** 2)))


def test_white_noise_behind_one_pole_integrates_to_its_full_power():
    total, below = params.psd_integral(DECADES, one_pole(DECADES, 10e-9, 100e6), 10e6)
    # the band below the start at the density there, which is flat
    assert below == pytest.approx(1e-16 * 10e6, rel=0.011)
    assert total == pytest.approx(one_pole_power(10e-9, 100e6, 0, 1e11), rel=0.005)


def test_flicker_noise_below_the_start_is_left_out():
    density = one_pole(DECADES, 10e-9, 100e6, corner=1e6)
    total, below = params.psd_integral(DECADES, density, 10e6)
    floor = 1e-16 * (1 + 1e6 / 10e6) / (1 + 0.01)
    assert total == pytest.approx(floor * 10e6 + one_pole_power(10e-9, 100e6, 10e6, 1e11, corner=1e6), rel=0.005)
    thermal = one_pole_power(10e-9, 100e6, 0, 1e11)
    everything = params.psd_integral(DECADES, density, 1e3)[0]
    assert abs(total / thermal - 1) < 0.025 < everything / thermal - 1


def test_power_law_spectra_integrate_exactly():
    frequency = np.array([1e6, 1e7, 1e8])
    total, below = params.psd_integral(frequency, np.sqrt(1e-10 / frequency), 1e6)
    assert total - below == pytest.approx(1e-10 * math.log(100))
    total, below = params.psd_integral(frequency, 1e-8 * 1e6 / frequency, 3e6)
    assert below == pytest.approx(1e-16 / 9 * 3e6)
    assert total - below == pytest.approx(1e-16 * 1e12 * (1 / 3e6 - 1 / 1e8))


@pytest.mark.parametrize("start", [1e2, 1e11])
def test_start_outside_the_spectrum_fails(start):
    with pytest.raises(MeasurementError):
        params.psd_integral(DECADES, one_pole(DECADES, 10e-9, 100e6), start)


# int1's integrated-noise summary at tt in ngspice's ASCII raw form, trimmed to four devices
SUMMARY_TEXT = """\
Title: * kemslewmod model parameters: both integrators in dc closure after the shared clocked pre-run, gain against output level, offset and thermal noise
Date: Fri Dec 25 19:57:42  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: Integrated Noise
Flags: real
No. Variables: 56
No. Points: 1
Variables:
	0	v(onoise_total_r.xint2.xamp.xcsn.r1_thermal)	voltage
	1	v(inoise_total)	voltage
	2	v(inoise_total_n.xbias.xrc.nr1)	voltage
	3	v(inoise_total_n.xbias.xrc.nr1_body 1/f noise)	voltage
	4	v(inoise_total_n.xbias.xrc.nr1_body thermal noise)	voltage
	5	v(inoise_total_n.xbias.xrc.nr1_end 1 parasitic shot noise)	voltage
	6	v(inoise_total_n.xbias.xrc.nr1_end 1 resistance thermal noise)	voltage
	7	v(inoise_total_n.xbias.xrc.nr1_end 2 parasitic shot noise)	voltage
	8	v(inoise_total_n.xbias.xrc.nr1_end 2 resistance thermal noise)	voltage
	9	v(inoise_total_r.xint2.xamp.xcsn.r1)	voltage
	10	v(inoise_total_r.xint2.xamp.xcsn.r1_1overf)	voltage
	11	v(inoise_total_r.xint2.xamp.xcsn.r1_thermal)	voltage
	12	v(onoise_total)	voltage
	13	v(onoise_total_n.xbias.xrc.nr1)	voltage
	14	v(onoise_total_n.xbias.xrc.nr1_body 1/f noise)	voltage
	15	v(onoise_total_n.xbias.xrc.nr1_body thermal noise)	voltage
	16	v(onoise_total_n.xbias.xrc.nr1_end 1 parasitic shot noise)	voltage
	17	v(onoise_total_n.xbias.xrc.nr1_end 1 resistance thermal noise)	voltage
	18	v(onoise_total_n.xbias.xrc.nr1_end 2 parasitic shot noise)	voltage
	19	v(onoise_total_n.xbias.xrc.nr1_end 2 resistance thermal noise)	voltage
	20	v(onoise_total_n.xint1.xota.x0.nsg13_lv_nmos)	voltage
	21	v(onoise_total_n.xint1.xota.x0.nsg13_lv_nmos_flicker)	voltage
	22	v(onoise_total_n.xint1.xota.x0.nsg13_lv_nmos_flicker)	voltage
	23	v(onoise_total_n.xint1.xota.x0.nsg13_lv_nmos_ibd)	voltage
	24	v(onoise_total_n.xint1.xota.x0.nsg13_lv_nmos_ibs)	voltage
	25	v(onoise_total_n.xint1.xota.x0.nsg13_lv_nmos_idid)	voltage
	26	v(onoise_total_n.xint1.xota.x0.nsg13_lv_nmos_ididedge)	voltage
	27	v(onoise_total_n.xint1.xota.x0.nsg13_lv_nmos_igd)	voltage
	28	v(onoise_total_n.xint1.xota.x0.nsg13_lv_nmos_igig)	voltage
	29	v(onoise_total_n.xint1.xota.x0.nsg13_lv_nmos_igs)	voltage
	30	v(onoise_total_n.xint1.xota.x0.nsg13_lv_nmos_rbulk)	voltage
	31	v(onoise_total_n.xint1.xota.x0.nsg13_lv_nmos_rdrain)	voltage
	32	v(onoise_total_n.xint1.xota.x0.nsg13_lv_nmos_rgate)	voltage
	33	v(onoise_total_n.xint1.xota.x0.nsg13_lv_nmos_rjund)	voltage
	34	v(onoise_total_n.xint1.xota.x0.nsg13_lv_nmos_rjuns)	voltage
	35	v(onoise_total_n.xint1.xota.x0.nsg13_lv_nmos_rsource)	voltage
	36	v(onoise_total_n.xint1.xota.x0.nsg13_lv_nmos_rwell)	voltage
	37	v(onoise_total_n.xint1.xt2p.nsg13_lv_nmos)	voltage
	38	v(onoise_total_n.xint1.xt2p.nsg13_lv_nmos_flicker)	voltage
	39	v(onoise_total_n.xint1.xt2p.nsg13_lv_nmos_flicker)	voltage
	40	v(onoise_total_n.xint1.xt2p.nsg13_lv_nmos_ibd)	voltage
	41	v(onoise_total_n.xint1.xt2p.nsg13_lv_nmos_ibs)	voltage
	42	v(onoise_total_n.xint1.xt2p.nsg13_lv_nmos_idid)	voltage
	43	v(onoise_total_n.xint1.xt2p.nsg13_lv_nmos_ididedge)	voltage
	44	v(onoise_total_n.xint1.xt2p.nsg13_lv_nmos_igd)	voltage
	45	v(onoise_total_n.xint1.xt2p.nsg13_lv_nmos_igig)	voltage
	46	v(onoise_total_n.xint1.xt2p.nsg13_lv_nmos_igs)	voltage
	47	v(onoise_total_n.xint1.xt2p.nsg13_lv_nmos_rbulk)	voltage
	48	v(onoise_total_n.xint1.xt2p.nsg13_lv_nmos_rdrain)	voltage
	49	v(onoise_total_n.xint1.xt2p.nsg13_lv_nmos_rgate)	voltage
	50	v(onoise_total_n.xint1.xt2p.nsg13_lv_nmos_rjund)	voltage
	51	v(onoise_total_n.xint1.xt2p.nsg13_lv_nmos_rjuns)	voltage
	52	v(onoise_total_n.xint1.xt2p.nsg13_lv_nmos_rsource)	voltage
	53	v(onoise_total_n.xint1.xt2p.nsg13_lv_nmos_rwell)	voltage
	54	v(onoise_total_r.xint2.xamp.xcsn.r1)	voltage
	55	v(onoise_total_r.xint2.xamp.xcsn.r1_1overf)	voltage
Values:
 0	4.832078899972653e-12
	2.261256016068293e+01
	3.474972933402010e-03
	3.625384909592323e-04
	3.431864593799856e-03
	0.000000000000000e+00
	2.853789843652166e-04
	0.000000000000000e+00
	2.913193715600815e-04
	9.032755606058028e-07
	0.000000000000000e+00
	9.032755606058028e-07
	1.073134467013679e-04
	3.431864593799856e-03
	1.565111349291950e-09
	2.605643741981206e-08
	0.000000000000000e+00
	2.167963790180283e-09
	0.000000000000000e+00
	2.210457946951520e-09
	1.286514512494213e+00
	0.000000000000000e+00
	6.194321805653578e-07
	8.816720869626131e-11
	0.000000000000000e+00
	6.090068321809690e-06
	0.000000000000000e+00
	3.222479460069331e-09
	3.227633732503657e-06
	1.064869717839413e-10
	0.000000000000000e+00
	0.000000000000000e+00
	1.812633333676932e-07
	0.000000000000000e+00
	0.000000000000000e+00
	0.000000000000000e+00
	0.000000000000000e+00
	3.131333172253689e+00
	0.000000000000000e+00
	9.420892477795478e-14
	1.416885254341038e-09
	1.418727045726845e-09
	1.454029446281880e-05
	0.000000000000000e+00
	1.326671779511169e-07
	1.764884129384497e-07
	1.328389356389263e-07
	0.000000000000000e+00
	0.000000000000000e+00
	5.402465513521804e-07
	0.000000000000000e+00
	0.000000000000000e+00
	0.000000000000000e+00
	0.000000000000000e+00
	4.832078899972653e-12
	0.000000000000000e+00
"""


@pytest.fixture
def summary(tmp_path):
    path = tmp_path / "noise_summary.raw"
    path.write_text(SUMMARY_TEXT)
    return path


def test_summary_sums_every_devices_sources_and_skips_its_own_total(summary):
    # trimmed from int1's summary at tt: an OTA device, a switch, the bias cell's OSDI
    # resistor and a built-in resistor of ota2
    total, sources = params.read_summary(summary)
    assert total == pytest.approx(1.073134467013679e-04 ** 2)
    assert sorted(sources) == ["n.xbias.xrc.nr1", "n.xint1.xota.x0.nsg13_lv_nmos", "n.xint1.xt2p.nsg13_lv_nmos",
                               "r.xint2.xamp.xcsn.r1"]
    ota = sources["n.xint1.xota.x0.nsg13_lv_nmos"]
    assert len(ota) == 16
    # the device's own total in the file is 1.29 V
    assert math.sqrt(sum(power for _, power in ota)) == pytest.approx(6.92265e-6, rel=1e-5)
    assert "body 1/f noise" in dict(sources["n.xbias.xrc.nr1"])
    assert dict(sources["r.xint2.xamp.xcsn.r1"])["thermal"] == pytest.approx(4.832078899972653e-12 ** 2)


def test_summary_groups_by_stage_and_flicker(summary):
    _, sources = params.read_summary(summary)
    groups = params.noise_groups(sources, "xint1", "xint1.xota")
    assert math.sqrt(groups["ota"]) == pytest.approx(6.92265e-6, rel=1e-5)
    assert math.sqrt(groups["switch"]) == pytest.approx(1.455261e-05, rel=1e-5)
    assert math.sqrt(groups["other"]) == pytest.approx(2.628638e-08, rel=1e-5)
    flicker = 6.194321805653578e-07 ** 2 + 9.420892477795478e-14 ** 2 + 1.565111349291950e-09 ** 2
    assert groups["flicker"] == pytest.approx(flicker)


def test_noisy_bench_element_fails():
    with pytest.raises(MeasurementError, match="rrp"):
        params.noise_groups({"rrp": [("thermal", 1e-12)]}, "xint1", "xint1.xota")


def write_summary(path, total, parts):
    names = ["onoise_total"] + [f"onoise_total_{device}" for device in parts]
    names += [f"onoise_total_{device}_{source}" for device, sources in parts.items() for source in sources]
    values = [total] + [1.0] * len(parts) + [value for sources in parts.values() for value in sources.values()]
    lines = ["Title: * case", "Plotname: Integrated Noise", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{number}\tv({name})\tvoltage" for number, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]:.15e}"] + [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_sampled_noise_refers_the_ci_noise_to_the_input(tmp_path):
    # 10 nV/sqrt(Hz) up to 1 GHz is 1e-7 V^2 across Ci, 0.99e-7 of it above 10 MHz
    frequency = np.logspace(6, 9, 31)
    write_table(tmp_path / "noise.dat", ["frequency", "onoise_spectrum"], [frequency, np.full(31, 1e-8)])
    above = 0.99e-7
    write_summary(tmp_path / "parts.raw", math.sqrt(above),
                  {"n.xint1.xota.x1.nsg13_lv_nmos": {"idid": math.sqrt(0.6 * above), "flicker": 0.0},
                   "n.xint1.xt2p.nsg13_lv_nmos": {"idid": math.sqrt(0.3 * above)},
                   "n.xbias.xm1.nsg13_lv_nmos": {"idid": math.sqrt(0.09 * above),
                                                 "flicker": math.sqrt(0.01 * above)}})
    found = params.sampled_noise(tmp_path / "noise.dat", tmp_path / "parts.raw", "xint1", "xint1.xota",
                                 10e6, 0.5, 1.6e-8)
    assert found["ci"] == pytest.approx(math.sqrt(1e-7))
    assert found["total"] == pytest.approx(math.sqrt(1e-7 / 0.25 + 1.6e-8))
    assert found["sampling"] == pytest.approx(math.sqrt(1.6e-8))
    assert found["ota"] == pytest.approx(math.sqrt(0.6 * 4e-7))
    assert found["switch"] == pytest.approx(math.sqrt(0.3 * 4e-7))
    assert found["other"] == pytest.approx(math.sqrt(0.1 * 4e-7))
    assert found["flicker"] == pytest.approx(0.01)
    assert found["below"] == pytest.approx(0.01)


def test_summary_that_disagrees_with_the_spectrum_fails(tmp_path):
    frequency = np.logspace(6, 9, 31)
    write_table(tmp_path / "noise.dat", ["frequency", "onoise_spectrum"], [frequency, np.full(31, 1e-8)])
    write_summary(tmp_path / "parts.raw", math.sqrt(0.8e-7), {"n.xint1.xt2p.nsg13_lv_nmos": {"idid": math.sqrt(0.8e-7)}})
    with pytest.raises(MeasurementError, match="summary"):
        params.sampled_noise(tmp_path / "noise.dat", tmp_path / "parts.raw", "xint1", "xint1.xota",
                             10e6, 0.5, 1.6e-8)


def test_flicker_noise_above_the_start_fails(tmp_path):
    frequency = np.logspace(6, 9, 31)
    write_table(tmp_path / "noise.dat", ["frequency", "onoise_spectrum"], [frequency, np.full(31, 1e-8)])
    above = 0.99e-7
    write_summary(tmp_path / "parts.raw", math.sqrt(above),
                  {"n.xint1.xota.x1.nsg13_lv_nmos": {"idid": math.sqrt(0.9 * above), "flicker": math.sqrt(0.1 * above)}})
    with pytest.raises(MeasurementError, match="flicker"):
        params.sampled_noise(tmp_path / "noise.dat", tmp_path / "parts.raw", "xint1", "xint1.xota",
                             10e6, 0.5, 1.6e-8)


# the DC closure deck

def test_loop_deck_takes_the_shared_prerun_and_repeats_none_of_it():
    text = (ROOT / "benches" / "blocks" / "loop_dc.sp").read_text()
    shared = (ROOT / "benches" / "prerun.inc").read_text().split(".control", 1)[0]
    include = text.find(".include $ROOT/benches/prerun.inc")
    assert 0 <= include < text.find(".control", text.find(".endc"))
    names = lambda netlist: {line.split()[0].lower() for line in netlist.splitlines()
                             if line.strip() and line[0].isalpha()}
    own = "\n".join(part.split(".endc")[-1] for part in text.split(".control"))
    assert names(own) and not names(own) & names(shared)


def test_loop_deck_makes_every_bench_resistor_noiseless():
    text = (ROOT / "benches" / "blocks" / "loop_dc.sp").read_text()
    shared = (ROOT / "benches" / "prerun.inc").read_text().split(".control", 1)[0]
    silenced = set()
    for names in re.findall(r"^foreach bench (.+)$", text, re.MULTILINE):
        silenced.update(names.split())
    for line in (shared + text).splitlines():
        words = line.split()
        if words and words[0][0] in "rR" and not line.startswith("*"):
            assert "noisy=0" in words or words[0].lower() in silenced, line


# capacitors

def test_assembly_units_and_wire_loads():
    units, loads = params.assembly_capacitors(ROOT / "assembly" / "int1.sp")
    assert params.count(units, ("TP", "BP"), "int1.sp") == 4
    assert params.count(units, ("GP", "O1P"), "int1.sp") == 8
    assert loads["O1P"] == pytest.approx(85e-15)
    units, _ = params.assembly_capacitors(ROOT / "assembly" / "int2.sp")
    assert params.count(units, ("VGP", "O2P"), "int2.sp") == 4


def test_missing_capacitor_pair_fails():
    units, _ = params.assembly_capacitors(ROOT / "assembly" / "int1.sp")
    with pytest.raises(MeasurementError):
        params.count(units, ("BP", "TP"), "int1.sp")


# simulator output

def test_log_with_an_error_line_fails():
    with pytest.raises(MeasurementError, match="Error"):
        spice.figures_of((CASES / "loop_cut.log").read_text(), "loop.sp")


def test_log_without_figures_fails():
    with pytest.raises(MeasurementError, match="no figure"):
        spice.figures_of((CASES / "open_empty.log").read_text(), "open.sp")


def test_garbled_figures_fail():
    figures = spice.figures_of((CASES / "open_garbled.log").read_text(), "open.sp")
    assert spice.number(figures, "cin1_f", "open.sp") == pytest.approx(3.90266e-13)
    for name in ("cin2_f", "cunit_f", "cout1_f"):
        with pytest.raises(MeasurementError):
            spice.number(figures, name, "open.sp")


def test_truncated_table_fails(tmp_path):
    path = tmp_path / "step.dat"
    path.write_text("time od\n0 0.1\n1e-9 0.2\n2e-9\n")
    with pytest.raises(MeasurementError):
        read_table(path)
