import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = ROOT / "tests/cases"


def case(name):
    return (CASES / name).read_text()


def blocks(text):
    return re.split(r"(?m)^(?=Startpoint:)", text)[1:]


# worst slack

def test_worst_setup_slack_keeps_its_sign():
    assert flow.worst_slack(case("flow_setup.txt"), "max") == pytest.approx(-1.35)


def test_worst_slack_in_either_order():
    text = case("flow_setup.txt")
    assert flow.worst_slack("".join(reversed(blocks(text))), "max") == pytest.approx(-1.35)
    hold = blocks(case("flow_hold.txt"))
    assert flow.worst_slack("".join(hold), "min") == pytest.approx(-0.02)
    assert flow.worst_slack("".join(reversed(hold)), "min") == pytest.approx(-0.02)


def test_worst_slack_of_met_paths_only():
    met = [block for block in blocks(case("flow_setup.txt")) if "(MET)" in block]
    assert flow.worst_slack("".join(met), "max") == pytest.approx(0.29)


def test_worst_slack_refuses_the_other_path_type():
    with pytest.raises(FlowError):
        flow.worst_slack(case("flow_hold.txt"), "max")


def test_worst_slack_refuses_an_empty_report():
    with pytest.raises(FlowError):
        flow.worst_slack("", "max")
    with pytest.raises(FlowError):
        flow.worst_slack("No paths found.\n", "max")


def test_worst_slack_refuses_a_garbled_number():
    text = case("flow_setup.txt").replace("-1.3500   slack", "-1.3.500   slack")
    with pytest.raises(FlowError):
        flow.worst_slack(text, "max")


def test_worst_slack_refuses_a_path_without_slack():
    text = case("flow_setup.txt").replace("            -1.3500   slack (VIOLATED)\n", "")
    with pytest.raises(FlowError):
        flow.worst_slack(text, "max")


def test_worst_slack_refuses_a_sign_that_disagrees_with_its_verdict():
    text = case("flow_setup.txt").replace("-1.3500   slack (VIOLATED)", "1.3500   slack (VIOLATED)")
    with pytest.raises(FlowError):
        flow.worst_slack(text, "max")


def test_worst_slack_keeps_a_violation_that_rounds_to_zero():
    text = case("flow_setup.txt").replace("-1.3500   slack (VIOLATED)", "-0.0000   slack (VIOLATED)")
    assert flow.worst_slack(text, "max") == pytest.approx(-0.0001)
    assert flow.worst_slack(text, "max") < 0


# route violations

def test_route_violations_counted_from_the_report():
    assert flow.route_violations(case("flow_route_drc.txt"), case("flow_route_log.txt")) == 2


def test_clean_route():
    log = case("flow_route_log.txt").replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.route_violations("", log) == 0


def test_route_violations_refuse_a_report_that_disagrees_with_the_log():
    with pytest.raises(FlowError):
        flow.route_violations("", case("flow_route_log.txt"))
    with pytest.raises(FlowError):
        flow.route_violations(case("flow_route_drc.txt") * 2, case("flow_route_log.txt"))


def test_route_violations_refuse_a_log_without_a_count():
    with pytest.raises(FlowError):
        flow.route_violations(case("flow_route_drc.txt"), "[INFO DRT-0198] Complete detail routing.\n")


# corners

def test_liberty_of_each_corner():
    corners = flow.liberty_corners(case("flow_report_log.txt"))
    assert [Path(path).name for path in corners["slow"]] == ["sg13g2_stdcell_slow_1p08V_125C.lib"]
    assert [Path(path).name for path in corners["fast"]] == ["sg13g2_stdcell_fast_1p32V_m40C.lib"]


def test_liberty_refuses_a_missing_corner():
    text = "\n".join(line for line in case("flow_report_log.txt").splitlines() if "-corner fast" not in line)
    with pytest.raises(FlowError):
        flow.liberty_corners(text)


# derate

def test_derate_is_the_least_of_early_and_late():
    assert flow.derate_pct(case("flow_derate.txt")) == pytest.approx(5.0)


def test_derate_follows_the_smaller_side_in_both_orders():
    late = "set_timing_derate -late 1.0200\n"
    early = "set_timing_derate -early 0.9600\n"
    assert flow.derate_pct(late + early) == pytest.approx(2.0)
    assert flow.derate_pct(early + late) == pytest.approx(2.0)
    assert flow.derate_pct("set_timing_derate -late 1.0600\nset_timing_derate -early 0.9700\n") == pytest.approx(3.0)


def test_derate_missing_on_nets_counts_as_none():
    text = "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
    assert flow.derate_pct(text) == 0.0
    assert flow.derate_pct("current_design rx_ctrl\n") == 0.0


def test_derate_refuses_a_garbled_value():
    with pytest.raises(FlowError):
        flow.derate_pct("set_timing_derate -early 0.9x5\n")
    with pytest.raises(FlowError):
        flow.derate_pct("set_timing_derate 1.05\n")


# check_setup

def test_check_setup_names_under_their_warnings():
    listed = flow.unchecked(case("flow_check_setup.txt"))
    assert [item for _, item in listed] == ["clk156", "clk156", "u_line_sync.first_q[0]$_DFF_PN0_/D"]
    assert listed[-1][0] == "unconstrained endpoints"
    assert flow.unchecked("") == []


def test_check_setup_refuses_an_unknown_line():
    with pytest.raises(FlowError):
        flow.unchecked("Error: no clocks\n")


# netlist reset

def test_cell_models_lose_only_the_ifnone_lines():
    text = "specify\n\t\tifnone \n\t\t\t(posedge A => (X : A)) = (0.0,0.0);\nendspecify\n"
    assert flow.icarus_cell_models(text) == "specify\n\t\t\t(posedge A => (X : A)) = (0.0,0.0);\nendspecify\n"
    with pytest.raises(FlowError):
        flow.icarus_cell_models("specify\nendspecify\n")


def test_netlist_reset_counts_an_uncleared_flop(tmp_path):
    figures = flow.netlist_reset(CASES / "flow_netlist_unreset.v", tmp_path)
    assert figures == {"reset_unknown_bits": 1, "reset_bits_checked": 89}


def test_netlist_reset_of_a_cleared_flop(tmp_path):
    netlist = tmp_path / "cleared.v"
    netlist.write_text(case("flow_netlist_unreset.v").replace(".RESET_B(high)", ".RESET_B(rst_n)"))
    figures = flow.netlist_reset(netlist, tmp_path / "run")
    assert figures == {"reset_unknown_bits": 0, "reset_bits_checked": 89}


def test_netlist_reset_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(FlowError):
        flow.netlist_reset(tmp_path / "absent.v", tmp_path)


def test_netlist_reset_refuses_a_missing_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FlowError):
        flow.netlist_reset(CASES / "flow_netlist_unreset.v", tmp_path)
