"""Tests of the flow script's readers"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402
import quick_check  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
LOGS = Path("logs") / "sky130hd" / flow.DESIGN / "base"
REPORTS = Path("reports") / "sky130hd" / flow.DESIGN / "base"


# Fastest ring period

def test_fastest_period_reads_coarse_zero_at_the_floor():
    print("flow test: period at (0, 8) on the tt and ff_cold lines", flush=True)
    assert flow.fastest_period_ns("tt") == pytest.approx((743.0 + 8 * (1277.6 - 743.0) / 255) / 1000)
    assert flow.fastest_period_ns("ff_cold") == pytest.approx(0.5486, abs=1e-4)


def test_fastest_period_fails_without_coarse_zero(monkeypatch):
    monkeypatch.setattr(flow, "LINES", CASES)
    with pytest.raises(flow.FlowError, match="no row for coarse 0"):
        flow.fastest_period_ns("no_zero")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.fastest_period_ns("missing")


# Violations

def make_reports(work, drc="", antenna=("0", "0"), finish=("0", "0", "0")):
    (work / LOGS).mkdir(parents=True)
    (work / REPORTS).mkdir(parents=True)
    (work / REPORTS / "5_route_drc.rpt").write_text(drc)
    (work / LOGS / "5_2_route.log").write_text(
        f"[INFO ANT-0002] Found {antenna[0]} net violations.\n[INFO ANT-0001] Found {antenna[1]} pin violations.\n")
    (work / REPORTS / "6_finish.rpt").write_text(
        f"max slew violation count {finish[0]}\nmax fanout violation count {finish[1]}\n"
        f"max cap violation count {finish[2]}\n")
    return work / REPORTS


def test_violations_add_routing_antenna_and_design_rules(tmp_path):
    print("flow test: 2 routing, 3 antenna and 4 design-rule violations", flush=True)
    drc = "violation type: Short\n  srcs: a b\nviolation type: Metal Spacing\n  srcs: c\n"
    reports = make_reports(tmp_path, drc, ("3", "5"), ("1", "0", "3"))
    counts = flow.count_violations(tmp_path, None, reports)
    assert counts == {"route_drc": 2, "antenna": 3, "design_rules": 4}


def test_violations_of_a_clean_run_are_zero(tmp_path):
    reports = make_reports(tmp_path)
    assert sum(flow.count_violations(tmp_path, None, reports).values()) == 0


@pytest.mark.parametrize("missing", ["5_route_drc.rpt", "6_finish.rpt", "5_2_route.log"])
def test_a_missing_report_fails(tmp_path, missing):
    reports = make_reports(tmp_path)
    path = (tmp_path / LOGS / missing) if missing.endswith(".log") else (reports / missing)
    path.unlink()
    with pytest.raises(flow.FlowError):
        flow.count_violations(tmp_path, None, reports)


def test_a_garbled_report_fails(tmp_path):
    reports = make_reports(tmp_path / "finish")
    (reports / "6_finish.rpt").write_text("max slew violation count 0\n")
    with pytest.raises(flow.FlowError, match="design-rule"):
        flow.count_violations(tmp_path / "finish", None, reports)
    reports = make_reports(tmp_path / "route")
    (tmp_path / "route" / LOGS / "5_2_route.log").write_text("routing done\n")
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.count_violations(tmp_path / "route", None, reports)


# Names for Icarus

def test_plain_names_keep_netlist_names_apart():
    assert flow.plain_name("search.measured[3]") == "search__measured_3_"
    assert flow.plain_name("search.coarse[0]$_DFFE_PN0P_") != flow.plain_name("search_coarse[0]$_DFFE_PN0P_")
    assert flow.plain_name("0abc") == "n_0abc"


def test_plain_sdf_drops_the_top_cell_and_renames_instances(tmp_path):
    sdf = tmp_path / "delays.sdf"
    sdf.write_text("(DELAYFILE\n (SDFVERSION \"3.0\")\n (VOLTAGE 1.600::1.600)\n (TIMESCALE 1ns)\n"
                   " (CELL\n  (CELLTYPE \"aramdll_logic\")\n  (INSTANCE)\n  (DELAY\n   (ABSOLUTE\n"
                   "    (INTERCONNECT a b (0.1::0.1))\n   )\n  )\n )\n"
                   " (CELL\n  (CELLTYPE \"sky130_fd_sc_hd__buf_1\")\n  (INSTANCE counter\\.phase\\[0\\]\\$_X_)\n"
                   "  (DELAY\n   (ABSOLUTE\n    (IOPATH A X (0.2:0.2:0.2) (0.2:0.2:0.2))\n   )\n  )\n )\n)\n")
    text = flow.plain_sdf(sdf, tmp_path).read_text()
    assert "INTERCONNECT" not in text and "VOLTAGE" not in text
    assert f"(INSTANCE {flow.plain_name('counter.phase[0]$_X_')})" in text
    assert "counter__phase_0_" in text
    assert text.count("(CELL\n") == 1


def test_plain_sdf_fails_without_cells(tmp_path):
    sdf = tmp_path / "empty.sdf"
    sdf.write_text("(DELAYFILE\n (SDFVERSION \"3.0\")\n)\n")
    with pytest.raises(flow.FlowError, match="no cell delays"):
        flow.plain_sdf(sdf, tmp_path)


# Quick timing check

def test_quick_check_takes_the_worst_bit_of_each_register():
    print("flow test: worst path into each register, in both orders", flush=True)
    lines = ["worst -2.500 stby_s -> k_up[3]", "worst -7.250 lost_sync.q[0] -> k_up[0]", "worst 1.000 a -> b"]
    for text in ("\n".join(lines), "\n".join(reversed(lines))):
        assert quick_check.worst_by_register(text) == [(-7.25, "lost_sync.q[0]", "k_up"), (1.0, "a", "b")]


def test_quick_check_reads_slack_in_ns():
    print("flow test: slack read in ns from seconds", flush=True)
    text = "setup_ns -1.25e-08\nhold_ns 3.4e-10\n"
    assert quick_check.read_slack(text, "setup") == pytest.approx(-12.5)
    assert quick_check.read_slack(text, "hold") == pytest.approx(0.34)
    assert quick_check.read_cells("   10294        - wires\n    11329 8.87E+04 cells\n") == 11329


def test_quick_check_fails_on_missing_or_garbled_lines():
    print("flow test: quick check input that must fail", flush=True)
    with pytest.raises(quick_check.QuickError, match="no setup slack"):
        quick_check.read_slack("hold_ns 1e-9\n", "setup")
    with pytest.raises(quick_check.QuickError, match="unreadable setup"):
        quick_check.read_slack("setup_ns NaNx\n", "setup")
    with pytest.raises(quick_check.QuickError, match="no path lines"):
        quick_check.worst_by_register("setup_ns 1e-9\n")
    with pytest.raises(quick_check.QuickError, match="unreadable path line"):
        quick_check.worst_by_register("worst -1.0 a b\n")
    with pytest.raises(quick_check.QuickError, match="no cell count"):
        quick_check.read_cells("wires only\n")
