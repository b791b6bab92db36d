import pytest

from kemslewmod import results

CONFIG = '''include = "{limits}"

[[cell]]
name = "ota1"
layout = "build/ota1.gds"

[[bench]]
name = "gain"
deck = "{gain}"

[[bench]]
name = "bench"
deck = "{other}"

[[spec]]
name = "own_row"
figure = "bench.figure_mv"
max = 50
unit = "mV"
about = "our own row"
stretch = true
'''

LIMITS = '''kind = "models"

[[spec]]
name = "gain"
figure = "gain.a0_db"
min = 50
unit = "dB"
about = "OTA gain"
'''

TABLE = '''| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA gain | at least 50 | 50.2 | dB | ss_hot slow=0 | 50.2 | 58 | met |
| our own row | at most 50 | 61 | mV | ff_cold slow=0 | 20 | 61 | missed (stretch) |
'''

VALUES = '''row,where,value,unit,netlist
gain,tt slow=0,53.2,dB,layout
gain,tt slow=1,54.8,dB,layout
gain,ss_hot slow=0,50.2,dB,layout
gain,tt slow=0 sample 1,52.0,dB,layout
own_row,tt slow=0,20,mV,schematic
own_row,tt slow=1,30,mV,schematic
own_row,ff_cold slow=0,61,mV,schematic
'''


def write_run(tmp_path, table=TABLE):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "config.toml"
    gain = tmp_path / "gain.sp"
    gain.write_text(".include $ROOT/assembly/int1.sp\n")
    other = tmp_path / "other.sp"
    other.write_text(".include $ROOT/assembly/int2.sp\n")
    config.write_text(CONFIG.format(limits=limits, gain=gain, other=other))
    run = tmp_path / "spec"
    run.mkdir()
    (run / "table.md").write_text(table)
    (run / "values.csv").write_text(VALUES)
    return config, run


def test_rows_in_order_with_typical_and_netlist(tmp_path):
    config, run = write_run(tmp_path)
    block = results.build(config, run, "abc1234")
    lines = [line for line in block.splitlines() if line.startswith("| ") and not line.startswith("| Row")]
    assert lines[0].startswith("| gain | at least 50 | 53.2 (slow=0) | 50.2 | dB | ss_hot slow=0 "
                               "| extracted ota1, the rest schematic |")
    # a lone max takes the largest typical value, and a mismatch sample never counts
    assert lines[1].startswith("| own_row | at most 50 | 30 (slow=1) | 61 | mV | ff_cold slow=0 | schematic |")
    assert "commit abc1234" in block


def test_row_missing_from_the_table_fails(tmp_path):
    config, run = write_run(tmp_path, TABLE.replace("| our own row |", "| another row |"))
    with pytest.raises(results.ResultsError):
        results.build(config, run, "abc1234")


def test_garbled_table_fails(tmp_path):
    config, run = write_run(tmp_path, TABLE.replace("| met |", ""))
    with pytest.raises(results.ResultsError):
        results.build(config, run, "abc1234")


def test_datasheet_table_matches_the_readme_rows(tmp_path):
    config, run = write_run(tmp_path)
    block = results.build_rst(config, run, "abc1234")
    assert block.startswith(results.RST_BEGIN) and block.endswith(results.RST_END)
    assert "   * - gain\n     - at least 50\n     - 53.2 (slow=0)\n     - 50.2\n" in block
    assert "``signoff run" in block and "commit abc1234" in block


def test_command_benches_need_a_description(tmp_path):
    config, run = write_run(tmp_path)
    config.write_text(config.read_text() + '\n[[bench]]\nname = "sndr"\ncommand = "true"\n')
    assert results.netlists(config)["sndr"].startswith("real-number model")
    config.write_text(config.read_text() + '\n[[bench]]\nname = "other_command"\ncommand = "true"\n')
    with pytest.raises(results.ResultsError):
        results.netlists(config)
