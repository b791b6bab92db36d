import copy
import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kemslewmod import loop, model, plots, spectrum

CASES = Path(__file__).parent / "cases" / "model"
FS = model.FULL_SCALE
TIE = 1e-12


@pytest.fixture(scope="module")
def binary():
    return model.build()


def case(name):
    return json.loads((CASES / name).read_text())["parameters"]


def with_values(parameters, **values):
    changed = copy.deepcopy(parameters)
    for name, value in values.items():
        changed[name]["value"] = value
    return changed


def compare_with_loop(x, first=1):
    """Model against loop.py from a reset; returns the ties decided the other way, and the splits.

    Each cycle is stepped by loop.run() from the model's own state, so a tie decided the
    other way does not hide the cycles after it.
    """
    x = np.asarray(x, dtype=float)
    bits, y1, y2 = model.run(model.ideal_parameters(), FS * x, first=first, trace=True)
    y1, y2 = y1 / FS, y2 / FS
    whole, _ = loop.run(x, x.size, first=first)
    differ = np.flatnonzero(bits != whole)
    if differ.size:
        # the first split from loop.py's own stream must be a tie of the comparator
        assert abs(y2[differ[0]]) < TIE

    # int2 by the loop's own equation, y2 += a2 y1 - b2 v + c x
    k = loop.COEFFICIENTS
    np.testing.assert_allclose(np.diff(y2), k["a2"] * y1[:-1] - k["b2"] * bits[:-1] + k["c"] * x[:-1], rtol=0, atol=TIE)

    ties = []
    for n in range(x.size - 1):
        decisions, int1 = loop.run(x[n:n + 2], 2, first=int(bits[n]), state=(y1[n], y2[n]))
        assert y1[n + 1] == pytest.approx(int1[1], abs=TIE)
        if bits[n + 1] != decisions[1]:
            assert abs(y2[n + 1]) < TIE
            ties.append(n + 1)
    return ties, differ


# ideal parameters reproduce loop.py

def test_dc_inputs_follow_the_ideal_loop(binary, capsys):
    for x, first in ((0.3, 1), (0.3, -1), (0.0, 1), (-0.5, 1), (0.77, -1), (1 / 3, 1), (-0.9, 1)):
        ties, differ = compare_with_loop(np.full(256, x), first)
        if differ.size:
            with capsys.disabled():
                print(f"\n  x = {x:.4f} FS, first {first}: split from loop.py at a tie in cycle {differ[0]},"
                      f" {len(ties)} ties stepping from the model's state")
    # a DC input of 0.77 FS meets a tie at cycle 125, where loop.py's int2 reads 1.8e-14
    _, differ = compare_with_loop(np.full(256, 0.77), 1)
    assert differ[0] == 125


def test_sine_follows_the_ideal_loop(binary, capsys):
    x = 0.5 * np.sin(2 * np.pi * 5 * np.arange(4096) / 4096)
    ties, differ = compare_with_loop(x)
    with capsys.disabled():
        print(f"\n  sine of 4096 cycles: {len(ties)} ties stepping from the model's state,"
              f" {differ.size} decisions apart from loop.py's own stream")
    assert len(ties) <= 2


def test_ideal_sndr_matches_the_loop(binary):
    figures = model.sndr(model.ideal_parameters())
    decisions, _ = loop.run(model.sine_input() / FS, model.WARMUP + model.SNDR_CYCLES)
    reference = spectrum.bitstream(decisions[model.WARMUP:].astype(int), model.SNDR_BIN, model.BAND, model.RATE,
                                   window="blackman_harris")
    assert figures["sndr_db"] == pytest.approx(reference["sndr_db"], abs=0.1)
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)
    assert 84 < figures["sndr_db"] < 88


def test_bench_sine_matches_the_loop(binary):
    figures = model.bench_sine(model.ideal_parameters())
    n = np.arange(64 + 4096)
    x = 0.5 * np.sin(2 * np.pi * 5 * (n + model.BENCH_SINE_START) / 4096)
    decisions, _ = loop.run(x, x.size)
    reference = spectrum.bitstream(decisions[64:].astype(int), 5, model.BAND, model.RATE)
    assert figures["sndr_db"] == pytest.approx(reference["sndr_db"], abs=0.1)
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)


def test_noise_free_command(binary, capsys):
    assert model.main(["sine", str(CASES / "rough.json"), "--noise-free"]) == 0
    text = capsys.readouterr().out
    assert "noise = none" in text and "sndr_cycles = 4096" in text
    quiet = model.without_noise(case("rough.json"))
    assert quiet["int1_noise_v"]["value"] == 0.0 and quiet["int2_noise_v"]["value"] == 0.0
    assert case("rough.json")["int1_noise_v"]["value"] > 0


# settling of int1, the reference paper's Eq. 1

def slewing_step(parameters):
    """int1's output error after the first transfer from a reset (0 V input, D = 1)."""
    _, y1, _ = model.run(parameters, np.zeros(2), first=1, trace=True)
    cs, ci, cp = (parameters[name]["value"] for name in ("cs1_f", "ci1_f", "cp1_f"))
    return (y1[1] + cs / ci * FS) * ci / (cs + cp + ci)


def eq1(parameters):
    value = {name: entry["value"] for name, entry in parameters.items() if not isinstance(entry["value"], list)}
    cs, ci, cp, cl = value["cs1_f"], value["ci1_f"], value["cp1_f"], value["cl1_f"]
    c_eff = (cs + cp) * (1 + cl / ci) + cl
    step = cs * FS / (cs + cp + ci * cl / (ci + cl))
    slewing = (step - value["int1_vdmax_v"]) * c_eff / (value["int1_iomax_ua"] * 1e-6) * 1e9
    return step, c_eff, slewing


def test_halved_slew_current_lengthens_the_step_by_eq1(binary):
    parameters = case("slewing.json")
    step, _, slewing = eq1(parameters)
    assert step > parameters["int1_vdmax_v"]["value"]
    full = slewing_step(parameters)
    half = slewing_step(with_values(parameters, int1_iomax_ua=50.0, int1_iomax_sre_ua=50.0))
    tau = parameters["int1_tau_ns"]["value"]
    vdmax = parameters["int1_vdmax_v"]["value"]
    duration = parameters["t_transfer_ns"]["value"]

    # Vi = Vdmax exp(-(T - t1) / tau), so the input left over grows by exp(t1 / tau)
    assert full == pytest.approx(vdmax * math.exp(-(duration - slewing) / tau), rel=1e-6)
    assert tau * math.log(half / full) == pytest.approx(slewing, abs=1e-6)
    assert slewing == pytest.approx(2.680, abs=1e-3)


def test_enhancer_after_its_delay(binary):
    parameters = with_values(case("slewing.json"), int1_iomax_sre_ua=1000.0)
    step, c_eff, _ = eq1(parameters)
    tau, vdmax, threshold, delay, duration = (parameters[name]["value"] for name in (
        "int1_tau_ns", "int1_vdmax_v", "int1_sre_threshold_v", "int1_sre_delay_ns", "t_transfer_ns"))
    slew = 100e-6 / c_eff * 1e-9
    boost = 900e-6 / c_eff * 1e-9

    # OTA alone until the delay, then both down to Vdmax, then linear with the enhancer
    # down to its threshold, then linear alone
    slewing = delay + (step - vdmax - slew * delay) / (slew + boost)
    shift = boost * tau
    above = tau * math.log((vdmax + shift) / (threshold + shift))
    expected = threshold * math.exp(-(duration - slewing - above) / tau)
    assert slewing_step(parameters) == pytest.approx(expected, rel=1e-6)
    assert slewing_step(parameters) < slewing_step(case("slewing.json"))


def stepped(parameters, dt=2e-5):
    """Output error after the first transfer by plain Euler steps of the same two-region OTA."""
    value = {name: entry["value"] for name, entry in parameters.items() if not isinstance(entry["value"], list)}
    step, c_eff, _ = eq1(parameters)
    cs, ci, cp = value["cs1_f"], value["ci1_f"], value["cp1_f"]
    slew = value["int1_iomax_ua"] * 1e-15 / c_eff
    boost = value["int1_iomax_sre_ua"] * 1e-15 / c_eff - slew
    vdmax, tau, threshold = value["int1_vdmax_v"], value["int1_tau_ns"], value["int1_sre_threshold_v"]
    state = "waiting" if boost > 0 and step > threshold else "off"
    off_at = None
    u = step
    for k in range(int(round(value["t_transfer_ns"] / dt))):
        t = k * dt
        if state == "waiting" and t >= value["int1_sre_delay_ns"]:
            state = "on" if u > threshold else "off"
        if state == "on" and off_at is None and u <= threshold:
            off_at = t + value["int1_sre_off_delay_ns"]
        if state == "on" and off_at is not None and t >= off_at:
            state = "off"
        ota = slew if u > vdmax else -slew if u < -vdmax else u / tau
        u -= dt * (ota + (boost if state == "on" else 0.0))
    return u * (cs + cp + ci) / ci


def test_enhancer_overshoot_against_small_steps(binary):
    # The turn-off delay makes the input overshoot in every case, past -Vdmax in the second.
    for values in ({"int1_iomax_sre_ua": 1000.0, "int1_sre_off_delay_ns": 0.3},
                   {"int1_iomax_sre_ua": 3000.0, "int1_sre_off_delay_ns": 0.4, "int1_sre_threshold_v": 0.15},
                   {"int1_iomax_sre_ua": 300.0, "int1_sre_off_delay_ns": 1.0, "int1_sre_delay_ns": 0.2}):
        parameters = with_values(case("slewing.json"), t_transfer_ns=4.0, **values)
        cs, ci, cp = (parameters[name]["value"] for name in ("cs1_f", "ci1_f", "cp1_f"))
        error = slewing_step(parameters) * (cs + cp + ci) / ci
        assert error == pytest.approx(stepped(parameters), rel=2e-3)


def test_finite_gain_of_int1(binary):
    # 40 dB: Vo = Cs (Vs - Vref) / (Ci + (Cs + Cp + Ci) / A) after a reset
    parameters = with_values(model.ideal_parameters(), int1_gain=[[0.0, 40.0], [1.0, 40.0]])
    _, y1, _ = model.run(parameters, np.zeros(2), first=1, trace=True)
    assert y1[1] == pytest.approx(-500e-15 * FS / (1e-12 + 1.5e-12 / 100), rel=1e-12)


# finite gain of int1 against its output level

SINE = 0.85 * FS * np.sin(2 * np.pi * 5 * np.arange(300) / 256)
FALLING = [[0.0, 60.0], [0.3, 52.0], [0.5, 40.0], [0.8, 25.0], [1.2, 10.0]]


def gain_set(curve, **values):
    return with_values(model.ideal_parameters(), int1_gain=curve, cp1_f=200e-15, **values)


def input_needed(curve):
    """Vid(Vo), the integral of 1 / A from zero output, on a fine grid by the trapezoid rule."""
    levels, db = np.array(curve).T
    grid = np.linspace(-levels[-1], levels[-1], 400001)
    inverse = 10 ** (-np.interp(np.abs(grid), levels, db) / 20)
    integral = np.concatenate(([0.0], np.cumsum((inverse[1:] + inverse[:-1]) / 2 * np.diff(grid))))
    return grid, integral - np.interp(0.0, grid, integral)


def charge_balance(bits, vin, grid, integral, cs=500e-15, ci=1e-12, cp=200e-15):
    """int1 in each p1 by Ci (Vo - Vo') = Cs (Vs - Vref) - (Cs + Cp + Ci) Vid(Vo) + (Cp + Ci) Vid',
    solved by bisection, with Vid' zero after the reset."""
    levels = [0.0]
    held = 0.0
    for n in range(len(vin) - 1):
        demand = ci * levels[-1] + cs * (vin[n] - FS * bits[n]) + (cp + ci) * held
        low, high = grid[0], grid[-1]
        for _ in range(80):
            middle = (low + high) / 2
            if ci * middle + (cs + cp + ci) * np.interp(middle, grid, integral) > demand:
                high = middle
            else:
                low = middle
        levels.append((low + high) / 2)
        held = np.interp(levels[-1], grid, integral)
    return np.array(levels)


def test_constant_gain_is_the_classic_leaky_integrator(binary):
    # Vo (Ci + (Cs + Cp + Ci) / A) = Vo' (Ci + (Cp + Ci) / A) + Cs (Vs - Vref)
    inverse = 10 ** (-40 / 20)
    bits, y1, _ = model.run(gain_set([[0.0, 40.0], [2.0, 40.0]]), SINE, trace=True)
    expected = [0.0]
    for n in range(SINE.size - 1):
        expected.append((expected[-1] * (1e-12 + 1.2e-12 * inverse) + 500e-15 * (SINE[n] - FS * bits[n]))
                        / (1e-12 + 1.7e-12 * inverse))
    np.testing.assert_allclose(y1, expected, rtol=0, atol=1e-13)


def test_falling_gain_gives_the_integral(binary):
    bits, y1, _ = model.run(gain_set(FALLING), SINE, trace=True)
    grid, integral = input_needed(FALLING)
    np.testing.assert_allclose(y1, charge_balance(bits, SINE, grid, integral), rtol=0, atol=1e-10)

    # Taking Vo / A at the new level instead is off by more than 1 mV at the peaks.
    assert np.max(np.abs(y1)) > 0.5
    levels, db = np.array(FALLING).T
    secant = np.abs(y1) * 10 ** (-np.interp(np.abs(y1), levels, db) / 20)
    assert np.max(np.abs(np.interp(np.abs(y1), grid, integral) - secant)) * 1.7 > 1e-3


def test_one_sided_curve_is_mirrored(binary):
    mirrored = [[-level, db] for level, db in reversed(FALLING[1:])] + FALLING
    _, one_sided, _ = model.run(gain_set(FALLING), SINE, trace=True)
    _, both, _ = model.run(gain_set(mirrored), SINE, trace=True)
    np.testing.assert_allclose(one_sided, both, rtol=0, atol=1e-14)


def test_output_stops_at_the_end_of_the_gain_curve(binary):
    # int1_out_range_v is no limit: 1 mV a side, and the output still reaches the curve's end
    parameters = gain_set([[0.0, 60.0], [0.2, 40.0]], int1_out_range_v=1e-3)
    _, y1, _ = model.run(parameters, np.array([0.0, 0.0, 0.0, 0.05]), first=1, trace=True)
    assert y1[1] == -0.2
    _, y1, _ = model.run(parameters, np.full(3, 0.15), first=-1, trace=True)
    assert y1[1] == 0.2
    assert y1[2] == pytest.approx(0.2 + 0.5 * (0.15 - FS), abs=1e-3)


# offsets, sampling error, comparator and noise

def test_int1_offset_and_sampling_error_shift_the_mean(binary):
    # The offset is the OTA input at zero output, so the transfers carry Cs (Vs - Vos - Vref).
    base = np.mean(model.run_dc(model.ideal_parameters(), 0.1 * FS, 8192))
    shifted = with_values(model.ideal_parameters(), int1_offset_mv=3.0,
                          samp_error=[[-1.0, -1, 1e-3], [1.0, -1, 1e-3], [-1.0, 1, 1e-3], [1.0, 1, 1e-3]])
    mean = np.mean(model.run_dc(shifted, 0.1 * FS, 8192))
    assert mean - base == pytest.approx(-2e-3 / FS, abs=5e-4)


# capacitors of int2

def int2_first_transfer(parameters, vin=0.2):
    _, _, y2 = model.run(parameters, np.array([vin, 0.0]), first=1, trace=True)
    return y2[1]


def test_int2_capacitors_from_the_file(binary):
    # Vo = (Cs (0 - Vref) + Cff Vin) / (Ci + (Cs + Cff + Cp + Ci) / A) from a reset
    parameters = with_values(model.ideal_parameters(), int2_gain_db=20.0)
    capacitors = {"cs2_f": 100e-15, "cff_f": 150e-15, "ci2_f": 400e-15, "cp2_f": 250e-15, "cl2_f": 300e-15}
    for name, value in capacitors.items():
        parameters[name] = {"value": value, "unit": "F"}
    expected = (100e-15 * -FS + 150e-15 * 0.2) / (400e-15 + 900e-15 / 10)
    assert int2_first_transfer(parameters) == pytest.approx(expected, rel=1e-12)

    # without them, one unit for Cs2 and Cff, four for Ci2 and no Cp
    fallback = with_values(model.ideal_parameters(), int2_gain_db=20.0)
    expected = (125e-15 * -FS + 125e-15 * 0.2) / (500e-15 + 750e-15 / 10)
    assert int2_first_transfer(fallback) == pytest.approx(expected, rel=1e-12)


def test_bad_int2_capacitor_fails(binary):
    parameters = model.ideal_parameters()
    parameters["cp2_f"] = {"value": "100f", "unit": "F"}
    with pytest.raises(model.ModelError, match="cp2_f"):
        model.run(parameters, np.zeros(4))
    parameters["cp2_f"] = {"value": -1e-15, "unit": "F"}
    with pytest.raises(model.ModelError, match="cp2_f"):
        model.run(parameters, np.zeros(4))


def test_unresolved_comparator_keeps_its_decision(binary):
    stuck = with_values(model.ideal_parameters(), comp_min_input_mv=1e6)
    assert np.all(model.run_dc(stuck, 0.3 * FS, 64, first=-1) == -1)


def test_noise_is_seeded_and_sized(binary):
    # 1 mV rms a cycle at int1's input puts 2 BAND / RATE of its power in the band
    noisy = with_values(model.ideal_parameters(), int1_noise_v=1e-3)
    first = model.sndr(noisy, seed=3)
    again = model.sndr(noisy, seed=3)
    other = model.sndr(noisy, seed=4)
    assert first == again
    assert first["sndr_db"] != other["sndr_db"]
    quantization = model.sndr(model.ideal_parameters())["sndr_db"]
    signal = 0.5 ** 2 / 2
    noise = (1e-3 / FS) ** 2 * 2 * model.BAND / model.RATE + signal * 10 ** (-quantization / 10)
    assert first["sndr_db"] == pytest.approx(10 * math.log10(signal / noise), abs=1.0)


def test_hand_made_set_runs(binary):
    figures = model.sndr(case("rough.json"))
    assert 70 < figures["sndr_db"] < model.sndr(model.ideal_parameters())["sndr_db"]


def test_linearity_of_the_ideal_loop(binary):
    figures = model.linearity(model.ideal_parameters(), levels=[-0.5, -0.2, 0.0, 0.3, 0.6], cycles=4096)
    assert figures["gain"] == pytest.approx(1.0, abs=2e-3)
    assert figures["largest_deviation_fs"] < 2e-3
    assert figures["overload_positive_fs"] is None


# bad parameters

def test_missing_parameter_fails(binary):
    for name in ("int1_tau_ns", "samp_error", "comp_min_input_mv"):
        parameters = model.ideal_parameters()
        del parameters[name]
        with pytest.raises(model.ModelError, match=name):
            model.run(parameters, np.zeros(4))


def test_non_finite_parameter_fails(binary):
    for name, value in (("int1_gm_s", math.nan), ("int2_gain_db", math.inf),
                        ("int1_gain", [[0.0, 50.0], [0.5, math.nan]])):
        with pytest.raises(model.ModelError, match=name):
            model.run(with_values(model.ideal_parameters(), **{name: value}), np.zeros(4))
    with pytest.raises(model.ModelError, match="int1_vdmax_v"):
        model.run(with_values(model.ideal_parameters(), int1_vdmax_v="0.1"), np.zeros(4))


def test_gain_curve_without_a_positive_output_fails(binary):
    for curve in ([[0.0, 40.0]], [[-0.5, 40.0], [-0.1, 40.0]]):
        with pytest.raises(model.ModelError, match="int1_gain ends at or below zero output"):
            model.run(with_values(model.ideal_parameters(), int1_gain=curve), np.zeros(4))


def test_model_itself_refuses_bad_parameter_files(binary, tmp_path):
    # the SystemVerilog side checks on its own, for files written by other means
    lines = model.flatten(model.ideal_parameters()).splitlines()
    (tmp_path / "vin.txt").write_text("0\n0\n")
    for name, text in (("int1_tau_ns", None), ("int2_iomax_ua", "nan"), ("cs1_f", "5e-13x")):
        kept = [line for line in lines if not line.startswith(name + " ")]
        if text is not None:
            kept.append(f"{name} {text}")
        (tmp_path / "params.txt").write_text("\n".join(kept) + "\n")
        result = subprocess.run([str(binary), f"+params={tmp_path / 'params.txt'}", f"+input={tmp_path / 'vin.txt'}",
                                 f"+output={tmp_path / 'bits.txt'}"], capture_output=True, text=True)
        assert result.returncode != 0
        assert name in result.stdout + result.stderr


def test_bad_input_fails(binary):
    with pytest.raises(model.ModelError):
        model.run(model.ideal_parameters(), np.array([0.0, math.nan]))
    with pytest.raises(model.ModelError):
        model.run(model.ideal_parameters(), np.zeros(4), first=0)
    with pytest.raises(model.ModelError, match="half"):
        model.run(with_values(model.ideal_parameters(), t_transfer_ns=20.0), np.zeros(4))


def test_overload_is_found_beside_the_line(monkeypatch):
    # a stream whose mean follows the input up to 0.7 FS and then sticks
    def clipped(parameters, level, cycles, seed=1, period_ns=25.0):
        share = (1 + float(np.clip(level / FS, -0.75, 0.7)) + 0.02) / 2
        n = np.arange(cycles)
        return np.where(np.floor((n + 1) * share) > np.floor(n * share), 1, -1)

    monkeypatch.setattr(model, "run_dc", clipped)
    figures = model.linearity(model.ideal_parameters(), levels=np.round(np.arange(-90, 91, 5) / 100, 2), cycles=20000)
    assert figures["overload_positive_fs"] == pytest.approx(0.75)
    assert figures["overload_negative_fs"] == pytest.approx(-0.8)
    assert figures["offset_fs"] == pytest.approx(0.02, abs=1e-4)
    assert figures["largest_deviation_fs"] < 1e-4


def test_spectrum_plot(binary, tmp_path):
    bits = model.sine_bits(model.ideal_parameters())
    figures = plots.spectrum_figure(bits, tmp_path / "spectrum.png", "model, ideal parameters")
    assert (tmp_path / "spectrum.png").stat().st_size > 1000
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)
