from pathlib import Path

import pytest

from flow import reports, spice_netlist

CASES = Path(__file__).resolve().parent / "cases"
KIT = Path(__file__).resolve().parent / "fixtures" / "flow_kit.spice"


def case(name):
    return (CASES / name).read_text()


def test_figures_take_the_worst_corner_of_each_check():
    figures = reports.figures(case("flow_final.log"), "")
    assert figures["setup_slack_ns"] == pytest.approx(8.8187)
    assert figures["hold_slack_ns"] == pytest.approx(0.1065)
    assert figures["setup_slack_fast_ns"] == pytest.approx(9.4609)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.4136)
    assert figures["violations"] == 0
    assert figures["cells"] == 51


def test_figures_with_the_corners_swapped_and_a_negative_hold_slack():
    figures = reports.figures(case("flow_final_swapped.log"), case("flow_route_drc.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(8.8187)
    assert figures["hold_slack_ns"] == pytest.approx(-0.052)
    assert figures["drc_violations"] == 3
    assert figures["antenna_violations"] == 2
    assert figures["violations"] == 5


def test_drc_report_counts_each_violation_once():
    assert reports.count_drc(case("flow_route_drc.rpt")) == 3
    assert reports.count_drc("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(reports.ReportError):
        reports.count_drc(case("flow_route_drc_garbled.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(reports.ReportError, match="unparsed"):
        reports.figures(case("flow_final_garbled.log"), "")


def test_unconstrained_corner_fails():
    with pytest.raises(reports.ReportError, match="no constrained hold path at fast"):
        reports.figures(case("flow_final_unconstrained.log"), "")


def test_missing_corner_or_count_fails():
    text = case("flow_final.log")
    without_fast_hold = "\n".join(line for line in text.splitlines() if line != "slack hold fast 0.1065")
    with pytest.raises(reports.ReportError, match="hold at fast"):
        reports.figures(without_fast_hold, "")
    without_antennas = "\n".join(line for line in text.splitlines() if not line.startswith("antenna"))
    with pytest.raises(reports.ReportError, match="antenna_violations"):
        reports.figures(without_antennas, "")


def test_script_exits_non_zero_on_a_missing_report(tmp_path, capsys):
    log = tmp_path / "final.log"
    log.write_text(case("flow_final.log"))
    assert reports.main([str(log), str(tmp_path / "5_route_drc.rpt")]) == 1
    assert "5_route_drc.rpt" in capsys.readouterr().err


def test_script_prints_the_three_row_figures(tmp_path, capsys):
    log = tmp_path / "final.log"
    log.write_text(case("flow_final.log"))
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("")
    assert reports.main([str(log), str(drc)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 8.8187" in lines
    assert "hold_slack_ns = 0.1065" in lines
    assert "violations = 0" in lines


def typed(verilog, **options):
    return spice_netlist.type_netlist(case(verilog), KIT.read_text(), verilog, **options)


def test_cells_are_typed_with_the_kits_port_order():
    lines = typed("flow_tiny.v").splitlines()
    assert ".subckt tiny CLK Q RN VDDD VSS" in lines
    assert "Xstate_0___DFF_PN0_ state_0_ CLK _1_ RN VDDD VSS sg13g2_dfrbpq_1" in lines
    assert "X_2_ _1_ state_0_ VDDD VSS sg13g2_inv_1" in lines
    assert "Xoutput1 Q state_0_ VDDD VSS sg13g2_inv_1" in lines
    assert lines[-1] == ".ends tiny"


def test_cells_with_devices_are_kept_and_empty_fill_is_left_out():
    text = typed("flow_tiny.v")
    assert "XDECAP_0 VDDD VSS sg13g2_decap_4" in text.splitlines()
    assert "FILLER" not in text
    assert "1 fill cells without devices left out" in text


def test_ports_can_be_put_in_another_order_but_not_renamed():
    assert ".subckt tiny RN CLK Q VDDD VSS" in typed("flow_tiny.v", ports=["RN", "CLK", "Q"])
    with pytest.raises(spice_netlist.NetlistError, match="differ"):
        typed("flow_tiny.v", ports=["RN", "CLK", "READY"])


def test_a_cell_missing_from_the_kit_fails():
    text = case("flow_tiny.v").replace("sg13g2_inv_1 output1", "sg13g2_buf_16 output1")
    assert "sg13g2_buf_16" in text
    with pytest.raises(spice_netlist.NetlistError, match="sg13g2_buf_16"):
        spice_netlist.type_netlist(text, KIT.read_text(), "flow_tiny.v")


def test_script_exits_non_zero_on_a_garbled_netlist(tmp_path, capsys):
    netlist = tmp_path / "garbled.v"
    netlist.write_text(case("flow_tiny.v").replace("endmodule", ""))
    code = spice_netlist.main([str(netlist), str(tmp_path / "out.spice"), "--kit", str(KIT)])
    assert code == 1
    assert not (tmp_path / "out.spice").exists()
    assert "endmodule" in capsys.readouterr().err
