"""Datasheet plots, made from fresh runs of the project's benches.

Run from the project root as `python3 -m kemslewmod.plots` after `make layout`. It writes
doc/plots/settle_tt.png: int1's differential output through the full-scale step of the
settle bench at typical in fast mode, with the enhancer on and off, on ota1's extracted
netlist. `python3 -m kemslewmod.plots spectrum FILE` writes doc/plots/spectrum_<corner>.png,
the real-number model's output spectrum for the -6 dBFS sine of the SNDR measurement, from
the parameter file FILE.
"""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import model, spectrum  # noqa: E402
from .waveform import column, crossings, read_table  # noqa: E402

CONFIG = "signoff/kemslewmod.toml"
OUT = Path("doc/plots")


def settle_run(sre):
    folder = Path(f"build/plots/settle_sre{sre}")
    # signoff sim exits non-zero whenever a row misses (settling with the enhancer off, say),
    # so the run is judged by the data it left
    subprocess.run(["signoff", "sim", CONFIG, "settle", "-j", "1", "--samples", "0", "--corner", "tt",
                    "--at", "slow=0", "--at", f"sre={sre}", "--out", str(folder)])
    found = sorted(folder.glob("spec/settle/*/settle.dat"))
    if len(found) != 1:
        raise SystemExit(f"{folder}: expected one settle.dat, found {len(found)}")
    return read_table(found[0])


def spectrum_figure(bits, path, title, signal_bin=model.SNDR_BIN, band=model.BAND, rate=model.RATE):
    figures = spectrum.bitstream(bits, signal_bin, band, rate, window="blackman_harris")
    power = spectrum.power_spectrum(np.asarray(bits, dtype=float), "blackman_harris")
    frequency = np.arange(power.size) * rate / len(bits)
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.semilogx(frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-20)), linewidth=0.5)
    axes.axvline(band, color="gray", linewidth=0.8)
    axes.text(band * 1.1, -20, "156 kHz", color="gray")
    axes.set_xlim(frequency[1], rate / 2)
    axes.set_ylim(-180, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power a bin (dBFS)")
    axes.set_title(f"{title}\nSNDR {figures['sndr_db']:.1f} dB, signal {figures['signal_dbfs']:.2f} dBFS,"
                   f" 7-term Blackman-Harris, {len(bits)} points", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return figures


def spectrum_plot(parameter_file):
    data = model.read_parameter_file(parameter_file)
    bits = model.sine_bits(data["parameters"])
    OUT.mkdir(parents=True, exist_ok=True)
    corner = data.get("corner", "unknown")
    title = f"real-number model, -6 dBFS sine, {corner}, fast mode, parameters from block runs"
    return spectrum_figure(bits, OUT / f"spectrum_{corner}.png", title)


def gain_plot(parameter_files):
    """int1's incremental gain against its differential output level, one curve a parameter file."""
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for path in parameter_files:
        data = model.read_parameter_file(path)
        curve = np.array(data["parameters"]["int1_gain"]["value"], dtype=float)
        axes.plot(curve[:, 0], curve[:, 1], marker=".", label=data.get("corner", path))
    axes.axhline(50, color="gray", linewidth=0.8)
    axes.set_xlabel("O1P - O1N (V)")
    axes.set_ylabel("incremental gain (dB)")
    axes.set_title("ota1 in int1's integrating phase, fast mode (block runs, ota1 extracted)", fontsize=9)
    axes.legend()
    figure.tight_layout()
    OUT.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUT / "gain_curve.png", dpi=80)
    plt.close(figure)


def startup_plot(data_file):
    """Both integrators' output common modes from the supply ramp, from a startup bench run."""
    table = read_table(Path(data_file))
    t = column(table, "time")
    vcm = column(table, "v(vcm)")
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for name, label in (("cm1", "int1"), ("cm2", "int2")):
        axes.plot(t * 1e6, (column(table, name) - vcm) * 1e3, linewidth=0.6, label=label)
    for band in (-30, 30):
        axes.axhline(band, color="gray", linewidth=0.8)
    axes.set_ylim(-150, 150)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("output common mode - VCM (mV)")
    axes.set_title(f"start-up from the supply ramp, {Path(data_file).parent.name} (startup bench, ota1 extracted)",
                   fontsize=9)
    axes.legend()
    figure.tight_layout()
    OUT.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUT / "startup_cm.png", dpi=80)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["spectrum"]:
        if len(argv) != 2:
            raise SystemExit("usage: python3 -m kemslewmod.plots spectrum PARAMETER_FILE")
        spectrum_plot(argv[1])
        return 0
    if argv[:1] == ["gain"]:
        if len(argv) < 2:
            raise SystemExit("usage: python3 -m kemslewmod.plots gain PARAMETER_FILE...")
        gain_plot(argv[1:])
        return 0
    if argv[:1] == ["startup"]:
        if len(argv) != 2:
            raise SystemExit("usage: python3 -m kemslewmod.plots startup STARTUP_DAT")
        startup_plot(argv[1])
        return 0
    OUT.mkdir(parents=True, exist_ok=True)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for sre, style in ((1, "-"), (0, "--")):
        table = settle_run(sre)
        t = column(table, "time")
        clock = column(table, "v(clk)")
        falls = crossings(t, clock, 0.6, -1)
        rises = crossings(t, clock, 0.6, 1)
        lows = [(fall, rises[rises > fall][0]) for fall in falls if np.any(rises > fall)]
        shortest = min(end - start for start, end in lows)
        start, end = [low for low in lows if low[1] - low[0] > 1.5 * shortest][-1]
        window = (t >= start - 2e-9) & (t <= start + 20e-9)
        label = "enhancer on" if sre else "enhancer off"
        upper.plot((t[window] - start) * 1e9, column(table, "od")[window], style, label=label)
        final = np.interp(end, t, column(table, "od"))
        error = np.abs(column(table, "od")[window] - final)
        lower.semilogy((t[window] - start) * 1e9, np.maximum(error, 1e-6), style, label=label)
    lower.axhline(0.6e-3, color="gray", linewidth=0.8)
    upper.set_ylabel("O1P - O1N (V)")
    lower.set_ylabel("|error| (V)")
    lower.set_xlabel("time from the CLK fall (ns)")
    upper.legend()
    upper.set_title("int1 step of 0.6 V, tt, fast mode (ota1 extracted)")
    figure.tight_layout()
    figure.savefig(OUT / "settle_tt.png", dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
