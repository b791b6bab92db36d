"""In-band SNDR and harmonics of a coherently sampled sine, in units of full scale."""

import math

import numpy as np

from .waveform import MeasurementError

HARMONIC_ORDERS = range(2, 10)

# minimum 7-term Blackman-Harris, sidelobes near -180 dB
BLACKMAN_HARRIS_7 = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                     0.01081174209837, 0.00077658482522, 0.00001388721735)


def cosine_window(count, coefficients):
    """Periodic sum-of-cosines window, which puts a sine on an exact bin into 2 K - 1 bins."""
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(coefficients))


def hann(count):
    """Periodic Hann window, which puts a sine on an exact bin into three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def blackman_harris(count):
    return cosine_window(count, BLACKMAN_HARRIS_7)


# window, and the bins a coherent sine spreads into on either side of its own
WINDOWS = {"hann": (hann, 1), "blackman_harris": (blackman_harris, len(BLACKMAN_HARRIS_7) - 1)}


def power_spectrum(samples, window="hann"):
    """One-sided power a bin: a sine of amplitude A sums to A**2 / 2 over its main lobe."""
    weights = WINDOWS[window][0](samples.size)
    spectrum = np.abs(np.fft.rfft(samples * weights)) ** 2 / (samples.size * np.sum(weights ** 2))
    spectrum[1:] *= 2
    if samples.size % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def folded(bin_number, count):
    bin_number %= count
    return min(bin_number, count - bin_number)


def around(spectrum, center, width=1):
    return float(np.sum(spectrum[max(center - width, 0):center + width + 1]))


def analyse(samples, signal_bin, band, rate, window="hann"):
    """SNDR in dB over [0, band], signal level in dBFS and the largest in-band harmonic.

    samples are in units of full scale (a bitstream of +1 and -1 is one), taken
    at rate, with the sine on bin signal_bin. The noise floor a bin is the mean of
    the in-band bins away from DC, the signal and its harmonics, scaled to the
    whole band. The harmonics in the band add to it, so the SNDR includes them.
    The model's SNDR uses window="blackman_harris", whose sidelobes near -180 dB
    keep any leakage far below the loop's noise floor.
    """
    if window not in WINDOWS:
        raise MeasurementError(f"unknown window {window!r}")
    # DC spreads into bins 0 to width, like the sine
    width = WINDOWS[window][1]
    first = width + 1
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 64:
        raise MeasurementError(f"{samples.size} samples, 64 or more expected")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("non-finite samples")
    if np.any(np.abs(samples) > 1):
        raise MeasurementError("samples beyond full scale")
    count = samples.size
    if math.gcd(signal_bin, count) != 1:
        raise MeasurementError(f"bin {signal_bin} of {count} is not coherent (common factor)")
    band_bins = band * count / rate
    if not first + width < signal_bin < band_bins - width:
        raise MeasurementError(f"bin {signal_bin} is not inside the band of {band_bins:.1f} bins")
    last = int(math.floor(band_bins))
    if last > count // 2:
        raise MeasurementError("band beyond half the rate")

    spectrum = power_spectrum(samples, window)
    in_band = np.arange(first, last + 1)
    largest = int(in_band[np.argmax(spectrum[in_band])])
    if largest != signal_bin:
        raise MeasurementError(f"largest in-band bin is {largest}, not the signal's {signal_bin}")
    signal = around(spectrum, signal_bin, width)

    harmonics = []
    for order in HARMONIC_ORDERS:
        bin_number = folded(order * signal_bin, count)
        if first <= bin_number <= last and abs(bin_number - signal_bin) > 2 * width:
            harmonics.append((around(spectrum, bin_number, width), order, bin_number))
    if not harmonics:
        raise MeasurementError("no harmonic falls in the band")

    taken = [signal_bin] + [bin_number for _, _, bin_number in harmonics]
    floor_bins = [k for k in in_band if all(abs(k - center) > width for center in taken)]
    if len(floor_bins) < 3:
        raise MeasurementError(f"{len(floor_bins)} in-band bins left for the noise floor, 3 or more expected")
    floor = float(np.mean(spectrum[floor_bins]))

    # Each harmonic counts with the noise floor of its own bins taken out, so the
    # band's noise is not counted twice.
    distortion = sum(power - (2 * width + 1) * floor for power, _, _ in harmonics)
    noise = floor * band_bins + distortion
    if not noise > 0:
        raise MeasurementError("no noise in the band, so the stream is not a measurement")
    harmonic, order, _ = max(harmonics)
    return {"sndr_db": 10 * math.log10(signal / noise),
            "signal_dbfs": 10 * math.log10(signal / 0.5),
            "harmonic_order": order,
            "harmonic_dbc": 10 * math.log10(max(harmonic, 1e-30) / signal)}


def bitstream(bits, signal_bin, band, rate, window="hann"):
    """analyse() for a stream of decisions, which must all be +1 or -1."""
    bits = np.asarray(bits)
    if bits.size and not np.all(np.isin(bits, (-1, 1))):
        raise MeasurementError("bits must be +1 or -1")
    return analyse(bits, signal_bin, band, rate, window)
