"""Pulse, pair and code figures of the line_steps bench."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import line_steps  # noqa: E402
from line_steps import StepError  # noqa: E402
from line_tuning import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "line_steps"
PS = 1e-12
NS = 1e-9


def wave(name):
    time_s, (volts,) = line_steps.read_columns(CASES / name, 1)
    return time_s, volts


# Shortest pulse

def test_clean_wave_gives_half_a_period():
    time_s, volts = wave("clean_1ghz.txt")
    share, period = line_steps.shortest_pulse_pct(time_s, volts, 0.9, 4 * NS, 8 * NS, 19.5 * NS)
    assert period == pytest.approx(1 * NS, rel=1e-6)
    assert share == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("name", ["runt_high_first.txt", "runt_low_first.txt"])
def test_shortest_pulse_in_both_orders(name):
    # A 35% pulse and a 42% pulse of the other level, in either order
    time_s, volts = wave(name)
    share, _ = line_steps.shortest_pulse_pct(time_s, volts, 0.9, 4 * NS, 8 * NS, 19.5 * NS)
    assert share == pytest.approx(35.0, abs=0.01)


def test_high_and_low_widths_are_kept_apart():
    time_s, volts = wave("runt_high_first.txt")
    high, low = line_steps.pulse_widths(time_s, volts, 0.9, 8 * NS, 19.5 * NS)
    assert high.min() == pytest.approx(0.35 * NS, rel=1e-6)
    assert low.min() == pytest.approx(0.42 * NS, rel=1e-6)
    time_s, volts = wave("runt_low_first.txt")
    high, low = line_steps.pulse_widths(time_s, volts, 0.9, 8 * NS, 19.5 * NS)
    assert high.min() == pytest.approx(0.42 * NS, rel=1e-6)
    assert low.min() == pytest.approx(0.35 * NS, rel=1e-6)


def test_runt_before_the_window_is_left_out():
    time_s, volts = wave("runt_high_first.txt")
    share, _ = line_steps.shortest_pulse_pct(time_s, volts, 0.9, 4 * NS, 8 * NS, 12.5 * NS)
    assert share == pytest.approx(50.0, abs=0.01)


def test_stopped_wave_fails():
    time_s = np.linspace(0, 14 * NS, 200)
    with pytest.raises(StepError):
        line_steps.shortest_pulse_pct(time_s, np.zeros_like(time_s), 0.9, 4 * NS, 8 * NS,
                                        13.5 * NS)


def test_unsteady_period_before_the_steps_fails():
    # The period grows by 5% over the reference stretch
    time_s = np.linspace(0, 20 * NS, 40001)
    phase = 2 * np.pi * (1e9 * time_s - 6e15 * time_s ** 2)
    volts = 0.9 + 0.9 * np.sign(np.sin(phase))
    with pytest.raises(StepError):
        line_steps.shortest_pulse_pct(time_s, volts, 0.9, 8 * NS, 16 * NS, 20 * NS)


def test_garbled_wave_fails():
    with pytest.raises(MeasurementError):
        wave("garbled.txt")


def test_missing_wave_fails():
    with pytest.raises(MeasurementError):
        wave("no_such_wave.txt")


def test_wrong_column_count_fails():
    with pytest.raises(MeasurementError):
        line_steps.read_columns(CASES / "clean_1ghz.txt", 2)


def test_switch_count_after_start():
    time_s, volts = wave("clean_1ghz.txt")
    assert line_steps.switch_count(time_s, volts, 0.9, 16 * NS) == 8
    assert line_steps.switch_count(time_s, volts, 0.9, 21 * NS) == 0


# Pairs and fine codes

def ends(fast_ps, range_ps):
    return {code: (fast * PS, (fast + width) * PS)
            for code, (fast, width) in enumerate(zip(fast_ps, range_ps))}


BAND = [1250 * PS, 1667 * PS]


def test_every_span_that_meets_the_band_steps_once():
    # Spans are 1100..1300, 1500..1700 and 1900..2100 ps, the band 1250..1667 ps
    ladder = ends([700, 1100, 1500, 1900], [600, 600, 600, 600])
    plan = line_steps.step_plan(ladder, BAND)
    assert [code for code, _ in plan] == [0, 1]
    assert plan[0][1] == pytest.approx(1250 * PS)
    assert plan[1][1] == pytest.approx(1667 * PS)


def test_span_without_a_target_steps_at_its_nearest_end():
    # Spans are 1000..1260, 1300..1500 and 1640..1700 ps
    ladder = ends([600, 1000, 1300, 1640, 1800], [660, 500, 400, 500, 500])
    plan = line_steps.step_plan(ladder, BAND)
    assert [code for code, _ in plan] == [0, 1, 2]
    assert plan[0][1] == pytest.approx(1250 * PS)
    assert plan[1][1] == pytest.approx(1300 * PS)
    assert plan[2][1] == pytest.approx(1667 * PS)


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_target_order_does_not_matter(order):
    ladder = ends([700, 1100, 1500, 1900], [600, 600, 600, 600])
    targets = BAND if order == "low_first" else BAND[::-1]
    plan = line_steps.step_plan(ladder, targets)
    assert sorted(code for code, _ in plan) == [0, 1]


def test_gap_between_codes_steps_between_the_fine_ends():
    # Code 0 ends at 1300 ps and code 1 starts at 1400 ps
    ladder = ends([700, 1400, 1800], [600, 600, 600])
    plan = line_steps.step_plan(ladder, BAND)
    assert plan == [(0, pytest.approx(1300 * PS))]
    curve_low = {0: 700 * PS, 255: 1300 * PS}
    curve_high = {0: 1400 * PS, 255: 2000 * PS}
    assert line_steps.fine_for_period(curve_low.items(), plan[0][1]) == 255
    assert line_steps.fine_for_period(curve_high.items(), plan[0][1]) == 0


def test_search_that_stops_inside_the_band_fails():
    # The last code searched starts at 1500 ps, so the pair above it may step in the band
    with pytest.raises(StepError):
        line_steps.step_plan(ends([700, 1100, 1500], [600, 600, 600]), BAND)


def test_search_goes_on_while_the_last_code_reaches_the_band():
    # Code 2 starts at 1500 ps, inside the band, so code 3 must be measured
    assert line_steps.codes_to_add(ends([700, 1100, 1500], [600, 600, 600]), BAND[1])


def test_search_stops_once_the_last_code_is_below_the_band():
    assert not line_steps.codes_to_add(ends([700, 1100, 1500, 1900], [600] * 4), BAND[1])


def test_last_code_starting_on_the_band_edge_still_reaches_it():
    assert line_steps.codes_to_add(ends([700, 1667], [600, 600]), BAND[1])


def test_search_with_no_code_fails():
    with pytest.raises(StepError):
        line_steps.codes_to_add({}, BAND[1])


def test_no_step_in_the_band_fails():
    with pytest.raises(StepError):
        line_steps.step_plan(ends([300, 400], [200, 200]), BAND)


def test_single_code_fails():
    with pytest.raises(StepError):
        line_steps.step_plan(ends([1000], [600]), BAND)


def test_fine_code_interpolates_and_clamps():
    curve = [(0, 1000 * PS), (255, 1510 * PS), (100, 1150 * PS)]
    assert line_steps.fine_for_period(curve, 1075 * PS) == 50
    assert line_steps.fine_for_period(curve, 1330 * PS) == 178
    assert line_steps.fine_for_period(curve, 900 * PS) == 0
    assert line_steps.fine_for_period(curve, 2000 * PS) == 255


def test_fine_curve_that_falls_fails():
    with pytest.raises(StepError):
        line_steps.fine_for_period([(0, 1500 * PS), (255, 1000 * PS)], 1200 * PS)


def test_step_error_is_a_measurement_error():
    assert issubclass(StepError, MeasurementError)


# Deck

def test_deck_toggles_only_the_bits_that_change():
    deck, changed, stop_time = line_steps.step_deck((1, 200), (2, 10), 1.8, 1250 * PS, "w.txt")
    # Element 1 turns to pass, element 2 leaves past-turn, element 3 becomes past-turn
    assert set(changed) >= {"s1", "t1", "t2", "t3"}
    assert "s2" not in changed and "t0" not in changed
    assert stop_time == pytest.approx(0.5 * NS + 25 * 1250 * PS)
    assert "xd1 toggle vss" in deck
    assert "xd17 toggle_b vss" in deck
    assert ".ic v(xst.xbit2.s)=0" in deck
    assert ".ic v(xst.xbit1.s)=0" in deck
    assert ".ic v(xst.xbit0.s)=1.8" in deck
    assert ".ic v(xst.en_even_l)=1.8 v(xst.en_odd_l)=1.8 v(xst.en_fine_l)=0" in deck


def test_codes_past_the_first_below_the_band_add_no_step():
    # Code 3 is the first to start below 600 MHz, so codes 4 and 5 change nothing
    ladder = ends([830, 1190, 1550, 1910, 2270, 2630], [600] * 6)
    short = {code: ladder[code] for code in range(4)}
    assert not line_steps.codes_to_add(short, BAND[1])
    assert line_steps.step_plan(short, BAND) == line_steps.step_plan(ladder, BAND)
