"""Grids, judging and reading of the model's cold-lock sweeps."""

import json
import re
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402
import model_sweep  # noqa: E402
from model import ModelError  # noqa: E402
from model_sweep import Start  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
LADDER = [700.0 + 300.0 * code for code in range(16)]


def passing_start(**changes):
    values = dict(sweep="range", name="range_100.0MHz", ref_period_ps=10000.0, lock_us=3.2,
                  search_end_ns=3000.0, first_window="injected", first_offset=0.05)
    values.update(changes)
    return Start(**values)


# Period grids

def test_coarse_position_counts_codes_and_shares():
    assert model_sweep.coarse_position(LADDER, 700.0) == 0.0
    assert model_sweep.coarse_position(LADDER, 1075.0) == pytest.approx(1.25)
    assert model_sweep.coarse_position(LADDER, LADDER[-1]) == 15.0


def test_coarse_position_refuses_a_period_off_the_ladder_or_a_falling_ladder():
    with pytest.raises(ModelError, match="off the coarse ladder"):
        model_sweep.coarse_position(LADDER, 600.0)
    with pytest.raises(ModelError, match="does not rise"):
        model_sweep.coarse_position([700.0, 1000.0, 990.0], 800.0)


def test_interval_grid_takes_two_intervals_in_twentieths_around_the_range():
    grid = model_sweep.interval_grid(LADDER, 1250.0, 1666.7)
    positions = np.array([position for position, _ in grid])
    periods = np.array([period for _, period in grid])
    assert len(grid) == 41
    assert np.allclose(np.diff(positions), 1 / 20)
    assert positions[-1] - positions[0] == pytest.approx(2.0)
    middle = (model_sweep.coarse_position(LADDER, 1250.0) + model_sweep.coarse_position(LADDER, 1666.7)) / 2
    assert positions[20] == pytest.approx(middle)
    assert np.allclose(periods, 700.0 + 300.0 * positions)


def test_interval_grid_follows_unequal_intervals():
    ladder = [700.0, 1000.0, 1400.0, 1900.0] + [2000.0 + 100.0 * code for code in range(12)]
    grid = model_sweep.interval_grid(ladder, 1000.0, 1400.0)
    periods = [period for _, period in grid]
    assert periods[0] == pytest.approx(850.0)
    assert periods[20] == pytest.approx(1200.0)
    assert periods[40] == pytest.approx(1650.0)
    assert periods[10] - periods[9] == pytest.approx(300.0 / 20)
    assert periods[30] - periods[29] == pytest.approx(400.0 / 20)
    assert periods[31] - periods[30] == pytest.approx(500.0 / 20)


def test_interval_grid_stays_on_the_ladder():
    grid = model_sweep.interval_grid(LADDER, 710.0, 720.0)
    assert grid[0][0] == 0.0 and grid[-1][0] == pytest.approx(2.0)
    grid = model_sweep.interval_grid(LADDER, LADDER[-1] - 20.0, LADDER[-1] - 10.0)
    assert grid[-1][0] == pytest.approx(15.0)
    with pytest.raises(ModelError, match="fewer than 2"):
        model_sweep.interval_grid([700.0, 1000.0], 800.0, 900.0)
    with pytest.raises(ModelError, match="not faster"):
        model_sweep.interval_grid(LADDER, 1600.0, 1250.0)


def test_frequency_grid_covers_the_range_in_at_least_twenty_points():
    grid = model_sweep.frequency_grid()
    assert grid[0] == 75.0 and grid[-1] == 100.0
    assert len(grid) == 26 and len(grid) >= 20
    assert np.allclose(np.diff(grid), 1.0)
    with pytest.raises(ModelError, match="do not reach"):
        model_sweep.frequency_grid(75.0, 100.0, 0.7)
    with pytest.raises(ModelError, match="no frequency grid"):
        model_sweep.frequency_grid(100.0, 75.0, 1.0)


@pytest.mark.parametrize("period_ns, first_ns", [(10.0, 5.0), (13.333, 5.0), (13.333, 16.67), (9.5, 6.1)])
def test_schedule_writes_run_in_the_middle_of_a_cycle_after_reset(period_ns, first_ns):
    steps = model_sweep.schedule(period_ns, first_ns)
    assert steps[:2] == [(0.0, "rst_n", 0), (model.RESET_RELEASE_NS, "rst_n", 1)]
    at, pin, address, data = steps[2]
    assert (pin, address, data) == ("write", model.ADDR_CTRL, model.CTRL_RUN | model.CTRL_F2)
    assert at > model.RESET_RELEASE_NS + 2 * period_ns
    assert ((at - first_ns) / period_ns) % 1 == pytest.approx(0.5)


def test_schedule_at_100_mhz_is_the_model_bench_cold_schedule():
    assert model_sweep.schedule(10.0) == model.cold_schedule()


# Reading events

def test_read_events_takes_every_kind_and_an_unknown_state():
    events = model_sweep.read_events(CASES / "sweep.events")
    assert events.states[0] == (0.0, -1)
    assert [state for _, state in events.states] == [-1, 0, 1, 2, 4]
    assert events.injections == [(115.1, 115.3), (125.2, 125.3)]
    assert events.carries == [(125.0, 1), (135.0, -1), (175.0, 1)]
    assert events.end_ns == 180.0


def test_read_events_refuses_cut_garbled_and_missing_files(tmp_path):
    with pytest.raises(ModelError, match="no closing line"):
        model_sweep.read_events(CASES / "cut.events")
    with pytest.raises(ModelError, match="line 2 is garbled"):
        model_sweep.read_events(CASES / "garbled.events")
    with pytest.raises(ModelError, match="cannot read"):
        model_sweep.read_events(tmp_path / "absent.events")
    late = tmp_path / "late.events"
    late.write_text("end 10.0\ncarry 11.0 1\n")
    with pytest.raises(ModelError, match="follows the closing line"):
        model_sweep.read_events(late)
    sideways = tmp_path / "sideways.events"
    sideways.write_text("carry 11.0 0\nend 12.0\n")
    with pytest.raises(ModelError, match="up \\(1\\) or down"):
        model_sweep.read_events(sideways)


# Judging a start

def test_judge_reads_the_case_run():
    trace = model.read_trace(CASES / "sweep.trace")
    events = model_sweep.read_events(CASES / "sweep.events")
    start = model_sweep.judge(passing_start(), trace, events)
    assert start.search_end_ns == 95.0
    assert start.first_window == "injected"
    assert start.first_offset == pytest.approx(0.2 / 1.25)
    assert start.entry_carries == 2
    assert start.lock_us == pytest.approx((165.1 - 12.0) / 1000)
    assert not start.cal_fail
    assert start.reasons == ["first injection outside ±T/8", "carry before lock"]


def test_first_injection_reports_a_timed_out_or_missing_window():
    trace = model.read_trace(CASES / "sweep.trace")
    events = model_sweep.read_events(CASES / "sweep.events")
    assert model_sweep.first_injection(trace, events, 125.0, 1250.0) == ("timed out", None)
    assert model_sweep.first_injection(trace, events, 200.0, 1250.0) == ("none", None)
    outcome, offset = model_sweep.first_injection(trace, events, 110.0, 1250.0)
    assert outcome == "injected" and offset == pytest.approx(0.1 / 1.25)
    events.injections = []
    with pytest.raises(ModelError, match="0 injected edges"):
        model_sweep.first_injection(trace, events, 95.0, 1250.0)


def test_search_end_is_the_first_handover_from_the_search():
    events = model_sweep.Events(states=[(0.0, 0), (30.0, 1), (90.0, 0), (100.0, 1), (200.0, 2), (400.0, 1),
                                        (500.0, 2)], end_ns=600.0)
    assert model_sweep.search_end(events) == 200.0
    events.states = [(0.0, 0), (30.0, 1)]
    assert model_sweep.search_end(events) is None


def test_entry_carries_count_from_the_search_end_to_the_lock_that_holds():
    events = model_sweep.Events(carries=[(50.0, 1), (120.0, 1), (180.0, -1), (300.0, 1)], end_ns=400.0)
    assert model_sweep.entry_carries(events, 100.0, 200.0) == 2
    assert model_sweep.entry_carries(events, 100.0, None) == 3
    assert model_sweep.entry_carries(events, 100.0, 110.0) == 0


@pytest.mark.parametrize("changes, reasons", [
    ({}, []),
    ({"first_offset": 0.125}, []),
    ({"first_offset": -0.126}, ["first injection outside ±T/8"]),
    ({"lock_us": 4.0}, []),
    ({"lock_us": 4.001}, ["lock later than 4 µs"]),
    ({"lock_us": None}, ["no lock held to the end"]),
    ({"cal_fail": True, "lock_us": None}, ["cal_fail raised", "no lock held to the end"]),
    ({"assertions": 2}, ["model assertion failed"]),
    ({"entry_carries": 1}, ["carry before lock"]),
    ({"first_window": "timed out", "first_offset": None}, ["first window timed out"]),
    ({"first_window": "none", "first_offset": None}, ["no window after the search"]),
    ({"search_end_ns": None, "first_window": "none", "first_offset": None}, ["no handover from the search"]),
])
def test_failures_name_every_reason(changes, reasons):
    assert model_sweep.failures(passing_start(**changes)) == reasons


def test_plan_starts_every_point_at_every_phase():
    fit = model.read_fit(CASES / "line.fit")
    starts = model_sweep.plan(fit)
    intervals = [start for start in starts if start.sweep == "interval"]
    ranges = [start for start in starts if start.sweep == "range"]
    assert len(intervals) == 41 * 8 and len(ranges) == 26 * 8
    assert len({start.run_name for start in starts}) == len(starts)
    first = [start.first_ns for start in ranges if start.name == "range_075.0MHz"]
    assert np.allclose(np.diff(first), 1e6 / 75 / 1000 / 8)


# Results and page

def results_file(tmp_path, corner, starts):
    path = tmp_path / f"{corner}.json"
    data = {"corner": corner, "fit": "x.fit", "seconds": 10, "date": "2026-01-01 00:00 UTC", "commit": "abc1234",
            "starts": [asdict(start) for start in starts]}
    path.write_text(json.dumps(data))
    return path


def test_load_results_refuses_missing_fields_and_reasons_that_do_not_follow(tmp_path):
    bad = passing_start(lock_us=None)
    bad.reasons = model_sweep.failures(bad)
    data = model_sweep.load_results(results_file(tmp_path, "tt", [passing_start(), bad]))
    assert data["starts"][1].reasons == ["no lock held to the end"]

    tampered = passing_start(lock_us=None)
    with pytest.raises(ModelError, match="do not follow"):
        model_sweep.load_results(results_file(tmp_path, "tt", [tampered]))
    path = tmp_path / "short.json"
    path.write_text(json.dumps({"corner": "tt", "starts": []}))
    with pytest.raises(ModelError, match="gives no fit"):
        model_sweep.load_results(path)
    path.write_text("{")
    with pytest.raises(ModelError, match="cannot read"):
        model_sweep.load_results(path)
    with pytest.raises(ModelError, match="holds no start"):
        model_sweep.load_results(results_file(tmp_path, "tt", []))


def test_worst_takes_no_lock_as_worst_and_the_largest_offset_by_size():
    starts = [passing_start(lock_us=3.0, first_offset=0.1), passing_start(lock_us=3.5, first_offset=-0.12)]
    figures = model_sweep.worst(starts)
    assert figures["lock"] == 3.5 and figures["offset"] == -0.12
    starts.append(passing_start(lock_us=None, first_window="none", first_offset=None))
    assert model_sweep.worst(starts)["lock"] is None


def test_page_lists_every_failing_point_with_its_reasons(tmp_path):
    starts = []
    for phase in range(8):
        late = passing_start(phase=phase, name="range_075.0MHz", ref_period_ps=1e6 / 75, position=3.1,
                             lock_us=4.4 if phase < 3 else 3.9)
        late.reasons = model_sweep.failures(late)
        starts.append(late)
        starts.append(passing_start(phase=phase, position=1.6))
    results = [model_sweep.load_results(results_file(tmp_path, corner, starts))
               for corner in model_sweep.CORNERS]
    page = tmp_path / "page.md"
    model_sweep.write_page(results, page)
    text = page.read_text()
    assert text.startswith("# Model cold-lock sweeps\n")
    assert text.count("| range_075.0MHz | 75.000 | 3.10 | 4.400 | +0.050 | lock later than 4 µs (3 of 8) |") == 3
    assert "range_100.0MHz |" not in text
    assert text.count("| range | 2 | 75.00 to 100.00 | 4.400 | +0.050 | 0 | 0 | 3 of 16 | 1 |") == 3
    for corner in model_sweep.CORNERS:
        assert f"### {corner}\n\nAt {corner} 1 of the 2 points fail (lock later than 4 µs at 1).\n" in text
    assert text.count("at commit abc1234") == 3


# One start in Icarus

def test_run_start_measures_a_cold_start(tmp_path):
    fit = model.read_fit(CASES / "line.fit")
    vvp = model.build_model(tmp_path)
    start = model_sweep.run_start(vvp, fit, tmp_path, Start("range", "range_100.0MHz", 10000.0, phase=3))
    assert start.search_end_ns is not None and start.search_end_ns > model.RESET_RELEASE_NS
    assert start.first_window == "injected"
    assert abs(start.first_offset) < 0.5
    assert start.lock_us is not None and start.lock_us > start.search_end_ns / 1000 - 0.012
    assert start.reasons == model_sweep.failures(start)
    assert (tmp_path / "range_100.0MHz_p3.events").read_text().rstrip().splitlines()[-1].startswith("end ")


def test_corner_summary_says_when_every_point_passes():
    starts = [passing_start(name=name, phase=phase) for name in ("range_099.0MHz", "range_100.0MHz")
              for phase in range(8)]
    assert model_sweep.corner_summary({"corner": "ss_hot", "starts": starts}) == "At ss_hot all 2 points pass."


def test_state_values_match_the_logic():
    text = (ROOT / "rtl" / "aramdll_logic.sv").read_text()
    values = {name: int(value) for name, value in re.findall(r"\b([A-Z_]+)\s*=\s*3'd(\d)", text)}
    assert values["SAR"] == model_sweep.STATE_SAR
    assert values["INJECT"] == model_sweep.STATE_INJECT


def test_events_record_a_carry_past_the_top_of_the_fine_range(tmp_path):
    fit = model.read_fit(CASES / "line.fit")
    vvp = model.build_model(tmp_path)
    period = 1e6 / 70 / 1000

    # Start by hand at (1, 250), where the ring is too fast for 70 MHz
    steps = [(0.0, "rst_n", 0), (model.RESET_RELEASE_NS, "rst_n", 1)]
    writes = [(model.ADDR_COARSE, 1), (model.ADDR_FINE, 250), (model.ADDR_K, 100),
              (model.ADDR_CTRL, model.CTRL_RUN | model.CTRL_MANUAL | model.CTRL_F2)]
    steps += [(model.REF_FIRST_NS + (2.5 + 2 * index) * period, "write", address, data)
              for index, (address, data) in enumerate(writes)]
    events_path = tmp_path / "carry.events"
    trace = model.run_model(vvp, fit, tmp_path, "carry", steps, 200 * period, check_assertions=False,
                            ref_period_ps=f"{period * 1000:.3f}", sweep_events=str(events_path))
    events = model_sweep.read_events(events_path)
    assert [direction for _, direction in events.carries][:1] == [1]
    carry = events.carries[0][0]
    assert [code[1] for code in trace.codes if code[0] > carry][:1] == [2]
