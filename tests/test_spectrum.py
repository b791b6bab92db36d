import math

import numpy as np
import pytest

from kemslewmod import loop, spectrum
from kemslewmod.waveform import MeasurementError

RATE = 40e6
BAND = 156e3
COUNT = 4096
BIN = 5


def sine(amplitude=0.5, bin_number=BIN, count=COUNT, phase=0.3):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * bin_number * n / count + phase)


def expected_sndr(amplitude, sigma):
    # white noise of variance sigma**2 puts 2 * BAND / RATE of it in the band
    return 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 * 2 * BAND / RATE))


def mean_sndr(amplitude, sigma, seeds=32):
    # mean noise power over the seeds, not mean dB, which would read high
    ratios = []
    for seed in range(seeds):
        noise = np.random.default_rng(seed).normal(0.0, sigma, COUNT)
        figures = spectrum.analyse(sine(amplitude) + noise, BIN, BAND, RATE)
        ratios.append(10 ** (-figures["sndr_db"] / 10))
    return -10 * math.log10(np.mean(ratios))


# known answers

def test_pure_sine_level():
    figures = spectrum.analyse(sine() + 1e-6 * np.cos(np.arange(COUNT) * 2.1), BIN, BAND, RATE)
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)


def test_sine_with_known_noise():
    # one record reads within about 1.3 dB; 32 seeds come within 0.1 dB
    assert mean_sndr(0.5, 1e-4) == pytest.approx(expected_sndr(0.5, 1e-4), abs=0.5)
    assert mean_sndr(0.5, 1e-3) == pytest.approx(expected_sndr(0.5, 1e-3), abs=0.5)


def test_half_amplitude_is_six_db_down():
    full = spectrum.analyse(sine(0.5) + np.random.default_rng(3).normal(0, 1e-4, COUNT), BIN, BAND, RATE)
    half = spectrum.analyse(sine(0.25) + np.random.default_rng(3).normal(0, 1e-4, COUNT), BIN, BAND, RATE)
    assert full["signal_dbfs"] - half["signal_dbfs"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert full["sndr_db"] - half["sndr_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert half["signal_dbfs"] == pytest.approx(-12.04, abs=0.01)


def test_third_harmonic_in_band():
    n = np.arange(COUNT)
    third = 0.5e-3 * np.sin(2 * np.pi * 3 * BIN * n / COUNT)
    noise = np.random.default_rng(5).normal(0, 1e-6, COUNT)
    figures = spectrum.analyse(sine() + third + noise, BIN, BAND, RATE)
    assert figures["harmonic_order"] == 3
    assert figures["harmonic_dbc"] == pytest.approx(-60.0, abs=0.01)
    # the harmonic dominates the noise, so it sets the SNDR
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.05)


def test_second_harmonic_beats_a_smaller_third():
    n = np.arange(COUNT)
    second = 1e-3 * np.cos(2 * np.pi * 2 * BIN * n / COUNT)
    third = 0.2e-3 * np.sin(2 * np.pi * 3 * BIN * n / COUNT)
    figures = spectrum.analyse(sine() + second + third + 1e-7 * np.cos(n), BIN, BAND, RATE)
    assert figures["harmonic_order"] == 2
    assert figures["harmonic_dbc"] == pytest.approx(20 * math.log10(1e-3 / 0.5), abs=0.01)


def test_noise_out_of_band_is_left_out():
    n = np.arange(COUNT)
    tone = 0.1 * np.sin(2 * np.pi * 40 * n / COUNT)
    noise = np.random.default_rng(2).normal(0, 1e-4, COUNT)
    with_tone = spectrum.analyse(sine(0.4) + tone + noise, BIN, BAND, RATE)
    without = spectrum.analyse(sine(0.4) + noise, BIN, BAND, RATE)
    assert with_tone["sndr_db"] == pytest.approx(without["sndr_db"], abs=0.01)


def test_ideal_loop_bitstream():
    # ideal loop at -6 dBFS from a clean reset, first 64 decisions dropped
    x = 0.5 * np.sin(2 * np.pi * BIN * np.arange(COUNT + 64) / COUNT)
    decisions, _ = loop.run(x, x.size)
    figures = spectrum.bitstream(decisions[64:].astype(int), BIN, BAND, RATE)
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)
    assert 77 < figures["sndr_db"] < 83


# bad input

def test_garbled_stream_fails():
    x = 0.5 * np.sin(2 * np.pi * BIN * np.arange(COUNT) / COUNT)
    bits = np.where(loop.run(x, COUNT)[0] > 0, 1, -1)
    bits[100] = 0
    with pytest.raises(MeasurementError):
        spectrum.bitstream(bits, BIN, BAND, RATE)
    samples = sine()
    samples[7] = np.nan
    with pytest.raises(MeasurementError):
        spectrum.analyse(samples, BIN, BAND, RATE)
    with pytest.raises(MeasurementError):
        spectrum.analyse(2.5 * sine(), BIN, BAND, RATE)


def test_short_or_incoherent_stream_fails():
    with pytest.raises(MeasurementError):
        spectrum.analyse(sine(count=40), BIN, BAND, RATE)
    # 4000 samples share a factor with bin 5, and 1024 put bin 5 past the band edge
    with pytest.raises(MeasurementError):
        spectrum.analyse(sine(count=4000), BIN, BAND, RATE)
    with pytest.raises(MeasurementError):
        spectrum.analyse(sine(count=1024), BIN, BAND, RATE)


def test_sine_off_its_bin_fails():
    noise = np.random.default_rng(1).normal(0, 1e-4, COUNT)
    with pytest.raises(MeasurementError):
        spectrum.analyse(sine(bin_number=9) + noise, BIN, BAND, RATE)
    with pytest.raises(MeasurementError):
        spectrum.analyse(noise, BIN, BAND, RATE)


# 7-term Blackman-Harris on 65,536 points, as the model's SNDR uses it

LONG = 65536
LONG_BIN = 53
WINDOW = "blackman_harris"


def long_sine(amplitude=0.5, bin_number=LONG_BIN, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_number * np.arange(LONG) / LONG + phase)


def long_sndr(samples):
    return spectrum.analyse(samples, LONG_BIN, BAND, RATE, window=WINDOW)


def test_blackman_harris_keeps_a_sine_in_thirteen_bins():
    power = spectrum.power_spectrum(long_sine(), WINDOW)
    main = power[LONG_BIN - 6:LONG_BIN + 7]
    assert np.sum(main) == pytest.approx(0.125, rel=1e-9)
    # the ideal loop puts about -116 dBFS into each in-band bin, far above this leakage
    assert np.sum(power) - np.sum(main) < 1e-20


def test_blackman_harris_sine_with_known_noise():
    ratios = []
    for seed in range(8):
        noise = np.random.default_rng(seed).normal(0.0, 1e-4, LONG)
        ratios.append(10 ** (-long_sndr(long_sine() + noise)["sndr_db"] / 10))
    assert -10 * math.log10(np.mean(ratios)) == pytest.approx(expected_sndr(0.5, 1e-4), abs=0.3)


def test_blackman_harris_shaped_noise():
    # second-order shaped white noise, made periodic in the record, against its integral over the band
    sigma = 0.3
    frequency = np.linspace(0, BAND, 200001)
    in_band = sigma ** 2 * np.trapezoid((2 * np.sin(np.pi * frequency / RATE)) ** 4, frequency) * 2 / RATE
    ratios = []
    for seed in range(4):
        white = np.random.default_rng(seed).normal(0.0, sigma, LONG)
        samples = long_sine() + white - 2 * np.roll(white, 1) + np.roll(white, 2)
        ratios.append(10 ** (-long_sndr(samples / np.max(np.abs(samples)))["sndr_db"] / 10))
    assert -10 * math.log10(np.mean(ratios)) == pytest.approx(10 * math.log10(0.125 / in_band), abs=0.5)


def test_blackman_harris_counts_a_harmonic_in_band():
    n = np.arange(LONG)
    third = 0.5e-4 * np.sin(2 * np.pi * 3 * LONG_BIN * n / LONG)
    noise = np.random.default_rng(5).normal(0, 1e-7, LONG)
    figures = long_sndr(long_sine() + third + noise)
    assert figures["harmonic_order"] == 3
    assert figures["harmonic_dbc"] == pytest.approx(-80.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(80.0, abs=0.05)


def test_blackman_harris_catches_half_the_amplitude():
    noise = np.random.default_rng(3).normal(0, 1e-4, LONG)
    full = long_sndr(long_sine(0.5) + noise)
    half = long_sndr(long_sine(0.25) + noise)
    assert full["signal_dbfs"] - half["signal_dbfs"] == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert full["sndr_db"] - half["sndr_db"] == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_blackman_harris_ideal_loop():
    x = 0.5 * np.sin(2 * np.pi * LONG_BIN * np.arange(LONG + 1024) / LONG)
    decisions, _ = loop.run(x, x.size)
    figures = spectrum.bitstream(decisions[1024:].astype(int), LONG_BIN, BAND, RATE, window=WINDOW)
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(85.76, abs=0.01)


def test_blackman_harris_garbled_stream_fails():
    x = 0.5 * np.sin(2 * np.pi * LONG_BIN * np.arange(LONG) / LONG)
    bits = loop.run(x, LONG)[0].astype(int)
    bits[1000] = 0
    with pytest.raises(MeasurementError):
        spectrum.bitstream(bits, LONG_BIN, BAND, RATE, window=WINDOW)
    # a sine too close to DC or to the band edge for its thirteen bins
    with pytest.raises(MeasurementError):
        spectrum.analyse(long_sine(bin_number=13), 13, BAND, RATE, window=WINDOW)
    with pytest.raises(MeasurementError):
        spectrum.analyse(long_sine(bin_number=251), 251, BAND, RATE, window=WINDOW)
    with pytest.raises(MeasurementError):
        spectrum.analyse(long_sine(), LONG_BIN, BAND, RATE, window="flat")
