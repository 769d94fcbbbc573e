"""Waveform measurement tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from waveform import (WaveformError, average_power, crossings, duty_range,  # noqa: E402
                      frequency, held_from, nearest_offsets, period_jitter_pp, phase_errors,
                      read_wrdata, tie, tie_pp)

CASES = Path(__file__).resolve().parent / "cases" / "waveform"
PS = 1e-12
NS = 1e-9


def clock(rises, falls, t_stop, step=10 * PS, ramp=100 * PS, high=1.8):
    """Sampled clock whose mid-level crossings are exactly at rises and falls."""
    corners = [(0.0, 0.0)]
    for when, start, stop in sorted([(t, 0.0, high) for t in rises] + [(t, high, 0.0) for t in falls]):
        corners += [(when - ramp / 2, start), (when + ramp / 2, stop)]
    corners.append((t_stop, corners[-1][1]))
    points, levels = np.array(corners).T

    # Offset the grid so that no sample lands on an edge
    time = np.arange(3 * PS, t_stop, step)
    return time, np.interp(time, points, levels)


def duty_clock(duties, period=1250 * PS, start=1 * NS):
    rises = start + period * np.arange(len(duties) + 1)
    falls = rises[:-1] + period * np.asarray(duties)
    return rises, falls, clock(rises, falls, rises[-1] + period / 2)


# Reading wrdata files

def test_read_good_file():
    waves = read_wrdata(CASES / "good.txt")
    assert list(waves) == ["time", "v(ref)", "v(clk_out)", "i(vdd)"]
    assert np.array_equal(waves["time"], [0.0, 1e-10, 2e-10])
    assert np.array_equal(waves["v(ref)"], [0.0, 0.9, 1.8])
    assert np.array_equal(waves["v(clk_out)"], [0.0, 1.8, 0.0])
    assert np.array_equal(waves["i(vdd)"], [-1e-3, -2e-3, -3e-3])
    assert waves["V(REF)"] is waves["v(ref)"]


def test_read_real_ngspice_layout(tmp_path):
    text = (" time            v(a)            v(b)            \n"
            " 0.00000000e+00  0.00000000e+00  1.80000000e+00  \n"
            " 1.00000000e-13  2.50000000e-01  1.79000000e+00  \n")
    path = tmp_path / "layout.txt"
    path.write_text(text)
    waves = read_wrdata(path)
    assert waves["v(a)"][1] == 0.25
    assert waves["v(b)"][1] == 1.79


@pytest.mark.parametrize("name, cause", [
    ("empty.txt", "empty waveform file"),
    ("binary.txt", "cannot read"),
    ("no_header.txt", "no header line"),
    ("header_only.txt", "0 data rows"),
    ("garbled_cell.txt", "line 3, v(clk_out): 'abc' is not a number"),
    ("ragged.txt", "line 3 has 3 cells but the header names 4"),
    ("truncated.txt", "line 4 has 3 cells but the header names 4"),
    ("truncated_cell.txt", "line 4, i(vdd): '-3.0000000e' is not a number"),
    ("nan_cell.txt", "line 3, v(ref): nan is not a finite number"),
    ("time_backwards.txt", "time is not increasing at line 4"),
    ("time_repeated.txt", "time is not increasing at line 4 (1e-10 s after 1e-10 s); set numdgt=15"),
    ("no_singlescale.txt", "wr_singlescale"),
])
def test_bad_file_fails(name, cause):
    with pytest.raises(WaveformError) as caught:
        read_wrdata(CASES / name)
    assert cause in str(caught.value)
    assert name in str(caught.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file") as caught:
        read_wrdata(tmp_path / "absent.txt")
    assert "absent.txt" in str(caught.value)


def test_missing_vector_fails():
    waves = read_wrdata(CASES / "good.txt")
    with pytest.raises(WaveformError, match=r"good\.txt: no vector 'v\(lock\)'"):
        waves["v(lock)"]
    assert waves.get("v(lock)") is None


# Crossings

def test_crossings_rise_and_fall():
    rises, falls, (time, values) = duty_clock([0.4, 0.4, 0.4])
    assert np.allclose(crossings(time, values, 0.9, "rise"), rises, rtol=0, atol=1e-3 * PS)
    assert np.allclose(crossings(time, values, 0.9, "fall"), falls, rtol=0, atol=1e-3 * PS)


def test_crossings_use_level_and_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    values = np.array([0.0, 0.0, 1.8, 1.8])
    assert crossings(time, values, 0.45, "rise") == pytest.approx([1.25 * NS], abs=1e-6 * PS)
    assert crossings(time, values, 1.35, "rise") == pytest.approx([1.75 * NS], abs=1e-6 * PS)
    assert crossings(time, values, 0.9, "fall").size == 0
    assert crossings(time, 1.8 - values, 0.45, "fall") == pytest.approx([1.75 * NS], abs=1e-6 * PS)


def test_crossings_level_outside_range_fails():
    waves = read_wrdata(CASES / "good.txt")
    with pytest.raises(WaveformError, match=r"v\(ref\) in .*good\.txt: level 2 is outside"):
        crossings(waves["time"], waves["v(ref)"], 2.0, "rise")
    with pytest.raises(WaveformError, match="outside"):
        crossings(waves["time"], waves["v(ref)"], 0.0, "rise")


def test_crossings_bad_input_fails():
    time = np.array([0.0, 1.0, 2.0]) * NS
    values = np.array([0.0, 1.8, 0.0])
    with pytest.raises(WaveformError, match="'rise' or 'fall'"):
        crossings(time, values, 0.9, "up")
    with pytest.raises(WaveformError, match="not increasing"):
        crossings(time[::-1], values, 0.9, "rise")
    with pytest.raises(WaveformError, match="samples against"):
        crossings(time, values[:2], 0.9, "rise")
    with pytest.raises(WaveformError, match="not finite"):
        crossings(time, [0.0, np.nan, 0.0], 0.9, "rise")


# Frequency and period jitter

def test_frequency_of_800_mhz_clock():
    rises, _, (time, values) = duty_clock([0.5] * 20)
    assert frequency(crossings(time, values, 0.9, "rise")) == pytest.approx(800e6, rel=1e-9)


def test_frequency_uses_first_and_last_edge():
    assert frequency(np.array([0.0, 1.0, 2.5, 3.0]) * NS) == pytest.approx(1e9, rel=1e-12)


def test_frequency_needs_three_increasing_edges():
    with pytest.raises(WaveformError, match="at least 3 edges, got 2"):
        frequency([0.0, 1 * NS])
    with pytest.raises(WaveformError, match="not increasing"):
        frequency(np.array([0.0, 2.0, 1.0]) * NS)


@pytest.mark.parametrize("periods", [[1250, 1262, 1241, 1250], [1250, 1241, 1262, 1250]])
def test_period_jitter_pp_both_orders(periods):
    edges = np.concatenate(([0.0], np.cumsum(periods))) * PS
    assert period_jitter_pp(edges) == pytest.approx(21 * PS, abs=1e-6 * PS)


def test_period_jitter_pp_needs_three_edges():
    with pytest.raises(WaveformError, match="period_jitter_pp"):
        period_jitter_pp([0.0, 1 * NS])


# Time interval error

def test_tie_pp_of_sinusoidal_error():
    period = 1250 * PS
    index = np.arange(33)
    edges = 5 * NS + period * index + 7 * PS * np.sin(2 * np.pi * index / 8)
    assert tie_pp(edges, period) == pytest.approx(14 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("pattern", [[0, 12, -5, 3, -9, 0], [0, -9, 3, -5, 12, 0]])
def test_tie_pattern_both_orders(pattern):
    period = 1250 * PS
    pattern = np.array(pattern, dtype=float) * PS
    edges = period * np.arange(pattern.size) + pattern
    assert tie_pp(edges, period) == pytest.approx(21 * PS, abs=1e-6 * PS)
    assert np.allclose(tie(edges, period), pattern - pattern.mean(), rtol=0, atol=1e-6 * PS)


def test_tie_uses_exactly_the_given_period():
    edges = 1250 * PS * np.arange(101)
    assert tie_pp(edges, 1250.1 * PS) == pytest.approx(10 * PS, abs=1e-6 * PS)
    assert tie_pp(edges, 1250 * PS) == pytest.approx(0.0, abs=1e-6 * PS)


def test_tie_bad_input_fails():
    edges = 1250 * PS * np.arange(4)
    with pytest.raises(WaveformError, match="positive"):
        tie_pp(edges, 0.0)
    with pytest.raises(WaveformError, match="positive"):
        tie_pp(edges, -1250 * PS)
    with pytest.raises(WaveformError, match="at least 3 edges"):
        tie_pp(edges[:2], 1250 * PS)


# Duty cycle

@pytest.mark.parametrize("duties", [[0.40, 0.47, 0.43], [0.47, 0.40, 0.43], [0.43, 0.47, 0.40]])
def test_duty_range_both_orders(duties):
    _, _, (time, values) = duty_clock(duties)
    rises = crossings(time, values, 0.9, "rise")
    falls = crossings(time, values, 0.9, "fall")
    low, high = duty_range(rises, falls)
    assert low == pytest.approx(0.40, abs=1e-9)
    assert high == pytest.approx(0.47, abs=1e-9)


def test_duty_range_ignores_edges_outside_whole_cycles():
    rises = np.array([1.0, 2.0, 3.0]) * NS
    falls = np.array([0.2, 1.3, 2.6, 3.5]) * NS
    assert duty_range(rises, falls) == pytest.approx((0.3, 0.6), abs=1e-9)


def test_duty_range_bad_edges_fail():
    rises = np.array([1.0, 2.0, 3.0]) * NS
    with pytest.raises(WaveformError, match="2 falling edges in the cycle"):
        duty_range(rises, np.array([1.3, 1.6, 2.5]) * NS)
    with pytest.raises(WaveformError, match="0 falling edges in the cycle"):
        duty_range(rises, np.array([1.5]) * NS)
    with pytest.raises(WaveformError, match="at least 2 edges"):
        duty_range(rises[:1], np.array([1.5]) * NS)


# Held flag

def lock_signal():
    # Rise at 1 us, dip to 1.2 V at 1.2 us, drop at 1.5 us, rise again at 1.6 us
    points = np.array([0.0, 0.99, 1.01, 1.19, 1.2, 1.21, 1.49, 1.51, 1.59, 1.61, 3.0]) * 1e-6
    levels = np.array([0.0, 0.0, 1.8, 1.8, 1.2, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    time = np.linspace(0.0, 3e-6, 3001) + 0.3 * NS
    time[-1] = 3e-6
    return time, np.interp(time, points, levels)


def test_held_from_picks_last_rise():
    time, values = lock_signal()
    assert held_from(time, values, 0.9, 2.5e-6) == pytest.approx(1.6e-6, abs=1 * PS)
    assert held_from(time, values, 0.9, 1.45e-6) == pytest.approx(1.0e-6, abs=1 * PS)


def test_held_from_uses_level():
    time, values = lock_signal()
    assert held_from(time, values, 1.5, 1.45e-6) == pytest.approx(1.205e-6, abs=1 * PS)


def test_held_from_none_when_not_held():
    time, values = lock_signal()
    assert held_from(time, values, 0.9, 1.55e-6) is None
    assert held_from(time, np.zeros_like(time), 0.9, 2.5e-6) is None


def test_held_from_start_when_always_high():
    time, values = lock_signal()
    assert held_from(time, np.full_like(time, 1.8), 0.9, 2.5e-6) == time[0]


def test_held_from_window_outside_data_fails():
    time, values = lock_signal()
    with pytest.raises(WaveformError, match="outside the data"):
        held_from(time, values, 0.9, 4e-6)
    with pytest.raises(WaveformError, match="outside the data"):
        held_from(time, values, 0.9, 0.0)


# Average power

def supply_current():
    # Draw 1 mA before 1 us and 3 mA after, sampled ten times denser after
    time = np.concatenate((np.linspace(0.0, 0.999e-6, 100), np.linspace(1.001e-6, 2e-6, 1000)))
    current = np.where(time < 1e-6, -1e-3, -3e-3)
    return time, current


def test_average_power_windows():
    time, current = supply_current()
    assert average_power(time, current, 1.8, 0.0, 0.9e-6) == pytest.approx(1.8e-3, rel=1e-9)
    assert average_power(time, current, 1.8, 1.1e-6, 2e-6) == pytest.approx(5.4e-3, rel=1e-9)
    assert average_power(time, current, 1.8, 0.5e-6, 1.5e-6) == pytest.approx(3.6e-3, rel=1e-6)


def test_average_power_sign_follows_current():
    time, current = supply_current()
    assert average_power(time, -current, 1.8, 0.0, 0.9e-6) == pytest.approx(-1.8e-3, rel=1e-9)


def test_average_power_with_voltage_vector():
    time, current = supply_current()
    volts = np.where(time < 1e-6, 1.8, 1.7)
    assert average_power(time, current, volts, 1.1e-6, 2e-6) == pytest.approx(5.1e-3, rel=1e-9)


def test_average_power_from_file():
    waves = read_wrdata(CASES / "good.txt")
    power = average_power(waves["time"], waves["i(vdd)"], 1.8, 0.0, 2e-10)
    assert power == pytest.approx(3.6e-3, rel=1e-9)


def test_average_power_bad_window_fails():
    time, current = supply_current()
    with pytest.raises(WaveformError, match="outside the data"):
        average_power(time, current, 1.8, 0.5e-6, 2.5e-6)
    with pytest.raises(WaveformError, match="outside the data"):
        average_power(time, current, 1.8, -1e-9, 1e-6)
    with pytest.raises(WaveformError, match="empty window"):
        average_power(time, current, 1.8, 1e-6, 0.5e-6)
    with pytest.raises(WaveformError, match="voltage has"):
        average_power(time, current, np.full(3, 1.8), 0.0, 1e-6)


# Phase errors

def ring_with_errors(errors, period=10 * NS, per_frame=8):
    ref = 2 * NS + period * np.arange(len(errors))
    ring = (ref[:, None] + period / per_frame * np.arange(per_frame)).ravel()
    ring[::per_frame] += np.asarray(errors) * PS
    return ring, ref


def test_leading_ring_gives_negative_error():
    ring, ref = ring_with_errors([-30] * 6)
    assert np.allclose(phase_errors(ring, ref), -30 * PS, rtol=0, atol=1e-6 * PS)


@pytest.mark.parametrize("errors", [[20, -40, 5, -15], [-15, 5, -40, 20]])
def test_phase_errors_follow_each_frame(errors):
    ring, ref = ring_with_errors(errors)
    assert np.allclose(phase_errors(ring, ref), np.array(errors) * PS, rtol=0, atol=1e-6 * PS)


def test_phase_errors_limit_scales_with_per_frame():
    ring, ref = ring_with_errors([400, 400, 400])
    assert np.allclose(phase_errors(ring, ref, per_frame=8), 400 * PS, rtol=0, atol=1e-6 * PS)
    with pytest.raises(WaveformError, match="half a ring period"):
        phase_errors(ring, ref, per_frame=16)


def test_phase_errors_stopped_ring_fails():
    ring, ref = ring_with_errors([0, 0, 0, 0])
    running = ring[(ring < ref[2] - 3 * NS) | (ring > ref[2] + 3 * NS)]
    with pytest.raises(WaveformError, match="no ring edge within half a ring period"):
        phase_errors(running, ref)


def test_phase_errors_bad_input_fails():
    ring, ref = ring_with_errors([0, 0, 0])
    with pytest.raises(WaveformError, match="at least 2 edges"):
        phase_errors(ring, ref[:1])
    with pytest.raises(WaveformError, match="per_frame"):
        phase_errors(ring, ref, per_frame=0)
    with pytest.raises(WaveformError, match="not increasing"):
        phase_errors(ring[::-1], ref)


def test_nearest_offsets_pick_either_side():
    ring = np.array([1.0, 2.0, 3.0]) * NS
    ref = np.array([0.5, 1.9, 2.2, 3.4]) * NS
    assert np.allclose(nearest_offsets(ring, ref), np.array([0.5, 0.1, -0.2, -0.4]) * NS,
                       rtol=0, atol=1e-6 * PS)
