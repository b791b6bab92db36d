import json
import shutil
from pathlib import Path

import pytest

from kemslewmod import flow

FIXTURES = Path(__file__).parent / "fixtures" / "flow"
LOGS = Path("logs") / flow.PLATFORM / flow.DESIGN / flow.VARIANT
REPORTS = Path("reports") / flow.PLATFORM / flow.DESIGN / flow.VARIANT


@pytest.fixture
def work(tmp_path):
    """A flow's folder holding the reports of a real run."""
    for folder, names in ((LOGS, ("6_report.json", "5_2_route.json")), (REPORTS, ("6_finish.rpt",))):
        (tmp_path / folder).mkdir(parents=True)
        for name in names:
            shutil.copy(FIXTURES / name, tmp_path / folder / name)
    # The router leaves its marker report empty when routing is clean.
    (tmp_path / REPORTS / "5_route_drc.rpt").write_text("")
    return tmp_path


def edit_json(path, **values):
    data = json.loads(path.read_text())
    data.update(values)
    path.write_text(json.dumps(data))


def test_figures_of_a_real_run(work):
    assert flow.figures(work) == {"setup_slack_ns": pytest.approx(6.26498), "hold_slack_ns": pytest.approx(0.0985594),
                                  "route_violations": 0}


def test_worst_slack_of_each_section():
    text = (FIXTURES / "6_finish.rpt").read_text()
    assert flow.worst_path_slack(text, "report_checks -path_delay max", "rpt") == pytest.approx(6.26)
    assert flow.worst_path_slack(text, "report_checks -path_delay min", "rpt") == pytest.approx(0.10)


def test_violated_slack_is_negative():
    text = ("\n=====\nfinish report_checks -path_delay min\n-----\n"
            "                                  0.40   slack (MET)\n"
            "                                 -0.25   slack (VIOLATED)\n")
    assert flow.worst_path_slack(text, "report_checks -path_delay min", "rpt") == pytest.approx(-0.25)


@pytest.mark.parametrize("text", ["\n=====\nfinish report_checks -path_delay max\n-----\nNo paths found.\n",
                                  "\n=====\nfinish report_checks -path_delay max\n-----\n   6.2x   slack (MET)\n",
                                  "no sections at all\n"])
def test_a_section_without_a_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_path_slack(text, "report_checks -path_delay max", "rpt")


def test_router_markers_are_counted():
    assert flow.drc_count("", "rpt") == 0
    markers = ("violation type: Short\n\tsrcs: net:a net:b\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
               "  violation type: Metal2 spacing\n\tsrcs: net:c\n")
    assert flow.drc_count(markers, "rpt") == 2
    with pytest.raises(flow.FlowError):
        flow.drc_count("detailed routing stopped\n", "rpt")


def test_violations_in_metrics_and_markers(work):
    edit_json(work / LOGS / "5_2_route.json", **{"detailedroute__route__drc_errors": 1})
    (work / REPORTS / "5_route_drc.rpt").write_text("violation type: Short\n\tsrcs: net:a net:b\n")
    assert flow.figures(work)["route_violations"] == 1


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json", "6_finish.rpt", "5_route_drc.rpt"])
def test_a_missing_report_fails(work, name):
    path = work / (LOGS if name.endswith(".json") else REPORTS) / name
    path.unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(work)


@pytest.mark.parametrize("value", [None, "6.2", float("nan"), True])
def test_a_bad_metric_fails(work, value):
    path = work / LOGS / "6_report.json"
    if value is None:
        data = json.loads(path.read_text())
        del data["finish__timing__hold__ws"]
        path.write_text(json.dumps(data))
    else:
        edit_json(path, **{"finish__timing__hold__ws": value})
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_garbled_json_fails(work):
    path = work / LOGS / "5_2_route.json"
    path.write_text(path.read_text()[:100])
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_metrics_and_report_that_disagree_fail(work):
    edit_json(work / LOGS / "6_report.json", **{"finish__timing__setup__ws": 5.0})
    with pytest.raises(flow.FlowError, match="setup"):
        flow.figures(work)
    edit_json(work / LOGS / "6_report.json", **{"finish__timing__setup__ws": 6.26498})
    (work / REPORTS / "5_route_drc.rpt").write_text("violation type: Short\n")
    with pytest.raises(flow.FlowError, match="routing violations"):
        flow.figures(work)


def test_a_run_at_one_corner_fails(work):
    path = work / REPORTS / "6_finish.rpt"
    path.write_text(path.read_text().replace("Corner: fast", "Corner: typ"))
    with pytest.raises(flow.FlowError, match="fast corner"):
        flow.figures(work)


def test_a_work_folder_inside_flow_home_is_refused(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError, match="inside FLOW_HOME"):
        flow.run_flow(tmp_path / "work")
