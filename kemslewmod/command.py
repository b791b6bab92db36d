"""Command benches of the real-number model: `model` (against the transistors) and `sndr`.

signoff runs `python3 -m kemslewmod.command model|sndr` from the project root, once a corner,
with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and the row parameters set. Each run
extracts the model's parameters at its own corner (kemslewmod.params) and prints figures.
"""

import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import measure, model, params, post, spice
from .waveform import MeasurementError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
DC_DECK = ROOT / "benches" / "dc.sp"


def extract(directory):
    corner = spice.environment("corner")
    slow = float(spice.environment("slow")) > 0.5
    data = params.extract(directory, corner, slow)
    (directory / "params.json").write_text(json.dumps(data, indent=1) + "\n")
    return data


def transistor_dc(directory, slow, xin):
    """The sign-off dc deck on this run's header and netlist; its decisions after RST release."""
    title, _, body = DC_DECK.read_text().partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    if ".control\n" not in body:
        raise MeasurementError(f"{DC_DECK}: no control section")
    body = body.replace(".control\n", ".control\nset num_threads=1\n", 1)
    body = body.replace("\n.endc", "\necho \"dc_done = 1\"\n.endc", 1)
    deck = directory / "dc.sp"
    deck.write_text("\n".join([title,
                               f".include {spice.environment('header')}",
                               f".include {spice.environment('netlist')}",
                               f".param slow={slow} xin={xin}",
                               body]))
    spice.run(deck, timeout=3600)

    table = read_table(directory / "dc.dat")
    vdd = float(spice.environment("vdd"))
    t = column(table, "time")
    release = post.one_edge(t, column(table, "v(rst)"), vdd / 2, -1, "RST release")
    bits, _ = measure.sample_bits(t, column(table, "v(clk)"), column(table, "v(dout)"), vdd, release,
                                  post.WINDOW_CYCLES)
    return np.asarray(bits, dtype=float)


def agreement(directory):
    """256-cycle bitstream mean of the model minus the transistors', same DC input, from reset.

    The first counted decision is taken in the p1 of RST release, from integrators still held
    at zero, so the comparator's state in reset decides it. The model has no reset-phase
    comparator, so it starts from the transistors' first decision.
    """
    slow = int(float(spice.environment("slow")))
    xin = float(spice.environment("xin"))
    data = extract(directory)
    bits = transistor_dc(directory, slow, xin)
    decisions = model.run_dc(data["parameters"], xin * model.FULL_SCALE, bits.size, first=int(bits[0]),
                             period_ns=200.0 if slow else 25.0)
    transistors = measure.bitstream_mean(bits)
    modelled = float(np.mean(decisions))
    return {"transistor_mean": transistors, "model_mean": modelled, "mean_diff": modelled - transistors,
            "first_decision": int(bits[0])}


def sndr(directory):
    """SNDR of the model with this corner's parameters, and the same without the noise estimate."""
    data = extract(directory)
    if data["slow"]:
        raise MeasurementError("the SNDR rows are in the fast mode")
    figures = model.sndr(data["parameters"])
    quiet = json.loads(json.dumps(data["parameters"]))
    for name in ("int1_noise_v", "int2_noise_v"):
        quiet[name]["value"] = 0.0
    noise_free = model.sndr(quiet)
    return {"sndr_db": figures["sndr_db"], "signal_dbfs": figures["signal_dbfs"],
            "harmonic_order": figures["harmonic_order"], "harmonic_dbc": figures["harmonic_dbc"],
            "sndr_noise_free_db": noise_free["sndr_db"], "harmonic_noise_free_dbc": noise_free["harmonic_dbc"],
            "int1_noise_uv": data["parameters"]["int1_noise_v"]["value"] * 1e6}


def main(argv):
    commands = {"model": agreement, "sndr": sndr}
    if len(argv) != 2 or argv[1] not in commands:
        print("usage: python3 -m kemslewmod.command model|sndr", file=sys.stderr)
        return 2
    started = time.process_time()
    try:
        directory = Path(spice.environment("dir"))
        figures = commands[argv[1]](directory)
    except (MeasurementError, model.ModelError, OSError, KeyError, ValueError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
