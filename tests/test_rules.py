import os
import pathlib
import re
import subprocess
import sys

import pytest

db = pytest.importorskip("klayout.db")

RULES = pathlib.Path(__file__).resolve().parent.parent / "layout" / "rules.py"

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
METAL1, METAL3, TOPMETAL2 = (8, 0), (30, 0), (134, 0)


def write(path, shapes):
    """shapes: (layer, x0, y0, x1, y1) in um, all in one top cell"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, *box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(RULES), str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figure(output, start):
    line = next(line for line in output.splitlines() if line.startswith(start))
    numbers = re.findall(r"(?:tie|closest) ([0-9.]+) um", line)
    return float(numbers[0])


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.03, y - 0.03, x + 1.03, y + 1.03), (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def n_active(y, reach):
    """N+ Activ beside a tie at (0, y) whose far end lies `reach` from it"""
    return [(ACTIV, 1.5, y, 1 + reach, y + 0.5)]


# latch-up tie distance
def test_latchup_far_active_fails(tmp_path):
    code, output = run(write(tmp_path / "far.gds", tie(0, 0) + n_active(0, 24)))
    assert code == 1, output
    assert figure(output, "LU.b") == pytest.approx(24.0, abs=0.02)
    assert "VIOLATION" in output


def test_latchup_near_active_passes(tmp_path):
    code, output = run(write(tmp_path / "near.gds", tie(0, 0) + n_active(0, 15)))
    assert code == 0, output
    assert figure(output, "LU.b") == pytest.approx(15.0, abs=0.02)


@pytest.mark.parametrize("lengths", [(12, 18), (18, 12)])
def test_latchup_worst_of_two(tmp_path, lengths):
    shapes = tie(0, 0) + n_active(0, lengths[0]) + tie(0, 30) + n_active(30, lengths[1])
    code, output = run(write(tmp_path / "two.gds", shapes))
    assert code == 0, output
    assert figure(output, "LU.b") == pytest.approx(18.0, abs=0.02)


def test_latchup_active_in_nwell_is_not_judged(tmp_path):
    shapes = tie(0, 0) + n_active(0, 40) + [(NWELL, 5, -1, 45, 2)]
    code, output = run(write(tmp_path / "well.gds", shapes))
    assert code == 0, output
    assert figure(output, "LU.b") == pytest.approx(4.0, abs=0.02)


def test_latchup_tie_without_contact_is_no_tie(tmp_path):
    shapes = [(ACTIV, 0, 0, 1, 1), (PSD, -0.03, -0.03, 1.03, 1.03)] + n_active(0, 5)
    code, output = run(write(tmp_path / "open.gds", shapes))
    assert code == 1, output
    assert "no tie" in output


# space beside wide metal
def wide_pair(layer, width, run, space, other=0.2):
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + other)]


def test_metal1_wide_space_fails(tmp_path):
    code, output = run(write(tmp_path / "m1.gds", wide_pair(METAL1, 0.5, 5, 0.2)))
    assert code == 1, output
    assert figure(output, "Metal1 wider than 0.3") == pytest.approx(0.2)


def test_metal1_wide_space_passes(tmp_path):
    code, output = run(write(tmp_path / "m1.gds", wide_pair(METAL1, 0.5, 5, 0.25)))
    assert code == 0, output
    assert figure(output, "Metal1 wider than 0.3") == pytest.approx(0.25)


def test_metal1_narrow_or_short_is_not_judged(tmp_path):
    shapes = wide_pair(METAL1, 0.3, 5, 0.2) + [(METAL1, 0, 10, 0.8, 10.5), (METAL1, 0, 10.7, 0.8, 10.9)]
    code, output = run(write(tmp_path / "m1.gds", shapes))
    assert code == 0, output


@pytest.mark.parametrize("spaces", [(0.23, 0.30), (0.30, 0.23)])
def test_metal1_worst_of_two(tmp_path, spaces):
    shapes = [(METAL1, 0, 0, 5, 0.5), (METAL1, 0, 0.5 + spaces[0], 5, 0.7 + spaces[0]),
              (METAL1, 0, -spaces[1] - 0.2, 5, -spaces[1])]
    code, output = run(write(tmp_path / "m1.gds", shapes))
    assert code == 0, output
    assert figure(output, "Metal1 wider than 0.3") == pytest.approx(0.23)


def test_metal3_very_wide_space_fails(tmp_path):
    code, output = run(write(tmp_path / "m3.gds", wide_pair(METAL3, 12, 12, 0.5)))
    assert code == 1, output
    assert figure(output, "Metal3 wider than 10") == pytest.approx(0.5)


def test_metal3_very_wide_space_passes(tmp_path):
    code, output = run(write(tmp_path / "m3.gds", wide_pair(METAL3, 12, 12, 0.7)))
    assert code == 0, output
    assert figure(output, "Metal3 wider than 10") == pytest.approx(0.7)


def test_topmetal2_space_fails(tmp_path):
    code, output = run(write(tmp_path / "tm2.gds", wide_pair(TOPMETAL2, 6, 60, 4, other=2)))
    assert code == 1, output
    assert figure(output, "TopMetal2") == pytest.approx(4.0)


def test_topmetal2_space_passes(tmp_path):
    code, output = run(write(tmp_path / "tm2.gds", wide_pair(TOPMETAL2, 6, 60, 5.5, other=2)))
    assert code == 0, output
    assert figure(output, "TopMetal2") == pytest.approx(5.5)


# files that can't be judged
def test_missing_file_fails(tmp_path):
    code, output = run(tmp_path / "none.gds")
    assert code == 2
    assert "no such file" in output


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    code, output = run(path)
    assert code == 2, output
    assert "not a readable layout" in output


# the planted layout slip, drawn from a patched copy of the layout script
def test_layout_slip_is_caught(tmp_path):
    root = RULES.parent.parent
    script = tmp_path / "layout" / "ota1.py"
    script.parent.mkdir()
    script.write_text((root / "layout" / "ota1.py").read_text())
    patch = subprocess.run(["patch", "-p1", "-i", str(root / "tests" / "faults" / "ota1_layout_slip.patch")],
                           cwd=tmp_path, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    gds = tmp_path / "ota1.gds"
    environment = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    drawn = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"output={gds}"],
                           cwd=root, env=environment, capture_output=True, text=True)
    assert drawn.returncode == 0 and gds.is_file(), drawn.stdout + drawn.stderr
    code, output = run(gds)
    assert code == 1, output
    assert "from a substrate tie no tie" in output
