#!/usr/bin/env python3
"""Open ring frequency over the delay code space."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELL_LIBRARY = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
RING_FILES = ["analog/coarse_line.sp", "analog/fine_stage.sp", "analog/dcdl.sp",
              "analog/inj_mux.sp", "analog/ringbuf.sp"]

COARSE_CODES = 16

# Ring loads of the core, shared by every deck that models st_retime as a load
# The wires are those of mdll_core, because 1 fF on ring or osc moves the period
# by about two fine steps and the model's lock code is read from these decks.
CORE_RING_LOADS = [
    "* st_retime clock on osc, estimated as 2 fF of its input inverter, and the core's wires",
    "cload_osc osc vss 2f  $ st_retime clock input",
    "ccw_osc osc vss {15*0.2f*sw_fox_cap}  $ 15 um of metal 1 to ringbuf and st_retime, as in mdll_core",
    "ccw_ring_core ring vss {5*0.2f*sw_fox_cap}  $ 5 um of metal 1 from the fine array to inj_mux, as in mdll_core",
    "ccw_gate_core gate vss {5*0.2f*sw_fox_cap}  $ 5 um of metal 1 from inj_mux to the line, as in mdll_core",
]
FINE_MAX = 255
BAND_MHZ = (600.0, 800.0)
TARGET_MHZ = 800.0
BAND_COARSE = range(5)
# Nodes that carry fine loads (tap a copy of ring's share), whose swing is read at the band codes
SWING_NODES = ("osc", "ring", "tap")
BAND_FINE_STRIDE = 64
RUN_DELAY = 100e-12

# Run length, sized from the periods already measured in the same ngspice process. A run
# covers half a period to the first rise, one period dropped for the start and two
# measured periods, or one period after the reference pulse and two measured periods.
# Two periods are enough, because the ring repeats to 0.2 ps from its second period on.
REF_QUIET = RUN_DELAY + 1.3e-9
RUN_PERIODS = 3.5
QUIET_PERIODS = 3.0
MEASURED_PERIODS = 2
RUN_MARGIN = 1.08
START_RUN = 10e-9
FINE_GROWTH = 1.0
RETRY_GROWTH = 1.5
# Cap the time step at the loop bench's 10 ps. At ff_cold a 23 ps step made the ring at
# (3, 128) 5.8 ps slower than with 10 ps, four fine steps.
MAX_STEP = 10e-12
DONE = "@@line-tuning-done@@"


class MeasurementError(Exception):
    pass


class TooFewEdges(MeasurementError):
    pass


def control_bits(coarse, fine):
    """Return the s, t and f bit lists of a (coarse, fine) code."""
    if not 0 <= coarse < COARSE_CODES or not 0 <= fine <= FINE_MAX:
        raise ValueError(f"code ({coarse}, {fine}) is out of range")
    s, t = [], []
    for element in range(COARSE_CODES):
        if element < coarse:
            state = (0, 1)
        elif element == coarse + 1:
            state = (1, 1)
        else:
            state = (1, 0)
        s.append(state[0])
        t.append(state[1])
    segments, units = divmod(fine, 16)
    f = [int(units > i) for i in range(15)] + [int(segments > i) for i in range(15)]
    return s, t, f


def edge_times(time_s, volts, threshold, rising=True):
    """Return the interpolated times where the wave crosses threshold."""
    time_s = np.asarray(time_s, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time_s.ndim != 1 or time_s.shape != volts.shape or time_s.size < 2:
        raise MeasurementError("wave must be two equal one-dimensional arrays")
    if not np.all(np.isfinite(time_s)) or not np.all(np.isfinite(volts)):
        raise MeasurementError("wave holds a value that is not a number")
    if np.any(np.diff(time_s) < 0):
        raise MeasurementError("wave time is not increasing")
    above = volts > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time_s[index], time_s[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def settle_time(time_s, volts, vdd):
    """Return the rising edge that starts the measured periods.

    The first period after run is dropped, and so is every edge before the reference pulse ends.
    """
    rises = edge_times(time_s, volts, vdd / 2, rising=True)
    rises = rises[rises > RUN_DELAY]
    if rises.size < 2:
        raise TooFewEdges(f"only {rises.size} rising edges after run")
    later = rises[(rises >= rises[1]) & (rises >= REF_QUIET)]
    if later.size == 0:
        raise TooFewEdges(f"no rising edge after {REF_QUIET * 1e9:g} ns")
    return float(later[0])


def run_stop(period):
    """Return the run length for a ring of about this period."""
    sized = RUN_MARGIN * period
    return max(RUN_DELAY + RUN_PERIODS * sized, REF_QUIET + QUIET_PERIODS * sized)


def retry_stop(time_s, volts, vdd, stop):
    """Return a longer run length for a wave that had too few edges, sized from its own edges."""
    rises = edge_times(time_s, volts, vdd / 2, rising=True)
    rises = rises[rises > RUN_DELAY]
    longer = RETRY_GROWTH * stop
    if rises.size < 2:
        return longer
    return max(run_stop(float(rises[-1] - rises[-2])), longer)


def _fine_estimate(known, fine):
    """Period at a fine code from the (fine, period) pairs of one coarse code."""
    known = sorted(known)
    fines = [f for f, _ in known]
    if fines[0] <= fine <= fines[-1]:
        return float(np.interp(fine, fines, [p for _, p in known]))
    if fine < fines[0]:
        return known[0][1]
    if len(known) == 1:
        return known[0][1] * (1 + FINE_GROWTH * (fine - fines[0]) / FINE_MAX)
    (f0, p0), (f1, p1) = known[-2], known[-1]
    return p1 + max(p1 - p0, 0.0) / (f1 - f0) * (fine - f1)


def predict_period(point, measured):
    """Return an estimate of a code's period from the periods measured so far, or None.

    measured maps (coarse, fine) to a period. A new coarse code goes on from the step
    between the two codes below it, or from the fine range of the one code below it.
    """
    coarse, fine = point
    by_coarse = {}
    for (c, f), period in measured.items():
        by_coarse.setdefault(c, []).append((f, period))
    if not by_coarse:
        return None
    if coarse in by_coarse:
        known = by_coarse[coarse]
        shaped = [c for c in by_coarse if len(by_coarse[c]) > 1]
        if len(known) > 1 or not shaped:
            return _fine_estimate(known, fine)
        # Borrow the fine slope of the nearest code with two fine points
        other = by_coarse[min(shaped, key=lambda c: abs(c - coarse))]
        start, period = known[0]
        rise = _fine_estimate(other, fine) - _fine_estimate(other, start)
        return period + max(rise, 0.0)
    lower = sorted(c for c in by_coarse if c < coarse)
    if not lower:
        return _fine_estimate(by_coarse[min(by_coarse)], fine)
    top = lower[-1]
    base = _fine_estimate(by_coarse[top], fine)
    if len(lower) > 1:
        below = lower[-2]
        step = (base - _fine_estimate(by_coarse[below], fine)) / (top - below)
    else:
        known = sorted(by_coarse[top])
        step = known[-1][1] - known[0][1] if len(known) > 1 else FINE_GROWTH * base
    return base + max(step, 0.0) * (coarse - top)


def run_order(points):
    """Order the codes so that each run is sized from codes measured before it.

    Each coarse code runs its fine ends first and its inner codes after.
    """
    order = []
    for coarse in sorted({c for c, _ in points}):
        fines = sorted({f for c, f in points if c == coarse})
        ends = [fines[0]] + ([fines[-1]] if len(fines) > 1 else [])
        order += [(coarse, f) for f in ends + fines[1:-1]]
    return order


def ring_period(time_s, volts, vdd, settle, min_periods=3):
    """Return (period in s, duty in %) of a ring wave after the settling time."""
    threshold = vdd / 2
    rises = edge_times(time_s, volts, threshold, rising=True)
    falls = edge_times(time_s, volts, threshold, rising=False)
    rises = rises[rises >= settle]
    if rises.size < min_periods + 1:
        raise TooFewEdges(f"only {rises.size} rising edges after {settle * 1e9:g} ns")
    periods = np.diff(rises)
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    if np.max(np.abs(periods - period)) > 0.02 * period:
        raise MeasurementError("ring period is not steady after settling")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise MeasurementError("ring edges do not alternate")
    high = falls - rises[:-1]
    duty = 100.0 * float(np.mean(high)) / period
    return period, duty


def swing_levels(time_s, volts, threshold, settle, min_periods=3):
    """Return (lowest high level, highest low level) over the whole periods after settle.

    Each period runs from one rising crossing of threshold to the next.
    """
    time_s = np.asarray(time_s, dtype=float)
    volts = np.asarray(volts, dtype=float)
    rises = edge_times(time_s, volts, threshold, rising=True)
    rises = rises[rises >= settle]
    if rises.size < min_periods + 1:
        raise TooFewEdges(f"only {rises.size} rising edges after {settle * 1e9:g} ns")
    highs, lows = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = volts[(time_s >= start) & (time_s < stop)]
        if inside.size < 4:
            raise MeasurementError("too few wave samples in a period to read its levels")
        highs.append(float(np.max(inside)))
        lows.append(float(np.min(inside)))
    return min(highs), max(lows)


def band_swing(levels, vdd, coarse_codes=BAND_COARSE, node="osc"):
    """Return the worst levels of a node over the band codes as a share of vdd.

    levels maps (coarse, fine) to (lowest high level, highest low level) in V.
    """
    if not vdd > 0:
        raise MeasurementError(f"bad supply {vdd}")
    chosen = [(code, value) for code, value in levels.items() if code[0] in coarse_codes]
    if not chosen:
        raise MeasurementError(f"no band code has its {node} levels")
    for code, (high, low) in chosen:
        if not (math.isfinite(high) and math.isfinite(low)) or high <= low:
            raise MeasurementError(f"code {code} has bad {node} levels {high}, {low}")
    high_code, (high, _) = min(chosen, key=lambda item: item[1][0])
    low_code, (_, low) = max(chosen, key=lambda item: item[1][1])
    return {f"{node}_high_min_pct": 100.0 * high / vdd, f"{node}_high_min_coarse": high_code[0],
            f"{node}_high_min_fine": high_code[1], f"{node}_low_max_pct": 100.0 * low / vdd,
            f"{node}_low_max_coarse": low_code[0], f"{node}_low_max_fine": low_code[1]}


def line_figures(periods, others=()):
    """Return the range and overlap figures of a line.

    periods maps coarse code to (period at fine 0, period at fine 255) in seconds, and
    others holds the periods of further codes measured for the range alone.
    """
    codes = sorted(periods)
    if codes != list(range(len(codes))) or len(codes) < 2:
        raise MeasurementError(f"coarse codes must run from 0 without a gap, got {codes}")
    for code in codes:
        fast, slow = periods[code]
        if not (math.isfinite(fast) and math.isfinite(slow)) or fast <= 0 or slow <= fast:
            raise MeasurementError(f"coarse code {code} has a bad fine range {fast}, {slow}")

    for period in others:
        if not math.isfinite(period) or period <= 0:
            raise MeasurementError(f"bad period {period} of a code outside the coarse ends")
    all_periods = [p for code in codes for p in periods[code]] + list(others)
    figures = {"f_min_mhz": 1e-6 / max(all_periods), "f_max_mhz": 1e-6 / min(all_periods)}

    # Pick the pairs that touch the band
    low_period, high_period = 1e-6 / BAND_MHZ[1], 1e-6 / BAND_MHZ[0]

    def reaches(code):
        fast, slow = periods[code]
        return slow >= low_period and fast <= high_period

    overlaps = []
    for code in codes[:-1]:
        if not (reaches(code) or reaches(code + 1)):
            continue
        fine_range = max(periods[code][1] - periods[code][0],
                         periods[code + 1][1] - periods[code + 1][0])
        overlap = periods[code][1] - periods[code + 1][0]
        overlaps.append(100.0 * overlap / fine_range)
    if not overlaps:
        raise MeasurementError("no coarse code reaches the band")
    figures["overlap_min_pct"] = min(overlaps)
    return figures


def band_duty(measured, coarse_codes=BAND_COARSE):
    """Return the lowest and highest ring duty of the measured codes inside the band.

    measured maps (coarse, fine) to (period in s, duty in %).
    """
    duties = []
    for (coarse, fine), (period, duty) in measured.items():
        if coarse in coarse_codes and BAND_MHZ[0] <= 1e-6 / period <= BAND_MHZ[1]:
            if not math.isfinite(duty) or not 0 < duty < 100:
                raise MeasurementError(f"code ({coarse}, {fine}) has a bad duty {duty}")
            duties.append(duty)
    if not duties:
        raise MeasurementError("no measured band code lies in the band")
    return {"ring_duty_min_pct": min(duties), "ring_duty_max_pct": max(duties)}


def target_code(periods, target_mhz=TARGET_MHZ):
    """Return (coarse, fine) for the target frequency, fine interpolated in period."""
    target = 1e-6 / target_mhz
    for code in sorted(periods):
        fast, slow = periods[code]
        if fast <= target <= slow:
            fine = round(FINE_MAX * (target - fast) / (slow - fast))
            return code, fine
    raise MeasurementError(f"no code gives {target_mhz:g} MHz")


def read_wave(path):
    """Return the time and voltage columns of an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] < 2 or data.shape[0] < 10:
        raise MeasurementError(f"{path} holds no wave")
    return data[:, 0], data[:, 1]


def include_lines(title, vdd, block_files, header=None):
    """Return the title and the model and block includes of a deck.

    Under signoff the deck takes its header, or the one given, and its netlists,
    otherwise the schematics at tt.
    """
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    lines = [f"* {title}"]
    if header and netlist:
        for name in (header, netlist):
            if not Path(name).is_file():
                raise MeasurementError(f"missing file {name}")
        lines += [f".include {header}", f".include {netlist}"]
    else:
        lines += [f".lib {MODEL_LIBRARY} tt", f".param vdd={vdd}"]
        lines += [f".include {ROOT / name}" for name in block_files]
    return lines + [f".include {CELL_LIBRARY}", ".option method=trap klu", ""]


def bit_map(coarse, fine):
    s, t, f = control_bits(coarse, fine)
    bits = {f"s{i}": b for i, b in enumerate(s)}
    bits.update({f"t{i}": b for i, b in enumerate(t)})
    bits.update({f"f{i}": b for i, b in enumerate(f)})
    return bits


def ring_lines(vdd, clk_lines):
    """Return the open ring with its core loads, start sources and control bits at (0, 0).

    clk_lines hold what the bench hangs on the ring buffer output clk.
    """
    s_nodes = " ".join(f"s{i}" for i in range(16))
    t_nodes = " ".join(f"t{i}" for i in range(16))
    f_nodes = " ".join(f"f{i}" for i in range(30))
    lines = [
        "* Supplies",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* Ring",
        f"xline osc ring tap gate {s_nodes}",
        f"+ {t_nodes}",
        f"+ {f_nodes} vdd vss dcdl",
        "xmux ring tap ref sel run osc gate injected vdd vss inj_mux",
        "xbuf osc clk vdd vss ringbuf",
        "",
        *clk_lines,
        "",
        *CORE_RING_LOADS,
        "",
        "* Tap load, estimated as the detector input",
        "cload_tap tap vss 4f",
        "ccw_tap tap vss {20*0.2f*sw_fox_cap}  $ 20 um of metal 1 to the detector",
        "",
        "* Start the ring on one reference edge through 100 ohm, because the window",
        "* latch can power up set and then holds osc until a reference edge",
        f"vref ref_source 0 pulse(0 {{vdd}} {RUN_DELAY + 100e-12:g} 300p 300p 600p 1 1)",
        "rref ref_source ref 100",
        "",
        "* Hold the window request low",
        "vsel sel_n 0 {vdd}",
        "xsel sel_n vss vss vdd vdd sel sky130_fd_sc_hd__inv_1",
        "",
        "* Start the ring with run",
        f"vrun run_n 0 pulse({{vdd}} 0 {RUN_DELAY:g} 80p 80p 1 2)",
        "xrun run_n vss vss vdd vdd run sky130_fd_sc_hd__inv_1",
        "",
        "* Drive the control bits through kit inverters",
    ]
    for name, bit in bit_map(0, 0).items():
        lines.append(f"v{name} {name}_n 0 {vdd * (1 - bit):g}")
        lines.append(f"x{name} {name}_n vss vss vdd vdd {name} sky130_fd_sc_hd__inv_1")
    return lines


def ring_deck(title, vdd, block_files, clk_lines, header=None):
    """Return a deck of the open ring for ngspice's pipe, which sends its runs one by one."""
    lines = include_lines(title, vdd, block_files, header) + ring_lines(vdd, clk_lines)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", ".endc", ".end", ""]
    return "\n".join(lines)


def deck_text(vdd):
    """Return the deck of the open ring with the ring buffer's other loads as capacitors."""
    return ring_deck("Line tuning, open ring", vdd, RING_FILES, [
        "* Ring buffer load, estimated as 19 fF of div8 and outbuf inputs",
        "cload_clk clk vss 19f",
        "ccw_clk clk vss {60*0.2f*sw_fox_cap}  $ 60 um of metal 2 to div8 and outbuf",
    ])


class Session:
    """One ngspice process in pipe mode that runs the open ring code by code."""

    def __init__(self, work, name, deck, vdd):
        self.work = work
        self.vdd = vdd
        self.bits = bit_map(0, 0)
        self.runs = 0
        (work / f"{name}.sp").write_text(deck)
        self.log = open(work / f"{name}.log", "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=work, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, bufsize=1)
        except OSError as error:
            self.log.close()
            raise MeasurementError(f"cannot start ngspice: {error}") from error
        self.command([])

    def command(self, lines):
        """Send lines to ngspice and return its output up to the end marker."""
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {DONE}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise MeasurementError(f"ngspice stopped, see {self.log.name}") from error
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise MeasurementError(f"ngspice stopped, see {self.log.name}")
            self.log.write(line)
            if line.strip() == DONE:
                break
            output.append(line.rstrip("\n"))
        bad = [line for line in output if line.lower().lstrip().startswith("error")
               or "timestep too small" in line.lower() or "simulation interrupted" in line.lower()]
        if bad:
            raise MeasurementError(f"ngspice failed: {'; '.join(bad[:3])}, see {self.log.name}")
        return output

    def run(self, point, stop, step, signals, wave_name):
        """Simulate one code for stop seconds and return the time column and the signal columns."""
        bits = bit_map(*point)
        lines = [f"alter v{name} dc = {self.vdd * (1 - bit):g}"
                 for name, bit in bits.items() if self.bits[name] != bit]
        self.bits = bits
        self.runs += 1
        wave = self.work / wave_name
        wave.unlink(missing_ok=True)
        lines += [f"tran 2p {stop:.4g} 0 {step:.4g}", f"wrdata {wave.name} {' '.join(signals)}",
                  "destroy all"]
        self.command(lines)
        data = read_columns(wave, len(signals))
        if data[0][-1] < 0.99 * stop:
            raise MeasurementError(f"run {wave.name} stopped at {data[0][-1]:g} s")
        return data

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()
        return self.process.returncode

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def read_columns(path, columns):
    """Return the time column and the voltage columns of an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] != columns + 1 or data.shape[0] < 10:
        raise MeasurementError(f"{path} holds no wave of {columns} signals")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not a number")
    return data[:, 0], [data[:, i + 1] for i in range(columns)]


def measure_code(session, point, predicted, tag, levels=None):
    """Return (period, duty, stop) of one code, run once more and longer if it had too few edges.

    levels maps node names to dicts that get the point's levels of that node.
    """
    stop = START_RUN if predicted is None else run_stop(predicted)
    nodes = ["osc"] + [node for node in (levels or {}) if node != "osc"]
    for attempt in (1, 2):
        wave = f"{tag}_{point[0]}_{point[1]}" + ("" if attempt == 1 else "_retry") + ".txt"
        time_s, columns = session.run(point, stop, MAX_STEP, [f"v({node})" for node in nodes], wave)
        volts = columns[0]
        try:
            settle = settle_time(time_s, volts, session.vdd)
            period, duty = ring_period(time_s, volts, session.vdd, settle, MEASURED_PERIODS)
            for node, node_volts in zip(nodes, columns):
                if node in (levels or {}):
                    levels[node][point] = swing_levels(time_s, node_volts, session.vdd / 2, settle,
                                                       MEASURED_PERIODS)
            return period, duty, stop
        except TooFewEdges as error:
            if attempt == 2:
                raise MeasurementError(f"code {point}: {error} in the longer run of "
                                       f"{stop * 1e9:.2f} ns") from error
            longer = retry_stop(time_s, volts, session.vdd, stop)
            print(f"line_tuning: code {point}: {error} in {stop * 1e9:.2f} ns, "
                  f"running {longer * 1e9:.2f} ns", flush=True)
            stop = longer
        except MeasurementError as error:
            raise MeasurementError(f"code {point}: {error}") from error


class Sweep:
    """Codes measured call after call in one session, each run sized from every code before it.

    When levels maps node names to dicts, each gets that node's levels of every point
    from swing_levels.
    """

    def __init__(self, session, tag, levels=None):
        self.session = session
        self.tag = tag
        self.levels = levels
        self.measured = {}
        self.simulated = 0.0
        self.retries = 0

    def measure(self, points):
        """Run the points not measured yet and return {point: (period, duty)} of every point."""
        for point in run_order([p for p in points if p not in self.measured]):
            predicted = predict_period(point, {p: value[0] for p, value in self.measured.items()})
            runs = self.session.runs
            period, duty, stop = measure_code(self.session, point, predicted, self.tag, self.levels)
            self.measured[point] = (period, duty)
            self.simulated += stop
            self.retries += self.session.runs - runs - 1
            guess = "" if predicted is None else f", {predicted * 1e9:.3f} ns predicted"
            print(f"line_tuning: code ({point[0]:2d}, {point[1]:3d})  {period * 1e9:.4f} ns"
                  f"{guess}, {stop * 1e9:.2f} ns run", flush=True)
        return {point: self.measured[point] for point in points}

    def ends(self, coarse):
        """Return (period at fine 0, period at fine 255) of a coarse code, measuring what is missing."""
        measured = self.measure([(coarse, 0), (coarse, FINE_MAX)])
        return measured[(coarse, 0)][0], measured[(coarse, FINE_MAX)][0]

    def summary(self, seconds):
        print(f"line_tuning: {self.session.runs} runs ({self.retries} longer retries), "
              f"{self.simulated * 1e9:.0f} ns of the last runs, ngspice took {seconds:.0f} s",
              flush=True)


def simulate(points, vdd, work, tag, levels=None):
    """Run every point in one ngspice process, return {point: (period, duty)}.

    Each run is sized from the codes measured before it. When levels maps node names to
    dicts, each gets that node's levels of every point from swing_levels.
    """
    print(f"line_tuning: {len(run_order(points))} points in {work / tag}.sp", flush=True)
    start = time.time()
    with Session(work, tag, deck_text(vdd), vdd) as session:
        sweep = Sweep(session, tag, levels)
        measured = sweep.measure(points)
    sweep.summary(time.time() - start)
    return measured


def band_ends(sweep, first_codes, band_slow=1e-6 / BAND_MHZ[0]):
    """Return {coarse: (fast, slow)} from coarse 0 up to the first code wholly below the band.

    Every code of first_codes is measured, and the codes above them as long as the
    highest one measured still reaches band_slow at fine 0, up to the last code.
    """
    ends = {coarse: sweep.ends(coarse) for coarse in range(max(first_codes) + 1)}
    while ends[max(ends)][0] <= band_slow and max(ends) + 1 < COARSE_CODES:
        coarse = max(ends) + 1
        ends[coarse] = sweep.ends(coarse)
    return ends


def line_source():
    """Say whether the deck's dcdl is the extracted line or the schematic."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (netlist and os.environ.get("SIGNOFF_HEADER")):
        return "schematic"
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {netlist}: {error}") from error
    body = re.search(r"^\.subckt\s+dcdl\s.*?^\.ends", text, re.M | re.S | re.I)
    if body is None:
        raise MeasurementError(f"{netlist} has no dcdl subcircuit")
    if re.search(r"^xcoarse\s", body.group(0), re.M | re.I):
        return "schematic"
    if re.search(r"\bxcoarse_a1\b", body.group(0), re.I):
        return "extracted line"
    raise MeasurementError(f"the dcdl of {netlist} has neither an xcoarse instance nor the net xcoarse_a1")


CODE_LINE = re.compile(r"^line_tuning: code \(\s*(\d+),\s*(\d+)\)\s+([0-9.]+) ns")
CORNER_LINE = re.compile(r"^line_tuning: corner (\S+),")
SOURCE_LINE = re.compile(r"^line_tuning: dcdl is the (extracted line|schematic)$")


def read_log(path):
    """Return the corner, the dcdl source and {(coarse, fine): period} of a line_tuning log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    corner, source, periods = None, None, {}
    for line in text.splitlines():
        for pattern in (CORNER_LINE, SOURCE_LINE):
            match = pattern.match(line)
            if match and pattern is CORNER_LINE:
                corner = match.group(1)
            elif match:
                source = match.group(1)
        match = CODE_LINE.match(line)
        if match:
            periods[(int(match.group(1)), int(match.group(2)))] = float(match.group(3)) * 1e-9
    if corner is None or source is None or not periods:
        raise MeasurementError(f"{path}: not a line_tuning log (corner {corner}, dcdl {source}, "
                               f"{len(periods)} codes)")
    return corner, source, periods


def plot(periods, path, corner, source, coarse_codes=BAND_COARSE):
    """Draw frequency against fine code for each coarse code; periods maps codes to seconds."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=120)
    drawn = 0
    for coarse in coarse_codes:
        fines = sorted(f for c, f in periods if c == coarse)
        if len(fines) < 2:
            continue
        freqs = [1e-6 / periods[(coarse, f)] for f in fines]
        axes.plot(fines, freqs, marker=".", label=f"coarse {coarse}")
        drawn += 1
    if not drawn:
        raise MeasurementError("no coarse code has two fine codes to draw")
    axes.axhspan(*BAND_MHZ, color="0.9")
    axes.axhline(TARGET_MHZ, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Open ring, line_tuning at {corner}, {source}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    print(f"line_tuning: wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", type=Path, help="also sweep fine codes near the target and plot")
    parser.add_argument("--log", type=Path, help="plot the band codes of an earlier run's log instead")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "line_tuning",
                        help="work folder when not run by signoff")
    parser.add_argument("--sweep", action="store_true",
                        help="measure both fine ends of every coarse code "
                             "(also with ARAMDLL_LINE_SWEEP=1 in the environment)")
    args = parser.parse_args()
    sweep_all = args.sweep or os.environ.get("ARAMDLL_LINE_SWEEP") == "1"

    # Redraw the band codes of a logged run
    if args.log:
        if not args.plot:
            parser.error("--log needs --plot")
        try:
            corner, source, periods = read_log(args.log)
            plot(periods, args.plot, corner, source)
        except MeasurementError as error:
            print(f"line_tuning: FAILED: {error}", file=sys.stderr)
            return 1
        return 0

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    work = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else args.dir
    work.mkdir(parents=True, exist_ok=True)
    print(f"line_tuning: corner {corner}, vdd {vdd:g} V, work in {work}", flush=True)

    try:
        source = line_source()
        print(f"line_tuning: dcdl is the {source}", flush=True)

        # Measure the band codes in fine steps, the coarse ends up to the first code wholly
        # below the band, and the slowest code; the sweep adds every other coarse end
        levels = {node: {} for node in SWING_NODES}
        print(f"line_tuning: {'every coarse code' if sweep_all else 'band codes'} "
              f"in {work / 'codes'}.sp", flush=True)
        start = time.time()
        with Session(work, "codes", deck_text(vdd), vdd) as session:
            sweep = Sweep(session, "codes", levels)
            sweep.measure([(c, f) for c in BAND_COARSE
                           for f in list(range(0, FINE_MAX, BAND_FINE_STRIDE)) + [FINE_MAX]])
            periods = band_ends(sweep, BAND_COARSE)
            if sweep_all:
                periods.update({c: sweep.ends(c) for c in range(COARSE_CODES)})
            slowest = (COARSE_CODES - 1, FINE_MAX)
            slowest_period = sweep.measure([slowest])[slowest][0]
        sweep.summary(time.time() - start)
        measured = sweep.measured
        for c in sorted(periods):
            print(f"line_tuning: coarse {c:2d}  {1e-6 / periods[c][0]:7.1f} to "
                  f"{1e-6 / periods[c][1]:7.1f} MHz", flush=True)
        print(f"line_tuning: slowest code {slowest}  {1e-6 / slowest_period:7.1f} MHz", flush=True)
        figures = line_figures(periods, [slowest_period])
        figures["f_code0_mhz"] = 1e-6 / periods[0][0]

        # Derive the figures at the target code
        coarse, fine = target_code(periods)
        upper = min(coarse + 1, COARSE_CODES - 1)
        lower = upper - 1
        coarse_step = periods[upper][0] - periods[lower][0]
        figures["code_800_coarse"] = coarse
        figures["code_800_fine"] = fine
        figures["coarse_step_ps"] = coarse_step * 1e12
        # One code adds two lattice gates to each half period
        figures["nand_delay_ps"] = coarse_step * 1e12 / 4
        figures["fine_lsb_ps"] = (periods[coarse][1] - periods[coarse][0]) * 1e12 / FINE_MAX
        figures["fine_range_steps"] = (periods[coarse][1] - periods[coarse][0]) / coarse_step
        # Fine LSB of each band code, over its range and between the measured fine codes
        for c in BAND_COARSE:
            lsb = (periods[c][1] - periods[c][0]) * 1e12 / FINE_MAX
            fines = sorted(f for code, f in measured if code == c)
            slopes = [f"{a} to {b} {(measured[(c, b)][0] - measured[(c, a)][0]) * 1e12 / (b - a):.3f}"
                      for a, b in zip(fines[:-1], fines[1:])]
            print(f"line_tuning: coarse {c} fine LSB {lsb:.3f} ps, " + ", ".join(slopes), flush=True)
            figures[f"fine_lsb_c{c}_ps"] = lsb
        figures.update(band_duty(measured))
        for node in SWING_NODES:
            figures.update(band_swing(levels[node], vdd, node=node))
            for code in sorted(levels[node]):
                if code[0] in BAND_COARSE:
                    high, low = levels[node][code]
                    print(f"line_tuning: {node} at ({code[0]}, {code[1]:3d}) swings "
                          f"{low:.3f} to {high:.3f} V", flush=True)

        if args.plot:
            near = [c for c in (coarse - 1, coarse, coarse + 1) if 0 <= c < COARSE_CODES]
            fine_points = [(c, f) for c in near for f in range(0, 256, 16)] + \
                          [(c, FINE_MAX) for c in near]
            fine = simulate(fine_points, vdd, work, "fine")
            plot({code: value[0] for code, value in fine.items()}, args.plot, corner, source, near)
    except MeasurementError as error:
        print(f"line_tuning: FAILED: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
