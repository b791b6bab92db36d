"""Readout bench around the real-number model (Verilator) and reset test (Icarus).

Run from the project root as `python3 -m kemslewmod.logic`; it works in SIGNOFF_DIR, or in
build/logic/ without it, and prints failures and reset_unknown.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import model

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "model" / name for name in model.SOURCES if name != "harness.sv"]
READOUT = ROOT / "rtl" / "readout.sv"
BENCH = ROOT / "tb" / "readout_tb.sv"
RESET_BENCH = ROOT / "tb" / "readout_reset_tb.sv"
SEED = 1


class LogicError(RuntimeError):
    """A bench could not be built or run, or printed no figure it could be judged by."""


def figure(text, name):
    """The one integer N of a line 'name = N' in a bench's output."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines '{name} = N' in the bench output, one expected")
    if not re.fullmatch(r"\d+", found[0]):
        raise LogicError(f"{name} = {found[0]} is not a count")
    return int(found[0])


def finished(text, name):
    """The bench's figure, when the bench reached its end with it."""
    if re.search(r"%(Error|Fatal)|^(ERROR|FATAL):", text, re.MULTILINE):
        raise LogicError("the bench stopped with an error")
    return figure(text, name)


def tool(command, log, cwd):
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True, cwd=cwd)
    except FileNotFoundError as error:
        raise LogicError(f"{command[0]} is not installed") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}:\n"
                         + (result.stdout + result.stderr)[-2000:])
    return result.stdout


def bench(folder):
    """failures of the self-checking bench around the model, with the ideal parameters."""
    sources = MODEL_SOURCES + [READOUT, BENCH]
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise LogicError("missing sources: " + ", ".join(missing))
    binary = folder / "readout_tb"
    tool(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "2", "--top-module", "readout_tb",
          "--Mdir", folder / "obj", "-o", binary] + sources, folder / "verilator.log", folder)
    parameters = folder / "parameters.txt"
    parameters.write_text(model.flatten(model.ideal_parameters()))
    output = tool([binary, f"+params={parameters}", f"+seed={SEED}"], folder / "readout_tb.log", folder)
    return finished(output, "failures")


def reset_test(folder):
    """reset_unknown of the Icarus run of the readout alone."""
    program = folder / "readout_reset_tb.vvp"
    tool(["iverilog", "-g2012", "-o", program, READOUT, RESET_BENCH], folder / "iverilog.log", folder)
    output = tool(["vvp", "-n", program], folder / "readout_reset_tb.log", folder)
    return finished(output, "reset_unknown")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        failures = bench(folder)
        unknown = reset_test(folder)
    except (LogicError, model.ModelError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
