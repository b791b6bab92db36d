import numpy as np
import pytest


def write_table(path, names, columns):
    """A table as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
