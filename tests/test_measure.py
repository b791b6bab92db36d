import math

import numpy as np
import pytest

from kemslewmod import measure
from kemslewmod.waveform import MeasurementError, column, crossings, read_row, read_table, value_at


# bitstream mean

def clock_and_bits(bits, period=25e-9, vdd=1.2, points=50):
    t = np.arange(len(bits) * points + points) * period / points
    clock = np.where((t % period) < period / 2, vdd, 0.0)
    dout = np.zeros_like(t)
    for n, bit in enumerate(bits):
        # D changes shortly after each rising edge and holds through the fall
        window = (t >= n * period + 0.1 * period) & (t < (n + 1) * period + 0.1 * period)
        dout[window] = vdd if bit > 0 else 0.0
    return t, clock, dout


def test_mean_of_known_stream():
    bits = [1, 1, 1, -1] * 64
    t, clock, dout = clock_and_bits(bits)
    sampled, _ = measure.sample_bits(t, clock, dout, 1.2, 0.0, 256)
    assert measure.bitstream_mean(sampled) == pytest.approx(0.5)


def test_mean_sign_follows_dout():
    t, clock, dout = clock_and_bits([-1, -1, -1, 1] * 16)
    sampled, _ = measure.sample_bits(t, clock, dout, 1.2, 0.0, 64)
    assert measure.bitstream_mean(sampled) == pytest.approx(-0.5)


def test_bits_are_taken_at_the_falling_edge():
    # a stream that only differs from its own one-cycle shift at the rising edge
    bits = [1, -1] * 32
    t, clock, dout = clock_and_bits(bits)
    sampled, times = measure.sample_bits(t, clock, dout, 1.2, 0.0, 64)
    assert list(sampled[:4]) == [1, -1, 1, -1]
    assert times[0] == pytest.approx(12.5e-9, abs=0.5e-9)


def test_too_few_cycles_fail():
    t, clock, dout = clock_and_bits([1] * 10)
    with pytest.raises(MeasurementError):
        measure.sample_bits(t, clock, dout, 1.2, 0.0, 256)


def test_undecided_dout_fails():
    t, clock, dout = clock_and_bits([1] * 20)
    dout[:] = 0.6
    with pytest.raises(MeasurementError):
        measure.sample_bits(t, clock, dout, 1.2, 0.0, 16)


def test_dout_near_mid_rail_at_one_fall_fails():
    # 0.25 and 0.75 of VDD are still undecided; 0.15 and 0.85 are logic levels
    for level, decided in ((0.25, False), (0.75, False), (0.15, True), (0.85, True)):
        t, clock, dout = clock_and_bits([1, -1] * 16)
        dout[(t > 9.4 * 25e-9) & (t < 9.6 * 25e-9)] = level * 1.2
        if decided:
            measure.sample_bits(t, clock, dout, 1.2, 0.0, 30)
        else:
            with pytest.raises(MeasurementError):
                measure.sample_bits(t, clock, dout, 1.2, 0.0, 30)


def test_bits_of_a_garbled_record_fail():
    t, clock, dout = clock_and_bits([1, -1] * 16)
    dout[301] = np.nan
    with pytest.raises(MeasurementError):
        measure.sample_bits(t, clock, dout, 1.2, 0.0, 30)
    t, clock, dout = clock_and_bits([1, -1] * 16)
    t[500:502] = t[500:502][::-1]
    with pytest.raises(MeasurementError):
        measure.sample_bits(t, clock, dout, 1.2, 0.0, 30)


def test_mean_rejects_garbled_bits():
    with pytest.raises(MeasurementError):
        measure.bitstream_mean([1, 0, -1])
    with pytest.raises(MeasurementError):
        measure.bitstream_mean([])


# power

def test_power_of_constant_current():
    t = np.linspace(0, 1e-6, 101)
    assert measure.average_power(t, np.full_like(t, 1e-3), 1.2, 0.2e-6, 0.8e-6) == pytest.approx(1.2e-3)


def test_power_weights_time_not_samples():
    # dense samples during a short current pulse must not inflate the average
    t = np.concatenate((np.linspace(0, 0.5e-6, 1001), np.linspace(0.51e-6, 1e-6, 3)))
    current = np.where(t <= 0.5e-6, 2e-3, 0.0)
    assert measure.average_power(t, current, 1.0, 0.0, 1e-6) == pytest.approx(1e-3, rel=0.02)


def test_power_window_outside_record_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        measure.average_power(t, np.ones_like(t), 1.2, 0.5e-6, 2e-6)
    with pytest.raises(MeasurementError):
        measure.average_power(t, np.ones_like(t), 1.2, 0.6e-6, 0.5e-6)


def test_power_of_a_garbled_record_fails():
    t = np.linspace(0, 1e-6, 101)
    current = np.ones_like(t)
    current[40] = np.nan
    with pytest.raises(MeasurementError):
        measure.average_power(t, current, 1.2, 0.2e-6, 0.8e-6)
    t[50:52] = t[50:52][::-1]
    with pytest.raises(MeasurementError):
        measure.average_power(t, np.ones_like(t), 1.2, 0.2e-6, 0.8e-6)


# settling

def exponential_step(tau=1e-9, delay=1e-9, step=0.6, end=40e-9):
    t = np.linspace(0, end, 40001)
    v = np.where(t < delay, -step / 2, step / 2 - step * np.exp(-(t - delay) / tau))
    return t, v


def test_settling_of_single_pole():
    t, v = exponential_step(tau=1e-9, delay=1e-9)
    expected = 1e-9 + 1e-9 * math.log(0.6 / 0.6e-3)
    assert measure.settling_time(t, v, 0.0, 40e-9, 0.6e-3) == pytest.approx(expected, rel=2e-3)


def test_settling_catches_factor_of_two_in_tau():
    t, v = exponential_step(tau=2e-9, delay=0.0)
    assert measure.settling_time(t, v, 0.0, 40e-9, 0.6e-3) == pytest.approx(2e-9 * math.log(1000), rel=2e-3)


def test_settling_counts_from_the_given_edge():
    t, v = exponential_step(tau=1e-9, delay=5e-9)
    late = measure.settling_time(t, v, 5e-9, 40e-9, 0.6e-3)
    early = measure.settling_time(t, v, 0.0, 40e-9, 0.6e-3)
    assert early - late == pytest.approx(5e-9, rel=1e-3)


def test_settling_of_falling_step():
    t, v = exponential_step(tau=1e-9, delay=0.0)
    assert measure.settling_time(t, -v, 0.0, 40e-9, 0.6e-3) == pytest.approx(1e-9 * math.log(1000), rel=2e-3)


def test_ringing_is_timed_at_its_last_exit():
    t = np.linspace(0, 40e-9, 40001)
    v = 0.3 + 0.3 * np.exp(-t / 2e-9) * np.cos(2 * np.pi * t / 4e-9)
    settle = measure.settling_time(t, v, 0.0, 40e-9, 0.6e-3)
    later = t > 0.0 + settle + 1e-12
    assert np.all(np.abs(v[later] - v[-1]) <= 0.6e-3 + 1e-9)
    assert np.abs(np.interp(settle - 0.2e-9, t, v) - v[-1]) > 0.0


def test_no_step_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        measure.settling_time(t, np.zeros_like(t), 0.0, 10e-9, 1e-3)


# recovery and worst sample

def test_recovery_of_a_kick():
    t, v = exponential_step(tau=1e-9, delay=2e-9, step=0.01)
    expected = 2e-9 + 1e-9 * math.log(0.01 / 0.6e-3)
    assert measure.recovery_time(t, v, 0.0, 40e-9, 0.6e-3) == pytest.approx(expected, rel=2e-3)
    assert measure.recovery_time(t, v, 0.0, 40e-9, 0.3e-3) > expected + 0.6e-9


def test_recovery_without_a_kick_is_zero():
    t = np.linspace(0, 10e-9, 101)
    assert measure.recovery_time(t, 0.3 + 1e-4 * np.sin(t / 1e-9), 0.0, 10e-9, 0.6e-3) == 0.0


def test_recovery_still_moving_at_the_end_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        measure.recovery_time(t, t / 10e-9, 0.0, 10e-9 - 1e-12, 1e-3)


def test_worst_sample_keeps_its_sign_in_either_column():
    t = np.linspace(0, 4, 5)
    small = np.array([0.0, 0.1, 0.0, 0.2, 0.0])
    large = np.array([0.0, -0.3, 0.0, 0.1, 0.0])
    assert measure.worst_at(t, (small, large), [1, 3]) == pytest.approx(-0.3)
    assert measure.worst_at(t, (large, small), [1, 3]) == pytest.approx(-0.3)
    assert measure.worst_at(t, (small, 2 * small), [3]) == pytest.approx(0.4)


def test_worst_sample_outside_record_or_empty_fails():
    t = np.linspace(0, 4, 5)
    with pytest.raises(MeasurementError):
        measure.worst_at(t, (t,), [5.0])
    with pytest.raises(MeasurementError):
        measure.worst_at(t, (t,), [])


# phase margin

def two_pole_loop(a0=1000.0, p1=1e4, p2=1e7, points=400):
    f = np.logspace(2, 10, points)
    s = 1j * f
    return f, a0 / ((1 + s / p1) * (1 + s / p2))


def analytic_margin(a0, p1, p2):
    from scipy.optimize import brentq
    fc = brentq(lambda f: a0 / abs((1 + 1j * f / p1) * (1 + 1j * f / p2)) - 1, 1, 1e12)
    return 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def test_margin_of_two_pole_loop():
    f, loop_gain = two_pole_loop()
    assert measure.phase_margin(f, loop_gain) == pytest.approx(analytic_margin(1000, 1e4, 1e7), abs=0.5)


def test_margin_falls_with_closer_second_pole():
    f, wide = two_pole_loop(p2=3e7)
    f, close = two_pole_loop(p2=3e6)
    assert measure.phase_margin(f, wide) > measure.phase_margin(f, close) + 20
    assert measure.phase_margin(f, close) == pytest.approx(analytic_margin(1000, 1e4, 3e6), abs=0.5)


def test_margin_with_inverted_loop_gain_fails():
    f, loop_gain = two_pole_loop()
    with pytest.raises(MeasurementError):
        measure.phase_margin(f, -loop_gain)


def test_margin_without_crossing_fails():
    f, loop_gain = two_pole_loop()
    with pytest.raises(MeasurementError):
        measure.phase_margin(f[:20], loop_gain[:20])
    with pytest.raises(MeasurementError):
        measure.phase_margin(f, loop_gain / 1e4)


def test_margin_of_garbled_data_fails():
    f, loop_gain = two_pole_loop()
    with pytest.raises(MeasurementError):
        measure.phase_margin(f[::-1], loop_gain[::-1])
    loop_gain[5] = np.nan
    with pytest.raises(MeasurementError):
        measure.phase_margin(f, loop_gain)


# start-up

def phase_samples(cycles=128, period=25e-9, ramp_end=1e-6):
    return ramp_end + np.arange(1, 2 * cycles + 1) * period / 2


def test_startup_already_settled_is_zero():
    times = phase_samples()
    assert measure.startup_cycles(times, np.zeros((2, times.size)), 1e-6, 25e-9, 128) == 0


def test_startup_settling_at_twenty_cycles():
    times = phase_samples()
    deviation = np.where(times < 1e-6 + 20 * 25e-9, 0.2, 0.01)
    assert measure.startup_cycles(times, [np.zeros_like(times), deviation], 1e-6, 25e-9, 128) == 20


def test_startup_counts_to_the_first_sample_back_in_the_band():
    # last outside at 20.0 cycles, back in at 20.5, so 21
    times = phase_samples()
    deviation = np.where(times < 1e-6 + 20.25 * 25e-9, 0.2, 0.01)
    assert measure.startup_cycles(times, [deviation], 1e-6, 25e-9, 128) == 21


def test_startup_takes_the_later_of_two_blocks():
    times = phase_samples()
    first = np.where(times < 1e-6 + 10 * 25e-9, -0.1, 0.0)
    second = np.where(times < 1e-6 + 30 * 25e-9, 0.1, 0.0)
    assert measure.startup_cycles(times, [first, second], 1e-6, 25e-9, 128) == 30
    assert measure.startup_cycles(times, [second, first], 1e-6, 25e-9, 128) == 30


def test_startup_that_wanders_back_out_counts_the_last_exit():
    times = phase_samples()
    deviation = np.zeros_like(times)
    deviation[(times > 1e-6 + 40 * 25e-9) & (times < 1e-6 + 44 * 25e-9)] = 0.05
    assert measure.startup_cycles(times, [deviation], 1e-6, 25e-9, 128) == 44


def test_startup_never_settling_reports_run_length():
    times = phase_samples()
    deviation = 0.1 * np.sin(np.arange(times.size))
    deviation[-1] = 0.1
    assert measure.startup_cycles(times, [deviation], 1e-6, 25e-9, 128) == 128


def test_startup_garbled_input_fails():
    times = phase_samples()
    with pytest.raises(MeasurementError):
        measure.startup_cycles(times, np.zeros((2, 5)), 1e-6, 25e-9, 128)
    with pytest.raises(MeasurementError):
        measure.startup_cycles(times, np.zeros((1, times.size)), 1e-3, 25e-9, 128)


def test_startup_non_finite_or_unordered_samples_fail():
    times = phase_samples()
    deviation = np.zeros((1, times.size))
    deviation[0, 10] = np.nan
    with pytest.raises(MeasurementError):
        measure.startup_cycles(times, deviation, 1e-6, 25e-9, 128)
    with pytest.raises(MeasurementError):
        measure.startup_cycles(times[::-1], np.zeros((1, times.size)), 1e-6, 25e-9, 128)


# edges and samples

def test_crossings_and_values_of_a_ramp():
    t = np.linspace(0, 4, 9)
    v = np.array([0, 1, 2, 1, 0, 1, 2, 1, 0], dtype=float)
    assert list(crossings(t, v, 1.5, 1)) == pytest.approx([0.75, 2.75])
    assert list(crossings(t, v, 1.5, -1)) == pytest.approx([1.25, 3.25])
    assert value_at(t, v, 0.25) == pytest.approx(0.5)


def test_crossings_and_values_of_bad_records_fail():
    t = np.linspace(0, 4, 9)
    v = np.array([0, 1, 2, 1, 0, 1, 2, 1, 0], dtype=float)
    backwards = t.copy()
    backwards[3:5] = backwards[3:5][::-1]
    garbled = v.copy()
    garbled[2] = np.nan
    for times, values in ((backwards, v), (t, garbled), (t[:1], v[:1]), (t, v[:5])):
        with pytest.raises(MeasurementError):
            crossings(times, values, 1.5, 1)
        with pytest.raises(MeasurementError):
            value_at(times, values, 0.25)
    with pytest.raises(MeasurementError):
        value_at(t, v, [1.0, np.nan])
    with pytest.raises(MeasurementError):
        value_at(t, v, 4.5)


# data files

def test_read_table_real_and_complex(tmp_path):
    path = tmp_path / "data.dat"
    path.write_text(" frequency v(x) v(x) v(y)\n 1 2 3 4\n 10 5 6 7\n 100 8 9 10\n")
    table = read_table(path)
    assert table["v(x)"][1] == 5 + 6j
    assert table["v(y)"][2] == 10


def test_read_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "none.dat")
    path = tmp_path / "bad.dat"
    path.write_text(" time v(a)\n 0 1\n 1 nan\n 2 x\n")
    with pytest.raises(MeasurementError):
        read_table(path)
    path.write_text(" time v(a)\n 0 1 2\n 1 2 3\n 2 3 4\n")
    with pytest.raises(MeasurementError):
        read_table(path)


def test_read_table_short_or_backwards_fails(tmp_path):
    path = tmp_path / "data.dat"
    path.write_text(" time v(a)\n 0 1\n 1 2\n")
    assert list(read_table(path)["v(a)"]) == [1, 2]
    for text in ("", " time v(a)\n", " time v(a)\n 0 1\n", " time v(a)\n 0 1\n 2 2\n 1 3\n",
                 " time v(a)\n 0 1\n 1 inf\n 2 3\n", " time v(a)\n 0 1\n 1 2 3\n 2 3\n"):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            read_table(path)


def test_missing_column_fails():
    table = {"time": np.zeros(3), "v(a)": np.ones(3)}
    assert column(table, "v(a)") is table["v(a)"]
    with pytest.raises(MeasurementError):
        column(table, "v(b)")


def test_read_row_takes_the_prefixed_columns(tmp_path):
    path = tmp_path / "op.dat"
    path.write_text(" v(a) dev_cm dev_dm\n 1.0e+00 2.0e-03 -5.0e-03\n")
    assert read_row(path, "dev") == {"dev_cm": pytest.approx(2e-3), "dev_dm": pytest.approx(-5e-3)}


def test_read_row_missing_garbled_or_long_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_row(tmp_path / "none.dat", "dev")
    path = tmp_path / "op.dat"
    for text in (" v(a) dev1\n 1 x\n", " v(a) dev1\n 1 2\n 3 4\n", " v(a) dev1\n 1\n",
                 " v(a) other\n 1 2\n", " v(a) dev1\n 1 nan\n"):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            read_row(path, "dev")


# transfer energy

def test_supply_energy_of_a_constant_current():
    t = np.linspace(0, 10e-9, 101)
    current = np.full_like(t, 300e-6)
    assert measure.supply_energy(t, current, 1.2, 2e-9, 7e-9) == pytest.approx(1.2 * 300e-6 * 5e-9)
    assert measure.supply_energy(t, 2 * current, 1.2, 2e-9, 7e-9) == pytest.approx(2 * 1.2 * 300e-6 * 5e-9)
    with pytest.raises(MeasurementError):
        measure.supply_energy(t, current, 1.2, 7e-9, 2e-9)


def test_load_energy_follows_the_capacitor_network():
    # without a load capacitor the output first jumps by the whole input step
    assert measure.load_energy(1e-12, 1e-12, 1e-30, 1.0, 1.0) == pytest.approx(0.5 * 0.5e-12 * 2.0)
    energy = measure.load_energy(500e-15, 1e-12, 125e-15, 1.2, 1.2)
    assert energy == pytest.approx(0.5 * (125e-15 + 1e-12 / 3) * (1.2 * 562.5 / 687.5 + 0.6) * 1.2)
    assert measure.load_energy(500e-15, 1e-12, 125e-15, -1.2, 1.2) == pytest.approx(energy)
    assert measure.load_energy(500e-15, 1e-12, 125e-15, 2.4, 1.2) == pytest.approx(2 * energy)
    with pytest.raises(MeasurementError):
        measure.load_energy(500e-15, 0.0, 125e-15, 1.2, 1.2)
    with pytest.raises(MeasurementError):
        measure.load_energy(500e-15, 1e-12, 125e-15, 0.0, 1.2)
