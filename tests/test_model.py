"""Fit, model runs and response measures of the model bench."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402
from model import ModelError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
SHAPE_COARSE = 1


def linear_periods(base=700.0, step=300.0, span=500.0, span_step=20.0, power=1.5):
    """Open-ring periods in ps with a straight coarse ladder and a power-law fine shape."""
    periods = {}
    for coarse in range(16):
        for fine in (0, 255):
            periods[(coarse, fine)] = base + step * coarse + (span + span_step * coarse) * (fine / 255) ** power
    for fine in model.SHAPE_KNOTS:
        periods[(SHAPE_COARSE, fine)] = (base + step * SHAPE_COARSE
                                               + (span + span_step * SHAPE_COARSE) * (fine / 255) ** power)
    return periods


def delays(**changes):
    values = {key: 100.0 for key in model.DELAY_KEYS}
    values.update(detector_offset_ps=0.0, detector_sign=1, window_timeout_ps=600.0)
    values.update(changes)
    return values


# Line fit

def test_fit_line_recovers_ladder_and_shape():
    base, span, knots, shape = model.fit_line(linear_periods())
    assert base[6] == pytest.approx(700 + 6 * 300, abs=1e-9)
    assert span[10] == pytest.approx(500 + 10 * 20, abs=1e-9)
    assert knots == list(model.SHAPE_KNOTS)
    assert shape[model.SHAPE_KNOTS.index(128)] == pytest.approx((128 / 255) ** 1.5, rel=1e-9)


def test_fit_period_matches_measured_points():
    periods = linear_periods()
    fit = model.Fit("test", *model.fit_line(periods), delays())
    for point in [(0, 0), (4, 255), (15, 255), (SHAPE_COARSE, 128)]:
        assert fit.period_ps(*point) == pytest.approx(periods[point], rel=1e-9)


def test_fit_line_extends_the_ladder_above_the_last_code():
    periods = {point: value for point, value in linear_periods().items() if point[0] <= 8}
    base, span, _, _ = model.fit_line(periods)
    assert base[15] == pytest.approx(700 + 15 * 300, abs=1e-9)
    assert span[15] == pytest.approx(500 + 8 * 20)


def test_fit_line_refuses_a_single_coarse_code():
    periods = {point: value for point, value in linear_periods().items() if point[0] <= 1}
    del periods[(1, 0)]
    with pytest.raises(ModelError, match="another coarse code"):
        model.fit_line(periods)


def test_fit_line_holds_last_span_above_last_code():
    periods = linear_periods()
    del periods[(15, 255)]
    for coarse in range(9, 15):
        del periods[(coarse, 0)], periods[(coarse, 255)]
    base, span, _, _ = model.fit_line(periods)
    assert span[15] == pytest.approx(500 + 8 * 20)
    assert base[12] == pytest.approx(700 + 12 * 300)


def test_fit_line_refuses_fine_that_speeds_up():
    periods = linear_periods()
    periods[(3, 255)] = periods[(3, 0)] - 1
    with pytest.raises(ModelError, match="coarse 3"):
        model.fit_line(periods)


def segment_periods(segment=40.0, unit=2.0, coarse_span=0.95):
    """Open-ring periods whose fine segment weighs segment and each unit unit, in ps."""
    def fine_ps(fine):
        return segment * (fine // 16) + unit * (fine % 16)

    periods = {}
    for coarse in range(16):
        for fine in (0, 255):
            periods[(coarse, fine)] = 800.0 + 350.0 * coarse + fine_ps(fine) * coarse_span ** coarse
    for fine in model.SHAPE_KNOTS[1:-1] + model.UNIT_POINTS:
        periods[(SHAPE_COARSE, fine)] = 800.0 + 350.0 * SHAPE_COARSE + fine_ps(fine) * coarse_span
    return periods, fine_ps


def test_fit_line_steps_the_shape_at_every_segment():
    periods, fine_ps = segment_periods()
    fit = model.Fit("test", *model.fit_line(periods), delays())
    assert len(fit.knots) == 32
    for fine in (15, 16, 47, 48, 100, 143, 144, 200, 239, 240, 254):
        assert fit.period_ps(SHAPE_COARSE, fine) == pytest.approx(1150.0 + fine_ps(fine) * 0.95, abs=1e-6)
    # One fine step over a segment boundary is the segment less 15 units
    assert fit.lsb_ps(SHAPE_COARSE, 47) == pytest.approx((40.0 - 15 * 2.0) * 0.95, abs=1e-6)
    assert fit.lsb_ps(SHAPE_COARSE, 50) == pytest.approx(2.0 * 0.95, abs=1e-6)


def test_fit_line_takes_the_shape_at_the_given_coarse_code():
    periods, fine_ps = segment_periods()
    for fine in model.SHAPE_KNOTS[1:-1] + model.UNIT_POINTS:
        periods[(3, fine)] = 800.0 + 350.0 * 3 + fine_ps(fine) * 1.2 * 0.95 ** 3
    periods[(3, 255)] = 800.0 + 350.0 * 3 + fine_ps(255) * 1.2 * 0.95 ** 3
    lower = model.Fit("test", *model.fit_line(periods), delays())
    upper = model.Fit("test", *model.fit_line(periods, shape_at=3), delays())
    assert upper.period_ps(3, 47) == pytest.approx(periods[(3, 47)], abs=1e-6)
    assert lower.period_ps(SHAPE_COARSE, 47) == pytest.approx(periods[(SHAPE_COARSE, 47)], abs=1e-6)


def test_fit_line_refuses_a_segment_lighter_than_its_units():
    periods, _ = segment_periods(segment=20.0, unit=2.0)
    with pytest.raises(ModelError, match="segment adds less than 15 units"):
        model.fit_line(periods)


def test_fit_line_refuses_not_a_number():
    periods = linear_periods()
    periods[(2, 0)] = float("nan")
    with pytest.raises(ModelError, match="not a positive number"):
        model.fit_line(periods)


# Lock code

def test_lock_period_adds_offset_and_lead():
    fit = model.Fit("test", *model.fit_line(linear_periods()),
                    delays(detector_offset_ps=8.0, tap_lead_ps=60.0, inject_delay_ps=140.0))
    assert fit.lock_period_ps() == pytest.approx((10000 + 8 + 60 - 140) / 8)
    fit.delays["inject_stretch_ps"] = 80.0
    assert fit.lock_period_ps() == pytest.approx((10000 + 8 + 60 - 140 - 80) / 8)


def test_lock_code_lands_on_lock_period():
    fit = model.Fit("test", *model.fit_line(linear_periods()), delays())
    coarse, fine = fit.lock_code()
    assert abs(fit.period_ps(coarse, fine) - fit.lock_period_ps()) <= fit.lsb_ps(coarse, fine)


def ladder_fit(first_share, second_share):
    """Coarse 0 and 1 both reach the 1250 ps lock period, at the given shares of a linear span."""
    span = 400.0
    bases = [1250.0 - first_share * span, 1250.0 - second_share * span]
    bases += [bases[1] + 300.0 * code for code in range(1, 15)]
    periods = {}
    for coarse, base in enumerate(bases):
        periods[(coarse, 0)] = base
        periods[(coarse, 255)] = base + span
    for fine in model.SHAPE_KNOTS:
        periods[(SHAPE_COARSE, fine)] = bases[SHAPE_COARSE] + span * fine / 255
    return model.Fit("test", *model.fit_line(periods), delays(tap_lead_ps=100.0, inject_delay_ps=100.0))


def test_lock_code_prefers_fine_inside_range_either_order():
    assert ladder_fit(0.95, 100 / 255).lock_code() == (1, 100)
    assert ladder_fit(100 / 255, 0.05).lock_code() == (0, 100)


def test_lock_code_refuses_unreachable_period():
    periods = {key: value * 3 for key, value in linear_periods().items()}
    fit = model.Fit("test", *model.fit_line(periods), delays())
    with pytest.raises(ModelError, match="no band code"):
        fit.lock_code()


# Fit file

def test_fit_file_round_trip(tmp_path):
    fit = model.Fit("test", *model.fit_line(linear_periods()), delays(detector_sign=-1))
    path = fit.write(tmp_path / "test.fit")
    again = model.read_fit(path)
    assert again.delays["detector_sign"] == -1
    assert again.period_ps(3, 77) == pytest.approx(fit.period_ps(3, 77), abs=1e-2)


def test_read_fit_refuses_garbled_and_missing(tmp_path):
    with pytest.raises(ModelError, match="line"):
        model.read_fit(CASES / "garbled.fit")
    with pytest.raises(ModelError, match="every coarse code"):
        model.read_fit(CASES / "no_coarse15.fit")
    with pytest.raises(ModelError, match="cannot read"):
        model.read_fit(tmp_path / "absent.fit")


# Detector threshold

def sweep(threshold_ps, sign=1, steps=range(-12, 12), step_ps=5.0):
    rows = []
    for index in steps:
        skew = index * step_ps * 1e-12
        early = int(skew < threshold_ps * 1e-12)
        rows.append((skew, early if sign > 0 else 1 - early, 200e-12))
    return rows


def test_detector_threshold_known_answer_both_signs():
    sign, threshold = model.detector_threshold(sweep(12.0), 12.5e-12)
    assert sign == 1 and threshold * 1e12 == pytest.approx(12.5)
    sign, threshold = model.detector_threshold(sweep(-7.0, sign=-1), 12.5e-12)
    assert sign == -1 and threshold * 1e12 == pytest.approx(-7.5)
    sign, _ = model.detector_threshold(list(reversed(sweep(12.0))), 12.5e-12)
    assert sign == 1


def test_detector_threshold_refuses_no_decision_and_disorder():
    with pytest.raises(ModelError, match="no decision"):
        model.detector_threshold(sweep(500.0), 12.5e-12)
    rows = sweep(0.0)
    rows[2] = (rows[2][0], 0, None)
    with pytest.raises(ModelError, match="monotonic"):
        model.detector_threshold(rows, 12.5e-12)


# Trace

def test_read_trace_and_lock_time():
    trace = model.read_trace(CASES / "short.trace")
    assert trace.ref.size == 6 and trace.tap.size == 3 and trace.frames.shape == (2, 3)
    assert trace.held_from("lock") == pytest.approx(55.1)
    assert model.cold_lock_time(trace) == pytest.approx((55.1 - 12.0) / 1000)
    assert trace.level_at("lock", 40.0) == 1 and trace.level_at("lock", 50.0) == 0
    assert trace.start_injected(15.1) and not trace.start_injected(25.1)


def test_read_trace_refuses_garbled_and_unfinished():
    with pytest.raises(ModelError, match="garbled"):
        model.read_trace(CASES / "garbled.trace")
    with pytest.raises(ModelError, match="did not finish"):
        model.read_trace(CASES / "unfinished.trace")


def test_worst_cold_lock_either_order_and_no_lock():
    assert model.worst_cold_lock([1.2, 3.4]) == 3.4
    assert model.worst_cold_lock([3.4, 1.2]) == 3.4
    assert model.worst_cold_lock([1.0, None, 2.0]) is None
    with pytest.raises(ModelError):
        model.worst_cold_lock([])


def test_frame_lengths_pair_frames_with_reference_periods():
    trace = model.read_trace(CASES / "short.trace")
    cycles, periods, lengths = model.frame_lengths(trace)
    assert list(cycles) == [0, 1]
    assert periods == pytest.approx([10000.0, 10000.0])
    assert lengths == pytest.approx([9950.0, 9880.0])


# Tracking bandwidth

def test_tone_gain_known_answer_and_swap():
    n = np.arange(400)
    ratio = 0.02
    source = 10000 + 20 * np.sin(2 * np.pi * ratio * n)
    response = 9990 + 10 * np.sin(2 * np.pi * ratio * n - 0.7)
    assert model.tone_gain(source, response, ratio) == pytest.approx(0.5, rel=1e-6)
    assert model.tone_gain(response, source, ratio) == pytest.approx(2.0, rel=1e-6)


def test_bandwidth_ratio_interpolates_and_bounds():
    ratios = [0.01, 0.02, 0.04, 0.08]
    value = model.bandwidth_ratio(ratios, [1.0, 0.9, 0.5, 0.2])
    expected = math.exp(math.log(0.02) + (1 / math.sqrt(2) - 0.9) * (math.log(0.04) - math.log(0.02)) / (0.5 - 0.9))
    assert value == pytest.approx(expected)
    assert 0.02 < value < 0.04
    assert model.bandwidth_ratio(ratios, [0.5, 0.45, 0.25, 0.1]) == pytest.approx(expected)
    assert model.bandwidth_ratio(ratios, [1.0, 1.0, 0.9, 0.8]) == 0.08


def test_bandwidth_ratio_refuses_garbled_gains():
    with pytest.raises(ModelError):
        model.bandwidth_ratio([0.01, 0.02], [1.0, float("nan")])
    with pytest.raises(ModelError):
        model.bandwidth_ratio([0.02, 0.01], [1.0, 0.5])
    with pytest.raises(ModelError):
        model.bandwidth_ratio([0.01, 0.02], [0.0, 0.0])


# Response comparison

def decay(start=-250.0, cycles=30, factor=0.7):
    return start * factor ** np.arange(cycles)


def test_compare_response_known_answers():
    transistor = decay()
    assert model.compare_response(transistor, transistor) == pytest.approx(0.0)
    assert model.compare_response(transistor + 25.0, transistor) == pytest.approx(10.0)
    assert model.compare_response(transistor, transistor + 25.0) == pytest.approx(25.0 / 225.0 * 100)
    assert model.compare_response(2 * transistor, transistor) > 20.0


def test_compare_response_catches_late_model():
    transistor = decay()
    late = np.concatenate(([transistor[0]] * 3, transistor[:-3]))
    assert model.compare_response(late, transistor) > 20.0


def test_compare_response_refuses_short_or_broken_traces():
    with pytest.raises(ModelError, match="cycles"):
        model.compare_response(decay(cycles=10), decay())
    broken = decay()
    broken[3] = float("nan")
    with pytest.raises(ModelError, match="finite"):
        model.compare_response(decay(), broken)


# Model in Icarus

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return folder, model.build_model(folder)


def test_model_refuses_garbled_and_missing_fit(built):
    folder, vvp = built
    fit = model.read_fit(CASES / "line.fit")
    fit.path = CASES / "garbled.fit"
    with pytest.raises(ModelError, match="tap_lead_ps"):
        model.run_model(vvp, fit, folder, "garbled", model.cold_schedule(), 100.0)
    fit.path = folder / "absent.fit"
    with pytest.raises(ModelError, match="cannot open"):
        model.run_model(vvp, fit, folder, "absent", model.cold_schedule(), 100.0)


# Shape code and relock response

def test_shape_coarse_takes_lock_period_nearest_middle_either_order():
    periods = {(0, 0): 900.0, (0, 255): 1300.0, (1, 0): 1100.0, (1, 255): 1500.0}
    assert model.shape_coarse(periods, 1250.0) == 1
    periods = {(0, 0): 1050.0, (0, 255): 1450.0, (1, 0): 1240.0, (1, 255): 1700.0}
    assert model.shape_coarse(periods, 1250.0) == 0
    with pytest.raises(ModelError, match="no band code"):
        model.shape_coarse(periods, 5000.0)


def test_phase_response_starts_after_restart_with_sign():
    ref = np.array([10e-9, 20e-9, 30e-9, 40e-9])
    taps = np.array([21.1e-9, 29.8e-9, 39.95e-9, 41.2e-9])
    errors = model.phase_response(ref, taps, restart=20.3e-9)
    assert errors == pytest.approx([-200.0, -50.0])
    with pytest.raises(ModelError):
        model.phase_response(ref, taps, restart=45e-9)


def test_relock_response_counts_from_wake_edge(tmp_path):
    lines = ["stby 4.000000 0", "ref 5.000000", "ref 15.000000", "start 15.300000 1"]
    taps = [15.3 + 1.25 * k - 0.2 for k in range(1, 41)]
    lines += [f"tap {t:.6f}" for t in taps]
    lines += [f"ref {25.0 + 10.0 * k:.6f}" for k in range(4)]
    lines += ["lock 40.000000 1", "lock 45.100000 0", "lock 55.100000 1", "assertions 0"]
    path = tmp_path / "relock.trace"
    path.write_text("\n".join(sorted(lines, key=lambda line: float(line.split()[1]))
                              [:-1] + ["assertions 0"]) + "\n")
    trace = model.read_trace(path)
    errors, restart_edge, cycles = model.relock_response(trace, wake_ns=4.0)
    assert restart_edge == 1
    assert cycles == 5
    assert errors[0] == pytest.approx((15.3 + 10.0 - 0.2 - 25.0) * 1000, abs=1e-6)


# Relock start and schedule

def test_relock_start_forms():
    assert model.RelockStart.from_any(4).fine_steps == 4
    start = model.RelockStart.from_any({"coarse": 1, "fine": 39, "k": 120, "phase_step_ps": 150.0})
    assert start.code == (1, 39) and start.k == 120 and start.fine_steps == 0
    with pytest.raises(ModelError, match="unknown"):
        model.RelockStart.from_any({"coarse": 1, "fine": 39, "phase": 150})
    with pytest.raises(ModelError):
        model.RelockStart.from_any("minus four")


def test_relock_schedule_order_and_hold():
    start = model.RelockStart(code=(1, 39), k=120)
    schedule, wake, stop = model.relock_schedule(start)
    times = [entry[0] for entry in schedule]
    assert times == sorted(times)
    writes = [entry[2:] for entry in schedule if entry[1] == "write"]
    assert writes[:3] == [(model.ADDR_COARSE, 1), (model.ADDR_FINE, 39), (model.ADDR_K, 120)]
    assert writes[3][1] & model.CTRL_HOLD and not writes[4][1] & model.CTRL_HOLD
    stby = [entry for entry in schedule if entry[1] == "stby"]
    assert stby[0][0] < [e[0] for e in schedule if e[1] == "write"][-1] < stby[1][0] == wake
    assert (wake - model.REF_FIRST_NS) % 10.0 == pytest.approx(5.0)
    with pytest.raises(ModelError, match="out of range"):
        model.relock_schedule(model.RelockStart(code=(1, 300)))


def test_coarse_step_lsb_on_straight_line():
    periods = {}
    for coarse in range(16):
        periods[(coarse, 0)] = 1000.0 + 300.0 * coarse
        periods[(coarse, 255)] = 1600.0 + 300.0 * coarse
    for fine in model.SHAPE_KNOTS:
        periods[(SHAPE_COARSE, fine)] = 1300.0 + 600.0 * fine / 255
    fit = model.Fit("test", *model.fit_line(periods), delays(tap_lead_ps=900.0, inject_delay_ps=100.0))
    assert fit.lock_period_ps() == pytest.approx(1350.0)
    assert fit.lock_code() == (0, 149)
    assert fit.coarse_step_lsb(0) == pytest.approx(127.5, abs=1)
    assert fit.coarse_step_lsb(15) == pytest.approx(127.5, abs=1)
    assert fit.coarse_step_lsb(0, 20) == pytest.approx(127.5, abs=1)
    with pytest.raises(ModelError, match="out of range"):
        fit.coarse_step_lsb(0, 256)
    assert fit.code_for_period(1350.0, 0) == (0, 149)
    assert fit.code_for_period(1350.0, 1) == (1, 21)
    assert fit.code_for_period(1100.0, 1) == (0, 43)
    with pytest.raises(ModelError, match="no band code"):
        fit.code_for_period(9000.0, 0)


def test_model_relock_sign_follows_stored_code(built):
    folder, _ = built
    fit = model.read_fit(CASES / "line.fit")
    lock = fit.lock_code()
    fast = model.model_relock(fit, folder, {"coarse": lock[0], "fine": lock[1] - 4, "phase_step_ps": 0.0})
    slow = model.model_relock(fit, folder, {"coarse": lock[0], "fine": lock[1] + 4, "phase_step_ps": 0.0})
    lsb_frame = 8 * fit.lsb_ps(*lock)
    assert fast.wake_code == (lock[0], lock[1] - 4)
    assert -6 * lsb_frame < fast.errors_ps[0] < -2 * lsb_frame
    assert 2 * lsb_frame < slow.errors_ps[0] < 6 * lsb_frame
    assert fast.relock_cycles is not None and slow.relock_cycles is not None


# Restart figures on a synthetic run

NS = 1e-9


def square(time, rises, falls, vdd=1.8, edge=20e-12):
    """Wave that rises and falls at the given times with 20 ps ramps."""
    events = sorted([(t, vdd) for t in rises] + [(t, 0.0) for t in falls])
    points_t, points_v, level = [time[0]], [0.0], 0.0
    for moment, value in events:
        points_t += [moment - edge / 2, moment + edge / 2]
        points_v += [level, value]
        level = value
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def restart_waves(hold=0.8 * NS, flag=True):
    time = np.arange(0.0, 30 * NS, 2e-12)
    ref_in = [5 * NS, 15 * NS]
    ref_buf = [t + 150e-12 for t in ref_in]
    period = 1.25 * NS
    osc = [ref_buf[0] + 300e-12 + k * period for k in range(8)]
    injected = ref_buf[1] + 320e-12
    osc += [injected + k * period for k in range(8)]
    own = injected + 8 * period
    osc += [own + hold + k * period for k in range(4) if own + hold + k * period < 29.5 * NS]
    osc = np.array(osc)
    own_taps = list(osc - 170e-12) + [ref_buf[0] + 300e-12 + 8 * period - 170e-12, own - 170e-12]
    own_taps = sorted(t for t in own_taps if not any(abs(t - (o - 170e-12)) < 1e-12 for o in osc[osc > own]))
    taps = sorted(set(np.round(np.concatenate([osc - 170e-12, own_taps]), 15)))
    clk = osc + 200e-12
    starts = [osc[0], injected, own + hold]
    waves = model.waveform.Waveforms("synthetic")
    waves["time"] = time
    waves["v(ref_in)"] = square(time, ref_in, [t + 5 * NS for t in ref_in])
    waves["v(ref_buf)"] = square(time, ref_buf, [t + 5 * NS for t in ref_buf])
    waves["v(osc)"] = square(time, osc, osc + period / 2)
    waves["v(tap)"] = 1.8 - square(time, taps, [t + period / 2 for t in taps])
    waves["v(clk)"] = square(time, clk, clk + period / 2)
    waves["v(clk_out)"] = square(time, clk + 250e-12, clk + 250e-12 + period / 2)
    waves["v(div_clk)"] = square(time, [s + 500e-12 for s in starts], [s + 500e-12 + 4 * period for s in starts])
    waves["v(injected)"] = square(time, [injected + 100e-12] if flag else [], [24.5 * NS] if flag else [])
    return waves


def test_restart_figures_known_delays():
    figures = model.restart_figures(restart_waves(), 1.8)
    assert figures["refbuf_delay_ps"] == pytest.approx(150, abs=1)
    assert figures["restart_delay_ps"] == pytest.approx(300, abs=1)
    assert "inject_delay_ps" not in figures
    assert figures["injected_edge_ps"] == pytest.approx(320, abs=1)
    assert figures["frame_period_ps"] == pytest.approx(1250, abs=1)
    assert figures["tap_lead_ps"] == pytest.approx(170, abs=1)
    assert figures["ringbuf_delay_ps"] == pytest.approx(200, abs=1)
    assert figures["outbuf_delay_ps"] == pytest.approx(250, abs=1)
    assert figures["divider_delay_ps"] == pytest.approx(300, abs=1)
    assert figures["window_hold_ps"] == pytest.approx(800, abs=1)


def test_restart_figures_flag_missing_injection():
    assert model.restart_figures(restart_waves(), 1.8)["injected"] == 1
    figures = model.restart_figures(restart_waves(flag=False), 1.8)
    assert figures["injected"] == 0 and "window_hold_ps" not in figures


# Injection into the running ring on a synthetic run

def injection_waves(delay=120e-12, stretch=-30e-12, own=-20e-12, lead=170e-12, flags=None):
    """Ring restarted on the first of five edges and injected delay after each later one.

    The first period after each injected edge is stretch longer than the
    others, and the own tap edge that the reference replaces falls own after it.
    """
    time = np.arange(0.0, model.INJECTION_STOP_NS * NS, 2e-12)
    ref_buf = [t * NS + 150e-12 for t in model.INJECTION_EDGES_NS]
    period = 1.25 * NS
    osc, taps = [], []
    for index, edge in enumerate(ref_buf):
        start = edge + (300e-12 if index == 0 else delay)
        frame = [start] + [start + period + stretch + k * period for k in range(7)]
        osc += [t for t in frame if t < (model.INJECTION_STOP_NS - 0.5) * NS]
        taps += [t - lead for t in frame[1:]]
        if index + 1 < len(ref_buf):
            taps.append(ref_buf[index + 1] + own)
    flags = range(1, len(ref_buf)) if flags is None else flags
    flag_rises = [ref_buf[index] + delay + 100e-12 for index in flags]
    waves = model.waveform.Waveforms("synthetic")
    waves["time"] = time
    waves["v(ref_buf)"] = square(time, ref_buf, [t + 5 * NS for t in ref_buf])
    waves["v(osc)"] = square(time, osc, [t + period / 2 for t in osc])
    waves["v(tap)"] = 1.8 - square(time, sorted(taps), [t + period / 2 for t in sorted(taps)])
    waves["v(injected)"] = square(time, flag_rises, [t + 8 * NS for t in flag_rises])
    return waves


def test_injection_figures_known_delay_stretch_and_own_edge():
    figures = model.injection_figures(injection_waves(), 1.8)
    assert figures["inject_delay_ps"] == pytest.approx(120, abs=1)
    assert figures["inject_stretch_ps"] == pytest.approx(-30, abs=1)
    assert figures["own_offset_ps"] == pytest.approx(-20, abs=1)
    # The own edge's lead puts the own tap fall where it was measured: 120 - 30 + 8 x 1250 - 10000 + 20
    assert figures["tap_lead_ps"] == pytest.approx(110, abs=1)
    assert figures["edge_lead_ps"] == pytest.approx(170, abs=1)
    assert figures["restart_delay_ps"] == pytest.approx(300, abs=1)
    assert figures["restart_stretch_ps"] == pytest.approx(-30, abs=1)
    assert figures["frame_period_ps"] == pytest.approx(1250, abs=1)
    assert figures["osc_low_v"] == pytest.approx(0.0) and figures["osc_high_v"] == pytest.approx(1.8)
    figures = model.injection_figures(injection_waves(delay=240e-12, stretch=15e-12, own=35e-12, lead=260e-12), 1.8)
    assert figures["tap_lead_ps"] == pytest.approx(240 + 15 - 35, abs=1)
    assert figures["edge_lead_ps"] == pytest.approx(260, abs=1)
    assert figures["inject_delay_ps"] == pytest.approx(240, abs=1)
    assert figures["inject_stretch_ps"] == pytest.approx(15, abs=1)
    assert figures["own_offset_ps"] == pytest.approx(35, abs=1)


def test_injection_figures_skip_the_restart_and_first_injection():
    waves = injection_waves(flags=range(model.INJECTION_SETTLED, len(model.INJECTION_EDGES_NS)))
    assert model.injection_figures(waves, 1.8)["inject_delay_ps"] == pytest.approx(120, abs=1)


def test_injection_figures_refuse_a_window_left_open():
    with pytest.raises(ModelError, match="not closed by the reference"):
        model.injection_figures(injection_waves(flags=[1, 2]), 1.8)


def test_injection_figures_refuse_a_missing_node():
    waves = injection_waves()
    del waves["v(tap)"]
    with pytest.raises(ModelError):
        model.injection_figures(waves, 1.8)


def test_steady_offset_is_injection_delay_less_lead_and_threshold():
    fit = model.Fit("test", *model.fit_line(linear_periods()),
                    delays(inject_delay_ps=210.0, tap_lead_ps=160.0, detector_offset_ps=4.0))
    assert fit.steady_offset_ps() == pytest.approx(46.0)
    fit.delays.update(inject_delay_ps=160.0, tap_lead_ps=210.0)
    assert fit.steady_offset_ps() == pytest.approx(-54.0)


def detector_waves(threshold_ps, sign=1, cycles=12, step_ps=10.0):
    time = np.arange(0.0, (1 + 2 * cycles) * NS, 1e-12)
    edges = [1.15 * NS + 2 * NS * k for k in range(cycles)]
    skews = [(k - cycles // 2) * step_ps * 1e-12 for k in range(cycles)]
    taps = [edge + skew for edge, skew in zip(edges, skews)]
    rises, falls, level = [], [], 0
    for edge, skew in zip(edges, skews):
        early = int(skew < threshold_ps * 1e-12) if sign > 0 else int(skew >= threshold_ps * 1e-12)
        if early != level:
            (rises if early else falls).append(edge + 450e-12)
            level = early
    waves = model.waveform.Waveforms("synthetic")
    waves["time"] = time
    waves["v(ref_buf)"] = square(time, edges, [e + NS for e in edges])
    waves["v(tap)"] = 1.8 - square(time, taps, [t + 0.8 * NS for t in taps])
    waves["v(early)"] = square(time, rises, falls)
    return waves, cycles


def test_detector_decisions_known_threshold_and_delay():
    waves, cycles = detector_waves(25.0)
    rows = model.detector_decisions(waves, 1.8, cycles)
    sign, threshold = model.detector_threshold(rows, 25e-12)
    assert sign == 1 and threshold * 1e12 == pytest.approx(25.0, abs=0.5)
    assert np.median([row[2] for row in rows if row[2] is not None]) * 1e12 == pytest.approx(450, abs=2)
    waves, cycles = detector_waves(-15.0, sign=-1)
    sign, threshold = model.detector_threshold(model.detector_decisions(waves, 1.8, cycles), 25e-12)
    assert sign == -1 and threshold * 1e12 == pytest.approx(-15.0, abs=0.5)


def test_detector_edges_start_then_follow_the_offset():
    edges = model.detector_edges(3, 2.5, 2.2)
    assert edges == pytest.approx([model.DETECTOR_FIRST_NS, model.DETECTOR_FIRST_NS + 2.2,
                                   model.DETECTOR_FIRST_NS + 4.7, model.DETECTOR_FIRST_NS + 7.2])


def test_tap_falls_give_the_ring_period():
    time = np.arange(0.0, 40 * NS, 1e-12)
    falls = [3 * NS + 1.25 * NS * k for k in range(28)]
    waves = model.waveform.Waveforms("synthetic")
    waves["time"] = time
    waves["v(tap)"] = 1.8 - square(time, falls, [f + 0.6 * NS for f in falls])
    found, period, first = model.tap_falls(waves, 1.8, 2.5)
    assert period == pytest.approx(1.25e-9, rel=1e-3)
    assert first == pytest.approx(3e-9, abs=2e-12)
    with pytest.raises(model.ModelError, match="did not run"):
        model.tap_falls(waves, 1.8, 33.0)


def test_coarse_step_lsb_follows_the_fine_code():
    fit = model.Fit("test", *model.fit_line(linear_periods()), delays())
    for fine in (40, 200):
        step = fit.period_ps(2, fine) - fit.period_ps(1, fine)
        assert fit.coarse_step_lsb(1, fine) == min(240, max(16, round(step / fit.lsb_ps(1, fine))))
    assert fit.coarse_step_lsb(1, 40) > fit.coarse_step_lsb(1, 200)


# Jitter of clk_out in lock

def jitter_trace(tmp_path, steps_ps=(5.0, 5.0, 10.0, 10.0, 10.0), lock_ns=22.0, outs=True):
    """Reference every 10 ns from 5 ns, lock held from lock_ns, and clk_out rising every 1.25 ns
    after each reference edge, its k-th rise of frame n late by k steps_ps[n]."""
    lines = ["rst_n 0.000000 1", "lock 0.000000 0"]
    for frame in range(len(steps_ps) + 2):
        edge = 5.0 + 10.0 * frame
        lines.append(f"ref {edge:.6f}")
        if outs and frame < len(steps_ps):
            lines += [f"out {edge + 0.3 + 1.25 * k + k * steps_ps[frame] / 1000:.6f}" for k in range(8)]
    if lock_ns is not None:
        lines.append(f"lock {lock_ns:.6f} 1")
    lines.sort(key=lambda line: float(line.split()[1]))
    path = tmp_path / "jitter.trace"
    path.write_text("\n".join(lines + ["assertions 0"]) + "\n")
    return model.read_trace(path)


def test_locked_jitter_known_sawtooth_and_frame_limit(tmp_path):
    trace = jitter_trace(tmp_path)
    assert trace.out.size == 40
    assert model.locked_jitter_ps(trace) == pytest.approx(70.0, abs=0.1)
    trace = jitter_trace(tmp_path, steps_ps=(10.0, 10.0, 5.0, 5.0, 5.0))
    assert model.locked_jitter_ps(trace) == pytest.approx(35.0, abs=0.1)
    assert model.locked_jitter_ps(trace, frames=1) == pytest.approx(35.0, abs=0.1)
    trace = jitter_trace(tmp_path, steps_ps=(5.0, 5.0, 5.0, 5.0, 10.0))
    assert model.locked_jitter_ps(trace, frames=1) == pytest.approx(35.0, abs=0.1)
    assert model.locked_jitter_ps(trace) == pytest.approx(70.0, abs=0.1)


def test_locked_jitter_without_lock_or_clock(tmp_path):
    assert model.locked_jitter_ps(jitter_trace(tmp_path, lock_ns=None)) is None
    with pytest.raises(ModelError, match="jitter"):
        model.locked_jitter_ps(jitter_trace(tmp_path, outs=False))


def test_worst_jitter_either_order_and_no_lock():
    assert model.worst_jitter([20.0, 35.0]) == 35.0
    assert model.worst_jitter([35.0, None, 20.0]) == 35.0
    assert model.worst_jitter([None, None]) is None


def test_read_trace_refuses_garbled_clock_line(tmp_path):
    path = tmp_path / "bad.trace"
    path.write_text("ref 5.000000\nout 5.300000 1\nassertions 0\n")
    with pytest.raises(ModelError, match="garbled"):
        model.read_trace(path)
