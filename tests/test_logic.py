import pytest

from kemslewmod import logic

VERILATOR_END = ("windows = 66\nsettled_windows = 30\nfailures = {}\n- tb/readout_tb.sv:176: Verilog $finish\n"
                 "- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28\n")
ICARUS_END = "checks = 2405\nreset_unknown = {}\ntb/readout_reset_tb.sv:63: $finish called at 30082250 (1ps)\n"


@pytest.mark.parametrize("count", [0, 1, 38749])
def test_failures_are_read(count):
    assert logic.finished(VERILATOR_END.format(count), "failures") == count


@pytest.mark.parametrize("count", [0, 12])
def test_reset_unknown_is_read(count):
    assert logic.finished(ICARUS_END.format(count), "reset_unknown") == count


@pytest.mark.parametrize("text", [
    "windows = 66\n",
    VERILATOR_END.format(0) + "failures = 0\n",
    VERILATOR_END.format("-1"),
    VERILATOR_END.format("3.5"),
    VERILATOR_END.format("x"),
    VERILATOR_END.format(""),
    "%Error: tb/readout_tb.sv:80: model: parameter int1_tau_ns is missing\n" + VERILATOR_END.format(0),
    "[0] %Fatal: model/int1.sv:30: model: parameter int1_gm_s is missing\n",
    "ERROR: tb/readout_reset_tb.sv:40: bad\n" + ICARUS_END.format(0),
])
def test_a_missing_or_garbled_failures_line_fails(text):
    with pytest.raises(logic.LogicError):
        logic.finished(text, "failures")


def test_reset_unknown_is_not_read_from_the_failures_line():
    with pytest.raises(logic.LogicError):
        logic.finished(VERILATOR_END.format(0), "reset_unknown")


def test_a_missing_tool_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="not installed"):
        logic.tool(["no-such-simulator-here", "-V"], tmp_path / "log", tmp_path)


def test_a_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "BENCH", tmp_path / "readout_tb.sv")
    with pytest.raises(logic.LogicError, match="missing sources"):
        logic.bench(tmp_path)
