"""Verilator build and runs of the real-number model in model/, fed by block parameters."""

import argparse
import fcntl
import hashlib
import json
import math
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import post, spectrum

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["modulator_parameters.sv", "gaussian.sv", "settling.sv", "int1.sv", "int2.sv", "comparator.sv",
           "modulator.sv", "harness.sv"]
BUILD = ROOT / "build" / "model"
BINARY = BUILD / "harness"
FULL_SCALE = 0.6

SCALARS = {
    "t_transfer_ns": "ns", "t_sample_ns": "ns",
    "cs1_f": "F", "ci1_f": "F", "cp1_f": "F", "cl1_f": "F",
    "int1_gm_s": "S", "int1_tau_ns": "ns", "int1_vdmax_v": "V",
    "int1_iomax_ua": "uA", "int1_iomax_sre_ua": "uA",
    "int1_sre_threshold_v": "V", "int1_sre_delay_ns": "ns", "int1_sre_off_delay_ns": "ns",
    "int1_out_range_v": "V", "int1_offset_mv": "mV",
    "int2_gain_db": "dB", "int2_tau_ns": "ns", "int2_iomax_ua": "uA", "int2_out_range_v": "V",
    "comp_offset_mv": "mV", "comp_min_input_mv": "mV",
    "int1_noise_v": "V", "int2_noise_v": "V",
}
TABLES = {"int1_gain": ("vo", "db"), "samp_error": ("x", "d", "v")}
REQUIRED = list(SCALARS) + list(TABLES)
# int2's capacitors, read when the file has them
OPTIONAL = {"cs2_f": "F", "cff_f": "F", "ci2_f": "F", "cp2_f": "F", "cl2_f": "F"}
NOISE = ("int1_noise_v", "int2_noise_v")

# fast mode, -6 dBFS sine on an odd bin of 65,536 cycles, 53 of 255.6 in the band
RATE = 40e6
BAND = 156e3
SNDR_CYCLES = 65536
SNDR_BIN = 53
WARMUP = 1024

# The transistor sine bench releases RST in the p1 that ends at its fifth CLK fall, so
# the model's first cycle samples the sine there.
BENCH_SINE_START = 5

LEVELS = np.round(np.arange(-90, 91) / 100, 2)
LINEARITY_CYCLES = 65536
# A mean further than this from the line through the central levels counts as overload.
OVERLOAD_FS = 0.01


class ModelError(RuntimeError):
    """The model could not be built or run, or was given bad parameters."""


def ideal_parameters():
    """A complete set with instant settling, no gain error, offset, sampling error or noise."""
    values = {
        "t_transfer_ns": 10.0, "t_sample_ns": 10.0,
        "cs1_f": 500e-15, "ci1_f": 1e-12, "cp1_f": 0.0, "cl1_f": 0.0,
        "int1_gm_s": 1.0, "int1_tau_ns": 1e-6, "int1_vdmax_v": 10.0,
        "int1_iomax_ua": 1e9, "int1_iomax_sre_ua": 1e9,
        "int1_sre_threshold_v": 10.0, "int1_sre_delay_ns": 0.0, "int1_sre_off_delay_ns": 0.0,
        "int1_out_range_v": 1000.0, "int1_offset_mv": 0.0,
        "int2_gain_db": 400.0, "int2_tau_ns": 1e-6, "int2_iomax_ua": 1e9, "int2_out_range_v": 1000.0,
        "comp_offset_mv": 0.0, "comp_min_input_mv": 0.0,
        "int1_noise_v": 0.0, "int2_noise_v": 0.0,
    }
    parameters = {name: {"value": value, "unit": SCALARS[name]} for name, value in values.items()}
    parameters["int1_gain"] = {"value": [[0.0, 400.0], [10.0, 400.0]], "unit": "V, dB"}
    parameters["samp_error"] = {"value": [[-1.0, -1, 0.0], [1.0, -1, 0.0], [-1.0, 1, 0.0], [1.0, 1, 0.0]],
                                "unit": "FS, 1, V"}
    return parameters


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is not finite: {value!r}")
    return float(value)


def columns(name, value):
    """A table given as rows ([[x, d, v], ..]) or as columns ({"x": [..], ..})."""
    names = TABLES[name]
    if isinstance(value, dict):
        if set(value) != set(names):
            raise ModelError(f"parameter {name} needs the columns {', '.join(names)}, not {sorted(value)}")
        table = [value[column] for column in names]
    elif isinstance(value, list):
        if not all(isinstance(row, list) and len(row) == len(names) for row in value):
            raise ModelError(f"parameter {name} needs rows of {len(names)} values ({', '.join(names)})")
        table = [list(column) for column in zip(*value)] if value else [[] for _ in names]
    else:
        raise ModelError(f"parameter {name} is not a table")
    if not table[0] or any(len(column) != len(table[0]) for column in table):
        raise ModelError(f"parameter {name} has no points or columns of unequal length")
    return [[number(f"{name}_{column}_{k}", item) for k, item in enumerate(values)]
            for column, values in zip(names, table)]


def flatten(parameters):
    """The "NAME VALUE" lines that model/modulator_parameters.sv reads.

    Names the model does not read are passed on when they are numbers or lists of numbers,
    and left out when they are anything else.
    """
    if not isinstance(parameters, dict):
        raise ModelError("parameters must be an object of NAME: {value, unit}")
    for name in REQUIRED:
        if name not in parameters:
            raise ModelError(f"parameter {name} is missing")
    lines = []
    for name, entry in parameters.items():
        if not isinstance(entry, dict) or "value" not in entry:
            raise ModelError(f"parameter {name} has no value")
        value = entry["value"]
        if name in TABLES:
            table = columns(name, value)
            lines.append(f"{name}_n {len(table[0])}")
            for k in range(len(table[0])):
                lines += [f"{name}_{column}_{k} {values[k]!r}" for column, values in zip(TABLES[name], table)]
        elif name in SCALARS or name in OPTIONAL or isinstance(value, (int, float)):
            lines.append(f"{name} {number(name, value)!r}")
        elif isinstance(value, list) and all(isinstance(item, (int, float)) for item in value):
            lines.append(f"{name}_n {len(value)}")
            lines += [f"{name}_{k} {number(f'{name}_{k}', item)!r}" for k, item in enumerate(value)]
    return "\n".join(lines) + "\n"


def source_digest():
    digest = hashlib.sha256()
    for name in SOURCES:
        digest.update(name.encode())
        digest.update((ROOT / "model" / name).read_bytes())
    return digest.hexdigest()


def build():
    """Build the model once into build/model/ and return the binary; later calls reuse it."""
    BUILD.mkdir(parents=True, exist_ok=True)
    stamp = BUILD / "sources.sha256"
    digest = source_digest()
    with open(BUILD / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if BINARY.exists() and stamp.exists() and stamp.read_text() == digest:
            return BINARY
        command = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-Wall", "-j", "2",
                   "--top-module", "harness",
                   "--Mdir", str(BUILD / "obj"), "-o", str(BINARY)]
        command += [str(ROOT / "model" / name) for name in SOURCES]
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError as error:
            raise ModelError("verilator is not installed") from error
        if result.returncode != 0 or not BINARY.exists():
            raise ModelError("Verilator build failed:\n" + (result.stdout + result.stderr)[-3000:])
        stamp.write_text(digest)
    return BINARY


def simulate(parameters, plusargs, cycles, trace=False):
    binary = build()
    with tempfile.TemporaryDirectory(dir=BUILD, prefix="run.") as folder:
        folder = Path(folder)
        (folder / "parameters.txt").write_text(flatten(parameters))
        command = [str(binary), f"+params={folder / 'parameters.txt'}", f"+output={folder / 'bits.txt'}"]
        command += plusargs(folder)
        if trace:
            command.append(f"+trace={folder / 'trace.txt'}")
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
        if result.returncode != 0:
            raise ModelError(f"model run failed (exit {result.returncode}):\n" + (result.stdout + result.stderr)[-2000:])
        text = (folder / "bits.txt").read_text().split()
        bits = np.array([int(word) for word in text if word in ("1", "-1")])
        if len(text) != cycles or bits.size != cycles:
            raise ModelError(f"model wrote {len(text)} decisions ({bits.size} of them +1 or -1), {cycles} expected")
        if not trace:
            return bits
        states = np.loadtxt(folder / "trace.txt", ndmin=2)
        if states.shape != (cycles, 2):
            raise ModelError(f"model trace has shape {states.shape}, ({cycles}, 2) expected")
        return bits, states[:, 0], states[:, 1]


def run(parameters, vin, seed=1, first=1, period_ns=25.0, trace=False):
    """Decisions (+1/-1) for one differential input vin (V) a cycle, from a reset.

    With trace, also int1's and int2's outputs (V) in each p1, before that cycle's transfer.
    """
    vin = np.asarray(vin, dtype=float)
    if vin.ndim != 1 or vin.size == 0:
        raise ModelError("vin must be one value a cycle")
    if not np.all(np.isfinite(vin)):
        raise ModelError("vin has non-finite values")
    if first not in (1, -1):
        raise ModelError(f"first must be 1 or -1, not {first}")

    def plusargs(folder):
        (folder / "vin.txt").write_text("".join(f"{value!r}\n" for value in vin.tolist()))
        return [f"+input={folder / 'vin.txt'}", f"+seed={int(seed)}", f"+first={first}", f"+period_ns={period_ns!r}"]

    return simulate(parameters, plusargs, vin.size, trace)


def run_dc(parameters, level, cycles, seed=1, first=1, period_ns=25.0):
    """run() for a DC input level (V) held for the given number of cycles."""
    level = number("level", level)
    return simulate(parameters, lambda folder: [f"+dc={level!r}", f"+cycles={int(cycles)}", f"+seed={int(seed)}",
                                                f"+first={first}", f"+period_ns={period_ns!r}"], int(cycles))


def sine_input(cycles=SNDR_CYCLES, signal_bin=SNDR_BIN, amplitude=0.5, warmup=WARMUP):
    """-6 dBFS by default, in volts, warmup cycles ahead of the coherent window."""
    n = np.arange(warmup + cycles)
    return amplitude * FULL_SCALE * np.sin(2 * np.pi * signal_bin * n / cycles)


def sine_bits(parameters, cycles=SNDR_CYCLES, signal_bin=SNDR_BIN, seed=1):
    return run(parameters, sine_input(cycles, signal_bin), seed=seed)[WARMUP:]


def sndr(parameters, cycles=SNDR_CYCLES, signal_bin=SNDR_BIN, seed=1):
    bits = sine_bits(parameters, cycles, signal_bin, seed)
    return spectrum.bitstream(bits, signal_bin, BAND, RATE, window="blackman_harris")


def bench_sine(parameters, seed=1):
    """SNDR with the transistor sine bench's stimulus and analysis (bin 5 of 4096 after 64
    cycles, Hann window), for a comparison with make sine."""
    n = np.arange(post.SINE_SETTLING + post.SINE_CYCLES)
    vin = 0.5 * FULL_SCALE * np.sin(2 * np.pi * post.SINE_BIN * (n + BENCH_SINE_START) / post.SINE_CYCLES)
    bits = run(parameters, vin, seed=seed)[post.SINE_SETTLING:]
    return spectrum.bitstream(bits, post.SINE_BIN, post.SIGNAL_BAND, RATE)


def without_noise(parameters):
    quiet = dict(parameters)
    for name in NOISE:
        if name in quiet:
            quiet[name] = {**quiet[name], "value": 0.0}
    return quiet


def linearity(parameters, levels=LEVELS, cycles=LINEARITY_CYCLES, seed=1, jobs=2, period_ns=25.0):
    """Mean of each DC level, the overload points and the straight line through the levels between them."""
    levels = np.asarray(levels, dtype=float)

    def mean(level):
        return float(np.mean(run_dc(parameters, level * FULL_SCALE, WARMUP + cycles, seed, period_ns=period_ns)[WARMUP:]))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        means = np.array(list(pool.map(mean, levels)))

    # overload: the first level out from the centre that misses the line through |x| <= 0.5
    centre = np.abs(levels) <= 0.5
    if np.count_nonzero(centre) < 3:
        raise ModelError("fewer than three levels within 0.5 FS, so no line can be fitted")
    slope, offset = np.polyfit(levels[centre], means[centre], 1)
    missed = np.abs(means - (slope * levels + offset)) > OVERLOAD_FS
    positive = [x for x, miss in zip(levels, missed) if x > 0 and miss]
    negative = [x for x, miss in zip(levels, missed) if x < 0 and miss]
    upper = min(positive) if positive else None
    lower = max(negative) if negative else None
    inside = (levels < (upper if upper is not None else np.inf)) & (levels > (lower if lower is not None else -np.inf))
    slope, offset = np.polyfit(levels[inside], means[inside], 1)
    deviation = means - (slope * levels + offset)
    worst = int(np.argmax(np.where(inside, np.abs(deviation), -1)))
    return {"levels": levels, "means": means, "gain": float(slope), "offset_fs": float(offset),
            "largest_deviation_fs": float(abs(deviation[worst])), "largest_deviation_at_fs": float(levels[worst]),
            "overload_positive_fs": upper, "overload_negative_fs": lower}


def read_parameter_file(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("parameters"), dict):
        raise ModelError(f"{path}: no \"parameters\" object")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kemslewmod.model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("ideal", help="print a parameter file of the ideal loop")
    for name, text in (("sndr", "SNDR of a -6 dBFS sine in fast mode"),
                       ("sine", "SNDR of the transistor sine bench's stimulus, 4096 cycles"),
                       ("linearity", "DC transfer from -0.9 to +0.9 FS")):
        command = commands.add_parser(name, help=text)
        command.add_argument("params")
        command.add_argument("--seed", type=int, default=1)
        command.add_argument("--noise-free", action="store_true", help="set int1_noise_v and int2_noise_v to zero")
    arguments = parser.parse_args(argv)

    if arguments.command == "ideal":
        print(json.dumps({"corner": "none", "slow": 0, "source": "ideal parameters, no simulation",
                          "parameters": ideal_parameters()}, indent=1))
        return 0
    try:
        data = read_parameter_file(arguments.params)
        print(f"parameters = {arguments.params} ({data.get('corner')}, slow={data.get('slow')}, {data.get('source')})")
        if data.get("slow") not in (0, 1):
            raise ModelError(f"{arguments.params}: \"slow\" must be 0 or 1")
        parameters = without_noise(data["parameters"]) if arguments.noise_free else data["parameters"]
        if arguments.noise_free:
            print("noise = none")
        start = time.perf_counter()
        if arguments.command in ("sndr", "sine"):
            if data["slow"] != 0:
                raise ModelError(f"{arguments.params}: the SNDR is measured in fast mode, and these parameters are slow")
            if arguments.command == "sndr":
                figures = sndr(parameters, seed=arguments.seed)
                print(f"sndr_cycles = {SNDR_CYCLES}")
                print(f"sndr_bin = {SNDR_BIN}")
            else:
                figures = bench_sine(parameters, seed=arguments.seed)
                print(f"sndr_cycles = {post.SINE_CYCLES}")
                print(f"sndr_bin = {post.SINE_BIN}")
            for name in ("sndr_db", "signal_dbfs", "harmonic_order", "harmonic_dbc"):
                print(f"{name} = {figures[name]:.3f}" if isinstance(figures[name], float) else f"{name} = {figures[name]}")
        else:
            figures = linearity(parameters, seed=arguments.seed, period_ns=200.0 if data["slow"] else 25.0)
            for level, value in zip(figures["levels"], figures["means"]):
                print(f"mean({level:+.2f}) = {value:+.6f}")
            for name in ("gain", "offset_fs", "largest_deviation_fs", "largest_deviation_at_fs"):
                print(f"{name} = {figures[name]:.6g}")
            for name in ("overload_positive_fs", "overload_negative_fs"):
                value = figures[name]
                print(f"{name} = {value:+.2f}" if value is not None else f"{name} = none within 0.9")
        print(f"model_seconds = {time.perf_counter() - start:.1f}")
    except (ModelError, spectrum.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
