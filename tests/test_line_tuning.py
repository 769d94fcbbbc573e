"""Frequency and overlap figures of the line_tuning bench."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import line_tuning  # noqa: E402
from line_tuning import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "line_tuning"
PS = 1e-12


def ladder(fast_ps, range_ps):
    return {code: (fast * PS, (fast + width) * PS)
            for code, (fast, width) in enumerate(zip(fast_ps, range_ps))}


# Ring period and duty

def test_period_of_known_wave():
    time_s, volts = line_tuning.read_wave(CASES / "trapezoid_1ghz_duty40.txt")
    period, duty = line_tuning.ring_period(time_s, volts, 1.8, settle=1e-9)
    assert period == pytest.approx(1e-9, rel=1e-6)
    assert duty == pytest.approx(40.0, abs=0.01)


def test_period_of_inverted_wave_swaps_duty():
    time_s, volts = line_tuning.read_wave(CASES / "trapezoid_1ghz_duty40.txt")
    period, duty = line_tuning.ring_period(time_s, 1.8 - volts, 1.8, settle=1e-9)
    assert period == pytest.approx(1e-9, rel=1e-6)
    assert duty == pytest.approx(60.0, abs=0.01)


def test_edge_times_interpolate():
    rises = line_tuning.edge_times([0.0, 1.0, 2.0], [0.0, 0.0, 1.8], 0.9)
    falls = line_tuning.edge_times([0.0, 1.0, 2.0], [0.0, 0.0, 1.8], 0.9, rising=False)
    assert rises.tolist() == [1.5]
    assert falls.size == 0


def test_stopped_ring_fails():
    time_s, volts = line_tuning.read_wave(CASES / "stopped_ring.txt")
    with pytest.raises(MeasurementError):
        line_tuning.ring_period(time_s, volts, 1.8, settle=1e-9)


def test_drifting_ring_fails():
    time_s = np.linspace(0, 20e-9, 20001)
    phase = 2 * math.pi * (1e9 * time_s + 0.5e18 * time_s ** 2)
    volts = 0.9 + 0.9 * np.sin(phase)
    with pytest.raises(MeasurementError):
        line_tuning.ring_period(time_s, volts, 1.8, settle=2e-9)


def test_garbled_wave_fails():
    with pytest.raises(MeasurementError):
        line_tuning.read_wave(CASES / "garbled.txt")


def test_missing_wave_fails():
    with pytest.raises(MeasurementError):
        line_tuning.read_wave(CASES / "no_such_wave.txt")


def test_wave_with_nan_fails():
    with pytest.raises(MeasurementError):
        line_tuning.edge_times([0.0, 1.0, 2.0], [0.0, float("nan"), 1.8], 0.9)


# Range and overlap

def test_range_and_overlap_known_answer():
    # Every code spans 600 ps and the codes are 400 ps apart, so adjacent
    # ranges overlap by 200 ps, a third of a fine range.
    periods = ladder([1000, 1400, 1800, 2200], [600, 600, 600, 600])
    figures = line_tuning.line_figures(periods)
    assert figures["f_max_mhz"] == pytest.approx(1000.0)
    assert figures["f_min_mhz"] == pytest.approx(1e6 / 2800)
    assert figures["overlap_min_pct"] == pytest.approx(100 / 3)


@pytest.mark.parametrize("order", ["narrow_first", "narrow_last"])
def test_overlap_takes_the_worst_pair_in_both_orders(order):
    # One pair overlaps by 100 ps and the other by 200 ps, over 600 ps ranges.
    if order == "narrow_first":
        periods = ladder([1000, 1500, 1800], [600, 600, 600])
    else:
        periods = ladder([1000, 1400, 1900], [600, 600, 600])
    figures = line_tuning.line_figures(periods)
    assert figures["overlap_min_pct"] == pytest.approx(100 / 6)


def test_overlap_uses_the_wider_range():
    periods = ladder([1000, 1400], [600, 900])
    assert line_tuning.line_figures(periods)["overlap_min_pct"] == pytest.approx(200 / 9)


def test_gap_between_codes_is_negative():
    periods = ladder([1000, 1700], [600, 600])
    assert line_tuning.line_figures(periods)["overlap_min_pct"] == pytest.approx(-100 / 6)


def test_pairs_outside_the_band_are_ignored():
    # Codes 0 and 1 sit above 800 MHz with a gap between them, and every pair
    # that touches the band overlaps by a fifth.
    periods = ladder([300, 700, 1100, 1500, 1900], [100, 500, 500, 500, 500])
    figures = line_tuning.line_figures(periods)
    assert figures["overlap_min_pct"] == pytest.approx(20.0)


def test_no_code_in_band_fails():
    with pytest.raises(MeasurementError):
        line_tuning.line_figures(ladder([300, 500], [200, 200]))


def test_missing_code_fails():
    periods = ladder([1000, 1400, 1800], [600, 600, 600])
    del periods[1]
    with pytest.raises(MeasurementError):
        line_tuning.line_figures(periods)


@pytest.mark.parametrize("bad", [(1600 * PS, 1000 * PS), (float("nan"), 1600 * PS), (0.0, 1e-9)])
def test_bad_fine_range_fails(bad):
    periods = ladder([1000, 1400], [600, 600])
    periods[1] = bad
    with pytest.raises(MeasurementError):
        line_tuning.line_figures(periods)


def test_slowest_code_sets_the_low_end_of_the_range():
    periods = ladder([1000, 1400, 1800], [600, 600, 600])
    figures = line_tuning.line_figures(periods, [6000 * PS])
    assert figures["f_min_mhz"] == pytest.approx(1e6 / 6000)
    assert figures["f_max_mhz"] == pytest.approx(1000.0)
    assert figures["overlap_min_pct"] == pytest.approx(100 / 3)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -1e-9])
def test_bad_slowest_period_fails(bad):
    with pytest.raises(MeasurementError):
        line_tuning.line_figures(ladder([1000, 1400], [600, 600]), [bad])


# Target code and control bits

def test_target_code_known_answer():
    periods = ladder([1000, 1150, 1300], [255, 255, 255])
    assert line_tuning.target_code(periods, 800.0) == (0, 250)
    periods = ladder([1100, 1300], [255, 255])
    assert line_tuning.target_code(periods, 800.0) == (0, 150)


def test_target_code_out_of_reach_fails():
    with pytest.raises(MeasurementError):
        line_tuning.target_code(ladder([2000, 2400], [300, 300]), 800.0)


def test_control_bits_follow_the_encoding():
    s, t, f = line_tuning.control_bits(3, 0x5A)
    states = list(zip(s, t))
    assert states[:3] == [(0, 1)] * 3
    assert states[3] == (1, 0)
    assert states[4] == (1, 1)
    assert states[5:] == [(1, 0)] * 11
    assert f[:15] == [1] * 10 + [0] * 5
    assert f[15:] == [1] * 5 + [0] * 10


def test_control_bits_out_of_range_fail():
    with pytest.raises(ValueError):
        line_tuning.control_bits(16, 0)
    with pytest.raises(ValueError):
        line_tuning.control_bits(0, 256)


# Ring duty at the band codes

def test_band_duty_known_answer():
    # 1400 ps and 1500 ps lie in the band, 1000 ps and 2000 ps do not.
    measured = {(0, 0): (1000 * PS, 30.0), (0, 255): (1400 * PS, 46.0),
                (1, 0): (1500 * PS, 52.0), (1, 255): (2000 * PS, 70.0)}
    figures = line_tuning.band_duty(measured)
    assert figures["ring_duty_min_pct"] == pytest.approx(46.0)
    assert figures["ring_duty_max_pct"] == pytest.approx(52.0)


@pytest.mark.parametrize("duties", [(44.0, 55.0), (55.0, 44.0)])
def test_band_duty_in_both_orders(duties):
    measured = {(2, 0): (1300 * PS, duties[0]), (2, 96): (1450 * PS, 50.0),
                (2, 255): (1600 * PS, duties[1])}
    figures = line_tuning.band_duty(measured)
    assert figures["ring_duty_min_pct"] == pytest.approx(44.0)
    assert figures["ring_duty_max_pct"] == pytest.approx(55.0)


def test_band_duty_leaves_out_high_coarse_codes():
    measured = {(0, 0): (1300 * PS, 49.0), (7, 0): (1300 * PS, 30.0)}
    assert line_tuning.band_duty(measured)["ring_duty_min_pct"] == pytest.approx(49.0)


def test_band_duty_without_band_code_fails():
    with pytest.raises(MeasurementError):
        line_tuning.band_duty({(0, 0): (1000 * PS, 50.0)})


def test_band_duty_with_bad_duty_fails():
    with pytest.raises(MeasurementError):
        line_tuning.band_duty({(0, 0): (1300 * PS, float("nan"))})


# osc levels at the band codes

def test_swing_levels_known_answer():
    # The third period peaks at 1.4 V and the fourth bottoms at 0.35 V, the rest swing 0.2 to 1.6 V
    time_s, volts = line_tuning.read_wave(CASES / "osc_partial_swing.txt")
    high, low = line_tuning.swing_levels(time_s, volts, 0.9, settle=1e-9)
    assert high == pytest.approx(1.4)
    assert low == pytest.approx(0.35)


def test_swing_levels_of_inverted_wave_swap():
    time_s, volts = line_tuning.read_wave(CASES / "osc_partial_swing.txt")
    high, low = line_tuning.swing_levels(time_s, 1.8 - volts, 0.9, settle=1e-9)
    assert high == pytest.approx(1.45)
    assert low == pytest.approx(0.4)


def test_swing_levels_of_stopped_ring_fail():
    time_s, volts = line_tuning.read_wave(CASES / "stopped_ring.txt")
    with pytest.raises(MeasurementError):
        line_tuning.swing_levels(time_s, volts, 0.9, settle=1e-9)


def test_swing_levels_with_nan_fail():
    time_s, volts = line_tuning.read_wave(CASES / "osc_partial_swing.txt")
    volts = volts.copy()
    volts[20] = float("nan")
    with pytest.raises(MeasurementError):
        line_tuning.swing_levels(time_s, volts, 0.9, settle=1e-9)


def test_band_swing_known_answer():
    levels = {(0, 0): (1.62, 0.18), (4, 255): (1.71, 0.09), (9, 0): (1.0, 0.8)}
    figures = line_tuning.band_swing(levels, 1.8)
    assert figures["osc_high_min_pct"] == pytest.approx(90.0)
    assert figures["osc_low_max_pct"] == pytest.approx(10.0)
    assert (figures["osc_high_min_coarse"], figures["osc_high_min_fine"]) == (0, 0)


@pytest.mark.parametrize("order", [0, 1])
def test_band_swing_takes_the_worst_in_both_orders(order):
    pairs = [((1, 64), (1.44, 0.05)), ((2, 128), (1.75, 0.54))]
    if order:
        pairs.reverse()
    figures = line_tuning.band_swing(dict(pairs), 1.8)
    assert figures["osc_high_min_pct"] == pytest.approx(80.0)
    assert figures["osc_low_max_pct"] == pytest.approx(30.0)
    assert (figures["osc_high_min_coarse"], figures["osc_high_min_fine"]) == (1, 64)
    assert (figures["osc_low_max_coarse"], figures["osc_low_max_fine"]) == (2, 128)


def test_band_swing_names_the_figures_by_node():
    figures = line_tuning.band_swing({(0, 0): (1.62, 0.18)}, 1.8, node="ring")
    assert figures["ring_high_min_pct"] == pytest.approx(90.0)
    assert figures["ring_low_max_pct"] == pytest.approx(10.0)
    assert not any(name.startswith("osc_") for name in figures)


def test_band_swing_without_band_code_fails():
    with pytest.raises(MeasurementError):
        line_tuning.band_swing({(9, 0): (1.7, 0.1)}, 1.8)


@pytest.mark.parametrize("bad", [(float("nan"), 0.1), (0.5, 0.9)])
def test_band_swing_with_bad_levels_fails(bad):
    with pytest.raises(MeasurementError):
        line_tuning.band_swing({(0, 0): bad}, 1.8)


# Run length from the codes measured before

def test_settle_skips_the_first_period_and_the_reference_pulse():
    # Rises at 0.25, 1.25, 2.25 ns: the second lies before the reference pulse ends at 1.4 ns
    time_s, volts = line_tuning.read_wave(CASES / "trapezoid_1ghz_duty40.txt")
    assert line_tuning.settle_time(time_s, volts, 1.8) == pytest.approx(2.25e-9)


def test_settle_of_stopped_ring_fails():
    time_s, volts = line_tuning.read_wave(CASES / "stopped_ring.txt")
    with pytest.raises(line_tuning.TooFewEdges):
        line_tuning.settle_time(time_s, volts, 1.8)


def test_run_stop_known_answer():
    # A 4 ns ring runs 0.1 + 3.5 * 1.08 * 4 ns, a 0.5 ns ring 3 periods past the reference pulse
    assert line_tuning.run_stop(4e-9) == pytest.approx(15.22e-9)
    assert line_tuning.run_stop(0.5e-9) == pytest.approx(1.4e-9 + 3 * 1.08 * 0.5e-9)


def test_predict_interpolates_inside_a_coarse_code():
    measured = {(0, 0): 1000 * PS, (0, 255): 2000 * PS}
    assert line_tuning.predict_period((0, 51), measured) == pytest.approx(1200 * PS)


def test_predict_follows_the_step_of_the_two_codes_below():
    measured = {(0, 0): 1000 * PS, (0, 255): 1800 * PS, (1, 0): 1400 * PS, (1, 255): 2200 * PS}
    assert line_tuning.predict_period((3, 0), measured) == pytest.approx(2200 * PS)
    assert line_tuning.predict_period((2, 255), measured) == pytest.approx(2600 * PS)


def test_predict_from_one_code_below_takes_its_fine_range():
    measured = {(0, 0): 1000 * PS, (0, 255): 1800 * PS}
    assert line_tuning.predict_period((1, 0), measured) == pytest.approx(1800 * PS)


def test_predict_borrows_the_fine_slope_of_a_nearby_code():
    measured = {(1, 0): 1400 * PS, (1, 255): 2000 * PS, (2, 0): 1800 * PS, (5, 0): 3000 * PS,
                (5, 255): 4000 * PS}
    assert line_tuning.predict_period((2, 255), measured) == pytest.approx(2400 * PS)


def test_predict_past_the_slowest_fine_code_grows():
    assert line_tuning.predict_period((2, 255), {(2, 0): 1000 * PS}) == pytest.approx(2000 * PS)
    measured = {(2, 0): 1000 * PS, (2, 128): 1500 * PS}
    assert line_tuning.predict_period((2, 255), measured) == pytest.approx(1996.1 * PS, rel=1e-4)


def test_predict_without_measured_code_is_none():
    assert line_tuning.predict_period((0, 0), {}) is None


def test_run_order_measures_fine_ends_first():
    points = [(1, 128), (0, 64), (1, 0), (0, 255), (0, 0), (1, 255), (0, 128)]
    assert line_tuning.run_order(points) == [(0, 0), (0, 255), (0, 64), (0, 128),
                                             (1, 0), (1, 255), (1, 128)]


class FakeSession:
    """Stands in for ngspice: a ring of a fixed period that starts 0.3 periods after run."""

    def __init__(self, period, vdd=1.8):
        self.period = period
        self.vdd = vdd
        self.runs = 0
        self.stops = []

    def run(self, point, stop, step, signals, wave_name):
        self.runs += 1
        self.stops.append(stop)
        time_s = np.arange(0.0, stop + step / 2, step)
        if self.period is None:
            return time_s, [np.zeros_like(time_s)] * len(signals)
        phase = (time_s - line_tuning.RUN_DELAY) / self.period - 0.3
        volts = np.where(phase > 0, 0.5 * self.vdd * (1 + np.sin(2 * math.pi * phase)), 0.0)
        return time_s, [volts] * len(signals)


def test_code_as_predicted_runs_once():
    session = FakeSession(1000 * PS)
    period, duty, stop = line_tuning.measure_code(session, (0, 0), 1000 * PS, "t")
    assert session.runs == 1
    assert period == pytest.approx(1000 * PS, rel=1e-3)
    assert duty == pytest.approx(50.0, abs=0.5)


class ScaledSession(FakeSession):
    """A ring whose ring node swings to 0.8 of vdd and whose tap node swings fully."""

    def run(self, point, stop, step, signals, wave_name):
        self.signals = signals
        time_s, columns = super().run(point, stop, step, signals, wave_name)
        scale = {"v(osc)": 1.0, "v(ring)": 0.8, "v(tap)": 1.0}
        return time_s, [volts * scale[name] for volts, name in zip(columns, signals)]


def test_code_reads_the_levels_of_every_asked_node():
    session = ScaledSession(1000 * PS)
    levels = {"osc": {}, "ring": {}, "tap": {}}
    line_tuning.measure_code(session, (0, 0), 1000 * PS, "t", levels)
    assert session.signals == ["v(osc)", "v(ring)", "v(tap)"]
    assert levels["osc"][(0, 0)][0] == pytest.approx(1.8, abs=0.01)
    assert levels["ring"][(0, 0)][0] == pytest.approx(1.44, abs=0.01)
    assert levels["tap"][(0, 0)][1] == pytest.approx(0.0, abs=0.01)


def test_code_without_levels_reads_osc_alone():
    session = ScaledSession(1000 * PS)
    line_tuning.measure_code(session, (0, 0), 1000 * PS, "t")
    assert session.signals == ["v(osc)"]


def test_code_slower_than_predicted_runs_once_more_and_longer():
    # Predicted at half its period, the first run holds too few edges after settling
    session = FakeSession(2000 * PS)
    period, _, stop = line_tuning.measure_code(session, (3, 0), 1000 * PS, "t")
    assert session.runs == 2
    assert session.stops[1] > session.stops[0]
    assert stop == session.stops[1]
    assert period == pytest.approx(2000 * PS, rel=1e-3)


def test_code_without_prediction_starts_with_the_start_run():
    session = FakeSession(1500 * PS)
    line_tuning.measure_code(session, (0, 0), None, "t")
    assert session.stops == [line_tuning.START_RUN]


def test_stopped_ring_fails_after_one_longer_run():
    session = FakeSession(None)
    with pytest.raises(MeasurementError):
        line_tuning.measure_code(session, (0, 0), 1000 * PS, "t")
    assert session.runs == 2
    assert session.stops[1] == pytest.approx(line_tuning.RETRY_GROWTH * session.stops[0])


class LadderSession(FakeSession):
    """A ring whose period follows a ladder of coarse codes, each with a straight fine range."""

    def __init__(self, fast_ps, range_ps):
        super().__init__(None)
        self.fast_ps, self.range_ps = fast_ps, range_ps
        self.points = []

    def run(self, point, stop, step, signals, wave_name):
        coarse, fine = point
        self.points.append(point)
        self.period = (self.fast_ps[coarse] + self.range_ps[coarse] * fine / 255) * PS
        return super().run(point, stop, step, signals, wave_name)


# Codes 0 to 15 from 830 ps in steps of 360 ps, each with a 600 ps fine range
LADDER = ([830 + 360 * code for code in range(16)], [600] * 16)


def test_sweep_runs_each_code_once_across_calls():
    session = LadderSession(*LADDER)
    sweep = line_tuning.Sweep(session, "t")
    first = sweep.measure([(0, 0), (0, 255)])
    again = sweep.measure([(0, 255), (1, 0)])
    assert session.points == [(0, 0), (0, 255), (1, 0)]
    assert again[(0, 255)] == first[(0, 255)]
    assert again[(1, 0)][0] == pytest.approx(1190 * PS, rel=1e-3)


def test_band_ends_stop_at_the_first_code_below_the_band():
    # Code 2 starts at 1550 ps, inside the band, and code 3 at 1910 ps, below 600 MHz
    session = LadderSession(*LADDER)
    ends = line_tuning.band_ends(line_tuning.Sweep(session, "t"), [0])
    assert sorted(ends) == [0, 1, 2, 3]
    assert ends[3][0] == pytest.approx(1910 * PS, rel=1e-3)
    assert sorted({c for c, _ in session.points}) == [0, 1, 2, 3]


def test_band_ends_measure_every_first_code():
    session = LadderSession(*LADDER)
    ends = line_tuning.band_ends(line_tuning.Sweep(session, "t"), range(5))
    assert sorted(ends) == [0, 1, 2, 3, 4]


def test_band_ends_stop_at_the_last_code():
    session = LadderSession([100 + 50 * code for code in range(16)], [100] * 16)
    ends = line_tuning.band_ends(line_tuning.Sweep(session, "t"), [0])
    assert sorted(ends) == list(range(16))


def test_slowest_code_is_sized_from_the_codes_below():
    # The ladder's steps go on to code 15, so its run holds the measured periods at once
    session = LadderSession(*LADDER)
    sweep = line_tuning.Sweep(session, "t")
    line_tuning.band_ends(sweep, range(5))
    period = sweep.measure([(15, 255)])[(15, 255)][0]
    assert period == pytest.approx((830 + 360 * 15 + 600) * PS, rel=1e-3)
    assert sweep.retries == 0


def test_garbled_columns_fail():
    with pytest.raises(MeasurementError):
        line_tuning.read_columns(CASES / "garbled.txt", 1)


# Logs and netlists

def test_read_log_known_answer():
    corner, source, periods = line_tuning.read_log(CASES / "run.log")
    assert (corner, source) == ("ss_hot", "extracted line")
    assert sorted(periods) == [(0, 0), (0, 128), (0, 255), (12, 255)]
    assert periods[(0, 255)] == pytest.approx(1.9919e-9)
    assert periods[(12, 255)] == pytest.approx(8e-9)


@pytest.mark.parametrize("name", ["garbled.txt", "no_such.log"])
def test_read_log_of_bad_file_fails(name):
    with pytest.raises(MeasurementError):
        line_tuning.read_log(CASES / name)


def test_plot_from_log_draws(tmp_path):
    _corner, _source, periods = line_tuning.read_log(CASES / "run.log")
    line_tuning.plot(periods, tmp_path / "tuning.png", "ss_hot", "extracted line")
    assert (tmp_path / "tuning.png").stat().st_size > 1000


@pytest.mark.parametrize("body, source", [
    (["xcoarse in out tap gate vdd vss coarse_line"], "schematic"),
    (["X0 xcoarse_a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15"], "extracted line"),
])
def test_line_source_reads_the_dcdl(tmp_path, monkeypatch, body, source):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([".subckt dcdl in out tap gate vdd vss", *body, ".ends", ""]))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(netlist))
    assert line_tuning.line_source() == source


def test_line_source_without_dcdl_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ringbuf in out vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(netlist))
    with pytest.raises(MeasurementError):
        line_tuning.line_source()
