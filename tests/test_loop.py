"""Tests of the loop bench's stimulus and measurements."""

import sys
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "scripts"))

import loop  # noqa: E402
from waveform import WaveformError  # noqa: E402


# Reference with a phase step

def rising_starts(points):
    return [moment for (moment, value), (_, after) in zip(points, points[1:]) if value == 0 and after > 0]


def test_reference_edges_are_late_from_the_step():
    points = loop.reference_pwl(6, 3, 1.8)
    starts = np.array(rising_starts(points))
    nominal = loop.REF_DELAY + np.arange(7) * loop.T_REF
    late = starts - nominal
    assert np.allclose(late[:3], 0)
    assert np.allclose(late[3:], 150e-12)


def test_reference_time_never_goes_back():
    points = loop.reference_pwl(10, 4, 1.71)
    times = [moment for moment, _ in points]
    assert all(b >= a for a, b in zip(times, times[1:]))
    assert max(value for _, value in points) == pytest.approx(1.71)


# Relock count

def test_relock_counts_edges_from_the_wake():
    ref = loop.REF_DELAY + np.arange(40) * loop.T_REF
    t_wake = ref[10] - 5e-9
    # lock set 1 ns after edge 10 + 7: edges 10 to 17 come before it
    assert loop.relock_cycles(ref, t_wake, ref[17] + 1e-9) == 8


def test_relock_differs_by_a_cycle_per_cycle():
    ref = loop.REF_DELAY + np.arange(40) * loop.T_REF
    t_wake = ref[5] - 5e-9
    early = loop.relock_cycles(ref, t_wake, ref[12] + 1e-9)
    late = loop.relock_cycles(ref, t_wake, ref[24] + 1e-9)
    assert (early, late) == (8, 20)


def test_relock_before_wake_fails():
    ref = loop.REF_DELAY + np.arange(10) * loop.T_REF
    with pytest.raises(WaveformError):
        loop.relock_cycles(ref, ref[5] - 5e-9, ref[2])


def test_relock_without_edges_fails():
    ref = loop.REF_DELAY + np.arange(10) * loop.T_REF
    with pytest.raises(WaveformError):
        loop.relock_cycles(ref, ref[-1] + 1e-9, ref[-1] + 2e-9)


# Codes across standby

def code_log(before, after):
    lines = ["Circuit: aramdll closed loop"]
    for label, levels in (("before", before), ("after", after)):
        for node, level in zip(loop.CODE_NODES, levels):
            lines.append(f"code_{label}_{node}            =  {level:.6e}")
    return "\n".join(lines)


def test_codes_read_as_bits():
    before = [1.8 if index % 3 == 0 else 0.0 for index in range(62)]
    codes = loop.read_codes(code_log(before, before), 1.8)
    assert codes["before"] == codes["after"]
    assert codes["before"][:4] == [1, 0, 0, 1]


def test_codes_change_is_seen_in_either_direction():
    low = [0.0] * 62
    high = [0.0] * 61 + [1.8]
    first = loop.read_codes(code_log(low, high), 1.8)
    second = loop.read_codes(code_log(high, low), 1.8)
    assert first["before"] != first["after"]
    assert second["before"] != second["after"]


def test_missing_code_measure_fails():
    text = code_log([0.0] * 62, [0.0] * 62)
    text = "\n".join(line for line in text.splitlines() if "code_after_f29" not in line)
    with pytest.raises(WaveformError, match="code_after_f29"):
        loop.read_codes(text, 1.8)


def test_garbled_code_measure_fails():
    text = code_log([0.0] * 62, [0.0] * 62).replace("code_before_s3            =  0.000000e+00",
                                                    "code_before_s3            =  failed")
    with pytest.raises(WaveformError, match="unreadable"):
        loop.read_codes(text, 1.8)


# Register writes

def test_writes_store_codes_four_steps_below_lock():
    writes = loop.register_writes((2, 100), 70)
    by_address = {address: data for _, address, data in writes if address != loop.CTRL}
    assert by_address[loop.COARSE] == 2
    assert by_address[loop.FINE] == 96
    assert by_address[loop.K_REG] == 70
    controls = [data for _, address, data in writes if address == loop.CTRL]
    assert [data & 3 for data in controls] == [3, 3]
    # The start holds the loop at the stored codes, and hold is released in standby
    assert controls[0] & loop.CTRL_HOLD and not controls[1] & loop.CTRL_HOLD
    first_ctrl = next(index for index, (_, address, _) in enumerate(writes) if address == loop.CTRL)
    assert {address for _, address, _ in writes[:first_ctrl]} == {loop.COARSE, loop.FINE, loop.K_REG}
    assert writes[-1][0] == loop.RELEASE_CYCLE
    assert loop.STBY_CYCLE < loop.RELEASE_CYCLE < loop.WAKE_CYCLE
    cycles = [cycle for cycle, _, _ in writes]
    assert cycles == sorted(set(cycles))


def test_stored_code_below_zero_stops():
    with pytest.raises(SystemExit):
        loop.register_writes((2, 3), 70)


def test_control_pwl_is_inverted_for_the_kit_driver():
    text = loop.bit_pwl([(0.0, 0), (5e-9, 1)], 1.8)
    values = [float(value) for value in text.split()[1::2]]
    assert values[0] == pytest.approx(1.8)
    assert values[-1] == pytest.approx(0.0)


def test_back_to_back_writes_keep_time_increasing():
    text = loop.bit_pwl([(0.0, 0), (1e-8, 1), (2e-8, 0), (2e-8, 1), (3e-8, 0)], 1.8)
    times = [float(value) for value in text.split()[0::2]]
    assert all(b > a for a, b in zip(times, times[1:]))


# Lock code from the model's cold start

class FakeTrace:
    def __init__(self, codes, locked):
        self.codes = codes
        self.locked = locked
        self.ref = 5.0 + 10.0 * np.arange(600)

    def held_from(self, name):
        return 2000.0 if self.locked else None


class FakeModel:
    REF_FIRST_NS = 5.0
    COLD_STOP_NS = 6000.0

    class ModelError(Exception):
        pass

    def __init__(self, trace):
        self.trace = trace

    def build_model(self, folder):
        return "model.vvp"

    def cold_schedule(self):
        return []

    def run_model(self, vvp, fit, folder, name, schedule, stop_ns, **plusargs):
        return self.trace

    def cold_lock_time(self, trace):
        return 3.5 if trace.locked else None


def test_lock_code_is_where_the_cold_start_ends(tmp_path):
    model = FakeModel(FakeTrace([(100.0, 2, 40), (3000.0, 1, 38)], locked=True))
    assert loop.search_code(model, None, tmp_path) == (1, 38)


def test_cold_start_without_lock_stops(tmp_path):
    model = FakeModel(FakeTrace([(100.0, 1, 38)], locked=False))
    with pytest.raises(SystemExit):
        loop.search_code(model, None, tmp_path)


# Lock figure

def test_jitter_limit_is_the_specification_row():
    assert loop.jitter_limit() == pytest.approx(50e-12)


def test_jitter_limit_refuses_missing_or_garbled_limits(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        loop.jitter_limit(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[spec]]\nname = "det_jitter"\nmax = "fifty"\n')
    with pytest.raises(WaveformError, match="det_jitter"):
        loop.jitter_limit(garbled)
    garbled.write_text("[[spec]\n")
    with pytest.raises(WaveformError, match="cannot read"):
        loop.jitter_limit(garbled)


def locked_frames(count=17, value=20e-12):
    return np.full(count, value), np.ones(count, dtype=bool)


def test_lock_verdict_accepts_spread_and_jitter_within_the_limit():
    offsets, injected = locked_frames()
    offsets[::2] = -offsets[::2]
    locked, reason = loop.lock_verdict(offsets, injected, 30e-12, 50e-12)
    assert locked == 1 and "spread 40.0 ps" in reason and "30.0 ps" in reason


def test_lock_verdict_does_not_bound_the_mean_offset():
    offsets, injected = locked_frames(value=80e-12)
    offsets[3] = 95e-12
    assert loop.lock_verdict(offsets, injected, 20e-12, 50e-12)[0] == 1
    offsets = -offsets
    assert loop.lock_verdict(offsets, injected, 20e-12, 50e-12)[0] == 1


def test_lock_verdict_refuses_a_spread_past_the_limit_either_way():
    for index, value in ((0, 71e-12), (16, -31e-12), (8, 70.5e-12)):
        offsets, injected = locked_frames()
        offsets[index] = value
        locked, reason = loop.lock_verdict(offsets, injected, 20e-12, 50e-12)
        assert locked == 0 and "spreads" in reason
    offsets, injected = locked_frames()
    offsets[4] = 69e-12
    assert loop.lock_verdict(offsets, injected, 20e-12, 50e-12)[0] == 1
    assert loop.lock_verdict(offsets, injected, 20e-12, 25e-12)[0] == 0


def test_lock_verdict_refuses_jitter_past_the_limit_or_missing():
    offsets, injected = locked_frames()
    locked, reason = loop.lock_verdict(offsets, injected, 51e-12, 50e-12)
    assert locked == 0 and "51.0 ps peak to peak" in reason
    assert loop.lock_verdict(offsets, injected, 49e-12, 50e-12)[0] == 1
    assert loop.lock_verdict(offsets, injected, None, 50e-12)[0] == 0
    assert loop.lock_verdict(offsets, injected, float("nan"), 50e-12)[0] == 0


def test_lock_verdict_needs_sixteen_frames_closed_by_the_reference():
    offsets, injected = locked_frames(count=15)
    assert loop.lock_verdict(offsets, injected, 20e-12, 50e-12) == (0, "lock held 15 cycles, fewer than 16")
    offsets, injected = locked_frames(count=16)
    assert loop.lock_verdict(offsets, injected, 20e-12, 50e-12)[0] == 1
    injected[5] = False
    locked, reason = loop.lock_verdict(offsets, injected, 20e-12, 50e-12)
    assert locked == 0 and "1 windows" in reason


def test_lock_verdict_refuses_garbled_frames():
    offsets, injected = locked_frames()
    with pytest.raises(WaveformError):
        loop.lock_verdict(offsets[:-1], injected, 20e-12, 50e-12)
    offsets[3] = float("nan")
    assert loop.lock_verdict(offsets, injected, 20e-12, 50e-12)[0] == 0


# Relock cases and the limit cycle

def test_worst_case_takes_the_longest_relock_in_either_order():
    results = [("a", 19), ("b", 27), ("c", 22)]
    assert loop.worst_case(results) == 1
    assert loop.worst_case(list(reversed(results))) == 1
    assert loop.worst_case([("a", 19), ("b", None), ("c", 30)]) == 1
    assert loop.worst_case([("a", 20), ("b", 20)]) == 0
    with pytest.raises(WaveformError):
        loop.worst_case([])


def test_start_cases_cover_both_sides_and_both_steps():
    assert sorted(loop.START_CASES) == sorted([(-4, 150e-12), (4, 150e-12), (-4, -150e-12), (4, -150e-12)])


def test_limit_cycle_known_periods():
    assert loop.limit_cycle([5, 5, 6, 6, 6, 5] * 6) == 6
    assert loop.limit_cycle([3, 4] * 10) == 2
    assert loop.limit_cycle(list(range(20))) is None
    assert loop.limit_cycle([7] * 9) == 1
    assert loop.limit_cycle([]) is None


def test_reference_steps_early_when_negative():
    late = np.array(rising_starts(loop.reference_pwl(6, 3, 1.8, 150e-12)))
    early = np.array(rising_starts(loop.reference_pwl(6, 3, 1.8, -150e-12)))
    assert np.allclose(late[3:] - early[3:], 300e-12)
    assert np.allclose(late[:3], early[:3])


def test_writes_store_codes_four_steps_above_lock():
    writes = loop.register_writes((2, 100), 70, 4)
    assert {address: data for _, address, data in writes if address != loop.CTRL}[loop.FINE] == 104



# Handover run: choice of the crossing and the reference

def straight_fit(lsb_ps=600.0 / 255, delays=None):
    """A fitted line with 300 ps coarse steps, 600 ps fine spans and no block delays."""
    import model
    values = {key: 0.0 for key in model.DELAY_KEYS} | {"detector_sign": 1} | (delays or {})
    return model.Fit("tt", [750.0 + 300.0 * c for c in range(16)], [lsb_ps * 255] * 16, [0, 255], [0.0, 1.0],
                     values)


def test_reference_for_period_inverts_the_lock_period():
    fit = straight_fit(delays={"tap_lead_ps": 250.0, "inject_delay_ps": 310.0, "inject_stretch_ps": 1.0})
    for period_ps in (1250.0, 1300.0, 1600.0):
        reference = loop.reference_for_period(fit, period_ps)
        assert fit.lock_period_ps(1e12 / reference) == pytest.approx(period_ps)
    assert loop.reference_for_period(straight_fit(), 1300.0) == pytest.approx(10400.0)


def test_handover_plan_takes_the_crossing_nearest_the_bench_reference():
    plan = loop.handover_plan(straight_fit())
    assert (plan["direction"], plan["coarse"], plan["fine"]) == ("up", 0, 255 - loop.HANDOVER_MARGIN)
    assert plan["period_ps"] == pytest.approx(8 * (750.0 + plan["fine"] * 600.0 / 255))
    # (0, 255) is 1350 ps, which coarse 1 gives at fine 127.5
    assert plan["landing"][0] == 1 and plan["landing"][1] in (127, 128)
    assert plan["k"] == 255 - plan["landing"][1]


def test_handover_plan_down_lands_from_the_bottom_end():
    plan = loop.handover_plan(straight_fit(), "down")
    assert (plan["direction"], plan["coarse"], plan["fine"]) == ("down", 2, loop.HANDOVER_MARGIN)
    assert plan["landing"][0] == 1 and plan["k"] == plan["landing"][1]
    assert 1e12 / 100e6 <= plan["period_ps"] <= 1e12 / 75e6


def test_handover_plan_from_a_named_code_may_leave_the_range():
    plan = loop.handover_plan(straight_fit(), "up", start_coarse=1)
    assert (plan["coarse"], plan["landing"][0]) == (1, 2) and plan["in_range"]
    plan = loop.handover_plan(straight_fit(), "up", start_coarse=3)
    assert plan["coarse"] == 3 and not plan["in_range"] and plan["period_ps"] > 1e12 / 75e6
    assert loop.handover_plan(straight_fit())["in_range"]
    with pytest.raises(WaveformError):
        loop.handover_plan(straight_fit(), "down", start_coarse=0)


def test_handover_plan_keeps_to_the_reference_range():
    with pytest.raises(WaveformError):
        loop.handover_plan(straight_fit(), limits=(99e6, 100e6))
    # Every crossing of a line four times as fast lies above 100 MHz
    import model
    fast = model.Fit("tt", [190.0 + 75.0 * c for c in range(16)], [150.0] * 16, [0, 255], [0.0, 1.0],
                     {key: 0.0 for key in model.DELAY_KEYS} | {"detector_sign": 1})
    with pytest.raises(WaveformError):
        loop.handover_plan(fast)


def test_handover_ramp_moves_the_needed_code_toward_the_end():
    lsb = 600.0 / 255
    up, down = loop.handover_plan(straight_fit(), "up"), loop.handover_plan(straight_fit(), "down")
    assert up["ramp_ps"] == pytest.approx(8 * loop.RAMP_LSB * lsb)
    assert down["ramp_ps"] == pytest.approx(-8 * loop.RAMP_LSB * lsb)


def test_ramp_is_steady_then_moves_by_the_ramp_step():
    for ramp in (2e-12, -7e-12):
        periods = loop.ramp_periods(60, 10.3e-9, 20, ramp)
        assert np.allclose(periods[:21], 10.3e-9)
        steps = np.diff(periods[20:]) / ramp
        assert steps[0] == pytest.approx(1.0, rel=1e-3)
        assert np.all(steps > 0) and np.all(np.diff(steps) < 0)
        assert steps[-1] > 0.85


def test_ramp_edges_and_source_follow_the_periods():
    periods = loop.ramp_periods(12, 10e-9, 4, 2e-12)
    edges = loop.ramp_edges(periods)
    assert edges[0] == pytest.approx(loop.REF_DELAY)
    assert np.allclose(np.diff(edges), periods[:-1])
    starts = np.array(rising_starts(loop.ramp_pwl(periods, 1.8)))
    assert np.allclose(starts, edges)
    steady = loop.ramp_periods(12, loop.T_REF, 13, 2e-12)
    assert np.allclose(rising_starts(loop.ramp_pwl(steady, 1.8)), rising_starts(loop.reference_pwl(12, 99, 1.8)))


def test_handover_writes_start_manual_without_hold():
    writes = loop.manual_writes(0, 252, 205)
    assert [cycle for cycle, _, _ in writes] == list(range(loop.HANDOVER_WRITE_CYCLE, loop.HANDOVER_WRITE_CYCLE + 4))
    assert writes[-1][1:] == (loop.CTRL, loop.CTRL_RUN | loop.CTRL_MANUAL | (loop.F_BITS << 3))
    assert (loop.K_REG, 205) in [write[1:] for write in writes]


def test_manual_start_writes_from_the_given_cycle():
    writes = loop.manual_writes(1, 52, 180, loop.WRITE_CYCLE)
    assert [cycle for cycle, _, _ in writes] == list(range(loop.WRITE_CYCLE, loop.WRITE_CYCLE + 4))
    assert [write[1:] for write in writes[:3]] == [(loop.COARSE, 1), (loop.FINE, 52), (loop.K_REG, 180)]
    assert not writes[-1][2] & loop.CTRL_HOLD


# Restart of a start with injection

def start_waves(inj_rise, run_rise, vdd=1.8, stop=200e-9):
    time = np.arange(0.0, stop, 0.1e-9)
    return {"time": time, "inj_en": np.where(time >= inj_rise, vdd, 0.0),
            "run_req": np.where(time >= run_rise, vdd, 0.0)}


def test_restart_is_the_rising_edge_after_run_req():
    # run_req rises on the falling edge of cycle 10, so the ring restarts in cycle 11
    falling = loop.REF_DELAY + 10.5 * loop.T_REF
    waves = start_waves(falling - 20e-9, falling + 0.3e-9)
    t_inject, cycle = loop.restart_edge(waves, 1.8, 60e-9)
    assert t_inject == pytest.approx(falling - 20e-9, abs=0.2e-9)
    assert cycle == 11
    later = start_waves(falling + 10e-9, falling + 30.3e-9)
    assert loop.restart_edge(later, 1.8, 60e-9)[1] == 14


def test_restart_takes_run_req_after_inj_en_only():
    falling = loop.REF_DELAY + 12.5 * loop.T_REF
    waves = start_waves(falling - 5e-9, falling + 0.3e-9)
    waves["run_req"] = np.where((waves["time"] > 40e-9) & (waves["time"] < 50e-9), 1.8, waves["run_req"])
    assert loop.restart_edge(waves, 1.8, 30e-9)[1] == 13


def test_restart_without_inj_en_or_run_req_fails():
    waves = start_waves(50e-9, 80.3e-9)
    with pytest.raises(WaveformError):
        loop.restart_edge(waves, 1.8, 60e-9)
    waves = start_waves(100e-9, 90e-9)
    with pytest.raises(WaveformError):
        loop.restart_edge(waves, 1.8, 60e-9)


# Handover run: pulses and the frames around the crossing

def clock_edges(period, count, start=0.0, high=0.5):
    rises = start + np.arange(count) * period
    return rises, rises + high * period


def test_shortest_pulse_of_a_clean_clock_is_half():
    rises, falls = clock_edges(1.25e-9, 80)
    ref = np.arange(0, 11) * 10e-9
    assert loop.shortest_pulse_share(rises, falls, ref) == pytest.approx(0.5)


def test_shortest_pulse_finds_one_short_high_or_low():
    rises, falls = clock_edges(1.25e-9, 80)
    falls[30] = rises[30] + 0.45e-9
    ref = np.arange(0, 11) * 10e-9
    assert loop.shortest_pulse_share(rises, falls, ref) == pytest.approx(0.36)
    rises, falls = clock_edges(1.25e-9, 80)
    rises[41] = falls[40] + 0.4e-9
    assert loop.shortest_pulse_share(rises, falls, ref) == pytest.approx(0.32)


def test_shortest_pulse_uses_the_period_of_its_own_cycle():
    rises, falls = clock_edges(1.3e-9, 16)
    ref = np.array([0.0, 10.4e-9, 20.8e-9])
    assert loop.shortest_pulse_share(rises, falls, ref) == pytest.approx(0.5)
    with pytest.raises(WaveformError):
        loop.shortest_pulse_share(rises, rises + 0.1e-9, np.array([0.0]))
    with pytest.raises(WaveformError):
        loop.shortest_pulse_share(np.sort(np.concatenate([rises, rises + 0.2e-9])), falls, ref)


def crossing_frames(count=24, at=12):
    coarse = np.where(np.arange(count) < at, 0, 1)
    offsets = np.full(count, 10e-12)
    flags = np.ones(count, dtype=bool)
    return coarse, offsets, flags.copy(), ~flags, flags.copy()


def test_crossing_kept_in_lock_within_the_limit():
    coarse, offsets, lock, lol, injected = crossing_frames()
    offsets[13] = -40e-12
    figures = loop.crossing_figures(coarse, offsets, lock, lol, injected, 50e-12)
    assert (figures["crossings"], figures["first"], figures["direction"]) == (1, 12, 1)
    assert figures["window"] == (12 - loop.FRAMES_BEFORE, 24)
    assert (figures["kept"], figures["within"]) == (1, 1)
    assert figures["worst_offset_ps"] == pytest.approx(-40.0) and figures["spread_ps"] == pytest.approx(50.0)


def test_crossing_window_starts_at_lock_when_later():
    coarse, offsets, lock, lol, injected = crossing_frames()
    lock[:9] = False
    offsets[5] = 200e-12
    figures = loop.crossing_figures(coarse, offsets, lock, lol, injected, 50e-12)
    assert figures["window"] == (9, 24) and figures["within"] == 1 and figures["kept"] == 1


def test_crossing_fails_on_lock_lol_window_or_edge():
    coarse, offsets, lock, lol, injected = crossing_frames()
    lock[18] = False
    assert loop.crossing_figures(coarse, offsets, lock, lol, injected, 50e-12)["kept"] == 0
    coarse, offsets, lock, lol, injected = crossing_frames()
    lol[20:] = True
    figures = loop.crossing_figures(coarse, offsets, lock, lol, injected, 50e-12)
    assert figures["kept"] == 0 and "lol rose in frame 20" in figures["reason"]
    coarse, offsets, lock, lol, injected = crossing_frames()
    injected[14] = False
    assert loop.crossing_figures(coarse, offsets, lock, lol, injected, 50e-12)["kept"] == 0
    coarse, offsets, lock, lol, injected = crossing_frames()
    offsets[15] = 55e-12
    figures = loop.crossing_figures(coarse, offsets, lock, lol, injected, 50e-12)
    assert (figures["kept"], figures["within"]) == (1, 0) and "frame 15" in figures["reason"]


def test_crossing_needs_lock_before_and_frames_after():
    coarse, offsets, lock, lol, injected = crossing_frames()
    lock[:12] = False
    figures = loop.crossing_figures(coarse, offsets, lock, lol, injected, 50e-12)
    assert figures["kept"] == 0 and "not set" in figures["reason"]
    coarse, offsets, lock, lol, injected = crossing_frames(at=20)
    figures = loop.crossing_figures(coarse, offsets, lock, lol, injected, 50e-12)
    assert figures["kept"] == 0 and "only 4 frames" in figures["reason"]


def test_crossing_counts_none_and_refuses_ragged_frames():
    coarse, offsets, lock, lol, injected = crossing_frames(at=30)
    figures = loop.crossing_figures(coarse, offsets, lock, lol, injected, 50e-12)
    assert (figures["crossings"], figures["kept"]) == (0, 0) and "stayed 0" in figures["reason"]
    with pytest.raises(WaveformError):
        loop.crossing_figures(coarse[:-1], offsets, lock, lol, injected, 50e-12)
    coarse, offsets, lock, lol, injected = crossing_frames()
    coarse[18:] = 0
    assert loop.crossing_figures(coarse, offsets, lock, lol, injected, 50e-12)["crossings"] == 2


# Lock code on transistors

class FakeFit:
    delays = {"detector_offset_ps": 10.0}

    def period_ps(self, coarse, fine):
        return 1000.0 + 2.5 * fine

    def lsb_ps(self, coarse, fine):
        return 2.5


class FakeInjection:
    """Injection runs whose own tap edge lies 20 ps (one eighth-edge LSB) per fine step from lock at fine 60."""

    INJECTION_RISES = 5
    ModelError = RuntimeError

    def __init__(self, lock_fine=60, per_step=20.0, fail=False):
        self.lock_fine, self.per_step, self.fail, self.codes = lock_fine, per_step, fail, []

    def restart_deck(self, header, netlist, vdd, code, waves, edges, stop):
        self.codes.append(code)
        return "* deck\n"

    def run_ngspice(self, deck, folder, tag):
        if self.fail:
            raise self.ModelError("ngspice failed")

    def injection_figures(self, waves, vdd):
        fine = self.codes[-1][1]
        return {"own_offset_ps": 10.0 + (fine - self.lock_fine) * self.per_step}


def test_lock_code_check_moves_toward_lock_from_either_side(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.waveform, "read_wrdata", lambda path: {})
    fake = FakeInjection()
    assert loop.check_lock_code(fake, FakeFit(), tmp_path, None, None, 1.8, (1, 55)) == (1, 60)
    assert fake.codes == [(1, 55), (1, 60)]
    fake = FakeInjection()
    assert loop.check_lock_code(fake, FakeFit(), tmp_path, None, None, 1.8, (1, 63)) == (1, 60)
    fake = FakeInjection()
    assert loop.check_lock_code(fake, FakeFit(), tmp_path, None, None, 1.8, (1, 60)) == (1, 60)
    assert fake.codes == [(1, 60)]


def test_lock_code_check_stops_after_its_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.waveform, "read_wrdata", lambda path: {})
    fake = FakeInjection(per_step=5.0)
    code = loop.check_lock_code(fake, FakeFit(), tmp_path, None, None, 1.8, (1, 40))
    assert len(fake.codes) == loop.CHECK_TRIES + 1 and code[1] > 40


def test_lock_code_check_failed_run_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.waveform, "read_wrdata", lambda path: {})
    with pytest.raises(SystemExit):
        loop.check_lock_code(FakeInjection(fail=True), FakeFit(), tmp_path, None, None, 1.8, (1, 40))


def test_lock_code_check_takes_the_measured_slope(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.waveform, "read_wrdata", lambda path: {})
    # 40 ps a fine step against the fit's 20: the LSB step overshoots, the slope lands
    fake = FakeInjection(per_step=40.0)
    assert loop.check_lock_code(fake, FakeFit(), tmp_path, None, None, 1.8, (1, 57)) == (1, 60)
    assert fake.codes == [(1, 57), (1, 63), (1, 60)]


def test_measured_slope_prefers_the_bracket_and_refuses_a_wrong_sign():
    assert loop.measured_slope([(40, -90.0)]) is None
    assert loop.measured_slope([(40, -90.0), (50, 60.0), (47, -60.0)]) == pytest.approx(40.0)
    assert loop.measured_slope([(50, 60.0), (47, -60.0), (40, -90.0)]) == pytest.approx(40.0)
    assert loop.measured_slope([(40, -90.0), (45, -40.0)]) == pytest.approx(10.0)
    assert loop.measured_slope([(40, -40.0), (45, -90.0)]) is None
    assert loop.measured_slope([(40, -40.0), (40, -90.0)]) is None


# Two-run form: the transistor run's count and correction

def ring_frames(per_frame, frames, offset=300e-12):
    """osc rises of frames of per_frame periods, each frame's first rise offset after its reference edge."""
    ref = loop.REF_DELAY + np.arange(frames + 1) * loop.T_REF
    rises = [edge + offset + index * loop.T_REF / per_frame for edge in ref[:-1] for index in range(per_frame)]
    return np.array(rises + [ref[-1] + offset]), ref


def test_frame_counts_give_eight_a_frame():
    rises, ref = ring_frames(8, 5)
    assert loop.frame_counts(rises, ref) == [8] * 5


def test_frame_counts_see_a_missing_or_extra_edge():
    rises, ref = ring_frames(8, 5)
    assert loop.frame_counts(np.delete(rises, 20), ref) == [8, 8, 7, 8, 8]
    rises, ref = ring_frames(9, 3)
    assert loop.frame_counts(rises, ref) == [9, 9, 9]


def test_frame_counts_place_the_frames_by_the_clock_delay():
    # clk_out a whole ring period late against osc still counts eight
    for offset in (100e-12, 900e-12, 1200e-12):
        rises, ref = ring_frames(8, 4, offset)
        assert loop.frame_counts(rises, ref) == [8] * 4


def test_frame_counts_need_two_edges_and_a_rise_after_each():
    with pytest.raises(WaveformError):
        loop.frame_counts([1e-9, 2e-9], [5e-9])
    with pytest.raises(WaveformError):
        loop.frame_counts([1e-9, 2e-9], [0.5e-9, 5e-9])


def falling_errors(count, first=100e-12):
    return [first * (1 - index / count) for index in range(count)]


def test_correction_toward_lock_from_either_side():
    offsets = [-55e-12, 87e-12, 100e-12, 98e-12, 85e-12, 71e-12, 55e-12, 38e-12, -48e-12, -1e-12]
    assert loop.correction_verdict(52, 48, [52, 52, 51, 50, 49, 48, 47, 46, 48, 48], offsets)[0] == 1
    assert loop.correction_verdict(44, 48, [44, 45, 46, 47, 48, 49, 48], [-x for x in falling_errors(7)])[0] == 1


def test_correction_may_end_past_the_estimated_lock_code():
    offsets = [-67e-12, 79e-12, 96e-12, 92e-12, 80e-12, 69e-12, 58e-12, 46e-12, 32e-12, 23e-12]
    assert loop.correction_verdict(70, 66, [70, 70, 69, 68, 67, 66, 65, 64, 63, 62], offsets)[0] == 1


def test_correction_refuses_a_wrong_first_step_no_move_or_a_growing_error():
    errors = falling_errors(4)
    assert loop.correction_verdict(51, 47, [51, 52, 50, 48], errors)[0] == 0
    assert loop.correction_verdict(43, 47, [42, 44, 46], errors[:3])[0] == 0
    assert loop.correction_verdict(51, 47, [51, 51, 51], errors[:3])[0] == 0
    assert loop.correction_verdict(51, 47, [50, 49, 51, 53], errors)[0] == 0
    assert loop.correction_verdict(51, 47, [50, 49, 48, 47], errors[::-1])[0] == 0


def test_correction_needs_a_start_off_lock_and_frames():
    with pytest.raises(WaveformError):
        loop.correction_verdict(47, 47, [47, 48, 48], falling_errors(3))
    with pytest.raises(WaveformError):
        loop.correction_verdict(51, 47, [], [])
    with pytest.raises(WaveformError):
        loop.correction_verdict(51, 47, [50, 49, 48], falling_errors(4))


# Two-run form: the model's settling run

class FakeSettlingModel:
    class ModelError(Exception):
        pass

    def __init__(self, jitter_ps):
        self.jitter_ps = jitter_ps

    def locked_jitter_ps(self, trace, frames=None):
        return self.jitter_ps


def settling_trace(lock_ns, frames=40, own_ps=20.0, by_reference=1):
    ref = 5.0 + np.arange(frames) * 10.0
    flags = {"lock": [(lock_ns, 1)]}
    trace = SimpleNamespace(ref=ref, tap=ref + own_ps / 1000.0,
                            frames=np.array([[edge - 9.7, edge + own_ps / 1000.0, by_reference] for edge in ref]),
                            held_from=lambda name: flags[name][-1][0] if flags[name][-1][1] == 1 else None)
    return trace


def test_model_settling_takes_a_held_lock():
    locked, reason, jitter = loop.model_settling(FakeSettlingModel(12.0), settling_trace(150.0), 60.0)
    assert (locked, jitter) == (1, 12.0)


def test_model_settling_refuses_lock_before_wake_jitter_or_open_windows():
    assert loop.model_settling(FakeSettlingModel(12.0), settling_trace(50.0), 60.0)[0] == 0
    assert loop.model_settling(FakeSettlingModel(60.0), settling_trace(150.0), 60.0)[0] == 0
    assert loop.model_settling(FakeSettlingModel(None), settling_trace(150.0), 60.0)[0] == 0
    assert loop.model_settling(FakeSettlingModel(12.0), settling_trace(150.0, by_reference=0), 60.0)[0] == 0
    assert loop.model_settling(FakeSettlingModel(12.0), settling_trace(300.0), 60.0)[0] == 0
