import math

import numpy as np
import pytest

from kemslewmod import post
from kemslewmod.waveform import MeasurementError
from conftest import write_table
from test_settle import DELAYS, phase_lines






# settle

def settle_record(tau=1e-9, kick=5e-3, sink=600e-6, source=550e-6, sample_error=(2e-5, -4e-5)):
    """Five normal cycles, a 50 ns integrating phase with a 0.6 V step, then p1 and one more fall."""
    vdd = 1.2
    t = np.linspace(0, 230e-9, 230001)
    start, end = 150e-9, 200e-9
    clock = np.full_like(t, vdd)
    lows = [(k * 25e-9, k * 25e-9 + 12.5e-9) for k in range(1, 6)] + [(start, end), (212.5e-9, 1.0)]
    for fall, rise in lows:
        clock[(t >= fall) & (t < rise)] = 0.0
    od = np.where(t < start, -0.3, 0.3 - 0.6 * np.exp(-(t - start) / tau))
    od = od + np.where(t > end, kick * np.exp(-(t - end) / 1e-9), 0.0)
    cm = 0.6 - np.where((t > start) & (t < start + 2e-9), 0.02, 0.0)
    pulse = (t > start) & (t < start + 2e-9)
    sp_err = np.zeros_like(t)
    sn_err = np.zeros_like(t)
    # a large error while the bias comes up, which the measurement must leave out
    sp_err[(t > 45e-9) & (t < 55e-9)] = 1e-3
    sp_err[(t > 120e-9) & (t < 130e-9)] = sample_error[0]
    sn_err[(t > 120e-9) & (t < 130e-9)] = sample_error[1]
    names = ["time", "v(clk)", "od", "cm", "isrc", "isnk", "sp_err", "sn_err",
             "v(p1)", "v(p1d)", "v(p2)", "v(p2d)", "v(dp)", "v(dn)", "isup"]
    phases = phase_lines(t, clock, [0.6], [start], DELAYS)
    isup = np.full_like(t, 400e-6)
    return names, [t, clock, od, cm, source * pulse, sink * pulse, sp_err, sn_err] + phases + [isup]


def test_settle_figures(tmp_path, corner):
    names, columns = settle_record()
    write_table(tmp_path / "settle.dat", names, columns)
    figures = post.settle(tmp_path)
    assert figures["t_settle_ns"] == pytest.approx(math.log(1000), rel=2e-3)
    assert figures["step_v"] == pytest.approx(0.6, rel=1e-3)
    assert figures["cm_excursion_mv"] == pytest.approx(20)
    assert figures["isrc_peak_ua"] == pytest.approx(550)
    assert figures["isnk_peak_ua"] == pytest.approx(600)
    assert figures["p1_recovery_ns"] == pytest.approx(math.log(5e-3 / 0.6e-3), rel=5e-3)
    assert figures["sample_err_mv"] == pytest.approx(0.04)
    # 400 uA for ln(1000) ns at 1.2 V, against Eq. 12 for a 1.2 V differential input step
    assert figures["esup_pj"] == pytest.approx(1.2 * 400e-6 * math.log(1000) * 1e-9 * 1e12, rel=3e-3)
    load = 0.5 * (125e-15 + 1e-12 * 500e-15 / 1.5e-12) * (1.2 * 562.5 / 687.5 + 0.6) * 1.2
    assert figures["el_pj"] == pytest.approx(load * 1e12, rel=2e-3)
    assert figures["esup_el"] == pytest.approx(figures["esup_pj"] / figures["el_pj"])


def test_settle_catches_a_slower_step_and_swapped_halves(tmp_path, corner):
    names, columns = settle_record(tau=2e-9, sink=550e-6, source=600e-6, sample_error=(-6e-5, 1e-5))
    write_table(tmp_path / "settle.dat", names, columns)
    figures = post.settle(tmp_path)
    assert figures["t_settle_ns"] == pytest.approx(2 * math.log(1000), rel=2e-3)
    assert figures["isrc_peak_ua"] == pytest.approx(600)
    assert figures["isnk_peak_ua"] == pytest.approx(550)
    assert figures["sample_err_mv"] == pytest.approx(0.06)


def test_settle_missing_column_or_file_fails(tmp_path, corner):
    with pytest.raises(MeasurementError):
        post.settle(tmp_path)
    names, columns = settle_record()
    write_table(tmp_path / "settle.dat", names[:-1], columns[:-1])
    with pytest.raises(MeasurementError):
        post.settle(tmp_path)


# stability

def write_loop(path, a0=1000.0, poles=(1e4, 1e7)):
    frequency = np.logspace(2, 10, 161)
    s = 1j * frequency
    loop = a0 / ((1 + s / poles[0]) * (1 + s / poles[1]))
    write_table(path, ["frequency", "lg", "lg"], [frequency, loop.real, loop.imag])


def test_stab2_reports_both_loops(tmp_path):
    write_loop(tmp_path / "stab2_dm.dat")
    write_loop(tmp_path / "stab2_cm.dat", poles=(1e4, 1e6))
    (tmp_path / "stab2_op.dat").write_text(" a dev_cm dev_dm\n 1 0.004 -0.012\n")
    figures = post.stab2(tmp_path)
    assert figures["op_err_mv"] == pytest.approx(12)
    assert figures["pm_deg"] == pytest.approx(180 - 90 - math.degrees(math.atan(0.786)), abs=1)
    assert figures["cm_pm_deg"] == pytest.approx(180 - 90 - math.degrees(math.atan(3.16)), abs=1)


def test_stab_operating_point_off_fails(tmp_path):
    write_loop(tmp_path / "stab2_dm.dat")
    write_loop(tmp_path / "stab2_cm.dat")
    (tmp_path / "stab2_op.dat").write_text(" a dev_cm dev_dm\n 1 0.004 -0.025\n")
    with pytest.raises(MeasurementError):
        post.stab2(tmp_path)


def test_stab1_needs_every_loop(tmp_path):
    for loop in ("dm", "cm", "p1"):
        write_loop(tmp_path / f"stab1_{loop}.dat")
    (tmp_path / "stab1_op.dat").write_text(" a dev_cm prerun_ocm prerun_drift\n 1 0.001 -0.008 0.0003\n")
    with pytest.raises(MeasurementError):
        post.stab1(tmp_path)
    write_loop(tmp_path / "stab1_rst.dat", poles=(1e4, 1e6))
    figures = post.stab1(tmp_path)
    assert figures["rst_pm_deg"] < figures["pm_deg"]


# whole modulator

def dc_record(bits, vdd=1.2, period=25e-9, release_cycles=4.75, current=0.5e-3, cmi=(0.004, -0.007)):
    """DOUT changes 2 ns after each CLK rise; RST falls mid-p1 and the window starts at the next fall."""
    cycles = int(release_cycles) + len(bits) + 2
    t = np.linspace(0, cycles * period, cycles * 500 + 1)
    phase = (t % period) / period
    clock = np.where(phase >= 0.5, vdd, 0.0)
    release = release_cycles * period
    rst = np.where(t < release, vdd, 0.0)
    dout = np.zeros_like(t)
    first_fall = (int(release_cycles) + 1) * period
    for n, bit in enumerate(bits):
        window = (t >= first_fall + (n - 0.5) * period + 2e-9) & (t < first_fall + (n + 0.5) * period + 2e-9)
        dout[window] = vdd if bit > 0 else 0.0
    supply = np.full_like(t, -current)
    cmi1 = np.where(np.abs(t - release) < 1e-9, cmi[0], 0.02)
    cmi2 = np.where(np.abs(t - release) < 1e-9, cmi[1], -0.02)
    names = ["time", "v(clk)", "v(dout)", "v(rst)", "i(vvdd)", "cmi1", "cmi2"]
    return names, [t, clock, dout, rst, supply, cmi1, cmi2]


@pytest.fixture
def dc_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_XIN", "0.3")


def test_dc_figures(tmp_path, dc_run):
    bits = ([1, 1, 1, -1, 1, -1, 1, -1] * 32)
    names, columns = dc_record(bits)
    write_table(tmp_path / "dc.dat", names, columns)
    figures = post.dc(tmp_path)
    assert figures["mean"] == pytest.approx(0.25)
    assert figures["mean_err"] == pytest.approx(-0.05)
    assert figures["power_mw"] == pytest.approx(0.6)
    assert figures["cmi_err_mv"] == pytest.approx(7, abs=0.1)


def test_dc_worst_input_offset_either_integrator(tmp_path, dc_run):
    names, columns = dc_record([1, -1] * 128, cmi=(-0.009, 0.002))
    write_table(tmp_path / "dc.dat", names, columns)
    figures = post.dc(tmp_path)
    assert figures["mean_err"] == pytest.approx(-0.3)
    assert figures["cmi_err_mv"] == pytest.approx(9, abs=0.1)


def test_dc_short_record_fails(tmp_path, dc_run):
    names, columns = dc_record([1, -1] * 100)
    write_table(tmp_path / "dc.dat", names, columns)
    with pytest.raises(MeasurementError):
        post.dc(tmp_path)
