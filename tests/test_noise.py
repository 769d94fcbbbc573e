"""Random jitter budget arithmetic of the noise bench."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import noise  # noqa: E402
from noise import BudgetError, Source  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"
EDGE_RATE = 800e6
FREQUENCIES = np.geomspace(1e3, 1e10, 15)


def white_source(kind, variance):
    return Source("test", kind, variance, FREQUENCIES, np.zeros_like(FREQUENCIES))


# Sensitivity and density to timing variance

def test_white_variance_of_flat_sensitivity():
    # 1 ps/fC over 100 ps of 1e-22 A^2/Hz one-sided gives (1e3)^2 * 0.5e-22 * 1e-10
    assert noise.white_variance([1e3], [1e-22], [100e-12]) == pytest.approx(5e-27, rel=1e-9)


def test_white_variance_adds_samples_in_power():
    one = noise.white_variance([1e3], [1e-22], [50e-12])
    two = noise.white_variance([1e3, -1e3], [1e-22, 1e-22], [50e-12, 50e-12])
    assert two == pytest.approx(2 * one)


def test_flicker_of_one_group_adds_in_amplitude():
    flicker = np.tile(1e-17 / FREQUENCIES, (2, 1))
    same = noise.flicker_psd([1e3, 1e3], flicker, [50e-12, 50e-12], ["a", "a"])
    apart = noise.flicker_psd([1e3, 1e3], flicker, [50e-12, 50e-12], ["a", "b"])
    assert same == pytest.approx(2 * apart)


def test_flicker_of_opposite_sensitivities_cancels_in_one_group():
    flicker = np.tile(1e-17 / FREQUENCIES, (2, 1))
    cancelled = noise.flicker_psd([1e3, -1e3], flicker, [50e-12, 50e-12], ["a", "a"])
    kept = noise.flicker_psd([1e3, -1e3], flicker, [50e-12, 50e-12], ["rise", "fall"])
    assert np.all(cancelled == 0)
    assert kept[0] == pytest.approx(2 * (1e3 * 50e-12) ** 2 * 1e-17 / 1e3)


def test_flicker_rejects_mismatched_samples():
    with pytest.raises(BudgetError):
        noise.flicker_psd([1e3, 1e3], np.ones((1, 15)), [1e-12, 1e-12], ["a", "a"])


# Frame filters and integration

def test_edge_filter_passes_white_noise_unchanged():
    sigma = 1e-12
    jitter = noise.integrated_jitter(white_source("edge", sigma ** 2), EDGE_RATE)
    expected = sigma * math.sqrt(2 * (noise.BAND[1] - noise.BAND[0]) / EDGE_RATE)
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_known_sensitivity_and_density_give_known_jitter():
    variance = noise.white_variance([1e3], [1e-22], [100e-12])
    jitter = noise.integrated_jitter(white_source("edge", variance), EDGE_RATE)
    assert jitter * 1e12 == pytest.approx(0.0707107 * math.sqrt(2 * 49.99e6 / 800e6), rel=1e-3)


def test_ring_filter_keeps_mean_accumulation_over_a_frame():
    # Over the whole band the error of edge n is the sum of n periods, so the
    # time average of the variance is (0 + 1 + ... + 7) / 8 = 3.5 periods
    sigma = 1e-12
    jitter = noise.integrated_jitter(white_source("ring", sigma ** 2), EDGE_RATE,
                                     band=(1e-3, EDGE_RATE / 2), points=40000)
    assert jitter ** 2 == pytest.approx(3.5 * sigma ** 2, rel=0.01)


def test_ring_filter_in_band():
    # Below the frame rate the ring noise appears 3.5^2 times, plus the folded terms
    sigma = 1e-12
    nu = np.array([1e5 / EDGE_RATE])
    psd = noise.output_psd(white_source("ring", sigma ** 2), nu, EDGE_RATE)[0]
    folded = 0.0
    taps = noise.frame_taps("ring")
    for harmonic in range(1, 8):
        response = sum(np.mean(taps[:, j] * np.exp(-2j * np.pi * harmonic * np.arange(8) / 8))
                       * np.exp(2j * np.pi * harmonic / 8 * j) for j in range(8))
        folded += abs(response) ** 2
    assert psd == pytest.approx((3.5 ** 2 + folded) * sigma ** 2, rel=1e-6)


def test_held_filter_against_closed_form():
    # A reference edge error held for a frame has the Dirichlet kernel shape
    sigma = 1e-12
    jitter = noise.integrated_jitter(white_source("held", sigma ** 2), EDGE_RATE)
    hertz = np.geomspace(*noise.BAND, 20001)
    nu = hertz / EDGE_RATE
    shape = np.sin(8 * np.pi * nu) ** 2 / np.sin(np.pi * nu) ** 2 / 8
    density = 2 * sigma ** 2 * shape / EDGE_RATE
    expected = math.sqrt(np.sum((density[1:] + density[:-1]) * np.diff(hertz)) / 2)
    assert jitter == pytest.approx(expected, rel=2e-3)


def test_tracked_filter_is_low_passed():
    wide = Source("test", "tracked", 1e-24, FREQUENCIES, np.zeros(15))
    narrow = Source("test", "tracked", 1e-24, FREQUENCIES, np.zeros(15), bandwidth=1e6)
    assert noise.integrated_jitter(narrow, EDGE_RATE) < 0.5 * noise.integrated_jitter(wide, EDGE_RATE)


def test_flicker_through_edge_filter():
    # A one-sided drift PSD of A/f integrates to A ln(f2/f1)
    amplitude = 1e-30
    source = Source("test", "edge", 0.0, FREQUENCIES, amplitude / FREQUENCIES)
    expected = math.sqrt(amplitude * math.log(noise.BAND[1] / noise.BAND[0]))
    assert noise.integrated_jitter(source, EDGE_RATE) == pytest.approx(expected, rel=1e-3)


def test_unknown_frame_filter_fails():
    with pytest.raises(BudgetError):
        noise.frame_taps("comb")


def test_bad_band_fails():
    with pytest.raises(BudgetError):
        noise.integrated_jitter(white_source("edge", 1e-24), EDGE_RATE, band=(1e6, 1e3))


def test_negative_variance_fails():
    with pytest.raises(BudgetError):
        white_source("edge", -1e-24)


# Noise spectra

def test_split_known_spectrum():
    frequency, density = noise.read_spectrum(CASES / "white_flicker.txt")
    white, flicker = noise.split_noise(frequency, density)
    assert white == pytest.approx(1e-23, rel=1e-3)
    assert flicker[0] == pytest.approx(1e-17 / 1e3, rel=1e-3)
    assert flicker[2] == pytest.approx(1e-17 / 1e4, rel=1e-3)


def test_white_level_is_the_lowest_high_point_in_either_order():
    frequency = np.array([1e3, 1e6, 1e8, 1e9])
    first = noise.split_noise(frequency, np.array([5.0, 3.0, 2.0, 2.5]))[0]
    second = noise.split_noise(frequency, np.array([5.0, 3.0, 2.5, 2.0]))[0]
    assert first == second == 2.0


@pytest.mark.parametrize("name", ["nan_density.txt", "garbled.txt", "truncated.txt", "wrong_vector.txt",
                                  "missing.txt"])
def test_bad_spectrum_fails(name):
    with pytest.raises(BudgetError):
        frequency, density = noise.read_spectrum(CASES / name)
        noise.split_noise(frequency, density)


def test_spectrum_without_high_frequencies_fails():
    with pytest.raises(BudgetError):
        noise.split_noise([1e3, 1e4, 1e5], [3.0, 2.0, 1.0])


# Kick measurements

def stepped_edges(period, kicks, steps, start, count=14):
    edges = np.arange(count) * period + start
    for kick, step in zip(kicks, steps):
        edges[edges > kick] += step
    return edges


def test_ring_shifts_recover_known_steps():
    period = 1250e-12
    steps = np.array([2e-12, -1.5e-12, 0.3e-12])
    kicks = np.array([3.3, 5.3, 7.3]) * period
    rises = stepped_edges(period, kicks, steps, 0.2 * period)
    falls = stepped_edges(period, kicks, steps, 0.7 * period)
    shifts, fitted, residual = noise.ring_shifts([rises, falls], kicks, period * 1.001)
    assert shifts == pytest.approx(steps, abs=1e-16)
    assert fitted == pytest.approx(period, rel=1e-9)
    assert residual < 1e-16


def test_ring_shifts_keep_the_sign_of_each_step():
    period = 1250e-12
    kicks = np.array([3.3, 5.3]) * period
    forward = noise.ring_shifts([stepped_edges(period, kicks, [1e-12, -2e-12], 0.2 * period)], kicks, period)[0]
    swapped = noise.ring_shifts([stepped_edges(period, kicks, [-2e-12, 1e-12], 0.2 * period)], kicks, period)[0]
    assert forward == pytest.approx([1e-12, -2e-12], abs=1e-16)
    assert swapped == pytest.approx([-2e-12, 1e-12], abs=1e-16)


def test_ring_shifts_skip_edges_that_are_still_settling():
    # An edge 1.2 periods after a kick carries only half the step and must not be used
    period = 1250e-12
    kicks = np.array([3.3]) * period
    rises = stepped_edges(period, kicks, [2e-12], 0.2 * period)
    rises[4] -= 1e-12
    shifts, _, residual = noise.ring_shifts([rises], kicks, period)
    assert shifts == pytest.approx([2e-12], abs=1e-16)
    assert residual < 1e-16


def test_ring_shifts_fail_without_an_edge_between_kicks():
    period = 1250e-12
    edges = np.arange(10) * period
    with pytest.raises(BudgetError):
        noise.ring_shifts([edges], np.array([3.1, 4.0]) * period, period)


def test_chain_delays_take_the_next_output_edge():
    delays = noise.chain_delays(np.array([1e-9, 3e-9]), np.array([0.5e-9, 1.3e-9, 4.5e-9]), 1e-9)
    assert delays[0] == pytest.approx(0.3e-9)
    assert math.isnan(delays[1])


# Codes and nodes

def test_ring_nodes_follow_the_lattice():
    assert noise.ring_nodes(0, "xline.xcoarse.") == ["osc", "xline.xcoarse.x0", "ring"]
    assert noise.ring_nodes(2, "xline.xcoarse.") == ["osc", "xline.xcoarse.a1", "xline.xcoarse.a2", "xline.xcoarse.x2",
                                   "xline.xcoarse.r2", "xline.xcoarse.r1", "ring"]


def test_control_bits_of_a_code():
    bits = noise.control_bits(1, 40)
    assert (bits["s0"], bits["t0"], bits["s1"], bits["t1"], bits["s2"], bits["t2"]) == (0, 1, 1, 0, 1, 1)
    assert sum(bits[f"f{i}"] for i in range(15)) == 8
    assert sum(bits[f"f{i}"] for i in range(15, 30)) == 2
    with pytest.raises(BudgetError):
        noise.control_bits(16, 0)


# Saved budgets

def test_saved_budget_gives_the_same_jitter(tmp_path):
    sources = {name: Source(name, kind, 1e-26 * (index + 1), FREQUENCIES, 1e-30 / FREQUENCIES)
               for index, (name, kind) in enumerate(zip(noise.SOURCES, ["ring", "held", "held", "tracked", "edge"]))}
    noise.save_budget(tmp_path / "budget.json", sources, "ss_hot", (0, 148), "extracted line")
    loaded, corner, edge_rate, code, line = noise.load_budget(tmp_path / "budget.json")
    assert (corner, code, line) == ("ss_hot", (0, 148), "extracted line")
    for name in noise.SOURCES:
        assert noise.integrated_jitter(loaded[name], edge_rate) == \
            pytest.approx(noise.integrated_jitter(sources[name], EDGE_RATE), rel=1e-9)


@pytest.mark.parametrize("name", ["garbled_budget.json", "missing_budget.json"])
def test_bad_budget_fails(name):
    with pytest.raises(BudgetError):
        noise.load_budget(CASES / name)


# Ring code

def test_highest_coarse_code_in_either_order():
    periods = {0: 900e-12, 1: 1200e-12, 2: 1500e-12}
    assert noise.highest_coarse(periods) == 1
    assert noise.highest_coarse(dict(reversed(list(periods.items())))) == 1
    with pytest.raises(BudgetError):
        noise.highest_coarse({0: 1300e-12, 1: 1600e-12})


def test_fine_code_interpolates_in_period():
    assert noise.fine_for_target([0, 100, 255], [1150e-12, 1350e-12, 1500e-12]) == 50
    assert noise.fine_for_target([0, 100, 255], [1150e-12, 1350e-12, math.inf]) == 50
    with pytest.raises(BudgetError):
        noise.fine_for_target([0, 100, 255], [1300e-12, 1350e-12, 1500e-12])
    with pytest.raises(BudgetError):
        noise.fine_for_target([0, 100, 255], [1150e-12, 1100e-12, 1500e-12])


# Sources from kicks

def make_kick(node, block, group, sensitivity):
    kick = noise.Kick(node, block, group, 0.0, 50e-12)
    kick.sensitivity, kick.white, kick.flicker = sensitivity, 1e-22, np.zeros(15)
    return kick


def test_budget_splits_kicks_into_sources():
    kicks = [make_kick("osc", "ring", "osc rise", 1e3), make_kick("osc", "ring", "osc fall", 1e3),
             make_kick("ring", "ring", "ring fall", 2e3), make_kick("ring", "ring", "ring rise", 2e3),
             make_kick("xrefbuf.x", "refbuf", "xrefbuf.x", 3e3), make_kick("clk_out", "outbuf", "clk_out", 4e3)]
    sources = noise.budget(kicks, FREQUENCIES)
    unit = noise.white_variance([1e3], [1e-22], [50e-12])
    assert sources["ring"].white == pytest.approx(10 * unit)
    assert sources["multiplexer"].white == pytest.approx(5 * unit)
    assert sources["detector"].white == pytest.approx(8 * unit)
    assert sources["refbuf"].white == pytest.approx(9 * unit)
    assert sources["outbuf"].white == pytest.approx(16 * unit)


def test_budget_without_the_return_fall_fails():
    kicks = [make_kick("osc", "ring", "osc rise", 1e3), make_kick("xrefbuf.x", "refbuf", "xrefbuf.x", 1e3),
             make_kick("clk_out", "outbuf", "clk_out", 1e3)]
    with pytest.raises(BudgetError):
        noise.budget(kicks, FREQUENCIES)


def test_budget_with_an_unmeasured_kick_fails():
    kicks = [make_kick("osc", "ring", "osc rise", float("nan")), make_kick("ring", "ring", "ring fall", 1e3),
             make_kick("xrefbuf.x", "refbuf", "xrefbuf.x", 1e3), make_kick("clk_out", "outbuf", "clk_out", 1e3)]
    with pytest.raises(BudgetError):
        noise.budget(kicks, FREQUENCIES)


def test_line_nets_are_flat_in_an_extracted_line():
    text = "\n".join([".subckt dcdl in out tap gate vdd vss",
                      "X0 xcoarse_a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
                      "X1 xcoarse_r1 xcoarse_x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
                      ".ends"])
    assert noise.line_net_prefix(text) == "xline.xcoarse_"


def test_line_nets_missing_stop_the_budget():
    text = "\n".join([".subckt dcdl in out tap gate vdd vss", "X0 out in vdd vdd p w=1 l=1", ".ends"])
    with pytest.raises(noise.BudgetError, match="neither an xcoarse instance"):
        noise.line_net_prefix(text)


def test_probe_nodes_take_the_ring_of_the_extracted_line():
    text = "\n".join([".subckt dcdl in out tap gate vdd vss",
                      "X0 xcoarse_a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
                      "X1 xcoarse_r1 xcoarse_x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
                      ".ends"])
    ring = noise.ring_nodes(1, noise.line_net_prefix(text))
    assert ring == ["osc", "xline.xcoarse_a1", "xline.xcoarse_x1", "xline.xcoarse_r1", "ring"]
    chains = {"refbuf": ("ref", "rise", "ref_buf", "rise", ["xrefbuf.x", "ref_buf"])}
    assert noise.probe_nodes(ring, chains) == ring + ["ref", "ref_buf", "xrefbuf.x"]
