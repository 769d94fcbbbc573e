"""Edge and window figures of the window bench."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import window  # noqa: E402
from window import WindowError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "window"
NS = 1e-9
PS = 1e-12
VDD = 1.8


def square(time, rises, falls, ramp=20 * PS):
    """A wave that starts low, rises at each of rises and falls at each of falls."""
    xs, ys = [time[0]], [0.0]
    for at, level in sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls]):
        xs += [at - ramp / 2, at + ramp / 2]
        ys += [ys[-1], level]
    return np.interp(time, xs, ys)


# Ring with a held eighth edge: osc rises every 1.25 ns, tap falls 330 ps ahead of
# each rise, and the ninth rise comes 500 ps after its own time
PERIOD = 1.25 * NS
LEAD = 330 * PS
HOLD = 500 * PS
OSC = np.array([k * PERIOD for k in range(8)] + [8 * PERIOD + HOLD, 9 * PERIOD + HOLD])
TAP = np.array([k * PERIOD - LEAD for k in range(1, 9)] + [9 * PERIOD + HOLD - LEAD])


def test_held_edge_gives_the_hold():
    assert window.held_edge(OSC, TAP, OSC[0], LEAD, PERIOD) == pytest.approx(HOLD, abs=0.1 * PS)


def test_held_edge_takes_the_eighth_tap_fall():
    # One tap fall too many or too few moves the hold by a period
    assert window.held_edge(OSC, TAP, OSC[1], LEAD, PERIOD) != pytest.approx(HOLD, abs=100 * PS)
    assert window.held_edge(OSC, TAP[1:], OSC[0], LEAD, PERIOD) != pytest.approx(HOLD, abs=100 * PS)


def test_held_edge_subtracts_the_lead():
    assert window.held_edge(OSC, TAP, OSC[0], 2 * LEAD, PERIOD) == pytest.approx(HOLD - LEAD, abs=0.1 * PS)


def test_held_edge_without_eight_tap_falls_fails():
    with pytest.raises(WindowError, match="8 are needed"):
        window.held_edge(OSC, TAP[:6], OSC[0], LEAD, PERIOD)


def test_held_edge_without_a_release_fails():
    with pytest.raises(WindowError, match="never rose"):
        window.held_edge(OSC[:8], TAP, OSC[0], LEAD, PERIOD)


def test_tap_lead_and_period():
    assert window.tap_lead(OSC[1:8], TAP, PERIOD) == pytest.approx(LEAD, abs=0.1 * PS)
    assert window.ring_period(OSC[:8]) == pytest.approx(PERIOD, abs=0.1 * PS)


def test_period_of_too_few_edges_fails():
    with pytest.raises(WindowError, match="at least 4"):
        window.ring_period(OSC[:3])


# Shortest pulse

@pytest.mark.parametrize("short_high", [True, False])
def test_shortest_pulse_in_both_orders(short_high):
    # Pulses of 625 ps except one high or low pulse of 300 ps
    rises = np.arange(0, 10) * PERIOD
    falls = rises + PERIOD / 2
    if short_high:
        falls[4] = rises[4] + 300 * PS
    else:
        rises[5] = falls[4] + 300 * PS
    assert window.shortest_pulse(rises, falls, 0, 9.6 * PERIOD) == pytest.approx(300 * PS, abs=0.1 * PS)


def test_shortest_pulse_keeps_to_its_span():
    rises = np.arange(0, 10) * PERIOD
    falls = rises + PERIOD / 2
    falls[1] = rises[1] + 100 * PS
    assert window.shortest_pulse(rises, falls, 2 * PERIOD, 9.6 * PERIOD) == pytest.approx(PERIOD / 2, abs=0.1 * PS)


def test_shortest_pulse_of_two_rises_in_a_row_fails():
    rises = np.array([0, 1, 1.5, 2]) * NS
    falls = np.array([0.5, 2.5]) * NS
    with pytest.raises(WindowError, match="same direction"):
        window.shortest_pulse(rises, falls, 0, 3 * NS)


def test_shortest_pulse_of_a_stopped_wave_fails():
    with pytest.raises(WindowError, match="at least 3"):
        window.shortest_pulse(np.array([1 * NS]), np.array([]), 0, 3 * NS)


# Start run

def start_waves(osc_before_ref=False):
    time = np.arange(0, 25 * NS, 5 * PS)
    ref_edge = 6 * NS
    first = ref_edge + 700 * PS
    rises = [first + k * PERIOD for k in range(12)]
    if osc_before_ref:
        rises = [ref_edge - 1 * NS] + rises
    falls = [r + PERIOD / 2 for r in rises]
    taps = [r - LEAD for r in rises[1:]]
    tap_rises = [t - PERIOD / 2 for t in taps]
    return {
        "time": time,
        "v(ref)": square(time, [ref_edge], [ref_edge + 4 * NS]),
        "v(osc)": square(time, rises, falls),
        "v(tap)": VDD - square(time, taps, tap_rises[1:] + [taps[-1] + PERIOD / 2]),
        "v(gate)": np.full(time.shape, VDD),
        "v(injected)": np.zeros(time.shape),
    }


def test_start_figures_known_answer():
    figures = window.start_figures(start_waves(), VDD)
    assert figures["restart_ps"] == pytest.approx(700, abs=1)
    assert figures["period_ps"] == pytest.approx(1250, abs=1)
    assert figures["lead_ps"] == pytest.approx(330, abs=1)
    assert figures["own_ps"] == pytest.approx(700 + 8 * 1250 - 330, abs=1)


def test_start_that_times_out_while_stopped_fails():
    with pytest.raises(WindowError, match="before the reference edge"):
        window.start_figures(start_waves(osc_before_ref=True), VDD)


# Inputs

def test_garbled_wave_file_fails():
    with pytest.raises(WindowError):
        window.read_waves(CASES / "garbled.dat")


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(WindowError):
        window.read_waves(tmp_path / "none.dat")


def test_wave_file_without_the_gate_fails():
    with pytest.raises(WindowError, match="v\\(gate\\)"):
        window.read_waves(CASES / "no_gate.dat")


# Reference source and code

def test_reference_held_high_swallows_the_edge_inside():
    text = window.reference_source([1.0, 11.0, 21.0], 4.0, stuck=(11.0, 26.0))
    points = text[text.index("(") + 1:-1].split()
    times = [float(value.rstrip("n")) for value in points[0::2]]
    assert len(times) == 1 + 2 * 4
    assert times[-2] == pytest.approx(26.0)


def test_overlapping_reference_edges_fail():
    with pytest.raises(WindowError, match="overlaps"):
        window.reference_source([1.0, 3.0], 4.0)


def test_fine_between_known_answer_and_order():
    assert window.fine_between((0, 1000.0), (255, 1500.0), 1250.0) == 128
    assert window.fine_between((255, 1500.0), (0, 1000.0), 1250.0) == 128
    assert window.fine_between((0, 1000.0), (100, 1100.0), 2000.0) == 255


def test_fine_between_flat_line_fails():
    with pytest.raises(WindowError, match="same period"):
        window.fine_between((0, 1000.0), (255, 1000.0), 1250.0)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(WindowError, match="unknown corner"):
        window.corner_header("fs_hot", tmp_path)


# Inject run

def inject_waves(hold=HOLD, flag=True):
    time = np.arange(0, 30 * NS, 5 * PS)
    refs = [6 * NS, 16 * NS]
    rises = [6.7 * NS + k * PERIOD for k in range(8)]
    injected = 16.35 * NS
    rises += [injected + k * PERIOD for k in range(8)] + [injected + 8 * PERIOD + hold]
    falls = [r + PERIOD / 2 for r in rises]
    taps = [r - LEAD for r in rises[1:8]] + [r - LEAD for r in rises[9:16]] + [injected + 8 * PERIOD - LEAD]
    return {
        "time": time,
        "v(ref)": square(time, refs, [r + 4 * NS for r in refs]),
        "v(osc)": square(time, rises, falls),
        "v(tap)": VDD - square(time, taps, [t + PERIOD / 2 for t in taps]),
        "v(gate)": np.full(time.shape, VDD),
        "v(injected)": square(time, [16.5 * NS] if flag else [], [26 * NS] if flag else []),
    }


def test_inject_figures_known_answer():
    figures = window.inject_figures(inject_waves(), VDD)
    assert figures["inject_ps"] == pytest.approx(350, abs=1)
    assert figures["own_ps"] == pytest.approx(10000 - 330 + 350, abs=1)
    assert figures["timeout_ps"] == pytest.approx(500, abs=1)
    assert figures["injected"] == 1


def test_inject_figures_read_a_low_flag():
    assert window.inject_figures(inject_waves(flag=False), VDD)["injected"] == 0


def test_inject_run_with_one_reference_edge_fails():
    waves = start_waves()
    with pytest.raises(WindowError, match="2 were driven"):
        window.inject_figures(waves, VDD)


def test_held_edge_skips_the_pre_empted_own_edge():
    # An injected edge that comes before the own edge leaves the pre-empted tap fall just after the frame start
    taps = np.sort(np.append(TAP, OSC[0] + 10 * PS))
    assert window.held_edge(OSC, taps, OSC[0], LEAD, PERIOD) == pytest.approx(HOLD, abs=0.1 * PS)
