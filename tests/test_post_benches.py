import math
from pathlib import Path

import numpy as np
import pytest

from kemslewmod import loop, post, spectrum
from kemslewmod.waveform import MeasurementError
from conftest import write_table

VDD = 1.2

# period and .tran step limit of the transient decks in each mode
MODES = {"fast": (25e-9, 0.5e-9), "slow": (200e-9, 1e-9)}




def time_grid(period, step, stop, breakpoints=()):
    """The step limit plus the clock's corners, where ngspice puts breakpoints of its own."""
    starts = np.arange(0.5, stop / period) * period
    corners = np.concatenate([starts + offset for offset in (0, 100e-12, period / 2, period / 2 + 100e-12)])
    grid = np.concatenate((np.arange(0, stop - step / 2, step), corners, breakpoints))
    return np.unique(np.append(grid[grid < stop], stop))


def clock_wave(t, period, amplitude=VDD):
    """The decks' clock source: pulse(0 vdd period/2 100p 100p period/2-100p period)."""
    phase = (t - period / 2) % period
    rising = np.clip(phase / 100e-12, 0, 1)
    falling = np.clip((phase - period / 2) / 100e-12, 0, 1)
    wave = np.where(phase < period / 2, rising, 1 - falling)
    return amplitude * np.where(t < period / 2, 0.0, wave)




# start-up

RAMP = 1e-6
RAMP_END = 0.999e-6


def startup_record(mode="fast", out=(19.3, 29.3), level=0.1, inside=0.01, vcm=0.62, dip=-0.1):
    """Supply ramp of 1 us, then 128 cycles; cm1 and cm2 leave the band for the last time
    out[0] and out[1] cycles after the ramp end, and dip in every p2 between the samples."""
    period, step = MODES[mode]
    t = time_grid(period, step, RAMP + 128 * period, [RAMP])
    ramp = np.clip(t / RAMP, 0, 1)
    clock = clock_wave(t, period, VDD * ramp)
    common = vcm * ramp
    falls = np.arange(1, 200 * 128) * period + 50e-12
    falls = falls[falls < t[-1]]
    in_p2 = np.zeros_like(t, dtype=bool)
    for fall in falls[falls > RAMP]:
        in_p2 |= (t > fall + 0.05e-9) & (t < fall + 8e-9)
    columns = []
    for cycles in out:
        deviation = np.where(t < RAMP_END + cycles * period, level, inside)
        columns.append(common + deviation + np.where(in_p2, dip, 0.0))
    names = ["time", "v(vdd)", "v(clk)", "v(vcm)", "cm1", "cm2"]
    return names, [t, VDD * ramp, clock, common] + columns


@pytest.mark.parametrize("mode", MODES)
def test_startup_counts_the_later_block(tmp_path, corner, mode):
    write_table(tmp_path / "startup.dat", *startup_record(mode))
    figures = post.startup(tmp_path)
    assert figures["cycles"] == 30
    assert figures["run_cycles"] == 128


def test_startup_int1_common_mode_in_the_last_cycles(tmp_path, corner):
    # cm1 sits 100 mV off for its first 19 cycles and 10 mV off after, with a 100 mV dip in
    # every p2 between the phase ends; only the last 32 cycles' phase ends count
    write_table(tmp_path / "startup.dat", *startup_record(inside=0.01))
    assert post.startup(tmp_path)["int1_ocm_err_mv"] == pytest.approx(10, abs=1e-3)
    write_table(tmp_path / "startup.dat", *startup_record(inside=-0.015))
    assert post.startup(tmp_path)["int1_ocm_err_mv"] == pytest.approx(15, abs=1e-3)


def test_startup_ends_at_the_first_sample_back_in_the_band(tmp_path, corner):
    # samples fall 0.034 cycles after each half cycle from the ramp end; the last
    # one outside is at 29.53 cycles and the next, at 30.03, is back in
    write_table(tmp_path / "startup.dat", *startup_record(out=(29.8, 0)))
    assert post.startup(tmp_path)["cycles"] == 31


def test_startup_either_block_can_be_the_late_one(tmp_path, corner):
    write_table(tmp_path / "startup.dat", *startup_record(out=(45.3, 12.3)))
    assert post.startup(tmp_path)["cycles"] == 46


def test_startup_band_is_30_mv(tmp_path, corner):
    # 35 mV out of the band and 25 mV in it
    write_table(tmp_path / "startup.dat", *startup_record(out=(40.3, 0), level=0.035, inside=0.025))
    assert post.startup(tmp_path)["cycles"] == 41
    write_table(tmp_path / "startup.dat", *startup_record(out=(40.3, 0), level=-0.035, inside=-0.025))
    assert post.startup(tmp_path)["cycles"] == 41


def test_startup_missed_row_stays_missed(tmp_path, corner):
    # settled after 80 cycles, against the row's 64
    write_table(tmp_path / "startup.dat", *startup_record(out=(79.3, 10.3)))
    assert post.startup(tmp_path)["cycles"] == 80


def test_startup_deviation_is_from_vcm_not_half_supply(tmp_path, corner):
    # VCM 20 mV above VDD/2, the common modes 15 mV above VCM once settled
    write_table(tmp_path / "startup.dat", *startup_record(out=(10.3, 10.3), inside=0.015, vcm=0.62))
    assert post.startup(tmp_path)["cycles"] == 11


def test_startup_samples_at_the_phase_ends(tmp_path, corner):
    # a 100 mV dip in every p2 that is over before the phase ends is not counted
    write_table(tmp_path / "startup.dat", *startup_record(out=(0, 0), dip=-0.1))
    assert post.startup(tmp_path)["cycles"] == 0


def test_startup_never_settling_reports_the_run(tmp_path, corner):
    write_table(tmp_path / "startup.dat", *startup_record(out=(200, 3.3)))
    assert post.startup(tmp_path)["cycles"] == 128


def test_startup_bad_record_fails(tmp_path, corner):
    names, columns = startup_record()
    path = tmp_path / "startup.dat"
    with pytest.raises(MeasurementError):
        post.startup(tmp_path)
    broken = [column.copy() for column in columns]
    broken[4][5000] = np.nan
    write_table(path, names, broken)
    with pytest.raises(MeasurementError):
        post.startup(tmp_path)
    broken = [column.copy() for column in columns]
    broken[0][4000:4002] = broken[0][4000:4002][::-1]
    write_table(path, names, broken)
    with pytest.raises(MeasurementError):
        post.startup(tmp_path)
    write_table(path, names, [column[:1] for column in columns])
    with pytest.raises(MeasurementError):
        post.startup(tmp_path)
    # a supply that stops short of its level
    broken = [column.copy() for column in columns]
    broken[1] *= 0.99
    write_table(path, names, broken)
    with pytest.raises(MeasurementError):
        post.startup(tmp_path)


# operating point and loops

def write_loop(path, a0=1000.0, poles=(1e4, 1e7)):
    # ac dec 20 1k 10g, as in the stab decks
    frequency = np.logspace(3, 10, 141)
    s = 1j * frequency
    loop_gain = a0 / ((1 + s / poles[0]) * (1 + s / poles[1]))
    write_table(path, ["frequency", "lg", "lg"], [frequency, loop_gain.real, loop_gain.imag])


def analytic_margin(a0, p1, p2):
    from scipy.optimize import brentq
    fc = brentq(lambda f: a0 / abs((1 + 1j * f / p1) * (1 + 1j * f / p2)) - 1, 1, 1e12)
    return 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


STAB1_OP = [("vdd", 1.2), ("dev_ocm", 1.6e-3), ("dev_od", 6e-13), ("dev_icm", 1.6e-3), ("dev_id", -6e-13),
            ("dev_p1_ocm", 1.7e-3), ("dev_p1_od", 2e-12), ("dev_p1_icm", 1.7e-3), ("dev_rst_ocm", 8e-4),
            ("dev_rst_icm", 4.5e-4), ("prerun_ocm", -8.4e-3), ("prerun_drift", -3.3e-4)]


def write_op(path, row):
    names = [name for name, _ in row]
    values = [value for _, value in row]
    path.write_text(" " + " ".join(names) + "\n " + " ".join(f"{value:.10e}" for value in values) + "\n")


def changed(row, name, value):
    return [(key, value if key == name else old) for key, old in row]


STAB1_POLES = {"dm": 1e7, "cm": 3e7, "p1": 3e6, "rst": 1e6}


def write_stab1(directory, op=STAB1_OP):
    for name, pole in STAB1_POLES.items():
        write_loop(directory / f"stab1_{name}.dat", poles=(1e4, pole))
    write_op(directory / "stab1_op.dat", op)


def test_stab1_maps_each_loop_to_its_figure(tmp_path):
    write_stab1(tmp_path)
    figures = post.stab1(tmp_path)
    expected = {figure: analytic_margin(1000, 1e4, STAB1_POLES[loop_name])
                for loop_name, figure in (("dm", "pm_deg"), ("cm", "cm_pm_deg"), ("p1", "p1_pm_deg"),
                                          ("rst", "rst_pm_deg"))}
    for figure, margin in expected.items():
        assert figures[figure] == pytest.approx(margin, abs=0.5)
    assert figures["op_err_mv"] == pytest.approx(1.7)


def test_stab2_maps_each_loop_to_its_figure(tmp_path):
    write_loop(tmp_path / "stab2_dm.dat", poles=(1e4, 3e6))
    write_loop(tmp_path / "stab2_cm.dat", poles=(1e4, 3e7))
    write_op(tmp_path / "stab2_op.dat", [("vdd", 1.2), ("dev1", 2e-3), ("dev2", 1e-9), ("dev3", -4e-3)])
    figures = post.stab2(tmp_path)
    assert figures["pm_deg"] == pytest.approx(analytic_margin(1000, 1e4, 3e6), abs=0.5)
    assert figures["cm_pm_deg"] == pytest.approx(analytic_margin(1000, 1e4, 3e7), abs=0.5)
    assert figures["op_err_mv"] == pytest.approx(4)


@pytest.mark.parametrize("name", [name for name, _ in STAB1_OP if name.startswith("dev")])
def test_operating_point_guard_reads_every_dev_column(tmp_path, name):
    write_stab1(tmp_path, changed(STAB1_OP, name, -19e-3))
    assert post.stab1(tmp_path)["op_err_mv"] == pytest.approx(19)
    write_stab1(tmp_path, changed(STAB1_OP, name, 21e-3))
    with pytest.raises(MeasurementError):
        post.stab1(tmp_path)


PSRR_OP = [("vdd", 1.32), ("dev_ocm", 3e-3), ("dev_od", 1e-3), ("dev_icm", -2e-3), ("prerun_ocm", -8.4e-3),
           ("prerun_drift", -3.3e-4)]


def test_operating_point_guard_ignores_the_scale_column(tmp_path):
    # ngspice's first column holds the supply, far above the 20 mV limit
    write_op(tmp_path / "psrr_op.dat", PSRR_OP)
    assert post.psrr(tmp_path)["op_err_mv"] == pytest.approx(3)
    write_op(tmp_path / "psrr_op.dat", changed(PSRR_OP, "dev_icm", -20.5e-3))
    with pytest.raises(MeasurementError):
        post.psrr(tmp_path)


# clocked pre-run of the AC benches

def test_prerun_figures_in_millivolts(tmp_path):
    write_op(tmp_path / "psrr_op.dat", PSRR_OP)
    figures = post.psrr(tmp_path)
    assert figures["prerun_ocm_mv"] == pytest.approx(-8.4)
    assert figures["prerun_drift_mv"] == pytest.approx(-0.33)
    write_stab1(tmp_path)
    assert post.stab1(tmp_path)["prerun_ocm_mv"] == pytest.approx(-8.4)


@pytest.mark.parametrize("drift, settled", [(0.9e-3, True), (-0.9e-3, True), (1.1e-3, False), (-1.1e-3, False)])
def test_unsettled_prerun_fails(tmp_path, drift, settled):
    write_op(tmp_path / "psrr_op.dat", changed(PSRR_OP, "prerun_drift", drift))
    write_stab1(tmp_path, changed(STAB1_OP, "prerun_drift", drift))
    for bench in (post.psrr, post.stab1):
        if settled:
            assert bench(tmp_path)["prerun_drift_mv"] == pytest.approx(drift * 1e3)
        else:
            with pytest.raises(MeasurementError):
                bench(tmp_path)


@pytest.mark.parametrize("name", ["prerun_ocm", "prerun_drift"])
def test_prerun_column_missing_fails(tmp_path, name):
    write_op(tmp_path / "psrr_op.dat", [(key, value) for key, value in PSRR_OP if key != name])
    with pytest.raises(MeasurementError):
        post.psrr(tmp_path)
    write_stab1(tmp_path, [(key, value) for key, value in STAB1_OP if key != name])
    with pytest.raises(MeasurementError):
        post.stab1(tmp_path)


def test_loop_with_a_missing_or_garbled_file_fails(tmp_path):
    write_stab1(tmp_path)
    (tmp_path / "stab1_cm.dat").write_text(" frequency lg lg\n 1e3 1 0\n")
    with pytest.raises(MeasurementError):
        post.stab1(tmp_path)
    write_stab1(tmp_path)
    (tmp_path / "stab1_p1.dat").unlink()
    with pytest.raises(MeasurementError):
        post.stab1(tmp_path)


# whole modulator at the deck's step

def dc_record(bits, mode="fast", extra=2, current=0.5e-3, reset_current=5e-3, cmi=(0.004, -0.007)):
    """RST falls at 4.75 cycles, mid-p1; DOUT settles 2 ns after each CLK rise and holds
    through the next fall, where the window takes it. The supply draws reset_current
    outside the window and current inside it."""
    period, step = MODES[mode]
    release = 4.75 * period
    cycles = 5 + len(bits) + extra
    t = time_grid(period, step, cycles * period, [release, release + 100e-12])
    clock = clock_wave(t, period)
    rst = np.where(t < release, VDD, np.where(t < release + 100e-12, VDD * (1 - (t - release) / 100e-12), 0.0))
    index = np.floor((t - 4.5 * period - 2e-9) / period).astype(int)
    valid = (index >= 0) & (index < len(bits))
    levels = np.where(np.asarray(bits) > 0, VDD, 0.0)
    dout = np.where(valid, levels[np.clip(index, 0, len(bits) - 1)], 0.0)
    first, last = 5 * period - 2e-9, (4 + len(bits)) * period + 2e-9
    supply = -np.where((t > first) & (t < last), current, reset_current)
    near = np.abs(t - release) <= 2 * step
    cmi1 = np.where(near, cmi[0], 0.02)
    cmi2 = np.where(near, cmi[1], -0.02)
    names = ["time", "v(clk)", "v(dout)", "v(rst)", "i(vvdd)", "cmi1", "cmi2"]
    return names, [t, clock, dout, rst, supply, cmi1, cmi2]


@pytest.fixture
def dc_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_XIN", "0.3")


@pytest.mark.parametrize("mode", MODES)
def test_dc_window_is_the_256_falls_after_release(tmp_path, dc_run, mode):
    # DOUT is low before and after the window, so a window a cycle early or late reads -252
    bits = [1, 1] + [-1] * 253 + [1]
    write_table(tmp_path / "dc.dat", *dc_record(bits + [-1] * 8, mode))
    figures = post.dc(tmp_path)
    assert figures["mean"] == pytest.approx(-250 / 256)
    assert figures["mean_err"] == pytest.approx(-250 / 256 - 0.3)
    assert figures["power_mw"] == pytest.approx(0.6, rel=1e-3)
    assert figures["cmi_err_mv"] == pytest.approx(7, abs=0.01)


def test_dc_sign_and_pattern(tmp_path, dc_run):
    bits = [1, 1, 1, -1, 1, -1, 1, 1] * 32
    write_table(tmp_path / "dc.dat", *dc_record(bits))
    assert post.dc(tmp_path)["mean"] == pytest.approx(0.5)
    write_table(tmp_path / "dc.dat", *dc_record([-bit for bit in bits]))
    assert post.dc(tmp_path)["mean"] == pytest.approx(-0.5)


def test_dc_dout_near_mid_rail_at_one_fall_fails(tmp_path, dc_run):
    names, columns = dc_record([1, -1] * 128)
    t, dout = columns[0], columns[2]
    fall = (5 + 77) * 25e-9 + 50e-12
    dout[np.abs(t - fall) < 2e-9] = 0.5 * VDD
    write_table(tmp_path / "dc.dat", names, columns)
    with pytest.raises(MeasurementError):
        post.dc(tmp_path)


def test_dc_bad_record_fails(tmp_path, dc_run):
    names, columns = dc_record([1, -1] * 128)
    path = tmp_path / "dc.dat"
    write_table(path, names, [column[:1] for column in columns])
    with pytest.raises(MeasurementError):
        post.dc(tmp_path)
    broken = [column.copy() for column in columns]
    broken[4][3000] = np.inf
    write_table(path, names, broken)
    with pytest.raises(MeasurementError):
        post.dc(tmp_path)
    broken = [column.copy() for column in columns]
    broken[0][-3:] = broken[0][-3:][::-1]
    write_table(path, names, broken)
    with pytest.raises(MeasurementError):
        post.dc(tmp_path)
    # RST never released, and released twice
    broken = [column.copy() for column in columns]
    broken[3][:] = VDD
    write_table(path, names, broken)
    with pytest.raises(MeasurementError):
        post.dc(tmp_path)
    broken[3][:] = np.where((columns[0] % 100e-9) < 50e-9, VDD, 0.0)
    write_table(path, names, broken)
    with pytest.raises(MeasurementError):
        post.dc(tmp_path)


def test_dc_one_cycle_short_fails(tmp_path, dc_run):
    write_table(tmp_path / "dc.dat", *dc_record([1, -1] * 128, extra=0))
    assert post.dc(tmp_path)["mean"] == 0
    write_table(tmp_path / "dc.dat", *dc_record([1, -1] * 127 + [1], extra=0))
    with pytest.raises(MeasurementError):
        post.dc(tmp_path)


# sine

SINE_BITS = 64 + 4096


def sine_record(bits, extra=2):
    """The dc record's timing, fast mode, with DOUT following the given decisions."""
    names, columns = dc_record(list(bits), "fast", extra=extra)
    keep = [names.index(name) for name in ("time", "v(clk)", "v(dout)", "v(rst)")]
    return [names[k] for k in keep], [columns[k] for k in keep]


@pytest.fixture(scope="module")
def ideal_bits():
    x = 0.5 * np.sin(2 * np.pi * 5 * np.arange(SINE_BITS) / 4096)
    decisions, _ = loop.run(x, SINE_BITS)
    return np.where(decisions > 0, 1, -1)


def test_sine_takes_the_4096_cycles_after_64(tmp_path, corner, ideal_bits):
    write_table(tmp_path / "sine.dat", *sine_record(ideal_bits))
    figures = post.sine(tmp_path)
    expected = spectrum.bitstream(ideal_bits[64:], 5, 156e3, 40e6)
    assert figures == pytest.approx(expected, rel=1e-9)
    assert 77 < figures["sndr_db"] < 83
    # a window a cycle early or late changes two bits, which the comparison above can see
    for shifted in (ideal_bits[63:-1], np.append(ideal_bits[65:], 1)):
        other = spectrum.bitstream(shifted, 5, 156e3, 40e6)["sndr_db"]
        assert abs(other / figures["sndr_db"] - 1) > 1e-7


def test_sine_short_record_fails(tmp_path, corner, ideal_bits):
    write_table(tmp_path / "sine.dat", *sine_record(ideal_bits[:-1], extra=0))
    with pytest.raises(MeasurementError):
        post.sine(tmp_path)


def test_sine_garbled_stream_fails(tmp_path, corner, ideal_bits):
    names, columns = sine_record(ideal_bits)
    columns[2][:] = VDD
    write_table(tmp_path / "sine.dat", names, columns)
    with pytest.raises(MeasurementError):
        post.sine(tmp_path)


# command line

def test_main_prints_each_figure(tmp_path, monkeypatch, capsys):
    write_op(tmp_path / "psrr_op.dat", [("vdd", 1.2), ("dev_ocm", 3.25e-3), ("dev_od", 1e-3), ("prerun_ocm", -8.5e-3),
                                        ("prerun_drift", 2.5e-4)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "psrr"]) == 0
    assert capsys.readouterr().out == "op_err_mv = 3.25\nprerun_ocm_mv = -8.5\nprerun_drift_mv = 0.25\n"


def test_main_fails_on_bad_data_or_usage(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "psrr"]) == 1
    assert post.main(["post", "nobench"]) == 2
    assert post.main(["post"]) == 2
    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["post", "psrr"]) == 2
    assert capsys.readouterr().out == ""


def test_missing_corner_parameter_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_table(tmp_path / "startup.dat", *startup_record())
    with pytest.raises(MeasurementError):
        post.startup(tmp_path)


def test_sine_deck_matches_the_post():
    deck = (Path(__file__).parent.parent / "benches" / "sine.sp").read_text()
    assert f".param fin = {{{post.SINE_BIN} / ({post.SINE_CYCLES} * period)}}" in deck
    assert f"(64 + {post.SINE_CYCLES} + 0.5) * period" in deck and post.SINE_SETTLING == 64
    # -6 dBFS: 0.15 V a side, 0.3 V differential against the 0.6 V full scale, on the
    # ramped common mode
    assert "VIPS inp inc sin(0 0.15 {fin})" in deck and "VINS inn inc sin(0 -0.15 {fin})" in deck
    assert "VIC inc 0 pwl(0 0 {ramp} {vcm})" in deck
    assert ".param period = 25n" in deck
    saves = [line for line in deck.splitlines() if line.startswith(".save")]
    assert saves == [".save v(clk) v(dout) v(rst)"]


@pytest.mark.parametrize("bench", ["psrr", "stab1"])
def test_ac_deck_writes_its_prerun_columns(bench):
    deck = (Path(__file__).parent.parent / "benches" / f"{bench}.sp").read_text()
    writes = [line.split() for line in deck.splitlines() if line.strip().startswith(f"wrdata {bench}_op.dat")]
    assert len(writes) == 1
    assert {"prerun_ocm", "prerun_drift"} <= set(writes[0])


def test_gain_deck_holds_the_posts_settling_limit():
    deck = (Path(__file__).parent.parent / "benches" / "gain.sp").read_text()
    assert f"let settled = abs(prerun_drift) lt {post.PRERUN_DRIFT * 1e3:g}\n" in deck
