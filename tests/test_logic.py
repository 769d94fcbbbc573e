"""Parsing and figures of the logic bench."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import logic  # noqa: E402
from logic import Case, CaseResult, LogicBenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
NAMES = [case.name for case in logic.CASES]


def output(name):
    return (CASES / name).read_text()


# Case output

def test_passing_case():
    result = logic.parse_case_output(output("output_pass.txt"))
    assert result.checks == 3
    assert result.failures == []
    assert result.cal_fail is None


def test_failing_case_counts_model_errors():
    result = logic.parse_case_output(output("output_fail.txt"))
    assert result.checks == 5
    assert len(result.failures) == 3
    assert result.failures[0] == "drop.lol_during: lol low during the outage"
    assert result.failures[2].startswith("simulation: ERROR: model/aramdll_model.sv:210")


def test_calibration_flag():
    assert logic.parse_case_output(output("output_calfail.txt")).cal_fail == 1
    assert logic.parse_case_output(output("output_calfail_missed.txt")).cal_fail == 0


@pytest.mark.parametrize("name", ["output_garbled.txt", "output_no_done.txt",
                                  "output_wrong_count.txt", "output_fail_no_reason.txt",
                                  "output_after_done.txt"])
def test_bad_case_output_fails(name):
    with pytest.raises(LogicBenchError):
        logic.parse_case_output(output(name))


def test_empty_case_output_fails():
    with pytest.raises(LogicBenchError):
        logic.parse_case_output("")


def test_flag_printed_twice_fails():
    text = "flag cal_fail 1\nflag cal_fail 1\ndone checks 0 failed 0\n"
    with pytest.raises(LogicBenchError):
        logic.parse_case_output(text)


# Reset test output

def test_reset_counts():
    assert logic.parse_reset_output(output("reset_clean.txt")) == 0
    assert logic.parse_reset_output(output("reset_three.txt")) == 3


@pytest.mark.parametrize("name", ["reset_missing.txt", "reset_garbled.txt", "reset_twice.txt"])
def test_bad_reset_output_fails(name):
    with pytest.raises(LogicBenchError):
        logic.parse_reset_output(output(name))


# Figures over cases

def calibration_cases():
    return [Case("calibration_too_slow", "calibration_failure", "tt", 100.0),
            Case("calibration_too_fast", "calibration_failure", "ff_cold", 75.0)]


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_calfail_flagged_needs_every_case(order):
    cases = calibration_cases()
    results = {case.name: CaseResult(3, [] if flag else ["calibration.cal_fail: low"], flag)
               for case, flag in zip(cases, order)}
    figures = logic.summarize(results, {}, cases)
    assert figures == {"failures": 1, "calfail_flagged": 0}


def test_calfail_flagged_when_all_raise():
    cases = calibration_cases()
    results = {case.name: CaseResult(3, [], 1) for case in cases}
    assert logic.summarize(results, {}, cases) == {"failures": 0, "calfail_flagged": 1}


def test_listed_miss_counts_and_a_passing_one_fails():
    cases = [Case("reference_drop_1", "reference_drop", "tt", 100.0),
             Case("reference_drop_2", "reference_drop", "tt", 100.0)]
    results = {"reference_drop_1": CaseResult(4, ["drop.relock: slow", "drop.lol_during: low"]),
               "reference_drop_2": CaseResult(4, [])}
    misses = {"reference_drop_1": "slow", "reference_drop_2": "mended"}
    assert logic.summarize(results, misses, cases)["failures"] == 3


# Listed misses

def test_misses_read():
    misses = logic.read_misses(CASES / "misses_good.txt", NAMES)
    assert misses == {"reference_drop_1": "the watchdog waits for 4 div_clk cycles"}


@pytest.mark.parametrize("name", ["misses_unknown.txt", "misses_no_reason.txt", "missing.txt"])
def test_bad_misses_fail(name):
    with pytest.raises(LogicBenchError):
        logic.read_misses(CASES / name, NAMES)


def test_bench_misses_name_real_cases():
    logic.read_misses(logic.MISSES, NAMES)


# Line files

def test_line_read_and_scaled():
    periods = logic.read_line(CASES / "linefile_even.txt")
    assert periods[0] == (700.0, 1200.0)
    assert periods[15] == (700.0 + 380 * 15, 1200.0 + 380 * 15)
    scaled = logic.read_line(CASES / "linefile_even.txt", scale=2.0)
    assert scaled[3] == (2 * periods[3][0], 2 * periods[3][1])


@pytest.mark.parametrize("name", ["linefile_garbled.txt", "linefile_gap.txt", "missing.txt"])
def test_bad_line_fails(name):
    with pytest.raises(LogicBenchError):
        logic.read_line(CASES / name)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_corner_lines_reach_the_band(corner):
    periods = logic.read_line(CASES / f"line_{corner}.txt")
    assert min(fast for fast, _ in periods.values()) < 1250.0
    assert max(slow for _, slow in periods.values()) > 1666.7


def test_calibration_lines_miss_the_target():
    by_name = {case.name: case for case in logic.CASES}
    slow = by_name["calibration_too_slow"]
    periods = logic.read_line(CASES / f"line_{slow.line}.txt", slow.line_scale)
    assert min(fast for fast, _ in periods.values()) > 1e6 / (8 * slow.ref_mhz)
    fast = by_name["calibration_too_fast"]
    periods = logic.read_line(CASES / f"line_{fast.line}.txt", fast.line_scale)
    assert max(slow for _, slow in periods.values()) < 1e6 / (8 * fast.ref_mhz)


def test_case_names_are_unique():
    assert len(set(NAMES)) == len(NAMES)


def test_cold_lock_covers_every_corner_and_frequency():
    cold = {(case.line, case.ref_mhz) for case in logic.CASES if case.scenario == "cold_lock"}
    assert cold == {(corner, mhz) for corner in ("tt", "ss_hot", "ff_cold")
                    for mhz in (75.0, 83.0, 91.0, 98.0, 100.0)}


def test_drops_and_handovers_at_every_corner():
    for scenario, per_corner in (("reference_drop", 3), ("handover", 1)):
        lines = [case.line for case in logic.CASES if case.scenario == scenario and not case.delays]
        assert sorted(lines) == sorted(["tt", "ss_hot", "ff_cold"] * per_corner)


def test_drops_with_and_without_the_window_timeout():
    timed = sorted(case.plusargs for case in logic.CASES
                   if case.scenario == "reference_drop" and case.line == "tt" and not case.delays)
    fitted = sorted(case.plusargs for case in logic.CASES
                    if case.scenario == "reference_drop" and dict(case.delays).get("window_timeout_ps", 0) > 1e5)
    assert timed == fitted == [("+drop=1",), ("+drop=2",), ("+drop=3",)]


def test_lockcfg_written_both_ways_and_relock_from_both_sides():
    windows = sorted(int(case.plusargs[0].split("=")[1]) & 15 for case in logic.CASES
                     if case.scenario == "lockcfg_track")
    sides = sorted(case.plusargs for case in logic.CASES if case.scenario == "relock_side")
    assert windows[0] < 8 < windows[1]
    assert sides == [("+side=-1",), ("+side=1",)]


def test_first_window_cases_reach_lock_and_cal_fail():
    withheld = sorted(int(argument.split("=")[1]) for case in logic.CASES
                      if case.scenario == "first_window" for argument in case.plusargs)
    assert withheld == [1, 4, 5]


# Delay file

@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_delays_read_for_each_corner(corner):
    path = logic.delays_file(corner)
    delays = logic.read_delays(path)
    assert delays["detector_sign"] in (1, -1)
    assert isinstance(delays["detector_sign"], int)
    assert delays["window_timeout_ps"] > 0
    assert f"model --corner {corner}," in path.read_text()


def test_corner_delays_differ():
    ss_hot = logic.read_delays(logic.delays_file("ss_hot"))
    ff_cold = logic.read_delays(logic.delays_file("ff_cold"))
    assert ss_hot["refbuf_delay_ps"] > ff_cold["refbuf_delay_ps"]
    assert ss_hot["divider_delay_ps"] > ff_cold["divider_delay_ps"]


def test_case_takes_the_delays_of_its_line(tmp_path):
    fits = {}
    for corner in ("ss_hot", "ff_cold"):
        case = Case(f"probe_{corner}", "cold_lock", corner, 100.0)
        fits[corner] = logic.write_fit(case, tmp_path / f"{corner}.fit").read_text()
    for corner, text in fits.items():
        refbuf = logic.read_delays(logic.delays_file(corner))["refbuf_delay_ps"]
        assert f"refbuf_delay_ps {refbuf:.3f}" in text.splitlines()


def test_line_without_delays_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "delays_file", lambda corner: CASES / "missing.txt")
    with pytest.raises(LogicBenchError):
        logic.write_fit(Case("probe", "cold_lock", "tt", 100.0), tmp_path / "probe.fit")


@pytest.mark.parametrize("name", ["delays_garbled.txt", "delays_twice.txt", "missing.txt"])
def test_bad_delays_fail(name):
    with pytest.raises(LogicBenchError):
        logic.read_delays(CASES / name)


def test_fit_written_from_the_line(tmp_path):
    case = Case("probe", "cold_lock", "tt", 100.0, line_scale=2.0)
    path = logic.write_fit(case, tmp_path / "probe.fit")
    lines = path.read_text().splitlines()
    periods = logic.read_line(CASES / "line_tt.txt")
    coarse3 = [line.split() for line in lines if line.startswith("coarse 3 ")][0]
    assert float(coarse3[2]) == pytest.approx(2 * periods[3][0], abs=1e-3)
    assert float(coarse3[3]) == pytest.approx(2 * (periods[3][1] - periods[3][0]), abs=1e-3)
    assert "knot 0 0.000000" in lines and "knot 255 1.000000" in lines


# Measurements of the testbench on known clk_out frames

def test_testbench_measurements_known_frames(tmp_path):
    sources = [*logic.MODEL_SOURCES, *logic.source_list(logic.RTL_SOURCES), logic.TESTBENCH]
    vvp = logic.compile_bench(tmp_path, "tb_logic", sources)
    case = Case("selftest", "measure_selftest", "tt", 100.0)
    fit = logic.write_fit(case, tmp_path / "selftest.fit")
    result = logic.run(["vvp", "-n", vvp, "+case=measure_selftest", "+ref_mhz=100",
                        f"+aramdll_fit={fit}"], tmp_path / "selftest.log", tmp_path)
    outcome = logic.parse_case_output(result.stdout)
    assert result.returncode == 0
    assert outcome.checks == 5
    assert outcome.failures == []
