import pytest

from rhotrim.flow import (Failed, antenna_violations, check_counts, route_violations, timing_figures,
                          unconnected_pair_ports)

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


FINAL_NETLIST = """module rhotrim_logic (clk, merged_code, partner_therm);
 input clk;
 output [3:0] merged_code;
 input [6:0] partner_therm;
""" + "".join(f" sg13g2_buf_1 input{k} (.A(partner_therm[{k}]), .X(net{k}));\n" for k in range(7)) + \
    "".join(f" sg13g2_dfrbpq_1 code{k} (.CLK(clk), .Q(merged_code[{k}]));\n" for k in range(3)) + \
    " assign merged_code[3] = net40;\nendmodule\n"


def test_pair_ports_connected(tmp_path):
    netlist = tmp_path / "6_final.v"
    netlist.write_text(FINAL_NETLIST)
    assert unconnected_pair_ports(netlist) == []
    netlist.write_text(FINAL_NETLIST.replace("(.A(partner_therm[4]), .X(net4))", "(.A(net50), .X(net4))")
                       .replace(" assign merged_code[3] = net40;\n", ""))
    assert unconnected_pair_ports(netlist) == ["partner_therm[4]", "merged_code[3]"]


def test_pair_ports_of_a_missing_or_other_netlist_fail(tmp_path):
    netlist = tmp_path / "6_final.v"
    with pytest.raises(Failed):
        unconnected_pair_ports(netlist)
    netlist.write_text(FINAL_NETLIST.replace("module rhotrim_logic", "module rhotrim_other"))
    with pytest.raises(Failed):
        unconnected_pair_ports(netlist)
