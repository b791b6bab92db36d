import pathlib
import re

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
PRERUN = BENCHES / "prerun.inc"


def sections(text):
    netlist, control = text.split(".control", 1)
    return netlist, control.split(".endc", 1)[0]


def element_names(netlist):
    return {line.split()[0].lower() for line in netlist.splitlines()
            if line.strip() and line[0].isalpha()}


@pytest.mark.parametrize("bench", ["gain", "stab1"])
def test_every_closure_path_the_control_moves_is_in_the_netlist(bench):
    netlist, control = sections(PRERUN.read_text())
    own = (BENCHES / f"{bench}.sp").read_text().split(".control", 1)[0]
    elements = element_names(netlist) | element_names(own)
    moved = set()
    for names in re.findall(r"^foreach path (.+)$", control, re.MULTILINE):
        moved.update(names.split())
    moved.update(re.findall(r"^alter (\w+) ", control, re.MULTILINE))
    moved.update(re.findall(r"@(\w+)\[", control))
    assert moved, "the pre-run's control moves no element"
    assert moved <= elements, sorted(moved - elements)


def test_the_loops_are_closed_as_they_were_opened():
    _, control = sections(PRERUN.read_text())
    opened = control.index("run\n")
    for name in ("lhp", "lhn", "lhp2", "lhn2", "lfs2", "rhp", "rhn", "rhp2", "rhn2", "rfs2",
                 "rkp", "rkn", "rkp2", "rkn2"):
        closes = [match.start() for match in re.finditer(rf"\b{name}\b", control)]
        assert any(position > opened for position in closes), name


@pytest.mark.parametrize("bench", ["gain", "stab1"])
def test_bench_includes_the_prerun_ahead_of_its_control(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    include = text.find(".include $ROOT/benches/prerun.inc")
    assert include >= 0
    assert include < text.find(".control")
    for name in ("lci", "rcm", "rcm2"):
        assert re.search(rf"^\.param {name} = ", text[:include], re.MULTILINE), name


@pytest.mark.parametrize("bench", ["gain", "stab1"])
def test_bench_repeats_no_element_of_the_prerun(bench):
    shared = element_names(sections(PRERUN.read_text())[0])
    own = element_names((BENCHES / f"{bench}.sp").read_text().split(".control", 1)[0])
    assert not own & shared, sorted(own & shared)
