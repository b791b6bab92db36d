"""CPU seconds a clock cycle of the whole-modulator dc deck, at typical, in each mode.

Run from the project root as `python3 -m kemslewmod.timing signoff/kemslewmod.toml`.
The CPU time is that of every child process (signoff, ngspice, the post), so
it slightly overstates the simulator's own share.
"""

import re
import resource
import subprocess
import sys
from pathlib import Path

DECK = Path("benches/dc.sp")


def deck_cycles():
    """Clock cycles simulated by the dc deck: the RST prefix plus the measured window."""
    text = DECK.read_text()
    release = re.search(r"\.param release = \{([\d.]+) \* period\}", text)
    stop = re.search(r"\.param tstop = \{release \+ ([\d.]+) \* period\}", text)
    if not (release and stop):
        raise SystemExit(f"{DECK}: cannot read the run length")
    return float(release.group(1)) + float(stop.group(1))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m kemslewmod.timing CONFIG", file=sys.stderr)
        return 2
    cycles = deck_cycles()
    for slow in (0, 1):
        before = children_cpu()
        run = subprocess.run(["signoff", "sim", argv[1], "dc", "-j", "1", "--samples", "0",
                              "--corner", "tt", "--at", f"slow={slow}", "--at", "xin=0.3"], capture_output=True, text=True)
        spent = children_cpu() - before
        # signoff sim also exits non-zero when a row misses at these settings
        if "mean=" not in run.stdout:
            print(run.stdout + run.stderr, file=sys.stderr)
            print(f"slow={slow}: the dc run printed no mean", file=sys.stderr)
            return 1
        print(f"slow={slow}: {spent:.0f} CPU-s for {cycles:g} cycles, "
              f"{spent / cycles:.2f} CPU-s a cycle")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
