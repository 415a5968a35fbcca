"""The flow's own measurements: the SPICE view of the gate netlist and the counts read from its reports."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import netlist_spice  # noqa: E402
import run  # noqa: E402

LIBRARY = {
    "sky130_fd_sc_hd__fill_2": ["VGND", "VNB", "VPB", "VPWR"],
    "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
}


def cells() -> str:
    return (ROOT / "tests" / "cases" / "dec_cells.v").read_text()


def test_cells_land_on_their_nodes_in_the_kit_pin_order():
    lines = netlist_spice.convert(cells(), LIBRARY).splitlines()
    assert lines[1].split()[2:] == netlist_spice.port_nodes()
    assert "X_079_ t1_0 VSS VSS VDD VDD n1_r_0 sky130_fd_sc_hd__inv_1" in lines
    assert "Xdout_3___DFF_PN0_ clk n1_r_0 net VSS VSS VDD VDD dout_3 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "Xpd_meta__DFF_PP1__1 VSS VSS VDD VDD open__pd_meta__DFF_PP1__1_HI net sky130_fd_sc_hd__conb_1" in lines
    assert "XFILLER_0_3 VSS VSS VDD VDD sky130_fd_sc_hd__fill_2" in lines
    assert lines[-1] == ".ends armet_dec"


def test_ports_follow_the_rtl_bit_by_bit():
    ports = netlist_spice.port_nodes()
    assert ports[:4] == ["clk", "rst_n", "pd", "t1_0"]
    assert ports[-3:] == ["valid", "VDD", "VSS"]
    assert len(ports) == 3 + 6 + 2 + 2 + 2 + 7 + 8 + 1 + 2


@pytest.mark.parametrize("damage, message", [
    (lambda v: v.replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_9"), "not in the kit"),
    (lambda v: v.replace(".A(t1[0]),", ""), "leaves its input A open"),
    (lambda v: v.replace(".RESET_B(net),", ".RESET_B(net), .SET_B(net),"), "pins the kit's cell lacks"),
    (lambda v: v.replace("endmodule", " assign dout[0] = pd;\nendmodule"), "assign"),
    (lambda v: v.replace("module armet_dec", "module other"), "no module armet_dec"),
    # a plain net named like a flattened port bit is a net of its own
    (lambda v: v.replace(".A(t1[0])", ".A(t1_0)"), "share the node"),
])
def test_garbled_netlists_fail(damage, message):
    with pytest.raises(netlist_spice.NetlistError, match=message):
        netlist_spice.convert(damage(cells()), LIBRARY)


def test_router_count_is_the_last_one(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 3.\n")
    assert run.last_count(log, r"Number of violations = (\d+)") == 3
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 7.\n")
    assert run.last_count(log, r"Number of violations = (\d+)") == 7


def test_missing_or_silent_router_log_fails(tmp_path):
    with pytest.raises(run.FlowError, match="missing"):
        run.last_count(tmp_path / "absent.log", r"Number of violations = (\d+)")
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0195] Start detailed routing.\n")
    with pytest.raises(run.FlowError, match="no line"):
        run.last_count(log, r"Number of violations = (\d+)")


def test_klayout_items_are_counted_and_a_cut_report_fails(tmp_path):
    lyrdb = tmp_path / "6_drc.lyrdb"
    item = "<item><category>'m1.2'</category><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>"
    lyrdb.write_text(f"<?xml version='1.0'?><report-database><items>{item * 2}</items></report-database>")
    assert run.drc_items(lyrdb) == 2
    lyrdb.write_text("<?xml version='1.0'?><report-database><items></items></report-database>")
    assert run.drc_items(lyrdb) == 0
    lyrdb.write_text(f"<?xml version='1.0'?><report-database><items>{item}")
    with pytest.raises(run.FlowError, match="not a whole"):
        run.drc_items(lyrdb)


def test_slack_is_read_once_with_its_sign():
    text = "armet_setup_slack 15.5766\narmet_hold_slack -0.0312\n"
    assert run.figure(text, "armet_setup_slack") == 15.5766
    assert run.figure(text, "armet_hold_slack") == -0.0312
    with pytest.raises(run.FlowError):
        run.figure(text + "armet_hold_slack 0.2\n", "armet_hold_slack")
    with pytest.raises(run.FlowError):
        run.figure("armet_hold_slack nan\n", "armet_hold_slack")
