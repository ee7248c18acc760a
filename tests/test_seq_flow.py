import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import seq_flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "seq_flow"


def case(name):
    return (CASES / name).read_text()


def run_folder(tmp_path, drc="drc_clean.rpt", route="route_clean.log", slack="corner_slack.rpt",
               components="components_clean.def", metrics="report.json"):
    """A finished run laid out as the flow leaves it, from the case files."""
    stage = seq_flow.STAGE
    files = {
        tmp_path / "reports" / stage / "5_route_drc.rpt": drc,
        tmp_path / "logs" / stage / "5_2_route.log": route,
        tmp_path / "reports" / stage / "6_corner_slack.rpt": slack,
        tmp_path / "results" / stage / "6_final.def": components,
        tmp_path / "logs" / stage / "6_report.json": metrics,
    }
    for path, name in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        if name is not None:
            shutil.copy(CASES / name, path)
    return tmp_path


# detailed-route violations

def test_clean_route_has_no_violation():
    assert seq_flow.route_violations(case("drc_clean.rpt"), case("route_clean.log")) == 0


def test_violations_counted_from_the_report():
    assert seq_flow.route_violations(case("drc_ten.rpt"), case("route_ten.log")) == 10


def test_report_and_log_must_agree():
    with pytest.raises(seq_flow.ReportError, match="ends on 0"):
        seq_flow.route_violations(case("drc_ten.rpt"), case("route_clean.log"))
    with pytest.raises(seq_flow.ReportError, match="ends on 10"):
        seq_flow.route_violations(case("drc_clean.rpt"), case("route_ten.log"))


def test_log_without_a_count_fails():
    with pytest.raises(seq_flow.ReportError, match="Number of violations"):
        seq_flow.route_violations("", "[INFO DRT-0194] Start detail routing.\n")


def test_garbled_drc_report_fails():
    with pytest.raises(seq_flow.ReportError, match="unexpected line"):
        seq_flow.route_violations("violation type: Short\nbbox lost\n", case("route_clean.log"))


def test_garbled_violation_count_fails():
    with pytest.raises(seq_flow.ReportError, match="not a number"):
        seq_flow.route_violations("", "[INFO DRT-0199]   Number of violations = O.\n")


# slack at the slow and fast corners

def test_corner_slack_known_answer():
    slack = seq_flow.corner_slack(case("corner_slack.rpt"))
    assert slack[("slow", "setup")] == pytest.approx(3.2303)
    assert slack[("fast", "hold")] == pytest.approx(0.1150)
    assert seq_flow.worst(slack, "setup") == pytest.approx(3.2303)
    assert seq_flow.worst(slack, "hold") == pytest.approx(0.1150)


@pytest.mark.parametrize("slow, fast", [(-0.25, 0.5), (0.5, -0.25)])
def test_worst_of_two_corners_in_both_orders(slow, fast):
    text = f"slow setup {slow}\nslow hold 1.0\nfast setup {fast}\nfast hold 2.0\n"
    slack = seq_flow.corner_slack(text)
    assert seq_flow.worst(slack, "setup") == pytest.approx(-0.25)
    assert seq_flow.worst(slack, "hold") == pytest.approx(1.0)


def test_missing_corner_fails():
    with pytest.raises(seq_flow.ReportError, match="fast hold"):
        seq_flow.corner_slack("slow setup 1\nslow hold 1\nfast setup 1\n")


@pytest.mark.parametrize("value", ["3.2x", "nan", "-"])
def test_garbled_slack_fails(value):
    with pytest.raises(seq_flow.ReportError):
        seq_flow.corner_slack(f"slow setup {value}\nslow hold 1\nfast setup 1\nfast hold 1\n")


def test_unconstrained_corner_fails():
    with pytest.raises(seq_flow.ReportError, match="unconstrained"):
        seq_flow.corner_slack("slow setup 1e30\nslow hold 1\nfast setup 1\nfast hold 1\n")


# decap cells in the routed design

def test_no_decap_in_fill_cells_only():
    assert seq_flow.decap_cells(case("components_clean.def")) == 0


def test_decap_cells_counted():
    assert seq_flow.decap_cells(case("components_decap.def")) == 3


def test_component_count_must_match():
    text = case("components_clean.def").replace("COMPONENTS 6 ;", "COMPONENTS 7 ;")
    with pytest.raises(seq_flow.ReportError, match="declares 7"):
        seq_flow.decap_cells(text)


def test_def_without_components_fails():
    with pytest.raises(seq_flow.ReportError, match="COMPONENTS"):
        seq_flow.decap_cells("VERSION 5.8 ;\nDESIGN menca_seq ;\nEND DESIGN\n")


# the whole run folder

def test_figures_of_a_run(tmp_path):
    values = seq_flow.figures(run_folder(tmp_path))
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(3.2303)
    assert values["hold_slack_ns"] == pytest.approx(0.1150)
    assert values["decap_cells"] == 0


@pytest.mark.parametrize("missing", ["drc", "route", "slack", "components", "metrics"])
def test_missing_report_fails(tmp_path, capsys, missing):
    folder = run_folder(tmp_path, **{missing: None})
    assert seq_flow.main(["--read", str(folder)]) == 1
    assert "missing" in capsys.readouterr().err


def test_slack_must_agree_with_the_flow(tmp_path):
    slack = tmp_path / "other.rpt"
    slack.write_text("slow setup 2.2303\nslow hold 0.2706\nfast setup 4.2703\nfast hold 0.1150\n")
    folder = run_folder(tmp_path / "run")
    shutil.copy(slack, folder / "reports" / seq_flow.STAGE / "6_corner_slack.rpt")
    with pytest.raises(seq_flow.ReportError, match="differs"):
        seq_flow.figures(folder)


def test_main_prints_the_figures(tmp_path, capsys):
    assert seq_flow.main(["--read", str(run_folder(tmp_path))]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["route_violations"] == "0"
    assert lines["decap_cells"] == "0"
    assert float(lines["setup_slack_ns"]) == pytest.approx(3.2303)
