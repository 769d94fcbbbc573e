"""Duty and code search of the duty bench."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import duty  # noqa: E402
from line_tuning import MeasurementError  # noqa: E402
from test_line_tuning import FakeSession  # noqa: E402

CASES = ROOT / "tests" / "cases" / "duty"
PS = 1e-12


def square(highs_ps, period_ps=1000.0, edge_ps=50.0, step_ps=5.0, vdd=1.8):
    """Return a trapezoid wave whose cycles take the high times in turn."""
    times, volts = [0.0], [0.0]
    start = 100.0
    for cycle in range(12):
        high = highs_ps[cycle % len(highs_ps)]
        for at, level in ((start, 0.0), (start + edge_ps, vdd), (start + high, vdd),
                          (start + high + edge_ps, 0.0)):
            times.append(at)
            volts.append(level)
        start += period_ps
    grid = np.arange(0.0, start, step_ps)
    return grid * PS, np.interp(grid, times, volts)


class FakeRing:
    """Period of a line with 400 ps coarse steps and a 600 ps fine range, unless told."""

    def __init__(self, base_ps=900.0, bow_ps=0.0, step_ps=400.0, span_ps=600.0):
        self.base_ps = base_ps
        self.bow_ps = bow_ps
        self.step_ps = step_ps
        self.span_ps = span_ps
        self.calls = []
        self.measured = []

    def _period(self, coarse, fine):
        share = fine / 255
        return (self.base_ps + self.step_ps * coarse + self.span_ps * share
                + self.bow_ps * 4 * share * (1 - share)) * PS

    def period(self, coarse, fine, guess=None):
        self.calls.append((coarse, fine))
        return self._period(coarse, fine)

    def measure(self, coarse, fine, target):
        self.calls.append((coarse, fine))
        self.measured.append((coarse, fine))
        return self._period(coarse, fine), {"osc": [50.0], "clk": [50.0], "clk_out": [50.0]}


# Duty of each cycle

def test_duty_of_known_wave():
    time_s, (osc, clk, clk_out) = duty.read_columns(CASES / "three_signals_duty40.txt", 3)
    period, duties = duty.cycle_duties(time_s, clk_out, 0.9, 1e-9, 6)
    assert period == pytest.approx(1e-9, rel=1e-6)
    assert duties == pytest.approx([40.0] * 6, abs=0.01)


def test_inverted_wave_swaps_duty():
    time_s, (osc, _, _) = duty.read_columns(CASES / "three_signals_duty40.txt", 3)
    _, duties = duty.cycle_duties(time_s, 1.8 - osc, 0.9, 1e-9, 6)
    assert duties == pytest.approx([60.0] * 6, abs=0.01)


@pytest.mark.parametrize("highs", [(450.0, 550.0), (550.0, 450.0)])
def test_unequal_cycles_in_both_orders(highs):
    time_s, volts = square(highs)
    _, duties = duty.cycle_duties(time_s, volts, 0.9, 50 * PS, 6)
    assert min(duties) == pytest.approx(45.0, abs=0.01)
    assert max(duties) == pytest.approx(55.0, abs=0.01)


def test_too_few_cycles_fail():
    time_s, volts = square((500.0,))
    with pytest.raises(MeasurementError):
        duty.cycle_duties(time_s, volts, 0.9, 50 * PS, 20)


def test_stopped_wave_fails():
    time_s = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasurementError):
        duty.cycle_duties(time_s, np.full_like(time_s, 1.8), 0.9, 0.0, 4)


def test_uneven_period_fails():
    time_s, volts = square((500.0,))
    stretched = np.where(time_s > 5e-9, 5e-9 + 1.3 * (time_s - 5e-9), time_s)
    with pytest.raises(MeasurementError):
        duty.cycle_duties(stretched, volts, 0.9, 50 * PS, 8)


def test_garbled_wave_fails():
    with pytest.raises(MeasurementError):
        duty.read_columns(CASES / "garbled.txt", 3)


def test_wave_with_too_few_signals_fails():
    with pytest.raises(MeasurementError):
        duty.read_columns(CASES / "one_signal.txt", 3)


def test_missing_wave_fails():
    with pytest.raises(MeasurementError):
        duty.read_columns(CASES / "no_such_wave.txt", 3)


# Code search

def test_next_fine_known_answer():
    assert duty.next_fine((0, 1000 * PS), (255, 1600 * PS), 1250 * PS) == 106
    assert duty.next_fine((100, 1200 * PS), (200, 1300 * PS), 1250 * PS) == 150


def test_next_fine_refuses_swapped_points():
    with pytest.raises(MeasurementError):
        duty.next_fine((255, 1600 * PS), (0, 1000 * PS), 1250 * PS)
    with pytest.raises(MeasurementError):
        duty.next_fine((0, 1600 * PS), (255, 1000 * PS), 1250 * PS)


def test_find_code_known_answer():
    # The search keeps coarse 0, because (1, 16) at 1337.6 ps is slower than
    # 4 x 8 x 1250 / 33 = 1212.1 ps, and 1250 ps is fine 149 of coarse 0
    ring = FakeRing()
    coarse, fine, (period, _) = duty.find_code(ring, 1250 * PS)
    assert (coarse, fine) == (0, 149)
    assert period == pytest.approx(1250.6 * PS, abs=0.1 * PS)
    # The first guess is close, so its short run is followed by one final run
    assert ring.calls == [(0, 16), (1, 16), (0, 255), (0, 149), (0, 149)]
    assert ring.measured == [(0, 149)]


def test_find_code_keeps_a_final_shaped_search_run():
    # A bowed fine curve puts the first guess off, and a later guess runs as the
    # final run and is kept
    ring = FakeRing(bow_ps=100.0)
    coarse, fine, (period, _) = duty.find_code(ring, 1250 * PS)
    assert ring.calls[:3] == [(0, 16), (1, 16), (0, 255)]
    assert abs(period - 1250 * PS) <= duty.PERIOD_TOLERANCE * 1250 * PS
    assert ring.measured[-1] == (coarse, fine)
    assert len(ring.measured) == len(ring.calls) - 4


def test_find_code_takes_the_search_coarse_code_not_the_lowest():
    # Coarse 0 reaches 1250 ps at fine 234, but (1, 16) at 1137.6 ps counts 33
    # periods, so the search keeps coarse 1, where 1250 ps is fine 64
    ring = FakeRing(base_ps=700.0)
    assert duty.find_code(ring, 1250 * PS)[:2] == (1, 64)


def test_find_code_moves_up_from_the_top_of_the_fine_range():
    # Coarse 0 reaches 1250 ps only at fine 248, within 16 of the top, so the
    # search moves to coarse 1, where (1, 16) is 1222.6 ps and 1250 ps is fine 35
    ring = FakeRing(step_ps=300.0, span_ps=360.0)
    assert duty.find_code(ring, 1250 * PS)[:2] == (1, 35)


def test_find_code_keeps_the_code_before_a_move_that_cannot_reach():
    # Coarse 1 starts at 1300 ps, so the move from fine 248 of coarse 0 finds no
    # crossing and the search ends where it was
    ring = FakeRing(span_ps=360.0)
    coarse, fine, _ = duty.find_code(ring, 1250 * PS)
    assert (coarse, fine) == (0, 248)
    assert (1, 0) in ring.calls


def test_find_code_without_reach_fails():
    with pytest.raises(MeasurementError):
        duty.find_code(FakeRing(base_ps=-7000.0), 1250 * PS)
    with pytest.raises(MeasurementError):
        duty.find_code(FakeRing(base_ps=1300.0), 1250 * PS)


# Header of the nominal run

def test_nominal_header_switches_the_mismatch_off(tmp_path):
    path = duty.nominal_header(CASES / "header_sample.spice", tmp_path)
    lines = path.read_text().splitlines()
    assert duty.MISMATCH_OFF in lines
    assert duty.MISMATCH_ON not in lines
    assert len(lines) == len((CASES / "header_sample.spice").read_text().splitlines())


@pytest.mark.parametrize("name", ["header_no_mismatch.spice", "no_such_header.spice"])
def test_header_without_one_mismatch_switch_fails(tmp_path, name):
    with pytest.raises(MeasurementError):
        duty.nominal_header(CASES / name, tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError):
        duty.Ring(tmp_path, 1.8)


# Run sizing of the code search

def fake_ring(period):
    ring = duty.Ring.__new__(duty.Ring)
    ring.vdd = 1.8
    ring.session = FakeSession(period)
    return ring


def test_code_search_run_from_a_guess_known_answer():
    ring = fake_ring(1200 * PS)
    assert ring.period(0, 0, 1250 * PS) == pytest.approx(1200 * PS, rel=1e-3)
    assert ring.runs == 1


def test_code_slower_than_its_guess_runs_once_more_and_longer():
    ring = fake_ring(2400 * PS)
    assert ring.period(1, 255, 1200 * PS) == pytest.approx(2400 * PS, rel=1e-3)
    assert ring.runs == 2
    assert ring.session.stops[1] > ring.session.stops[0]


def test_code_without_guess_starts_with_the_start_run():
    ring = fake_ring(1500 * PS)
    assert ring.period(0, 255) == pytest.approx(1500 * PS, rel=1e-3)
    assert ring.session.stops[0] == pytest.approx(duty.FIRST_RUN)


def test_measured_cycles_of_a_code_known_answer():
    ring = fake_ring(1250 * PS)
    period, duties = ring.measure(0, 128, 1250 * PS)
    assert period == pytest.approx(1250 * PS, rel=1e-3)
    assert len(duties["clk_out"]) == duty.FINAL_CYCLES
    assert np.mean(duties["osc"]) == pytest.approx(50.0, abs=0.5)
    assert ring.runs == 1


def test_measured_cycles_of_a_stopped_ring_fail():
    with pytest.raises(MeasurementError):
        fake_ring(None).measure(0, 128, 1250 * PS)
