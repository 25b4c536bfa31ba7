import pytest

from rhotrim.flow import Failed, antenna_violations, check_counts, route_violations, timing_figures

ROUTER_REPORT = """violation type: Short
    srcs: net12 net40
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2
violation type: Metal2.b
    srcs: net7
    bbox = ( 1.1, 2.2 ) - ( 1.3, 2.4 ) on Layer Metal2
"""

ROUTE_LOG = """[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
repair
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""

FINISH = """max slew violation count 0
max fanout violation count 5
max cap violation count 1
"""


def test_route_violations_counted(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(ROUTER_REPORT)
    assert route_violations(report) == 2
    report.write_text("")
    assert route_violations(report) == 0


def test_route_report_missing_fails(tmp_path):
    with pytest.raises(Failed):
        route_violations(tmp_path / "5_route_drc.rpt")


def test_last_antenna_check_is_taken(tmp_path):
    (tmp_path / "5_2_route.log").write_text(ROUTE_LOG)
    assert antenna_violations(tmp_path) == 3


def test_antenna_check_missing_fails(tmp_path):
    (tmp_path / "5_2_route.log").write_text("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(Failed):
        antenna_violations(tmp_path)


def test_check_counts(tmp_path):
    report = tmp_path / "6_finish.rpt"
    report.write_text(FINISH)
    assert check_counts(report) == {"slew": 0, "fanout": 5, "cap": 1}


def test_check_counts_garbled_fails(tmp_path):
    report = tmp_path / "6_finish.rpt"
    report.write_text(FINISH.replace("fanout violation count 5", "fanout violation count five"))
    with pytest.raises(Failed):
        check_counts(report)


def test_timing_figures_keep_sign():
    text = "timing setup_slack_ns -0.0312\ntiming hold_slack_ns 0.1731\ntiming slew_violations 0\ntiming capacitance_violations 2\n"
    figures = timing_figures(text)
    assert figures["setup_slack_ns"] == pytest.approx(-0.0312)
    assert figures["hold_slack_ns"] == pytest.approx(0.1731)
    assert figures["capacitance_violations"] == 2


def test_timing_figures_missing_or_garbled_fail():
    with pytest.raises(Failed):
        timing_figures("timing setup_slack_ns 0.2\ntiming slew_violations 0\ntiming capacitance_violations 0\n")
    with pytest.raises(Failed):
        timing_figures("timing setup_slack_ns 0.2\ntiming hold_slack_ns nan?\ntiming slew_violations 0\n"
                       "timing capacitance_violations 0\n")
