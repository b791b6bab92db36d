"""Batch ngspice runs of our own decks inside a command bench's run folder."""

import math
import os
import re
import subprocess
from pathlib import Path

from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURES = ("error", "timestep too small", "singular matrix", "without convergence", "aborted",
            "interrupted", "fatal")


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if not value:
        raise MeasurementError(f"SIGNOFF_{name.upper()} is not set")
    return value


def deck(template, directory, name, **values):
    """Write a deck from benches/blocks/TEMPLATE into directory, with the run's header and
    netlist in front of it and each {{KEY}} marker replaced by its value."""
    text = (ROOT / "benches" / "blocks" / template).read_text()
    title, _, body = text.partition("\n")
    for key, value in values.items():
        marker = "{{" + key + "}}"
        if marker not in body:
            raise MeasurementError(f"{template}: no {marker} to fill")
        body = body.replace(marker, str(value))
    body = body.replace("$ROOT", str(ROOT))
    if "{{" in body:
        raise MeasurementError(f"{template}: a marker is left unfilled")
    lines = [title,
             f".include {environment('header')}",
             f".include {environment('netlist')}",
             body]
    path = Path(directory) / name
    path.write_text("\n".join(lines))
    return path


def run(path, timeout=900):
    """Run one deck in batch mode and return its log text and the figures it echoed.

    A run fails on a non-zero exit, on an error line in its log, on a time-out, or when it
    echoed nothing."""
    path = Path(path)
    log = path.with_suffix(".log")
    environment_copy = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "-o", log.name, path.name], cwd=path.parent,
                              env=environment_copy, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{path.name}: ngspice ran out of its {timeout} s") from None
    text = log.read_text(errors="replace") if log.is_file() else ""
    if done.returncode != 0:
        raise MeasurementError(f"{path.name}: ngspice exited with {done.returncode}\n{tail(text)}")
    return text, figures_of(text, path.name)


def figures_of(text, deck_name):
    """The "name = value" lines of a log; an error line or an empty log fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
            continue
        lowered = line.lower()
        if lowered.startswith(("circuit:", "note:")):
            continue
        if any(word in lowered for word in FAILURES):
            raise MeasurementError(f"{deck_name}: {line.strip()}")
    if not figures:
        raise MeasurementError(f"{deck_name}: the run printed no figure\n{tail(text)}")
    return figures


def number(figures, name, deck_name):
    if name not in figures:
        raise MeasurementError(f"{deck_name}: no {name} in the log")
    try:
        value = float(figures[name])
    except ValueError:
        raise MeasurementError(f"{deck_name}: {name} = {figures[name]} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{deck_name}: {name} = {figures[name]} is not finite")
    return value


def tail(text, lines=15):
    return "\n".join(text.splitlines()[-lines:])
