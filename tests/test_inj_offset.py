"""Offset of the injected edge at osc."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from waveform import WaveformError, injected_offsets  # noqa: E402

PS = 1e-12
NS = 1e-9
RING = 1.25 * NS
REF_TO_OSC = 90 * PS


def frames(offsets, period=RING):
    """osc rises and reference edges of frames whose injected periods are period plus each offset."""
    rises = [2 * NS + index * period for index in range(8)]
    refs = []
    for offset in offsets:
        injected = rises[-1] + period + offset
        refs.append(injected - REF_TO_OSC)
        rises.append(injected)
        rises += [injected + index * period for index in range(1, 8)]
    return np.array(rises), np.array(refs)


def test_known_offsets_come_back_frame_by_frame():
    print("injected_offsets: known offsets")
    rises, refs = frames([12 * PS, -7 * PS, 3 * PS])
    assert injected_offsets(rises, refs) == pytest.approx([12 * PS, -7 * PS, 3 * PS], abs=1e-3 * PS)


def test_offsets_keep_their_order_and_sign():
    print("injected_offsets: order and sign")
    rises, refs = frames([-20 * PS, 5 * PS])
    assert injected_offsets(rises, refs) == pytest.approx([-20 * PS, 5 * PS], abs=1e-3 * PS)
    rises, refs = frames([5 * PS, -20 * PS])
    assert injected_offsets(rises, refs) == pytest.approx([5 * PS, -20 * PS], abs=1e-3 * PS)


def test_other_periods_are_averaged_not_the_next_one():
    print("injected_offsets: mean of the other seven periods")
    rises, refs = frames([0.0, 0.0])
    # Stretch one free period of the second frame by 14 ps, which moves its mean by 2 ps
    rises[10:] += 14 * PS
    refs[1:] += 14 * PS
    assert injected_offsets(rises, refs) == pytest.approx([0.0, -2 * PS], abs=1e-3 * PS)


def test_missing_osc_edge_fails():
    print("injected_offsets: missing osc edge")
    rises, refs = frames([0.0, 0.0])
    with pytest.raises(WaveformError, match="a period of"):
        injected_offsets(np.delete(rises, 12), refs)


def test_reference_edge_without_an_injected_edge_fails():
    print("injected_offsets: no osc rise after a reference edge")
    rises, refs = frames([0.0, 0.0])
    with pytest.raises(WaveformError, match="no osc rise"):
        injected_offsets(rises[:-8], refs)


def test_frame_without_history_fails():
    print("injected_offsets: too few periods before the first reference edge")
    rises, refs = frames([0.0, 0.0])
    with pytest.raises(WaveformError, match="fewer than 8"):
        injected_offsets(rises[3:], refs)


def test_garbled_edges_fail():
    print("injected_offsets: garbled edge lists")
    rises, refs = frames([0.0, 0.0])
    with pytest.raises(WaveformError, match="not increasing"):
        injected_offsets(rises[::-1], refs)
    with pytest.raises(WaveformError, match="not finite"):
        injected_offsets(np.where(np.arange(rises.size) == 5, np.nan, rises), refs)
    with pytest.raises(WaveformError, match="at least 2"):
        injected_offsets(rises, refs[:1])
    with pytest.raises(WaveformError, match="per_frame"):
        injected_offsets(rises, refs, per_frame=7.5)
