#!/usr/bin/env python3
"""Real-number model bench"""

import argparse
import contextlib
import math
import os
import shutil
import subprocess
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "scripts"))

import line_tuning  # noqa: E402
import waveform  # noqa: E402
from waveform import WaveformError  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELL_LIBRARY = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
BLOCK_FILES = ["analog/refbuf.sp", "analog/coarse_line.sp", "analog/fine_stage.sp", "analog/dcdl.sp",
               "analog/inj_mux.sp", "analog/ringbuf.sp", "analog/div8.sp", "analog/bbpd.sp",
               "analog/outbuf.sp"]
MODEL_SOURCES = ["model/aramdll_model.sv", "model/tb_model.sv"]
LOGIC_SOURCES = ROOT / "rtl" / "sources.f"

COARSE_CODES = 16
FINE_MAX = 255
BAND_COARSE = range(0, 5)
# Every lattice element is the same, so coarse 3 is interpolated and the codes
# above 8, which only a search passes through, are extrapolated
END_COARSE = (0, 1, 2, 4, 8)
SPAN_COARSE = (0, 1, 2, 4)
SHAPE_KNOTS = (0, 32, 64, 128, 192, 224, 255)
# A fine code is 16 segments of 15 units each. The segment knots above sit
# on whole segments, and these points add 15 units to three of them, so that
# the fit can step the shape at every segment boundary.
UNIT_POINTS = (47, 143, 239)
UNITS = 16
T_REF_PS = 10000.0


class ModelError(Exception):
    """A block run, the fit or a model run cannot give a figure."""


class NotLocked(ModelError):
    """The model loop did not lock where a measurement needs it locked."""


def say(message):
    print(f"model: {message}", flush=True)


# Simulation helpers

def run_ngspice(deck, folder, what):
    """Run one deck in folder and stop on any ngspice failure."""
    log = folder / (deck.stem + ".log")
    start = clock.time()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    say(f"{what}: ngspice took {clock.time() - start:.0f} s")
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        raise ModelError(f"{what}: ngspice failed (exit {result.returncode}): "
                         + "; ".join(bad[:3]) + f", see {log}")
    return text


def header_lines(header, netlist, vdd):
    """Model and block includes, from signoff or from the kit at tt."""
    if header and netlist:
        return [f".include {header}", f".include {netlist}"]
    return [f".lib {MODEL_LIBRARY} tt", f".param vdd={vdd}"] + \
        [f".include {ROOT / name}" for name in BLOCK_FILES]


@contextlib.contextmanager
def signoff_files(header, netlist):
    """Point the line_tuning deck writer at these model and block files."""
    saved = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if value:
            os.environ[name] = str(value)
        else:
            os.environ.pop(name, None)
    try:
        yield
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


# Open ring period

def end_points():
    """Fine 0 of coarse 0, 1, 2, 4 and 8, and fine 255 of coarse 0, 1, 2 and 4."""
    return [(c, 0) for c in END_COARSE] + [(c, FINE_MAX) for c in SPAN_COARSE]


def shape_points(coarse, segments=False):
    """The inner fine knots at one coarse code, with the unit points when segments is set."""
    return [(coarse, f) for f in SHAPE_KNOTS[1:-1] + (UNIT_POINTS if segments else ())]


def measure_ring(folder, header, netlist, vdd, points, tag):
    """Return {(coarse, fine): period in ps} of the open ring at these codes."""
    try:
        with signoff_files(header, netlist):
            measured = line_tuning.simulate(points, vdd, folder, tag)
    except line_tuning.MeasurementError as error:
        raise ModelError(f"open ring: {error}") from error
    return {point: value[0] * 1e12 for point, value in measured.items()}


def shape_coarse(periods, lock_period_ps):
    """Band code whose fine range holds the lock period nearest its middle, from the fine ends."""
    best = None
    for coarse in BAND_COARSE:
        fast, slow = periods.get((coarse, 0)), periods.get((coarse, FINE_MAX))
        if fast is None or slow is None or not fast <= lock_period_ps <= slow:
            continue
        share = (lock_period_ps - fast) / (slow - fast)
        if best is None or abs(share - 0.5) < best[0]:
            best = (abs(share - 0.5), coarse)
    if best is None:
        raise ModelError(f"open ring: no band code reaches {lock_period_ps:.0f} ps")
    return best[1]


def fit_line(periods, shape_at=None):
    """Fit period = base[c] + span[c] * shape(fine) to open-ring periods in ps.

    Base and span are interpolated linearly in the coarse code between the
    measured codes, because every lattice element is the same. Above the
    last measured code the base grows by the step between the last two, and
    the span of the last code with both fine ends holds. The shape is the share of the
    span at each fine knot, taken at one coarse code: shape_at when it has
    every knot, else the lowest that has.
    """
    for point, value in periods.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ModelError(f"open ring: period {value!r} at code {point} is not a positive number")
    starts = sorted(c for c in range(COARSE_CODES) if (c, 0) in periods)
    ends = sorted(c for c in starts if (c, FINE_MAX) in periods)
    if len(starts) < 2 or starts[0] != 0 or not ends or ends[0] != 0:
        raise ModelError(f"open ring: coarse 0 needs both fine ends and another coarse code fine 0, "
                         f"measured at {sorted(periods)}")
    measured_span = [periods[(c, FINE_MAX)] - periods[(c, 0)] for c in ends]
    if min(measured_span) <= 0:
        code = ends[int(np.argmin(measured_span))]
        raise ModelError(f"open ring: coarse {code} is not slower at fine {FINE_MAX} than at fine 0")
    bases = np.interp(range(COARSE_CODES), starts, [periods[(c, 0)] for c in starts])
    last, before = starts[-1], starts[-2]
    step = (periods[(last, 0)] - periods[(before, 0)]) / (last - before)
    bases[last + 1:] = periods[(last, 0)] + step * np.arange(1, COARSE_CODES - last)
    spans = np.interp(range(COARSE_CODES), ends, measured_span)
    if np.any(np.diff(bases) <= 0):
        raise ModelError("open ring: the period does not grow with the coarse code")

    # Fine shape
    shaped = [c for c in ends if all((c, f) in periods for f in SHAPE_KNOTS)]
    if not shaped:
        raise ModelError(f"open ring: no coarse code has every fine knot {SHAPE_KNOTS}")
    c = shape_at if shape_at in shaped else shaped[0]
    span = periods[(c, FINE_MAX)] - periods[(c, 0)]
    shape = [(periods[(c, f)] - periods[(c, 0)]) / span for f in SHAPE_KNOTS]
    if np.any(np.diff(shape) <= 0):
        raise ModelError(f"open ring: the period at coarse {c} does not grow with the fine code")
    knots = list(SHAPE_KNOTS)
    if all((c, f) in periods for f in UNIT_POINTS):
        knots, shape = segment_shape(shape, [(periods[(c, f)] - periods[(c, 0)]) / span for f in UNIT_POINTS])
        if np.any(np.diff(shape) <= 0):
            raise ModelError(f"open ring: at coarse {c} a segment adds less than 15 units, "
                             "so the period does not grow at a segment boundary")
    return [float(b) for b in bases], [float(s) for s in spans], knots, [float(v) for v in shape]


def segment_shape(knot_shares, unit_shares):
    """Knots at both ends of every segment, from the segment knots and the unit points.

    The share of whole segments is interpolated between the segment knots,
    the share of one unit between the unit points, and fine 255 is the last
    segment with its 15 units.
    """
    segments = [f // UNITS for f in SHAPE_KNOTS[:-1]]
    unit_segments = [f // UNITS for f in UNIT_POINTS]
    unit = [(share - float(np.interp(k, segments, knot_shares[:-1]))) / (UNITS - 1)
            for k, share in zip(unit_segments, unit_shares)]
    last = FINE_MAX // UNITS
    whole = segments + [last]
    whole_shares = list(knot_shares[:-1]) + [knot_shares[-1] - (UNITS - 1) * float(np.interp(last, unit_segments, unit))]
    knots, shape = [], []
    for k in range(last + 1):
        low = float(np.interp(k, whole, whole_shares))
        knots += [k * UNITS, k * UNITS + UNITS - 1]
        shape += [low, low + (UNITS - 1) * float(np.interp(k, unit_segments, unit))]
    shape[0], shape[-1] = 0.0, 1.0
    return knots, shape


# Detector

DETECTOR_PERIOD_NS = 2.0
# The ring runs free at the lock code and the reference comes every
# DETECTOR_RING_PERIODS ring periods and a step, so that the tap fall walks
# across the reference edge.
# Coarse sweep in eighths over more than a ring period, then sweeps in 20 and
# 5 ps steps, each centred on the threshold of the one before.
DETECTOR_PASSES = ((10, None), (9, 20.0), (10, 5.0))
DETECTOR_COARSE_STEPS = 8
DETECTOR_MAX_STEP_PS = 10
DETECTOR_RING_PERIODS = 2
# Fine sweeps that may be moved when early does not change over one
DETECTOR_MOVES = 2
# First reference edge, which starts the ring
DETECTOR_FIRST_NS = 1.0
DETECTOR_EDGE_PS = 300.0


def detector_deck(header, netlist, vdd, edges_ns, waves, code=(0, 0)):
    """The free-running ring at code, with reference edges at edges_ns.

    The first edge starts the ring. The window is never requested, so the
    multiplexer, ring buffer and core wires load the tap, ring and ref_buf as
    in the loop while the reference never enters the ring.
    """
    s, t, f = line_tuning.control_bits(*code)
    bits = {f"s{i}": b for i, b in enumerate(s)}
    bits.update({f"t{i}": b for i, b in enumerate(t)})
    bits.update({f"f{i}": b for i, b in enumerate(f)})
    points = ["0 0"]
    for edge, following in zip(edges_ns, list(edges_ns[1:]) + [edges_ns[-1] + 2.0]):
        high = (following - edge) / 2
        points += [f"{edge:.4f}n 0", f"{edge + DETECTOR_EDGE_PS / 1000:.4f}n {{vdd}}",
                   f"{edge + high:.4f}n {{vdd}}", f"{edge + high + DETECTOR_EDGE_PS / 1000:.4f}n 0"]
    stop = edges_ns[-1] + 2.0
    lines = ["* Model bench, detector threshold"]
    lines += header_lines(header, netlist, vdd)
    lines += [f".include {CELL_LIBRARY}", ".option method=trap klu", "",
              "vdd vdd 0 {vdd}",
              "vss vss 0 0", "",
              "* Reference through 100 ohm into its buffer",
              f"vref ref_src 0 pwl({' '.join(points)})",
              "rref ref_src ref_in 100",
              "xrefbuf ref_in ref_buf vdd vss refbuf",
              "ccw_ref_buf ref_buf vss {80*0.2f*sw_fox_cap}  $ 50 um to the logic and 30 um to the multiplexer and detector",
              "xlogic_clk ref_buf vss vss vdd vdd logic_clk sky130_fd_sc_hd__buf_2", "",
              "* Ring at the code, running with the window never requested",
              "xline osc ring tap gate " + " ".join(f"s{i}" for i in range(16)),
              "+ " + " ".join(f"t{i}" for i in range(16)),
              "+ " + " ".join(f"f{i}" for i in range(30)) + " vdd vss dcdl",
              "xsel_inv vdd vss vss vdd vdd sel sky130_fd_sc_hd__inv_1",
              "xrun_inv vss vss vss vdd vdd run sky130_fd_sc_hd__inv_1",
              "xmux ring tap ref_buf sel run osc gate injected vdd vss inj_mux",
              "xlinj injected vss vss vdd vdd linj sky130_fd_sc_hd__inv_1",
              "xbuf osc clk vdd vss ringbuf",
              "ccw_clk clk vss {60*0.2f*sw_fox_cap}  $ 60 um of metal 2 to div8 and outbuf",
              "xlclk clk vss vss vdd vdd lclk sky130_fd_sc_hd__inv_4",
              *line_tuning.CORE_RING_LOADS,
              "ccw_tap tap vss {20*0.2f*sw_fox_cap}  $ 20 um of metal 1 to the detector", "",
              "* Detector with one logic input on early",
              "xdut ref_buf tap early vdd vss bbpd",
              "xlogic_early early vss vss vdd vdd early_n sky130_fd_sc_hd__inv_1",
              "ccw_early early vss {50*0.2f*sw_fox_cap}  $ 50 um of metal 2 to the logic", "",
              f"* Code {tuple(code)} through kit inverters"]
    for name, bit in bits.items():
        lines.append(f"v{name} {name}_n 0 {vdd * (1 - bit):g}")
        lines.append(f"x{name} {name}_n vss vss vdd vdd {name} sky130_fd_sc_hd__inv_1")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=15",
              f"tran 4p {stop:g}n 0 {DETECTOR_MAX_STEP_PS}p",
              f"wrdata {waves} v(ref_buf) v(tap) v(early)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def detector_edges(cycles, period_ns, offset_ns):
    """Reference edges in ns: the starting edge, then cycles more from offset_ns after it, period_ns apart."""
    return [DETECTOR_FIRST_NS] + [DETECTOR_FIRST_NS + offset_ns + index * period_ns for index in range(cycles)]


def detector_decisions(waves, vdd, cycles, period_ns=DETECTOR_PERIOD_NS, skip=0):
    """(skew of tap fall minus ref_buf rise, early after that edge, clock to early) for each cycle, in s.

    The nearest tap fall within a quarter of the reference period counts, and
    the first skip reference edges give no row.
    """
    time = waves["time"]
    half = vdd / 2
    ref = waveform.crossings(time, waves["v(ref_buf)"], half, "rise", name="ref_buf")[skip:]
    taps = waveform.crossings(time, waves["v(tap)"], half, "fall", name="tap")
    early = waves["v(early)"]
    rows = []
    for edge in ref:
        if edge + period_ns * 0.9e-9 > time[-1]:
            break
        near = taps[np.abs(taps - edge) < 0.45 * period_ns * 1e-9]
        if near.size == 0:
            raise ModelError(f"detector: no tap fall near the reference edge at {edge * 1e9:.3f} ns")
        nearest = near[np.argmin(np.abs(near - edge))]
        settled = edge + 0.85 * period_ns * 1e-9
        decision = int(np.interp(settled, time, early) > half)
        inside = (time > edge) & (time < settled)
        change = np.flatnonzero(np.diff((early[inside] > half).astype(int)))
        delay = time[inside][change[-1]] - edge if change.size else None
        rows.append((nearest - edge, decision, delay))
    if len(rows) < cycles - 1:
        raise ModelError(f"detector: only {len(rows)} decisions")
    return rows


def detector_threshold(rows, resolution):
    """Sign and threshold skew of early from (skew, decision) rows, in s.

    Sign 1 means early is high for a tap that falls first. Decisions must
    agree with one threshold except within resolution of it.
    """
    ordered = sorted(rows, key=lambda row: row[0])
    first, last = ordered[0][1], ordered[-1][1]
    if first == last:
        raise ModelError(f"detector: early is {first} over the whole sweep "
                         f"({ordered[0][0] * 1e12:.0f} to {ordered[-1][0] * 1e12:.0f} ps), so it gives no decision")
    sign = 1 if first == 1 else -1
    side = [row[0] for row in ordered if row[1] == first]
    other = [row[0] for row in ordered if row[1] != first]
    threshold = (max(side) + min(other)) / 2
    if max(side) - min(other) > resolution:
        raise ModelError(f"detector: early is not monotonic in the tap edge around {threshold * 1e12:.1f} ps")
    return sign, threshold


def tap_falls(waves, vdd, after_ns):
    """Tap fall times in s after a time, with the slope and intercept of a straight fit to them."""
    falls = waveform.crossings(waves["time"], waves["v(tap)"], vdd / 2, "fall", name="tap")
    falls = falls[falls > after_ns * 1e-9]
    if falls.size < 8:
        raise ModelError(f"detector: the ring made {falls.size} tap falls, so it did not run")
    index = np.arange(falls.size)
    period, start = np.polyfit(index, falls, 1)
    return falls, float(period), float(start)


def measure_detector(folder, header, netlist, vdd, code=(0, 0), period_ps=1250.0):
    """Detector sign, threshold (tap fall minus ref_buf rise) and clock to early, from the ring at code.

    period_ps is the fit's open-ring period at code, which sets the coarse
    sweep; the fine sweep takes the period of the tap falls of the first run.
    Only tap falls within 0.3 of a ring period of the reference edge count,
    because farther off the tap's rise decides.
    """
    delays = []
    ring_ns = period_ps / 1000
    cycles, _ = DETECTOR_PASSES[0]
    step_ns = ring_ns / DETECTOR_COARSE_STEPS
    edges = detector_edges(cycles, DETECTOR_RING_PERIODS * ring_ns + step_ns, 2.0)
    sign = threshold = None
    passes = list(DETECTOR_PASSES)
    moves = 0
    index = -1
    while index + 1 < len(passes):
        index += 1
        cycles, fine_step = passes[index]
        waves_path = folder / f"detector_{index}.dat"
        waves_path.unlink(missing_ok=True)
        deck = folder / f"detector_{index}.sp"
        deck.write_text(detector_deck(header, netlist, vdd, edges, waves_path.name, code))
        run_ngspice(deck, folder, f"detector sweep {index + 1}")
        try:
            waves = waveform.read_wrdata(waves_path)
            rows = detector_decisions(waves, vdd, cycles, edges[2] - edges[1], skip=1)
            falls, ring_s, first_s = tap_falls(waves, vdd, DETECTOR_FIRST_NS + 1.5)
            ref = waveform.crossings(waves["time"], waves["v(ref_buf)"], vdd / 2, "rise", name="ref_buf")
        except WaveformError as error:
            raise ModelError(f"detector: {error}") from error
        rows = [row for row in rows if abs(row[0]) < 0.3 * ring_s]
        resolution = 2.5 * (step_ns if index == 0 else fine_step / 1000) * 1e-9
        decisions = {row[1] for row in rows}
        delays += [row[2] for row in rows if row[2] is not None]
        if index > 0 and len(decisions) == 1 and moves < DETECTOR_MOVES:
            # Move a fine sweep that missed the threshold by its own span toward it and run it again
            skews = [row[0] for row in rows]
            below = (decisions == {1}) == (sign > 0)
            threshold = (max(skews) if below else min(skews)) + (1 if below else -1) * 0.4 * (max(skews) - min(skews))
            say(f"detector sweep {index + 1} at {tuple(code)}: early is {decisions.pop()} from "
                f"{min(skews) * 1e12:+.0f} to {max(skews) * 1e12:+.0f} ps, so it runs again centred on "
                f"{threshold * 1e12:+.0f} ps")
            moves += 1
            passes.insert(index + 1, passes[index])
        else:
            sign, threshold = detector_threshold(rows, resolution)
            say(f"detector sweep {index + 1} at {tuple(code)}: ring period {ring_s * 1e12:.1f} ps, threshold "
                f"{threshold * 1e12:+.1f} ps from {len(rows)} decisions")
        if index + 1 == len(passes):
            break

        # Centre the next sweep's middle edge on this threshold
        next_cycles, next_step = passes[index + 1]
        buffer_s = float(np.median(ref[1:len(edges)] - np.array(edges[1:len(ref)]) * 1e-9))
        period_ns = DETECTOR_RING_PERIODS * ring_s * 1e9 + next_step / 1000
        middle = next_cycles // 2
        lead = DETECTOR_FIRST_NS + 2.0 + middle * period_ns
        target = (threshold + buffer_s) * 1e9
        count = math.ceil((lead + target - first_s * 1e9) / (ring_s * 1e9))
        offset = first_s * 1e9 + count * ring_s * 1e9 - target - DETECTOR_FIRST_NS - middle * period_ns
        edges = detector_edges(next_cycles, period_ns, offset)
    if not delays:
        raise ModelError("detector: early never changed")
    return {"detector_sign": sign, "detector_offset_ps": threshold * 1e12,
            "detector_delay_ps": float(np.median(delays)) * 1e12}


# Restart, injection and window

RESTART_EDGES_NS = (5.0, 15.0)
RESTART_LATE_PS = 50.0
RESTART_EARLY_PS = 150.0
RESTART_STOP_NS = 30.0


def restart_deck(header, netlist, vdd, code, waves, edges_ns=RESTART_EDGES_NS, stop_ns=RESTART_STOP_NS):
    """Stopped ring that restarts on the first reference edge and is injected by the others.

    With the restart run's two edges the ring is injected once and then misses the 25 ns edge.
    """
    coarse, fine = code
    s, t, f = line_tuning.control_bits(coarse, fine)
    bits = {f"s{i}": b for i, b in enumerate(s)}
    bits.update({f"t{i}": b for i, b in enumerate(t)})
    bits.update({f"f{i}": b for i, b in enumerate(f)})
    s_nodes = " ".join(f"s{i}" for i in range(16))
    t_nodes = " ".join(f"t{i}" for i in range(16))
    f_nodes = " ".join(f"f{i}" for i in range(30))

    # Reference edges, 300 ps through 100 ohm
    pwl = ["0 0"]
    for edge in edges_ns:
        pwl += [f"{edge}n 0", f"{edge + 0.3}n {{vdd}}", f"{edge + 4.7}n {{vdd}}", f"{edge + 5.0}n 0"]

    lines = ["* Model bench, ring restart and injection"]
    lines += header_lines(header, netlist, vdd)
    lines += [f".include {CELL_LIBRARY}", ".option method=trap klu", "",
              "* Supplies",
              "vdd vdd 0 {vdd}",
              "vss vss 0 0", "",
              "* Reference through 100 ohm into its buffer",
              f"vref ref_src 0 pwl({' '.join(pwl)})",
              "rref ref_src ref_in 100",
              "xrefbuf ref_in ref_buf vdd vss refbuf",
              "ccw_ref_buf ref_buf vss {80*0.2f*sw_fox_cap}  $ 50 um to the logic and 30 um to the multiplexer and detector",
              "xlogic_clk ref_buf vss vss vdd vdd logic_clk sky130_fd_sc_hd__buf_2", "",
              "* Ring, divider and detector",
              f"xline osc ring tap gate {s_nodes}",
              f"+ {t_nodes}",
              f"+ {f_nodes} vdd vss dcdl",
              "xmux ring tap ref_buf sel run osc gate injected vdd vss inj_mux",
              "xbuf osc clk vdd vss ringbuf",
              "xdiv clk rst_n inj_en run_req sel run ld div_clk q0 q1 q2 q3 vdd vss div8",
              "xbbpd ref_buf tap early vdd vss bbpd",
              "xout clk clk_out vdd vss outbuf",
              "cload clk_out vss 0.5p", "",
              "* Ring buffer output wire",
              "ccw_clk clk vss {60*0.2f*sw_fox_cap}  $ 60 um of metal 2 to div8 and outbuf",
              *line_tuning.CORE_RING_LOADS,
              "ccw_tap tap vss {20*0.2f*sw_fox_cap}  $ 20 um of metal 1 to the detector", "",
              "* Logic inputs as loads",
              "xlld ld vdd vss vss vdd vdd lld sky130_fd_sc_hd__nand2_1",
              "xldiv div_clk vss vss vdd vdd ldiv sky130_fd_sc_hd__inv_2",
              "xlq0 q0 vss vss vdd vdd lq0 sky130_fd_sc_hd__inv_1",
              "xlq1 q1 vss vss vdd vdd lq1 sky130_fd_sc_hd__inv_1",
              "xlq2 q2 vss vss vdd vdd lq2 sky130_fd_sc_hd__inv_1",
              "xlq3 q3 vss vss vdd vdd lq3 sky130_fd_sc_hd__inv_1",
              "xlinj injected vss vss vdd vdd linj sky130_fd_sc_hd__inv_1",
              "xlearly early vss vss vdd vdd learly sky130_fd_sc_hd__inv_1", "",
              "* Reset, then request a run with injection on, so the ring waits for the 5 ns edge",
              "vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)",
              "vreq req_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)",
              "vinj inj_src 0 0",
              "xrst rst_src vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_1",
              "xreq req_src vss vss vdd vdd run_req sky130_fd_sc_hd__inv_1",
              "xinj inj_src vss vss vdd vdd inj_en sky130_fd_sc_hd__inv_1", "",
              f"* Code ({coarse}, {fine}) through kit inverters"]
    for name, bit in bits.items():
        lines.append(f"v{name} {name}_n 0 {vdd * (1 - bit):g}")
        lines.append(f"x{name} {name}_n vss vss vdd vdd {name} sky130_fd_sc_hd__inv_1")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=15",
              f"tran 2p {stop_ns:g}n 0 10p",
              f"wrdata {waves} v(ref_in) v(ref_buf) v(osc) v(tap) v(clk) v(clk_out) v(injected) v(sel) v(div_clk)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def restart_figures(waves, vdd):
    """Delays of the reference path, the restart, the injection and the window from one run."""
    try:
        return _restart_figures(waves, vdd)
    except WaveformError as error:
        raise ModelError(f"restart: {error}") from error


def _restart_figures(waves, vdd):
    time = waves["time"]
    half = vdd / 2

    def edges(name, edge):
        return waveform.crossings(time, waves[name], half, edge, name=name)

    ref_in = edges("v(ref_in)", "rise")
    ref_buf = edges("v(ref_buf)", "rise")
    osc = edges("v(osc)", "rise")
    tap = edges("v(tap)", "fall")
    clk = edges("v(clk)", "rise")
    clk_out = edges("v(clk_out)", "rise")
    if ref_in.size != len(RESTART_EDGES_NS) or ref_buf.size != len(RESTART_EDGES_NS):
        raise ModelError(f"restart: {ref_in.size} reference edges in and {ref_buf.size} out, "
                         f"{len(RESTART_EDGES_NS)} were driven")
    figures = {"refbuf_delay_ps": float(np.mean(ref_buf - ref_in)) * 1e12}

    # Restart on the first reference edge
    before = osc[osc < ref_buf[0]]
    if before.size:
        raise ModelError(f"restart: osc rose at {before[0] * 1e9:.3f} ns, before the reference edge")
    first = osc[0]
    figures["restart_delay_ps"] = (first - ref_buf[0]) * 1e12
    if not 0 < figures["restart_delay_ps"] < 1500:
        raise ModelError(f"restart: the ring started {figures['restart_delay_ps']:.0f} ps after the reference edge")

    # Own edges of the first frame: period, tap lead and buffers. The ninth
    # edge is the injected one, which must follow the second reference edge.
    period = float(np.median(np.diff(osc[1:8]))) if osc.size >= 8 else 0.0
    if osc.size < 10 or not 0 < osc[8] - ref_buf[1] < 2 * period:
        raise ModelError("restart: the ninth ring edge after the restart does not follow the second "
                         "reference edge; the code is far from 8 times the reference")
    frame = osc[:8]
    period = float(np.median(np.diff(frame[1:])))
    figures["restart_stretch_ps"] = (frame[1] - frame[0] - period) * 1e12
    figures["frame_period_ps"] = float(np.mean(np.diff(frame[1:]))) * 1e12
    leads = []
    for rise in frame[1:]:
        falls = tap[(tap < rise) & (tap > rise - figures["frame_period_ps"] * 0.5e-12)]
        if falls.size:
            leads.append(rise - falls[-1])
    if len(leads) < 5:
        raise ModelError("restart: no tap fall precedes most ring edges")
    figures["tap_lead_ps"] = float(np.median(leads)) * 1e12
    figures["ringbuf_delay_ps"] = float(np.median(waveform.nearest_offsets(clk, frame[1:]))) * 1e12
    figures["outbuf_delay_ps"] = float(np.median(waveform.nearest_offsets(clk_out, clk[(clk > frame[1])
                                                                                    & (clk < frame[-1])]))) * 1e12

    # Divider clock against the ring clock edge that made it
    div_rise = edges("v(div_clk)", "rise")
    div_rise = div_rise[(div_rise > frame[0]) & (div_rise < ref_buf[1] + 5e-9)]
    delays = [rise - clk[clk < rise][-1] for rise in div_rise if np.any(clk < rise)]
    if not delays:
        raise ModelError("restart: div_clk did not rise while the ring ran")
    figures["divider_delay_ps"] = float(np.median(delays)) * 1e12

    # Injection on the second reference edge
    injected = osc[8:]
    figures["injected_edge_ps"] = (injected[0] - ref_buf[1]) * 1e12
    flag = edges("v(injected)", "rise") if np.ptp(waves["v(injected)"]) > half else np.array([])
    figures["injected"] = int(np.any((flag > ref_buf[1]) & (flag < ref_buf[1] + 3e-9)))
    if not figures["injected"]:
        return figures

    # Window hold on the missing 25 ns edge: the own tap fall that follows the
    # eighth osc rise of the frame that the second edge started, and the osc
    # rise that follows it. The tap falls are not counted from the injection,
    # because the tap can miss a fall in the stretched period just after it.
    if injected.size < 8:
        raise ModelError("restart: the ring stopped in the frame after the injection")
    own_taps = tap[tap > injected[7]]
    if not own_taps.size:
        raise ModelError("restart: no own tap fall after the eighth ring edge of the injected frame")
    own = own_taps[0]
    released = osc[osc > own]
    if released.size:
        figures["window_hold_ps"] = max(0.0, (released[0] - own) * 1e12 - figures["tap_lead_ps"])
    else:
        say(f"restart: the window still held the own edge at {RESTART_STOP_NS:g} ns, "
            "so it waits for the next reference edge")
        figures["window_hold_ps"] = T_REF_PS
    return figures


def measure_restart(folder, header, netlist, vdd, code, tag):
    waves = folder / f"{tag}.dat"
    waves.unlink(missing_ok=True)
    deck = folder / f"{tag}.sp"
    deck.write_text(restart_deck(header, netlist, vdd, code, waves.name))
    run_ngspice(deck, folder, tag)
    try:
        waves = waveform.read_wrdata(waves)
    except WaveformError as error:
        raise ModelError(f"restart: {error}") from error
    return restart_figures(waves, vdd)


# Injection into the running ring

INJECTION_EDGES_NS = (5.0, 15.0, 25.0, 35.0)
INJECTION_SETTLED = 2
INJECTION_RISES = 5
INJECTION_STOP_NS = 41.0
INJECTION_CODE_LSB = 2
INJECTION_TRIES = 3
# Delays that the fit takes from the injection run at the lock code rather than from the restart run
INJECTION_KEYS = ("inject_delay_ps", "inject_stretch_ps", "tap_lead_ps", "restart_delay_ps", "restart_stretch_ps")


def injection_figures(waves, vdd):
    """Injection delay and stretch of a running ring, with its own tap edge at each injected edge.

    The first reference edge restarts the ring and the next one is its first
    injection, so only the edges after INJECTION_SETTLED count. The injected
    edge is the first osc rise after ref_buf, and the own edge is the tap fall
    nearest ref_buf.
    """
    try:
        return _injection_figures(waves, vdd)
    except WaveformError as error:
        raise ModelError(f"injection: {error}") from error


def _injection_figures(waves, vdd):
    time = waves["time"]
    half = vdd / 2

    def edges(name, edge):
        return waveform.crossings(time, waves[name], half, edge, name=name)

    ref_buf = edges("v(ref_buf)", "rise")
    osc = edges("v(osc)", "rise")
    tap = edges("v(tap)", "fall")
    flag = edges("v(injected)", "rise") if np.ptp(waves["v(injected)"]) > half else np.array([])
    if ref_buf.size <= INJECTION_SETTLED:
        raise ModelError(f"injection: {ref_buf.size} reference edges, more than {INJECTION_SETTLED} are needed")

    rows = []
    for edge in ref_buf[INJECTION_SETTLED:]:
        frame = osc[osc > edge][:INJECTION_RISES]
        if frame.size < INJECTION_RISES:
            raise ModelError(f"injection: the ring made {frame.size} rises after the reference edge at "
                             f"{edge * 1e9:.3f} ns, {INJECTION_RISES} are needed")
        period = float(np.median(np.diff(frame[1:])))
        if not np.any((flag > edge) & (flag < frame[1])):
            raise ModelError(f"injection: the window was not closed by the reference edge at {edge * 1e9:.3f} ns")
        delay = frame[0] - edge
        if not 0 < delay < period:
            raise ModelError(f"injection: osc rose {delay * 1e12:.0f} ps after the reference edge at "
                             f"{edge * 1e9:.3f} ns, outside one ring period")
        own = float(waveform.nearest_offsets(tap, [edge])[0])
        if abs(own) > period / 2:
            raise ModelError(f"injection: no own tap edge within half a period of the reference edge at "
                             f"{edge * 1e9:.3f} ns")
        leads = [rise - tap[(tap < rise) & (tap > rise - period / 2)][-1] for rise in frame[1:]
                 if np.any((tap < rise) & (tap > rise - period / 2))]
        if len(leads) < INJECTION_RISES - 2:
            raise ModelError(f"injection: no tap fall precedes most ring edges after the reference edge at "
                             f"{edge * 1e9:.3f} ns")
        rows.append((delay, frame[1] - frame[0] - period, own, period, float(np.median(leads))))
    delay, stretch, own, period, lead = (np.array(column) * 1e12 for column in zip(*rows))

    # Lead of the own eighth edge's tap fall over the osc rise that the
    # frame's periods put it at, so that the model's own tap edge lands where
    # it was measured. It is 7 to 14 ps longer than the other edges' lead.
    own_leads = []
    for index in range(INJECTION_SETTLED, ref_buf.size - 1):
        row = rows[index - INJECTION_SETTLED]
        own_leads.append(row[0] + row[1] + 8 * row[3] - (ref_buf[index + 1] - ref_buf[index])
                         - rows[index + 1 - INJECTION_SETTLED][2])
    if not own_leads:
        raise ModelError("injection: no settled frame is followed by a reference edge")

    # Restart frame, which the first reference edge starts
    restart = osc[(osc > ref_buf[0]) & (osc < ref_buf[1])]
    if restart.size < 8:
        raise ModelError(f"injection: the ring made {restart.size} rises after the restarting edge, 8 are needed")
    restart_period = float(np.median(np.diff(restart[1:8])))

    # Swing of osc over the measured frames, which carries the fine load
    inside = time > ref_buf[INJECTION_SETTLED]
    return {"inject_delay_ps": float(np.median(delay)), "inject_stretch_ps": float(np.median(stretch)),
            "restart_delay_ps": float(restart[0] - ref_buf[0]) * 1e12,
            "restart_stretch_ps": float(restart[1] - restart[0] - restart_period) * 1e12,
            "own_offset_ps": float(np.median(own)), "own_spread_ps": float(np.ptp(own)),
            "tap_lead_ps": float(np.median(own_leads)) * 1e12, "edge_lead_ps": float(np.median(lead)),
            "frame_period_ps": float(np.median(period)),
            "osc_low_v": float(np.min(waves["v(osc)"][inside])), "osc_high_v": float(np.max(waves["v(osc)"][inside]))}


def measure_injection(folder, header, netlist, vdd, code, tag):
    waves = folder / f"{tag}.dat"
    waves.unlink(missing_ok=True)
    deck = folder / f"{tag}.sp"
    deck.write_text(restart_deck(header, netlist, vdd, code, waves.name, INJECTION_EDGES_NS, INJECTION_STOP_NS))
    run_ngspice(deck, folder, tag)
    try:
        waves = waveform.read_wrdata(waves)
    except WaveformError as error:
        raise ModelError(f"injection: {error}") from error
    return injection_figures(waves, vdd)


def fit_injection(folder, header, netlist, vdd, estimate, coarse=None, first=0):
    """Injection figures at the lock code of estimate, a Fit whose injection delays are updated.

    With coarse given, the lock code is taken at that coarse code. The lock
    code depends on the injection delay, so the run is repeated at the new
    lock code until the code it ran at gives the lock period within
    INJECTION_CODE_LSB fine steps. first numbers the runs on from earlier ones.
    """

    def lock_code():
        if coarse is None:
            return estimate.lock_code()
        return estimate.code_for_period(estimate.lock_period_ps(), coarse)

    base, span = list(estimate.base_ps), list(estimate.span_ps)
    code = lock_code()
    for attempt in range(first, first + INJECTION_TRIES):
        injection = measure_injection(folder, header, netlist, vdd, code, f"inject_{attempt}")
        estimate.delays.update({key: injection[key] for key in INJECTION_KEYS})

        # Scale the open-ring line to the period of the ring with the loop's loads
        estimate.base_ps, estimate.span_ps = base, span
        scale = injection["frame_period_ps"] / estimate.period_ps(*code)
        estimate.base_ps, estimate.span_ps = [b * scale for b in base], [w * scale for w in span]
        injection["line_scale"] = scale
        target = estimate.lock_period_ps()
        off = (estimate.period_ps(*code) - target) / estimate.lsb_ps(*code)
        say(f"injection at {code}: delay {injection['inject_delay_ps']:.1f} ps, stretch "
            f"{injection['inject_stretch_ps']:+.1f} ps, tap lead {injection['tap_lead_ps']:.1f} ps, restart delay "
            f"{injection['restart_delay_ps']:.1f} ps and stretch {injection['restart_stretch_ps']:+.1f} ps, own tap edge {injection['own_offset_ps']:+.1f} ps "
            f"from the reference edge, osc {injection['osc_low_v']:.2f} to {injection['osc_high_v']:.2f} V, "
            f"ring period {injection['frame_period_ps']:.1f} ps, {scale:.4f} of the open ring's, "
            f"lock period {target:.1f} ps, {off:+.1f} LSB from this code")
        if abs(off) <= INJECTION_CODE_LSB:
            return code, injection
        code = lock_code()
    raise ModelError(f"injection: the lock code still moved after {INJECTION_TRIES} runs, last to {code}")


# Fit

DELAY_KEYS = ("refbuf_delay_ps", "restart_delay_ps", "inject_delay_ps", "tap_lead_ps",
              "ringbuf_delay_ps", "divider_delay_ps", "outbuf_delay_ps", "window_timeout_ps",
              "detector_offset_ps", "detector_delay_ps", "detector_sign")
STRETCH_KEYS = ("restart_stretch_ps", "inject_stretch_ps")


@dataclass
class Fit:
    """Model parameters of one corner, as written to the model's fit file."""

    corner: str
    base_ps: list
    span_ps: list
    knots: list
    shape: list
    delays: dict
    path: Path = None

    def __post_init__(self):
        if len(self.base_ps) != COARSE_CODES or len(self.span_ps) != COARSE_CODES:
            raise ModelError(f"fit: base and span need {COARSE_CODES} coarse codes")
        if self.knots[0] != 0 or self.knots[-1] != FINE_MAX or len(self.knots) != len(self.shape):
            raise ModelError("fit: knots must run from fine 0 to 255 with one share each")
        missing = [key for key in DELAY_KEYS if key not in self.delays]
        if missing:
            raise ModelError(f"fit: no {', '.join(missing)}")

    def period_ps(self, coarse, fine):
        """Open-ring period at a code, as the model computes it."""
        share = float(np.interp(fine, self.knots, self.shape))
        return self.base_ps[coarse] + self.span_ps[coarse] * share

    def lsb_ps(self, coarse, fine):
        """Period step of one fine LSB at a code."""
        upper = min(fine + 1, FINE_MAX)
        return self.period_ps(coarse, upper) - self.period_ps(coarse, upper - 1)

    def lock_period_ps(self, f_ref=100e6):
        """Ring period at which the detector balances.

        The frame starts inject_delay after the reference edge at osc, its
        first period is inject_stretch long, and the own tap edge must land
        detector_offset after the next reference edge, tap_lead ahead of its
        osc edge.
        """
        d = self.delays
        return (1e12 / f_ref + d["detector_offset_ps"] + d["tap_lead_ps"] - d["inject_delay_ps"]
                - d.get("inject_stretch_ps", 0.0)) / 8

    def steady_offset_ps(self):
        """Injected edge minus own edge at osc in lock, where the own tap edge lands on the detector threshold."""
        d = self.delays
        return d["inject_delay_ps"] - d["tap_lead_ps"] - d["detector_offset_ps"]

    def lock_code(self, f_ref=100e6):
        """(coarse, fine) at which the ring runs at 8 times f_ref.

        Of the band codes 0 to 4 that reach the lock period, the one whose
        fine code lies farthest from both fine ends is taken.
        """
        target = self.lock_period_ps(f_ref)
        best = None
        for coarse in BAND_COARSE:
            periods = np.array([self.period_ps(coarse, fine) for fine in range(FINE_MAX + 1)])
            if not periods[0] <= target <= periods[-1]:
                continue
            fine = int(np.argmin(np.abs(periods - target)))
            margin = min(fine, FINE_MAX - fine)
            if best is None or margin > best[0]:
                best = (margin, coarse, fine)
        if best is None:
            raise ModelError(f"fit: no band code gives a period of {target:.1f} ps")
        return best[1], best[2]

    def fine_at(self, coarse, period_ps):
        """Fine code whose period is nearest period_ps at a coarse code, or None outside its range."""
        periods = np.array([self.period_ps(coarse, fine) for fine in range(FINE_MAX + 1)])
        if not periods[0] <= period_ps <= periods[-1]:
            return None
        return int(np.argmin(np.abs(periods - period_ps)))

    def code_for_period(self, period_ps, coarse):
        """Code nearest a period: at this coarse code if it reaches it, else at the band code that does."""
        for candidate in [coarse] + [c for c in BAND_COARSE if c != coarse]:
            fine = self.fine_at(candidate, period_ps)
            if fine is not None:
                return candidate, fine
        raise ModelError(f"fit: no band code gives a period of {period_ps:.1f} ps")

    def coarse_step_lsb(self, coarse, fine=None, f_ref=100e6):
        """K: one coarse step at (coarse, fine) in fine LSBs of that code, within 16 to 240.

        The step is the period difference to the next coarse code (the one
        before, at coarse 15) at the same fine code. Without a fine code it is
        taken at the lock code, or at mid-range for another coarse code.
        """
        if fine is None:
            lock_coarse, fine = self.lock_code(f_ref)
            if coarse != lock_coarse:
                fine = FINE_MAX // 2
        if not 0 <= fine <= FINE_MAX:
            raise ModelError(f"fit: fine code {fine} is out of range")
        other = coarse + 1 if coarse + 1 < COARSE_CODES else coarse - 1
        step = abs(self.period_ps(other, fine) - self.period_ps(coarse, fine))
        return int(min(240, max(16, round(step / self.lsb_ps(coarse, fine)))))

    def text(self):
        lines = [f"# aramdll model fit, corner {self.corner}"]
        for key in DELAY_KEYS + STRETCH_KEYS:
            if key not in self.delays:
                continue
            value = self.delays[key]
            lines.append(f"{key} {value:d}" if key == "detector_sign" else f"{key} {value:.3f}")
        for coarse in range(COARSE_CODES):
            lines.append(f"coarse {coarse} {self.base_ps[coarse]:.3f} {self.span_ps[coarse]:.3f}")
        for fine, share in zip(self.knots, self.shape):
            lines.append(f"knot {fine} {share:.6f}")
        return "\n".join(lines) + "\n"

    def write(self, path):
        path = Path(path)
        path.write_text(self.text())
        self.path = path
        return path


def read_fit(path):
    """Read a fit file back, refusing a missing or garbled one."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"fit: cannot read {path} ({error})") from None
    corner = "unknown"
    delays, base, span, knots, shape = {}, {}, {}, [], []
    for number, line in enumerate(text.splitlines(), 1):
        cells = line.split()
        if not cells:
            continue
        if cells[0].startswith("#"):
            if "corner" in cells:
                corner = cells[-1]
            continue
        try:
            if cells[0] == "coarse" and len(cells) == 4:
                base[int(cells[1])] = float(cells[2])
                span[int(cells[1])] = float(cells[3])
            elif cells[0] == "knot" and len(cells) == 3:
                knots.append(int(cells[1]))
                shape.append(float(cells[2]))
            elif cells[0] in DELAY_KEYS + STRETCH_KEYS and len(cells) == 2:
                delays[cells[0]] = int(cells[1]) if cells[0] == "detector_sign" else float(cells[1])
            else:
                raise ValueError("unknown line")
        except ValueError:
            raise ModelError(f"fit: {path} line {number} is not understood: {line.strip()!r}") from None
    if sorted(base) != list(range(COARSE_CODES)):
        raise ModelError(f"fit: {path} does not give every coarse code")
    return Fit(corner, [base[c] for c in range(COARSE_CODES)], [span[c] for c in range(COARSE_CODES)],
               knots, shape, delays, path)


def restart_delays(restart):
    """The model's delays that the restart run gives."""
    delays = {}
    for key in ("refbuf_delay_ps", "restart_delay_ps", "tap_lead_ps", "ringbuf_delay_ps",
                "divider_delay_ps", "outbuf_delay_ps", "restart_stretch_ps"):
        if key not in restart:
            raise ModelError(f"fit: the restart run gave no {key}")
        delays[key] = restart[key]
    delays["window_timeout_ps"] = restart["window_hold_ps"]
    return delays


def search_coarse(folder, estimate):
    """Coarse code at which the logic's search settles in a cold start of the model with estimate.

    The detector is taken as ideal (threshold at the reference edge, no
    delay), because the coarse code that the search picks depends on the
    lock period and not on when early settles.
    """
    path = estimate.write(Path(folder) / "aramdll_model_search.fit")
    vvp = build_model(folder)
    trace = run_model(vvp, estimate, folder, "search", cold_schedule(), COLD_STOP_NS)
    estimate.path = None
    if not trace.codes or cold_lock_time(trace) is None:
        coarse = estimate.lock_code()[0]
        say(f"search: the model with the restart run's delays ({path.name}) did not lock, "
            f"so the fit takes coarse {coarse} of the lock code")
        return coarse
    code = trace.codes[-1][1:]
    say(f"search: the model with the restart run's delays locks at {code}, so the ring is fitted at coarse {code[0]}")
    return code[0]


def make_fit(corner, periods, detector, restart, shape_at=None, scale=1.0):
    """Combine the block figures into the model's parameters, the line scaled by scale."""
    base, span, knots, shape = fit_line(periods, shape_at)
    base, span = [b * scale for b in base], [w * scale for w in span]
    delays = dict(detector)
    for key in ("refbuf_delay_ps", "restart_delay_ps", "inject_delay_ps", "tap_lead_ps",
                "ringbuf_delay_ps", "divider_delay_ps", "outbuf_delay_ps") + STRETCH_KEYS:
        if key not in restart:
            raise ModelError(f"fit: the restart run gave no {key}")
        delays[key] = restart[key]

    # The window lets the own edge go this long after it would have left
    delays["window_timeout_ps"] = restart["window_hold_ps"]
    return Fit(corner, base, span, knots, shape, delays)


def measure_and_fit(folder, header, netlist, vdd, corner=None, segments=False):
    """Run the block benches in folder and write the model's fit there.

    With segments set, the fine shape also steps at every segment boundary
    as the unit points measure it.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    for name in (header, netlist):
        if name and not Path(name).is_file():
            raise ModelError(f"missing file {name}")

    # Open ring: fine ends, then the fine shape where the lock period lies
    periods = measure_ring(folder, header, netlist, vdd, end_points(), "ends")
    shaped = shape_coarse(periods, T_REF_PS / 8)
    periods.update(measure_ring(folder, header, netlist, vdd, shape_points(shaped, segments), "shape"))
    for (c, f), period in sorted(periods.items()):
        say(f"open ring ({c:2d}, {f:3d}): {period:8.1f} ps")

    # Restart near the lock code of the line alone. Start with the own eighth
    # edge a little ahead of the injected one, as in a locked loop, and run
    # again with the first period's stretch taken off when the reference edge
    # still came before the window
    line_fit = Fit(corner, *fit_line(periods), {key: 0 for key in DELAY_KEYS})
    code = line_fit.code_for_period((T_REF_PS - RESTART_EARLY_PS) / 8, line_fit.lock_code()[0])
    restart = measure_restart(folder, header, netlist, vdd, code, "restart")
    if not restart["injected"] or restart["injected_edge_ps"] > restart["restart_delay_ps"] + RESTART_LATE_PS:
        target = (T_REF_PS - restart["restart_stretch_ps"] - RESTART_EARLY_PS) / 8
        say(f"restart at {code}: ninth edge {restart['injected_edge_ps']:.0f} ps after the reference edge, "
            f"injected {restart['injected']}, so again with a {target:.1f} ps period")
        code = line_fit.code_for_period(target, code[0])
        restart = measure_restart(folder, header, netlist, vdd, code, "restart_fast")
    for key, value in restart.items():
        say(f"restart at {code}: {key} {value:.1f}")
    if not restart["injected"]:
        raise ModelError(f"restart: the second reference edge was not injected; the ring's first period "
                         f"after the restart was {restart['restart_stretch_ps']:+.0f} ps off the others and "
                         f"its ninth edge came {restart['injected_edge_ps']:.0f} ps after the reference edge")

    # Coarse code of the search, from a cold start of the model with the restart run's delays
    estimate = Fit(corner, *fit_line(periods), {key: 0 for key in DELAY_KEYS} | restart_delays(restart) | {
        "detector_sign": 1, "inject_delay_ps": restart["injected_edge_ps"],
        "inject_stretch_ps": restart["restart_stretch_ps"]})
    coarse = search_coarse(folder, estimate)
    if coarse != shaped:
        periods.update(measure_ring(folder, header, netlist, vdd, shape_points(coarse, segments), f"shape_{coarse}"))
        for point in shape_points(coarse, segments):
            say(f"open ring ({coarse:2d}, {point[1]:3d}): {periods[point]:8.1f} ps")
        estimate.base_ps, estimate.span_ps, estimate.knots, estimate.shape = fit_line(periods, coarse)

    # Detector at the lock code of that coarse code, then the injection into
    # the running ring at the lock code that the detector's threshold gives
    code = estimate.code_for_period(estimate.lock_period_ps(), coarse)
    detector = measure_detector(folder, header, netlist, vdd, code, estimate.period_ps(*code))
    say(f"detector: early changes with the tap {detector['detector_offset_ps']:+.1f} ps after ref_buf "
        f"at {code}, delay {detector['detector_delay_ps']:.0f} ps, sign {detector['detector_sign']:+d}")
    estimate.delays.update(detector)
    code, injection = fit_injection(folder, header, netlist, vdd, estimate, coarse)
    skew = injection["inject_delay_ps"] - injection["own_offset_ps"] - injection["tap_lead_ps"]
    say(f"injection at {code}: the injected edge reaches osc {skew:+.1f} ps after the own edge would have")

    fit = make_fit(corner, periods, detector, restart | {key: injection[key]
                                                         for key in INJECTION_KEYS},
                   coarse, injection["line_scale"])
    path = fit.write(folder / "aramdll_model.fit")
    say(f"fit written to {path}, lock code {fit.lock_code()}, steady eighth-edge offset "
        f"{fit.steady_offset_ps():+.1f} ps")
    return fit


# Model runs

def build_model(folder):
    """Compile the model around the logic of rtl/ with Icarus."""
    folder = Path(folder).resolve()
    try:
        logic = [ROOT / line.strip() for line in LOGIC_SOURCES.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {LOGIC_SOURCES} ({error})") from None
    sources = logic + [ROOT / name for name in MODEL_SOURCES]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise ModelError(f"missing model source {', '.join(missing)}")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("Icarus Verilog (iverilog, vvp) is not installed")
    vvp = folder / "aramdll_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "tb_model", "-o", str(vvp)] + [str(p) for p in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()[-2000:]}")
    return vvp


@dataclass
class Trace:
    """Events of one model run, times in ns."""

    ref: np.ndarray
    tap: np.ndarray
    frames: np.ndarray
    flags: dict = field(default_factory=dict)
    codes: list = field(default_factory=list)
    starts: list = field(default_factory=list)
    stops: list = field(default_factory=list)
    assertions: int = 0
    end_ns: float = 0.0
    injected_starts: list = field(default_factory=list)
    out: np.ndarray = field(default_factory=lambda: np.zeros(0))

    def start_injected(self, time_ns):
        """True when the ring start at time_ns waited for a reference edge with injection on."""
        return any(abs(time_ns - start) < 1e-6 for start in self.injected_starts)

    def level_at(self, name, time_ns):
        """Value of a traced flag at a time, 0 before its first change."""
        value = 0
        for at, level in self.flags.get(name, []):
            if at > time_ns:
                break
            value = level
        return value

    def held_from(self, name):
        """Time from which a flag stays set to the end of the run, or None."""
        changes = self.flags.get(name, [])
        if not changes or changes[-1][1] != 1:
            return None
        return changes[-1][0]


FLAG_NAMES = ("lock", "lol", "cal_fail", "stby", "rst_n")


def read_trace(path):
    """Parse the trace that the model writes with +aramdll_trace."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read the model trace {path} ({error})") from None
    ref, tap, out, frames, codes, starts, stops, injected_starts = [], [], [], [], [], [], [], []
    flags = {name: [] for name in FLAG_NAMES}
    assertions = None
    for number, line in enumerate(lines, 1):
        cells = line.split()
        if not cells:
            continue
        try:
            kind, values = cells[0], [float(cell) for cell in cells[1:]]
        except ValueError:
            raise ModelError(f"{path} line {number} is garbled: {line!r}") from None
        expected = {"ref": 1, "tap": 1, "out": 1, "frame": 3, "code": 3, "start": 2, "stop": 1, "assertions": 1}
        expected.update({name: 2 for name in FLAG_NAMES})
        if kind not in expected or len(values) != expected[kind] or not all(map(math.isfinite, values)):
            raise ModelError(f"{path} line {number} is garbled: {line!r}")
        if kind == "ref":
            ref.append(values[0])
        elif kind == "tap":
            tap.append(values[0])
        elif kind == "out":
            out.append(values[0])
        elif kind == "frame":
            frames.append(values)
        elif kind == "code":
            codes.append((values[0], int(values[1]), int(values[2])))
        elif kind == "start":
            starts.append(values[0])
            injected_starts.append(values[0] if values[1] else None)
        elif kind == "stop":
            stops.append(values[0])
        elif kind == "assertions":
            assertions = int(values[0])
        else:
            flags[kind].append((values[0], int(values[1])))
    if assertions is None:
        raise ModelError(f"{path} has no closing line, so the model run did not finish")
    if not ref:
        raise ModelError(f"{path} holds no reference edge")
    return Trace(np.array(ref), np.array(tap), np.array(frames).reshape(-1, 3), flags, codes,
                 starts, stops, assertions, end_ns=max(ref[-1], tap[-1] if tap else 0.0),
                 injected_starts=[time for time in injected_starts if time is not None], out=np.array(out))


def run_model(vvp, fit, folder, name, schedule, stop_ns, check_assertions=True, **plusargs):
    """Run the model with a pin schedule, return its trace.

    With check_assertions false, assertion failures are left in the trace
    for the caller to judge.
    """
    folder = Path(folder).resolve()
    schedule_path = folder / f"{name}.schedule"
    schedule_path.write_text("".join(f"{at:.3f} {' '.join(str(v) for v in rest)}\n"
                                     for at, *rest in schedule))
    trace_path = folder / f"{name}.trace"
    trace_path.unlink(missing_ok=True)
    command = ["vvp", "-n", str(Path(vvp).resolve()), f"+aramdll_fit={Path(fit.path).resolve()}",
               f"+aramdll_trace={trace_path}", f"+schedule={schedule_path}", f"+stop_ns={stop_ns:.3f}"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output:
        raise ModelError(f"model run {name} failed (exit {result.returncode}): "
                         + " ".join(output.strip().splitlines()[-3:]))
    trace = read_trace(trace_path)
    if trace.assertions and check_assertions:
        errors = [line for line in output.splitlines() if "aramdll_model:" in line and "ERROR" in line.upper()]
        raise ModelError(f"model run {name}: {trace.assertions} assertion failures: " + "; ".join(errors[:3]))
    return trace


# Pin schedules, times in ns. The reference rises at REF_FIRST_NS + n T.

REF_FIRST_NS = 5.0
RESET_RELEASE_NS = 12.0
CTRL_RUN = 0x01
CTRL_MANUAL = 0x02
CTRL_F2 = 2 << 3
ADDR_CTRL, ADDR_COARSE, ADDR_FINE = 0, 2, 3


def edge_after(first_ns, at_ns, period_ns=T_REF_PS / 1000):
    """First reference edge at or after a time."""
    return first_ns + math.ceil((at_ns - first_ns) / period_ns) * period_ns


def cold_schedule(first_ns=REF_FIRST_NS):
    """Reset release, then CTRL.run written once the reset synchroniser has let go."""
    period = T_REF_PS / 1000
    write = edge_after(first_ns, RESET_RELEASE_NS) + 2.5 * period
    return [(0.0, "rst_n", 0), (RESET_RELEASE_NS, "rst_n", 1), (write, "write", ADDR_CTRL, CTRL_RUN | CTRL_F2)]


# Cold lock

COLD_PHASES = 8
COLD_STOP_NS = 6000.0


def cold_lock_time(trace, release_ns=RESET_RELEASE_NS):
    """Time in us from reset release to the lock that holds to the end, or None."""
    held = trace.held_from("lock")
    if held is None:
        return None
    return (held - release_ns) / 1000.0


def locked_jitter_ps(trace, frames=None):
    """Peak-to-peak time interval error of clk_out over the locked frames in ps, or None without lock.

    The frames run between the reference edges after the time from which lock
    holds to the end, against an ideal clock of an eighth of the median
    reference period, as the loop bench takes dj_pp_ps. frames limits them to
    the first ones.
    """
    held = trace.held_from("lock")
    if held is None:
        return None
    edges = trace.ref[trace.ref > held]
    if frames is not None:
        edges = edges[:frames + 1]
    if edges.size < 2:
        raise ModelError("jitter: lock holds over less than one reference cycle")
    rises = trace.out[(trace.out >= edges[0]) & (trace.out < edges[-1])]
    try:
        return waveform.tie_pp(rises, float(np.median(np.diff(trace.ref))) / 8) * 1000.0
    except WaveformError as error:
        raise ModelError(f"jitter: {error}") from error


def worst_jitter(values):
    """Worst of the jitter figures over start phases, skipping runs without lock, or None."""
    values = [value for value in values if value is not None]
    return max(values) if values else None


def worst_cold_lock(times):
    """Worst of the cold lock times over start phases; None (no lock) is the worst."""
    if not times:
        raise ModelError("cold lock: no run")
    if any(value is None for value in times):
        return None
    return max(times)


def run_cold_lock(vvp, fit, folder):
    """Worst cold lock time in us (None without lock), the code of the first phase's end and the worst jitter."""
    times, codes, jitters = [], [], []
    for phase in range(COLD_PHASES):
        first = REF_FIRST_NS + phase * T_REF_PS / 1000 / COLD_PHASES
        trace = run_model(vvp, fit, folder, f"cold_{phase}", cold_schedule(first), COLD_STOP_NS,
                          ref_first_ps=f"{first * 1000:.1f}")
        value = cold_lock_time(trace)
        code = trace.codes[-1][1:] if trace.codes else None
        failed = trace.level_at("cal_fail", trace.end_ns)
        jitter = locked_jitter_ps(trace)
        say(f"cold start, reference phase {phase}/{COLD_PHASES}: "
            + (f"lock after {value:.3f} us" if value is not None else "no lock held to the end")
            + f", code {code}, cal_fail {failed}"
            + (f", clk_out {jitter:.1f} ps peak to peak in lock" if jitter is not None else ""))
        times.append(value)
        codes.append(code)
        jitters.append(jitter)
    return worst_cold_lock(times), codes[0], worst_jitter(jitters)


# Tracking bandwidth

MODULATION_RATIOS = (0.005, 0.01, 0.02, 0.04, 0.08, 0.16)
MODULATION_START = 450
MODULATION_PERIODS = 8
MODULATION_MIN_CYCLES = 400


def frame_lengths(trace):
    """Per reference cycle: the reference period and the ring's own frame, both in ps.

    A frame starts at the injected edge after reference edge n, so the frame
    that the loop compares with period n runs from edge n to the own edge near n + 1.
    """
    frames = trace.frames
    if frames.shape[0] < 2:
        raise ModelError("no injected frames in the trace")
    ref = trace.ref
    periods, lengths, cycles = [], [], []
    for start, own, by_reference in frames:
        index = int(np.searchsorted(ref, start)) - 1
        if index < 0 or index + 1 >= ref.size or not by_reference:
            continue
        periods.append((ref[index + 1] - ref[index]) * 1000.0)
        lengths.append((own - start) * 1000.0)
        cycles.append(index)
    return np.array(cycles), np.array(periods), np.array(lengths)


def tone_gain(samples_in, samples_out, ratio):
    """Gain from input to output at a tone of ratio cycles a sample, by least squares."""
    samples_in = np.asarray(samples_in, dtype=float)
    samples_out = np.asarray(samples_out, dtype=float)
    if samples_in.shape != samples_out.shape or samples_in.size < 8:
        raise ModelError("tone gain: needs two equal series of at least 8 samples")
    if not 0 < ratio < 0.5:
        raise ModelError(f"tone gain: ratio {ratio} is outside 0 to 0.5")
    n = np.arange(samples_in.size)
    basis = np.column_stack([np.cos(2 * np.pi * ratio * n), np.sin(2 * np.pi * ratio * n),
                             np.ones(n.size)])
    amplitude_in = np.hypot(*np.linalg.lstsq(basis, samples_in, rcond=None)[0][:2])
    amplitude_out = np.hypot(*np.linalg.lstsq(basis, samples_out, rcond=None)[0][:2])
    if amplitude_in <= 0:
        raise ModelError("tone gain: the input holds no tone")
    return float(amplitude_out / amplitude_in)


def bandwidth_ratio(ratios, gains):
    """First modulation ratio where the gain falls 3 dB under its value at the lowest ratio.

    The gains are taken relative to the lowest ratio's, because the whole-LSB
    code tracks a one-LSB tone with a gain a little under 1 even when slow.
    Ratios are interpolated in log scale. A gain that never falls gives the
    highest ratio, a bound from below that fails a limit under it.
    """
    ratios = np.asarray(ratios, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if ratios.size != gains.size or ratios.size < 2 or np.any(np.diff(ratios) <= 0):
        raise ModelError("bandwidth: needs rising ratios with one gain each")
    if not np.all(np.isfinite(gains)) or np.any(gains < 0):
        raise ModelError("bandwidth: a gain is not a finite positive number")
    if gains[0] <= 0:
        raise ModelError("bandwidth: the loop does not follow the slowest tone")
    gains = gains / gains[0]
    bound = 1 / math.sqrt(2)
    below = np.flatnonzero(gains < bound)
    if below.size == 0:
        return float(ratios[-1])
    first = below[0]
    r0, r1 = np.log(ratios[first - 1]), np.log(ratios[first])
    g0, g1 = gains[first - 1], gains[first]
    return float(np.exp(r0 + (bound - g0) * (r1 - r0) / (g1 - g0)))


def run_track_bandwidth(vvp, fit, folder, code):
    """Bandwidth ratio from a cold start, the modulation starting 4.5 us after reset.

    The tone is one LSB of ring period at code, the code that the cold start locks at.
    """
    if code is None:
        raise NotLocked("tracking bandwidth: the cold start ended with no code")
    amplitude = 8 * fit.lsb_ps(*code)
    gains = []
    for ratio in MODULATION_RATIOS:
        cycles = max(MODULATION_MIN_CYCLES, int(math.ceil(MODULATION_PERIODS / ratio)))
        stop = REF_FIRST_NS + (MODULATION_START + cycles + 2) * T_REF_PS / 1000
        trace = run_model(vvp, fit, folder, f"track_{ratio:g}", cold_schedule(), stop,
                          modulation_ps=f"{amplitude:.3f}", modulation_ratio=f"{ratio:g}",
                          modulation_start=MODULATION_START)
        held = trace.held_from("lock")
        start_ns = REF_FIRST_NS + MODULATION_START * T_REF_PS / 1000
        if held is None or held > start_ns:
            raise NotLocked(f"tracking bandwidth: the loop is not locked when the modulation starts "
                             f"(ratio {ratio:g}, lock held from {held} ns)")
        index, periods, lengths = frame_lengths(trace)
        whole = int(round(math.floor((index[-1] - MODULATION_START) * ratio) / ratio))
        keep = (index >= MODULATION_START) & (index < MODULATION_START + whole)
        if np.sum(keep) < 0.9 * whole:
            raise ModelError(f"tracking bandwidth: {int(np.sum(keep))} injected frames of {whole} "
                             f"at ratio {ratio:g}")
        gain = tone_gain(periods[keep], lengths[keep], ratio)
        say(f"tracking: modulation {amplitude:.1f} ps at {ratio:g} f_ref, gain {gain:.3f}")
        gains.append(gain)
    return bandwidth_ratio(MODULATION_RATIOS, gains)


# Relock after standby

@dataclass
class RelockStart:
    """Start of the relock case.

    code is the stored (coarse, fine); without it the stored code is the lock
    code with fine_steps added. k is written to the K register when given.
    The reference edges after the one that restarts the ring come
    phase_step_ps late.
    """

    fine_steps: int = -4
    phase_step_ps: float = 150.0
    code: tuple = None
    k: int = None

    @classmethod
    def from_any(cls, start):
        """Take a RelockStart, an int of fine steps, or a dict with coarse, fine, k and phase_step_ps."""
        if start is None:
            return cls()
        if isinstance(start, cls):
            return start
        if isinstance(start, int):
            return cls(fine_steps=start)
        if isinstance(start, dict):
            unknown = set(start) - {"coarse", "fine", "k", "phase_step_ps", "fine_steps"}
            if unknown:
                raise ModelError(f"relock: unknown start keys {', '.join(sorted(unknown))}")
            code = (int(start["coarse"]), int(start["fine"])) if "coarse" in start else None
            return cls(fine_steps=int(start.get("fine_steps", 0 if code else -4)),
                       phase_step_ps=float(start.get("phase_step_ps", 150.0)), code=code,
                       k=None if start.get("k") is None else int(start["k"]))
        raise ModelError(f"relock: cannot start from {start!r}")


@dataclass
class RelockResult:
    """Relock of the model after standby.

    errors_ps holds the phase error of the ring's own eighth edge (tap fall)
    against ref_buf, one value per reference edge from the first edge after
    the one that restarted the ring. restart_edge counts reference edges
    from the wake edge (the first after stby falls, 0) to the restarting
    one. relock_cycles counts reference edges after the wake edge up to the
    one after which lock stays set, or is None without lock.
    """

    errors_ps: np.ndarray
    relock_cycles: int
    restart_edge: int
    wake_code: tuple
    schedule: list
    wake_ns: float
    trace: Trace = None


def phase_response(ref_edges, tap_falls, restart):
    """Own-edge phase error in ps at each reference edge after a restart, times in s.

    The ring restarts on a reference edge, so the first edge that it can
    miss is the one after; each error is the nearest tap fall minus the edge.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    tap_falls = np.asarray(tap_falls, dtype=float)
    after = ref_edges[ref_edges > restart]
    taps = tap_falls[tap_falls > restart]
    if after.size < 2 or taps.size == 0:
        raise ModelError("relock: no reference edge or tap edge after the restart")
    return waveform.nearest_offsets(taps, after) * 1e12


# Relock sequence in reference cycles: writes from WRITE_CYCLE, standby and
# wake mid-cycle before STBY_CYCLE and WAKE_CYCLE. The first writes set
# CTRL.hold so that the stored code stays put while the ring runs before
# standby, and a write in standby clears it.
WRITE_CYCLE = 3
STBY_CYCLE = 16
RELEASE_CYCLE = 18
WAKE_CYCLE = 20
RELOCK_CYCLES = 60
ADDR_K = 4
CTRL_HOLD = 0x04


def relock_schedule(start, first_ns=REF_FIRST_NS):
    """Pins of the relock case, times in ns; returns (schedule, wake time, stop time)."""
    period = T_REF_PS / 1000

    def before(cycle):
        return first_ns + cycle * period - period / 2

    coarse, fine = start.code
    if not 0 <= fine <= FINE_MAX or not 0 <= coarse < COARSE_CODES:
        raise ModelError(f"relock: stored code ({coarse}, {fine}) is out of range")
    writes = [(ADDR_COARSE, coarse), (ADDR_FINE, fine)]
    if start.k is not None:
        writes.append((ADDR_K, start.k))
    writes.append((ADDR_CTRL, CTRL_RUN | CTRL_MANUAL | CTRL_HOLD | CTRL_F2))
    schedule = [(0.0, "rst_n", 0), (RESET_RELEASE_NS, "rst_n", 1)]
    schedule += [(before(WRITE_CYCLE + index), "write", address, data)
                 for index, (address, data) in enumerate(writes)]
    schedule += [(before(STBY_CYCLE), "stby", 1),
                 (before(RELEASE_CYCLE), "write", ADDR_CTRL, CTRL_RUN | CTRL_MANUAL | CTRL_F2),
                 (before(WAKE_CYCLE), "stby", 0)]
    wake = before(WAKE_CYCLE)
    return schedule, wake, wake + RELOCK_CYCLES * period


def relock_response(trace, wake_ns):
    """Phase errors, restart edge and relock cycles of a trace from the wake time on."""
    edges = trace.ref[trace.ref >= wake_ns]
    starts = [start for start in trace.starts if start >= wake_ns]
    if edges.size < 3 or not starts:
        raise ModelError("relock: the ring did not restart after wake")
    restart_edge = int(np.sum(edges < starts[0])) - 1
    errors = phase_response(edges * 1e-9, trace.tap * 1e-9, starts[0] * 1e-9)
    held = trace.held_from("lock")
    cycles = None if held is None or held < wake_ns else int(np.sum(edges[1:] <= held))
    return errors, restart_edge, cycles


def model_relock(fit, folder, start=None):
    """Run the relock case in the model; return a RelockResult.

    start is a RelockStart, an int of fine steps off the lock code, or a dict
    with the stored coarse and fine, k and phase_step_ps.
    """
    start = RelockStart.from_any(start)
    if start.code is None:
        lock = fit.lock_code()
        start.code = (lock[0], lock[1] + start.fine_steps)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    schedule, wake, stop = relock_schedule(start)
    vvp = build_model(folder)
    name = f"relock_{start.code[0]}_{start.code[1]}"
    trace = run_model(vvp, fit, folder, name, schedule, stop, step_ps=f"{start.phase_step_ps:g}",
                      step_after_ns=f"{wake:.3f}")
    errors, restart_edge, cycles = relock_response(trace, wake)
    restart = min(start_time for start_time in trace.starts if start_time >= wake)
    before = [c for c in trace.codes if c[0] < restart]
    wake_code = before[-1][1:] if before else None
    if wake_code != tuple(start.code) or not trace.start_injected(restart):
        raise ModelError(f"relock: the ring woke at {wake_code} "
                         f"{'with' if trace.start_injected(restart) else 'without'} injection, "
                         f"not at the stored code {tuple(start.code)} with injection; "
                         f"see the trace in {folder}")
    say(f"relock from {start.code}: restart on edge {restart_edge} after the wake edge, "
        f"lock after {cycles} cycles, phase error " + " ".join(f"{e:.0f}" for e in errors[:12]) + " ps")
    return RelockResult(errors, cycles, restart_edge, wake_code, schedule, wake, trace)


def compare_response(model_trace, transistor_trace, cycles=24):
    """Disagreement of two relock responses in percent.

    Each trace is the per-cycle phase error in ps from the first reference
    edge after the wake edge (a RelockResult or a sequence). The figure is the
    RMS difference over the first cycles, as a share of the largest
    transistor phase error in them, which is the size of the step response.
    """
    model_errors = np.asarray(getattr(model_trace, "errors_ps", model_trace), dtype=float)
    transistor_errors = np.asarray(getattr(transistor_trace, "errors_ps", transistor_trace), dtype=float)
    for name, series in (("model", model_errors), ("transistor", transistor_errors)):
        if series.ndim != 1 or series.size < cycles:
            raise ModelError(f"compare: the {name} response has {series.size} cycles, {cycles} are needed")
        if not np.all(np.isfinite(series[:cycles])):
            raise ModelError(f"compare: the {name} response holds a value that is not finite")
    difference = model_errors[:cycles] - transistor_errors[:cycles]
    scale = float(np.max(np.abs(transistor_errors[:cycles])))
    if scale <= 0:
        raise ModelError("compare: the transistor response is zero, so it shows no step")
    return 100.0 * float(np.sqrt(np.mean(difference ** 2))) / scale


# Bench

def main():
    parser = argparse.ArgumentParser(description="Block fits and the real-number model of aramdll")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "model" / "tt",
                        help="work folder when not run by signoff")
    parser.add_argument("--fit", type=Path, help="take this fit instead of measuring the blocks")
    parser.add_argument("--segments", action="store_true",
                        help="measure the unit points and step the fine shape at every segment boundary")
    arguments = parser.parse_args()

    signoff = "SIGNOFF_DIR" in os.environ
    if signoff:
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if name not in os.environ]
        if missing:
            print(f"model: {', '.join(missing)} not set", file=sys.stderr)
            return 1
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    else:
        folder, header, netlist, corner, vdd = arguments.dir, None, None, "tt", 1.8
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    say(f"corner {corner}, vdd {vdd:g} V, work in {folder}")

    begin = clock.time()
    try:
        if arguments.fit:
            fit = read_fit(arguments.fit)
        else:
            fit = measure_and_fit(folder, header, netlist, vdd, corner, arguments.segments)
        vvp = build_model(folder)
        cold, code, jitter = run_cold_lock(vvp, fit, folder)
        try:
            bandwidth = run_track_bandwidth(vvp, fit, folder, code)
        except NotLocked as error:
            say(f"no track_bw_ratio, because the loop has no bandwidth without lock: {error}")
            bandwidth = None
    except ModelError as error:
        print(f"model: FAILED: {error}", file=sys.stderr)
        return 1
    say(f"took {clock.time() - begin:.0f} s")

    if cold is None:
        say(f"no lock held to the end of a {COLD_STOP_NS / 1000:g} us run at some start phase, "
            "so cold_lock_us is the run length")
        cold = COLD_STOP_NS / 1000
    print(f"cold_lock_us = {cold:.4f}")
    if bandwidth is not None:
        print(f"track_bw_ratio = {bandwidth:.5f}")
    if jitter is None:
        say("no model_dj_pp_ps, because no cold start held lock")
    else:
        say("model_dj_pp_ps is clk_out's peak-to-peak time interval error over the locked frames of the "
            "cold starts, worst phase (model)")
        print(f"model_dj_pp_ps = {jitter:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
