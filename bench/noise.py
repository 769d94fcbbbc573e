#!/usr/bin/env python3
"""Random jitter budget. With --plot it also draws doc/phase_noise.png, the committed phase noise plot."""

import argparse
import json
import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "bench"))

import waveform  # noqa: E402
from line_tuning import CORE_RING_LOADS  # noqa: E402
from waveform import WaveformError  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELL_LIBRARY = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
BLOCK_FILES = ["analog/refbuf.sp", "analog/coarse_line.sp", "analog/fine_stage.sp", "analog/dcdl.sp",
               "analog/inj_mux.sp", "analog/ringbuf.sp", "analog/outbuf.sp", "analog/bbpd.sp"]

F_REF = 100e6
FRAME = 8
TARGET_PERIOD = 1 / (FRAME * F_REF)
BAND = (10e3, 50e6)
# The tracking loop may not pass more than a tenth of the reference
TRACK_BANDWIDTH = F_REF / 10
COARSE_CODES = 16
FINE_MAX = 255
SEARCH_FINE = (48, 112, 255)

# Analysis settings
MAX_STEP = 6e-12
SEARCH_STEP = 20e-12
RING_KICKS = 28
EDGE_KICKS = 3
QUIET_EDGES = 4
KICK_WIDTH = 10e-12
# Ring kicks are kept small because each one moves the ring's phase
KICK_SHARE = {"ring": 0.005, "outbuf": 0.02, "refbuf": 0.02}
RAIL_SHARE = 0.03
WINDOW_MARGIN = 0.2
NOISE_SWEEP = "dec 2 1e3 1e10"
WHITE_FROM = 1e8
CAP_FREQUENCY = 1e9
REF_EDGE = 300e-12
REF_LEVEL = 1.8
REF_TEST_PERIOD = 1.6e-9
SETTLE = 6e-9

SOURCES = ["ring", "refbuf", "multiplexer", "detector", "outbuf"]


class BudgetError(Exception):
    """A simulation or a budget input cannot give a figure."""


def log(message):
    print(f"noise: {message}", flush=True)


# Budget arithmetic

def split_noise(frequencies, density):
    """Split a current noise density (A^2/Hz) into its white level and its flicker excess."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or frequencies.size < 3:
        raise BudgetError("a noise spectrum needs at least 3 frequencies and one density each")
    if not (np.all(np.isfinite(density)) and np.all(np.isfinite(frequencies))):
        raise BudgetError("a noise density is not finite (check for a fully-on 5 V device)")
    if np.any(density < 0) or np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise BudgetError("a noise density is negative or its frequencies do not rise")
    high = frequencies >= WHITE_FROM
    if not np.any(high):
        raise BudgetError(f"the noise sweep must reach {WHITE_FROM:g} Hz for the white level")
    white = float(np.min(density[high]))
    return white, np.maximum(density - white, 0.0)


def read_spectrum(path):
    """Frequencies and current noise density (A^2/Hz) of a wrdata file of onoise_spectrum."""
    try:
        spectrum = waveform.read_wrdata(path)
    except WaveformError as error:
        raise BudgetError(str(error)) from None
    names = [name for name in spectrum if name != "time" and name.lower() != "frequency"]
    if len(names) != 1 or "onoise" not in names[0].lower():
        raise BudgetError(f"{path}: expected one onoise_spectrum column, found {names}")
    return spectrum["time"], spectrum[names[0]] ** 2


def white_variance(sensitivity, white, weight):
    """Timing variance in s^2 from white noise over one cycle.

    sensitivity in s/C, white in A^2/Hz (one-sided) and weight, the time that
    each sample stands for, in s.
    """
    sensitivity, white, weight = (np.asarray(a, dtype=float) for a in (sensitivity, white, weight))
    return float(np.sum(sensitivity ** 2 * white / 2 * weight))


def flicker_psd(sensitivity, flicker, weight, groups):
    """One-sided PSD (s^2/Hz) of the slow timing drift at each analysis frequency.

    flicker holds one row of A^2/Hz a sample. Samples of one group are driven
    by the same devices and add in amplitude, and groups add in power.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    weight = np.asarray(weight, dtype=float)
    groups = list(groups)
    if not (sensitivity.size == flicker.shape[0] == weight.size == len(groups)):
        raise BudgetError("sensitivity, flicker, weight and group need one entry a sample")
    total = np.zeros(flicker.shape[1])
    for group in sorted(set(groups)):
        rows = np.array([g == group for g in groups])
        amplitude = np.sum((sensitivity[rows] * weight[rows])[:, None] * np.sqrt(flicker[rows]), axis=0)
        total += amplitude ** 2
    return total


def frame_taps(kind):
    """Weights c[n][j] of the timing error of edge n of a frame on the source sample j edges earlier."""
    taps = np.zeros((FRAME, FRAME))
    for n in range(FRAME):
        if kind == "ring":
            # Every ring period since the injected edge adds up
            taps[n, :n] = 1.0
        elif kind == "held":
            # The injected edge's error stays for the whole frame
            taps[n, n] = 1.0
        elif kind == "edge":
            taps[n, 0] = 1.0
        elif kind == "tracked":
            # The loop bends the ring period, so edge n moves by n/8 of the tracked error
            taps[n, n] = n / FRAME
        else:
            raise BudgetError(f"unknown frame filter {kind!r}")
    return taps


class Source:
    """One noise source as a sequence at the output edge rate.

    white is the variance of a sample in s^2, flicker the one-sided PSD of its
    slow drift in s^2/Hz at the analysis frequencies, kind its frame filter.
    """

    def __init__(self, name, kind, white, frequencies, flicker, bandwidth=None):
        self.name = name
        self.kind = kind
        self.taps = frame_taps(kind)
        self.white = float(white)
        self.frequencies = np.asarray(frequencies, dtype=float)
        self.flicker = np.asarray(flicker, dtype=float)
        self.bandwidth = bandwidth
        if not (math.isfinite(self.white) and self.white >= 0):
            raise BudgetError(f"{name}: white variance {white} is not a finite positive number")
        if self.flicker.shape != self.frequencies.shape or np.any(~np.isfinite(self.flicker)) \
                or np.any(self.flicker < 0):
            raise BudgetError(f"{name}: flicker PSD must be finite, positive and one value a frequency")

    def drift_psd(self, hertz):
        """One-sided flicker PSD at any frequency, log-log between analysis points."""
        hertz = np.maximum(np.abs(hertz), 1e-3)
        positive = self.flicker > 0
        if np.count_nonzero(positive) < 2:
            return np.zeros_like(hertz)
        log_f = np.log(self.frequencies[positive])
        log_p = np.log(self.flicker[positive])
        inside = np.interp(np.log(hertz), log_f, log_p)

        # Extend below the sweep with the slope of its first two points
        slope = (log_p[1] - log_p[0]) / (log_f[1] - log_f[0])
        below = log_p[0] + slope * (np.log(hertz) - log_f[0])
        result = np.exp(np.where(hertz < self.frequencies[positive][0], below, inside))
        return np.where(hertz > self.frequencies[positive][-1], 0.0, result)

    def sequence_psd(self, nu, edge_rate):
        """Two-sided PSD in s^2 per cycle/sample at normalised frequency nu."""
        hertz = np.abs(nu) * edge_rate
        psd = self.white + edge_rate * self.drift_psd(hertz) / 2
        if self.bandwidth:
            psd = psd / (1 + (hertz / self.bandwidth) ** 2)
        return psd


def output_psd(source, nu, edge_rate):
    """Time-averaged two-sided PSD of the output timing error, in s^2 per cycle/sample.

    The frame filter repeats every FRAME edges, so each harmonic q of the frame
    rate folds the source from nu - q/FRAME onto nu.
    """
    nu = np.asarray(nu, dtype=float)
    coefficients = np.fft.fft(source.taps, axis=0) / FRAME
    delays = np.arange(FRAME)
    total = np.zeros_like(nu)
    for harmonic in range(FRAME):
        shifted = nu - harmonic / FRAME
        shifted = (shifted + 0.5) % 1.0 - 0.5
        response = np.exp(-2j * np.pi * np.outer(shifted, delays)) @ coefficients[harmonic]
        total += np.abs(response) ** 2 * source.sequence_psd(shifted, edge_rate)
    return total


def integrated_jitter(source, edge_rate, band=BAND, points=2000):
    """Rms timing jitter in s of one source over the offset band."""
    if not 0 < band[0] < band[1] <= edge_rate / 2:
        raise BudgetError(f"band {band} must lie between 0 and half the edge rate")
    hertz = np.geomspace(band[0], band[1], points)
    density = 2 * output_psd(source, hertz / edge_rate, edge_rate) / edge_rate
    return math.sqrt(float(np.sum((density[1:] + density[:-1]) * np.diff(hertz)) / 2))


# Kick plan

@dataclass
class Kick:
    node: str
    block: str
    group: str
    offset: float       # from the block's reference edge in the first run
    weight: float
    snapshot: float = 0.0
    time: float = 0.0
    charge: float = 0.0
    sensitivity: float = float("nan")
    white: float = float("nan")
    flicker: np.ndarray = field(default_factory=lambda: np.zeros(0))


def control_bits(coarse, fine):
    """Return the s, t and f bits of a (coarse, fine) code."""
    if not 0 <= coarse < COARSE_CODES or not 0 <= fine <= FINE_MAX:
        raise BudgetError(f"code ({coarse}, {fine}) is out of range")
    bits = {}
    for element in range(COARSE_CODES):
        if element < coarse:
            state = (0, 1)
        elif element == coarse + 1:
            state = (1, 1)
        else:
            state = (1, 0)
        bits[f"s{element}"], bits[f"t{element}"] = state
    segments, units = divmod(fine, 16)
    for i in range(15):
        bits[f"f{i}"] = int(units > i)
        bits[f"f{15 + i}"] = int(segments > i)
    return bits


EXTRACTED_PREFIX = "xline.xcoarse_"


def line_net_prefix(text):
    """Prefix of the coarse line's nets under xline: hierarchical in the schematic, flat once extracted."""
    _ports, body = subckt_body(text, "dcdl")
    if any(tokens[0].lower() == "xcoarse" for tokens in body):
        return "xline.xcoarse."
    nets = {token.lower() for tokens in body for token in tokens[1:]}
    if "xcoarse_a1" in nets and "xcoarse_r1" in nets:
        return EXTRACTED_PREFIX
    raise BudgetError("the dcdl netlist has neither an xcoarse instance nor the extracted nets xcoarse_a1 and xcoarse_r1")


def ring_nodes(coarse, prefix):
    """Nodes of the ring loop at a coarse code, in the order the edge travels."""
    line = [f"{prefix}a{i}" for i in range(1, coarse + 1)]
    line.append(f"{prefix}x{coarse}")
    line += [f"{prefix}r{i}" for i in range(coarse, 0, -1)]
    return ["osc"] + line + ["ring"]


# Additive chains: reference node and edge, output node and edge, and the
# instances and nets whose switching nodes are kicked, in the order the edge passes
CHAINS = {
    "outbuf": ("osc", "rise", "clk_out", "rise", [("xringbuf", "ringbuf"), "rclk", ("xout", "outbuf"), "clk_out"]),
    "refbuf": ("ref", "rise", "ref_buf", "rise", [("xrefbuf", "refbuf"), "ref_buf"]),
}


def netlist_text():
    """Text of the block netlists that the decks include."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    paths = [Path(netlist)] if netlist and os.environ.get("SIGNOFF_HEADER") else \
        [ROOT / name for name in BLOCK_FILES]
    try:
        return "\n".join(path.read_text() for path in paths)
    except OSError as error:
        raise BudgetError(f"cannot read the block netlist: {error}") from None


def subckt_body(text, name):
    """Ports and the token lists of the lines of a subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    body = None
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name.lower():
            body = [tokens]
        elif body is not None and tokens[0].lower() == ".ends":
            break
        elif body is not None:
            body.append(tokens)
    if body is None:
        raise BudgetError(f"no subcircuit {name} in the block netlist")
    ports = [t.lower() for t in body[0][2:] if "=" not in t]
    return ports, body[1:]


def internal_nodes(text, name):
    """Nets of a subcircuit's own devices and instances that are not its ports."""
    ports, body = subckt_body(text, name)
    nodes = []
    for tokens in body:
        kind = tokens[0][0].lower()
        plain = [t for t in tokens if "=" not in t and not t.startswith("{")]
        if kind == "x":
            nets = plain[1:-1]
        elif kind == "m":
            nets = plain[1:5]
        elif kind in "rc":
            nets = plain[1:3]
        else:
            continue
        nodes += [n.lower() for n in nets]
    skip = set(ports) | {"vdd", "vss", "0", "vpwr", "vgnd"}
    return [n for n in dict.fromkeys(nodes) if n not in skip]


def chain_nodes(text):
    """Each additive chain with its instances resolved to nets."""
    chains = {}
    for block, (reference, edge, output, out_edge, members) in CHAINS.items():
        nodes = []
        for member in members:
            if isinstance(member, tuple):
                instance, subckt = member
                nodes += [f"{instance}.{node}" for node in internal_nodes(text, subckt)]
            else:
                nodes.append(member)
        chains[block] = (reference, edge, output, out_edge, nodes)
    return chains


def active_windows(time_s, volts, vdd, start, stop):
    """Intervals between start and stop where the node is off both rails, widened by a margin."""
    inside = (time_s >= start) & (time_s <= stop)
    t, v = time_s[inside], volts[inside]
    active = (v > RAIL_SHARE * vdd) & (v < (1 - RAIL_SHARE) * vdd)
    windows = []
    index = 0
    while index < active.size:
        if not active[index]:
            index += 1
            continue
        end = index
        while end + 1 < active.size and active[end + 1]:
            end += 1
        begin, finish = t[index], t[end]
        margin = WINDOW_MARGIN * (finish - begin) + 2 * KICK_WIDTH
        windows.append([max(start, begin - margin), min(stop, finish + margin)])
        index = end + 1

    # Merge windows that the margins made overlap
    merged = []
    for window in windows:
        if merged and window[0] <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], window[1])
        else:
            merged.append(window)
    return merged


def spread(windows, count):
    """Cell centres and widths of count equal cells over the windows, at least one a window."""
    total = sum(b - a for a, b in windows)
    centres, widths = [], []
    for begin, end in windows:
        cells = max(1, round(count * (end - begin) / total))
        width = (end - begin) / cells
        centres += [begin + (i + 0.5) * width for i in range(cells)]
        widths += [width] * cells
    return centres, widths


def nearest_edge(time_s, volts, vdd, at):
    """'rise' or 'fall' for the crossing of the node nearest to at."""
    rises = waveform.crossings(time_s, volts, vdd / 2, "rise")
    falls = waveform.crossings(time_s, volts, vdd / 2, "fall")
    rise = np.min(np.abs(rises - at)) if rises.size else np.inf
    fall = np.min(np.abs(falls - at)) if falls.size else np.inf
    return "rise" if rise <= fall else "fall"


def plan_kicks(waves, vdd, ring, chains, ring_kicks, edge_kicks):
    """Place kicks over the active windows of every node, from the first run."""
    t = waves["time"]
    kicks = []

    # Ring nodes over one whole period, ending on an osc rising edge near the end
    osc_rise = waveform.crossings(t, waves["v(osc)"], vdd / 2, "rise", name="osc")
    osc_rise = osc_rise[osc_rise > SETTLE]
    if osc_rise.size < 4:
        raise BudgetError("the ring makes fewer than 4 periods after settling in the first run")
    period = float(np.mean(np.diff(osc_rise[-4:])))
    if np.max(np.abs(np.diff(osc_rise[-4:]) - period)) > 0.002 * period:
        raise BudgetError("the ring period is not steady in the first run")
    ring_edge = float(osc_rise[-2])
    ring_start = ring_edge - period
    windows = {}
    for node in ring:
        volts = waves[f"v({node})"]
        windows[node] = active_windows(t, volts, vdd, ring_start, ring_edge)
        if not windows[node]:
            raise BudgetError(f"ring node {node} does not switch")
    total = sum(b - a for node in ring for a, b in windows[node])
    for node in ring:
        share = sum(b - a for a, b in windows[node]) / total
        centres, widths = spread(windows[node], max(4, round(ring_kicks * share)))
        for centre, width in zip(centres, widths):
            group = nearest_edge(t, waves[f"v({node})"], vdd, centre)
            kicks.append(Kick(node, "ring", f"{node} {group}", centre - ring_edge, width, snapshot=centre))

    # Additive chains around one edge of their reference node
    references = {}
    for block, (reference, edge, output, out_edge, nodes_of_chain) in chains.items():
        edges = waveform.crossings(t, waves[f"v({reference})"], vdd / 2, edge, name=reference)
        if block == "refbuf":
            edges = edges[:1]
            limit = REF_TEST_PERIOD / 2
        else:
            edges = edges[(edges > ring_start - period / 2) & (edges < ring_edge - period / 2)][:1]
            limit = period * 0.75
        if not edges.size:
            raise BudgetError(f"no {edge} edge of {reference} in the first run")
        start = float(edges[0])
        references[block] = start
        outputs = waveform.crossings(t, waves[f"v({output})"], vdd / 2, out_edge, name=output)
        outputs = outputs[(outputs > start) & (outputs < start + limit)]
        if not outputs.size:
            raise BudgetError(f"{output} does not follow the {edge} edge of {reference} in the first run")
        finish = float(outputs[0])
        kicked = 0
        for node in nodes_of_chain:
            volts = waves[f"v({node})"]

            # Take the node's last crossing before the output's, because an earlier one can be
            # the tail of the opposite edge. Stack nodes that stay near a rail are left alone.
            crossings = np.concatenate([waveform.crossings(t, volts, vdd / 2, e) for e in ("rise", "fall")]) \
                if volts.min() < vdd / 2 < volts.max() else np.array([])
            crossings = np.sort(crossings[(crossings > start) & (crossings <= finish + 1e-15)])
            if not crossings.size:
                continue
            crossing = crossings[-1]
            found = [w for w in active_windows(t, volts, vdd, crossing - limit, crossing + limit)
                     if w[0] <= crossing <= w[1]]
            centres, widths = spread(found, edge_kicks)
            for centre, width in zip(centres, widths):
                kicks.append(Kick(node, block, node, centre - start, width, snapshot=centre))
            kicked += 1
        if not kicked:
            raise BudgetError(f"no node of {block} switches after the {edge} edge of {reference}")
    return kicks, period, ring_edge, references


# Decks

def model_lines(vdd):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        for name in (header, netlist):
            if not Path(name).is_file():
                raise BudgetError(f"missing file {name}")
        lines = [f".include {header}", f".include {netlist}"]
    else:
        lines = [f".lib {MODEL_LIBRARY} tt", f".param vdd={vdd}"]
        lines += [f".include {ROOT / name}" for name in BLOCK_FILES]
    return lines + [f".include {CELL_LIBRARY}"]


def circuit_lines(vdd, bits, ref_wave, run_start=True):
    """The blocks in their places in the core, with the loads of the blocks that are left out."""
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
        "xmux ring tap ref_buf sel run osc gate injected vdd vss inj_mux",
        "",
        "* Output path",
        "xringbuf osc rclk vdd vss ringbuf",
        "xout rclk clk_out vdd vss outbuf",
        "cload_out clk_out vss 0.5p",
        "cload_rclk rclk vss 16f  $ div8 clock input",
        "ccw_rclk rclk vss {60*0.2f*sw_fox_cap}  $ 60 um of metal 2 to div8 and outbuf",
        *CORE_RING_LOADS,
        "",
        "* Reference path and detector",
        f"vref ref_source 0 pwl({ref_wave})",
        "rref ref_source ref 100",
        "xrefbuf ref ref_buf vdd vss refbuf",
        "ccw_ref_buf ref_buf vss {40*0.2f*sw_fox_cap}  $ 40 um of metal 2 to inj_mux, bbpd and the logic",
        "xbbpd ref_buf tap early vdd vss bbpd",
        "cload_early early vss 2f  $ logic input",
        "ccw_tap tap vss {20*0.2f*sw_fox_cap}  $ 20 um of metal 1 to the detector",
        "",
        "* Window request held low",
        "vsel sel_n 0 {vdd}",
        "xsel sel_n vss vss vdd vdd sel sky130_fd_sc_hd__inv_1",
    ]
    # Start the ring with run, or hold run high for a bias point
    run_wave = "pwl(0 {vdd} 100p {vdd} 180p 0)" if run_start else "dc 0"
    lines += ["", "* Run request through a kit inverter",
              f"vrun run_n 0 {run_wave}",
              "xrun run_n vss vss vdd vdd run sky130_fd_sc_hd__inv_1"]
    lines += ["", "* Control bits through kit inverters"]
    for name, bit in bits.items():
        lines.append(f"v{name} {name}_n 0 {vdd * (1 - bit):g}")
        lines.append(f"x{name} {name}_n vss vss vdd vdd {name} sky130_fd_sc_hd__inv_1")
    return lines


def reference_wave(test_edges=0, test_start=0.0):
    """One start edge, then test_edges reference pulses from test_start, from a 1.8 V source."""
    high = REF_LEVEL
    points = [(0, 0), (200e-12, 0), (200e-12 + REF_EDGE, high), (800e-12, high), (800e-12 + REF_EDGE, 0)]
    for index in range(test_edges):
        start = test_start + index * REF_TEST_PERIOD
        # Same shape as the start edge, so the bias points of the first run hold
        points += [(start, 0), (start + REF_EDGE, high), (start + 600e-12, high),
                   (start + 600e-12 + REF_EDGE, 0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def ref_edge_times(test_edges, test_start):
    """Middle of each rising test edge of the reference source."""
    return np.array([test_start + i * REF_TEST_PERIOD + REF_EDGE / 2 for i in range(test_edges)])


def run_ngspice(deck, text, work, what):
    deck.write_text(text)
    logfile = deck.with_suffix(".log")
    start = time.time()
    with open(logfile, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT)
    log(f"{what}: ngspice took {time.time() - start:.0f} s")
    output = logfile.read_text(errors="replace")
    bad = [line for line in output.splitlines()
           if line.lower().startswith("error") or "timestep too small" in line.lower()
           or "aborted" in line.lower() or "not available" in line.lower()
           or "no such vector" in line.lower()]
    if result.returncode != 0 or bad:
        raise BudgetError(f"{what}: ngspice failed (exit {result.returncode}): "
                          + "; ".join(bad[:3]) + f", see {logfile}")
    return output


def transient_control(stop, wave_file, vectors):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=15",
            f"tran 2p {stop:.6e} 0 {MAX_STEP:g}",
            f"wrdata {wave_file} {' '.join(vectors)}", "quit", ".endc", ".end", ""]


# Runs

def search_code(vdd, work):
    """Find the highest coarse code that reaches the target period, then its fine code."""
    def periods(points, tag, run_time):
        lines = [f"* Ring code search, {tag}"] + model_lines(vdd) + [".option method=trap klu", ""]
        lines += circuit_lines(vdd, control_bits(*points[0]), reference_wave())
        lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "option numdgt=15"]
        previous = control_bits(*points[0])
        for index, point in enumerate(points):
            bits = control_bits(*point)
            for name, bit in bits.items():
                if bit != previous[name]:
                    lines.append(f"alter v{name} dc = {vdd * (1 - bit):g}")
            previous = bits
            lines += [f"tran 5p {run_time:.6e} 0 {SEARCH_STEP:g}", f"wrdata {tag}_{index}.txt v(osc)",
                      "destroy all"]
        lines += ["quit", ".endc", ".end", ""]
        run_ngspice(work / f"{tag}.sp", "\n".join(lines), work, f"code search {tag}")
        found = {}
        for index, point in enumerate(points):
            waves = waveform.read_wrdata(work / f"{tag}_{index}.txt")
            rises = waveform.crossings(waves["time"], waves["v(osc)"], vdd / 2, "rise", name="osc")
            rises = rises[rises > 2e-9]
            if rises.size >= 3:
                found[point] = float((rises[-1] - rises[0]) / (rises.size - 1))
            elif rises.size >= 1:
                # Too slow to time in the run, so slower than the target
                found[point] = math.inf
            else:
                raise BudgetError(f"the ring does not run at code {point}")
        return found

    # Time coarse codes 0 to 4 at fine 0
    coarse_points = [(c, 0) for c in range(5)]
    # Codes slower than the target need not be timed, so the coarse runs are shorter
    found = periods(coarse_points, "coarse", 6.5e-9)
    for c, _ in coarse_points:
        log(f"coarse {c} fine 0: {found[(c, 0)] * 1e12:.1f} ps")
    coarse = highest_coarse({c: found[(c, 0)] for c, _ in coarse_points})

    # Fine codes of that coarse code, interpolated in period
    fine_points = [(coarse, f) for f in SEARCH_FINE]
    found.update(periods(fine_points, "fine", 8e-9))
    fines = [0] + list(SEARCH_FINE)
    values = [found[(coarse, f)] for f in fines]
    log(f"coarse {coarse}: " + ", ".join(f"fine {f} {v * 1e12:.1f} ps" for f, v in zip(fines, values)))
    return coarse, fine_for_target(fines, values)


def highest_coarse(periods):
    """Highest coarse code whose period at fine 0 is within the target, as the loop takes it."""
    reaching = [code for code, period in periods.items() if period <= TARGET_PERIOD]
    if not reaching:
        raise BudgetError(f"no coarse code reaches {1e-6 / TARGET_PERIOD:g} MHz at fine 0")
    return max(reaching)


def fine_for_target(fines, periods):
    """Fine code of the target period, interpolated between measured codes."""
    if len(fines) != len(periods) or len(fines) < 2 or np.any(np.diff(fines) <= 0):
        raise BudgetError("fine codes must rise, one period each")
    if periods[-1] < TARGET_PERIOD or periods[0] > TARGET_PERIOD:
        raise BudgetError(f"the fine range {periods[0] * 1e12:.0f} to {periods[-1] * 1e12:.0f} ps "
                          f"misses {TARGET_PERIOD * 1e12:.0f} ps")
    if np.any(np.diff(periods) <= 0):
        raise BudgetError("the period does not grow with the fine code")

    # Interpolate between timed codes only, because a code too slow to time reads as infinite
    timed = np.isfinite(periods)
    if not np.any(np.asarray(periods)[timed] >= TARGET_PERIOD):
        raise BudgetError(f"no timed fine code reaches {TARGET_PERIOD * 1e12:.0f} ps")
    return int(round(np.interp(TARGET_PERIOD, np.asarray(periods)[timed], np.asarray(fines)[timed])))


def probe_nodes(ring, chains):
    nodes = ring + ["ref"]
    for reference, _edge, output, _out_edge, nodes_of_chain in chains.values():
        nodes += [reference, output] + nodes_of_chain
    return list(dict.fromkeys(nodes))


def first_run(vdd, coarse, fine, ring, chains, work):
    """Run the ring at its code with one reference edge and keep every node for the snapshots."""
    nodes = probe_nodes(ring, chains)
    lines = ["* Noise budget, first run"] + model_lines(vdd) + [".option method=trap klu", ""]
    lines += circuit_lines(vdd, control_bits(coarse, fine), reference_wave())
    stop = SETTLE + 5.5 * TARGET_PERIOD
    lines += transient_control(stop, "first.txt", [f"v({n})" for n in nodes])
    run_ngspice(work / "first.sp", "\n".join(lines), work, "first run")
    return waveform.read_wrdata(work / "first.txt")


def noise_run(vdd, coarse, fine, ring, chains, kicks, waves, work):
    """Force every studied node to its value at each snapshot and take the noise current into one."""
    nodes = probe_nodes(ring, chains)
    index = {node: i for i, node in enumerate(nodes)}
    t = waves["time"]

    def level(node, at):
        return float(np.interp(at, t, waves[f"v({node})"]))

    lines = ["* Noise budget, noise at the cycle's bias points"] + model_lines(vdd)
    # KLU breaks .noise, so the default solver is kept. Each bias point starts from gmin
    # stepping, because the direct and the dynamic gmin steps fail on the free latches and
    # cost four times the run.
    lines += [".option sparse noopiter gminsteps=10", ""]
    lines += circuit_lines(vdd, control_bits(coarse, fine), reference_wave(), run_start=False)
    lines += ["", "* Bias point sources and current sensors"]
    first = kicks[0].snapshot
    for node, i in index.items():
        lines += [f"vforce{i} {node} fsense{i} dc {level(node, first):.6f} ac 1",
                  f"vzero{i} fsense{i} 0 0",
                  f"hsense{i} sense{i} 0 vzero{i} 1"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12"]

    # Capacitance of each kicked node at its own crossing
    kicked = list(dict.fromkeys(k.node for k in kicks))
    for node in kicked:
        sample = min((k for k in kicks if k.node == node),
                     key=lambda k: abs(level(node, k.snapshot) - vdd / 2))
        for other, i in index.items():
            lines.append(f"alter vforce{i} dc = {level(other, sample.snapshot):.6f}")
            if other != node:
                lines.append(f"alter vforce{i} acmag = 0")
        i = index[node]
        lines += [f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                  f"let capacitance = abs(imag(i(vzero{i}))) / (2 * pi * {CAP_FREQUENCY:g})",
                  f"echo capacitance {node} $&capacitance", "destroy all"]
        lines += [f"alter vforce{j} acmag = 1" for other, j in index.items() if other != node]

    # Noise current into the kicked node at each snapshot
    for number, kick in enumerate(kicks):
        for other, i in index.items():
            lines.append(f"alter vforce{i} dc = {level(other, kick.snapshot):.6f}")
        i = index[kick.node]
        lines += [f"noise v(sense{i}) vforce{i} {NOISE_SWEEP}",
                  f"wrdata noise_{number}.txt noise1.onoise_spectrum", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    output = run_ngspice(work / "noise.sp", "\n".join(lines), work, f"noise at {len(kicks)} bias points")

    # Read capacitances and spectra
    capacitance = {}
    for line in output.splitlines():
        cells = line.split()
        if len(cells) == 3 and cells[0] == "capacitance":
            capacitance[cells[1]] = float(cells[2])
    for node in kicked:
        if not (capacitance.get(node, 0) > 0 and math.isfinite(capacitance[node])):
            raise BudgetError(f"no capacitance found for {node}")
    frequencies = None
    for number, kick in enumerate(kicks):
        frequency, density = read_spectrum(work / f"noise_{number}.txt")
        if frequencies is not None and not np.array_equal(frequency, frequencies):
            raise BudgetError(f"noise_{number}.txt has other frequencies than the first spectrum")
        kick.white, kick.flicker = split_noise(frequency, density)
        frequencies = frequency
    return capacitance, frequencies


def kick_run(vdd, coarse, fine, chains, kicks, period, ring_edge, references, capacitance, work):
    """Run the ring again with every kick in place and measure each kick's timing shift."""
    # Place the output chain kicks first, one a period, then the ring kicks, two periods
    # apart, then the reference edges. The ring kicks move the ring's phase, so nothing that
    # is timed from the ring may follow them.
    by_block = {block: [k for k in kicks if k.block == block] for block in ["ring", *CHAINS]}
    if any(not members for members in by_block.values()):
        raise BudgetError("a block has no kicks")
    cycle = ring_edge + 2 * period
    for kick in by_block["outbuf"]:
        reference = references[kick.block] - ring_edge
        kick.time = cycle + reference + kick.offset
        cycle += period
    cycle += 4 * period
    ring_first = cycle
    # Take the ring kicks in phase order, so each follows the last by at least two periods and
    # alternate signs cancel most of the phase drift between neighbours of like sensitivity
    by_block["ring"].sort(key=lambda k: k.offset)
    sign = 1
    for kick in by_block["ring"]:
        kick.time = cycle + kick.offset
        kick.sign = sign
        sign = -sign
        cycle += 2 * period
    ring_last = cycle
    test_start = ring_last + 2 * period
    # Four quiet reference edges close the run
    edges = len(by_block["refbuf"]) + QUIET_EDGES
    source_edges = ref_edge_times(edges, test_start)
    # The first run's reference edge starts at 200 ps, its middle is 150 ps later
    first_ref = 200e-12 + REF_EDGE / 2
    for edge, kick in zip(source_edges, by_block["refbuf"]):
        kick.time = edge + (references[kick.block] - first_ref) + kick.offset
    stop = test_start + (edges + 1) * REF_TEST_PERIOD

    for kick in kicks:
        kick.charge = KICK_SHARE[kick.block] * capacitance[kick.node] * vdd * getattr(kick, "sign", 1)

    # One current source a node, a triangle of KICK_WIDTH a kick
    lines = ["* Noise budget, charge kicks"] + model_lines(vdd) + [".option method=trap klu", ""]
    lines += circuit_lines(vdd, control_bits(coarse, fine), reference_wave(edges, test_start))
    lines += ["", "* Charge kicks"]
    for number, node in enumerate(dict.fromkeys(k.node for k in kicks)):
        points = ["0 0"]
        for kick in sorted((k for k in kicks if k.node == node), key=lambda k: k.time):
            peak = 2 * kick.charge / KICK_WIDTH
            points += [f"{kick.time - KICK_WIDTH / 2:.6e} 0", f"{kick.time:.6e} {peak:.6e}",
                       f"{kick.time + KICK_WIDTH / 2:.6e} 0"]
        lines.append(f"ikick{number} 0 {node} pwl({' '.join(points)})")
    observed = ["osc", "clk_out", "ref_buf"]
    lines += transient_control(stop, "kicks.txt", [f"v({n})" for n in observed])
    log(f"{len(kicks)} kicks over {stop * 1e9:.0f} ns, {len(by_block['ring'])} of them on the ring")
    run_ngspice(work / "kicks.sp", "\n".join(lines), work, "kick run")
    waves = waveform.read_wrdata(work / "kicks.txt")
    if waves["time"][-1] < 0.999 * stop:
        raise BudgetError(f"the kick run stopped at {waves['time'][-1]:g} s")

    measure_ring(waves, vdd, by_block["ring"], period, ring_first, ring_last)
    for block, kicks_of in by_block.items():
        if block != "ring":
            measure_chain(waves, vdd, block, chains[block], kicks_of, period, source_edges)
    return waves


def ring_shifts(edge_sets, kick_times, period, settle=1.4):
    """Phase step of the ring at each kick, from one fit of every edge set with one period.

    Each set (rising and falling edges, say) has its own offset. Edges closer
    than settle periods after a kick are left out, because the ring's
    amplitude is still recovering there.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size < 1 or np.any(np.diff(kick_times) <= 0):
        raise BudgetError("ring_shifts needs rising kick times")
    rows, targets = [], []
    for number, edges in enumerate(edge_sets):
        edges = np.asarray(edges, dtype=float)
        if edges.size < 2:
            raise BudgetError("ring_shifts needs at least 2 edges in every set")
        cycles = np.round((edges - edges[0]) / period).astype(int)
        segments = np.searchsorted(kick_times, edges)
        for edge, cycle, segment in zip(edges, cycles, segments):
            if segment > 0 and edge - kick_times[segment - 1] < settle * period:
                continue
            row = np.zeros(1 + kick_times.size + 1 + len(edge_sets) - 1)
            row[0] = cycle
            row[1 + segment] = 1
            if number:
                row[1 + kick_times.size + number] = 1
            rows.append(row)
            targets.append(edge - edge_sets[0][0])
    matrix, targets = np.array(rows), np.array(targets)
    counts = np.count_nonzero(matrix[:, 1:2 + kick_times.size], axis=0)
    if np.any(counts == 0):
        empty = int(np.flatnonzero(counts == 0)[0])
        raise BudgetError(f"no ring edge to fit between kick {empty - 1} and kick {empty}")
    solution, *_ = np.linalg.lstsq(matrix, targets, rcond=None)
    residual = np.abs(matrix @ solution - targets).max()
    return np.diff(solution[1:2 + kick_times.size]), float(solution[0]), float(residual)


def measure_ring(waves, vdd, kicks, period, first, last):
    t = waves["time"]
    edge_sets = []
    for edge in ("rise", "fall"):
        edges = waveform.crossings(t, waves["v(osc)"], vdd / 2, edge, name="osc")
        edge_sets.append(edges[(edges > first - 3 * period) & (edges < last + 1.5 * period)])
    times = np.array([k.time for k in kicks])
    shifts, fitted, residual = ring_shifts(edge_sets, times, period)
    log(f"ring period {fitted * 1e12:.2f} ps in the kick run, fit residual {residual * 1e15:.1f} fs")
    if residual > 0.05 * np.max(np.abs(shifts)):
        raise BudgetError(f"the ring fit residual ({residual * 1e15:.0f} fs) is too large against the shifts")
    for kick, shift in zip(kicks, shifts):
        kick.sensitivity = shift / kick.charge

    # The kicks move the ring's phase, so take each kick's phase from the osc rise before it
    rises = edge_sets[0]
    actual = np.array([k.time - rises[rises < k.time][-1] - fitted for k in kicks])
    planned = np.array([k.offset for k in kicks])
    drift = (actual - planned + fitted / 2) % fitted - fitted / 2
    log(f"ring kicks sat at most {np.max(np.abs(drift)) * 1e12:.1f} ps from their planned phase")

    # Move each kick's noise to its actual phase, along the bias points of its node
    for node in dict.fromkeys(k.node for k in kicks):
        members = sorted((k for k in kicks if k.node == node), key=lambda k: k.offset)
        offsets = np.array([k.offset for k in members])
        whites = np.array([k.white for k in members])
        flickers = np.array([k.flicker for k in members])
        targets = [planned_offset + shift for planned_offset, shift in
                   ((k.offset, drift[kicks.index(k)]) for k in members)]
        for kick, target in zip(members, targets):
            kick.white = float(np.interp(target, offsets, whites, period=fitted))
            kick.flicker = np.array([np.interp(target, offsets, column, period=fitted)
                                     for column in flickers.T])


def chain_delays(reference_edges, output_edges, limit):
    """Delay from each reference edge to the next output edge within limit, nan if none."""
    delays = np.full(len(reference_edges), np.nan)
    for i, edge in enumerate(reference_edges):
        later = output_edges[output_edges > edge]
        if later.size and later[0] - edge < limit:
            delays[i] = later[0] - edge
    return delays


def measure_chain(waves, vdd, block, chain, kicks, period, source_edges):
    reference, edge, output, out_edge = chain[:4]
    t = waves["time"]
    outputs = waveform.crossings(t, waves[f"v({output})"], vdd / 2, out_edge, name=output)
    if block == "refbuf":
        limit = REF_TEST_PERIOD / 2
        kicked = source_edges[:len(kicks)]
        quiet = source_edges[-QUIET_EDGES:]
    else:
        limit = period
        edges = waveform.crossings(t, waves[f"v({reference})"], vdd / 2, edge, name=reference)
        kicked = np.array([edges[edges > k.time - period * 0.9][0] for k in kicks])
        first = min(k.time for k in kicks)
        quiet = edges[edges < first - period][-QUIET_EDGES:]
    delays = chain_delays(kicked, outputs, limit)
    quiet_delays = chain_delays(quiet, outputs, limit)
    if np.any(np.isnan(delays)) or quiet_delays.size < QUIET_EDGES or np.any(np.isnan(quiet_delays)):
        raise BudgetError(f"{block}: an output edge is missing in the kick run")
    nominal = float(np.mean(quiet_delays))
    log(f"{block}: delay {nominal * 1e12:.1f} ps, quiet edges spread over "
        f"{np.ptp(quiet_delays) * 1e15:.0f} fs")
    for kick, delay in zip(kicks, delays):
        kick.sensitivity = (delay - nominal) / kick.charge


# Budget

def block_terms(kicks):
    """White variance and flicker PSD of one set of kicks."""
    if not kicks:
        raise BudgetError("a budget term has no kicks")
    sensitivity = np.array([k.sensitivity for k in kicks])
    if not np.all(np.isfinite(sensitivity)):
        raise BudgetError("a kick has no measured sensitivity")
    white = white_variance(sensitivity, [k.white for k in kicks], [k.weight for k in kicks])
    flicker = flicker_psd(sensitivity, np.array([k.flicker for k in kicks]), [k.weight for k in kicks],
                          [k.group for k in kicks])
    return white, flicker


def budget(kicks, frequencies):
    """The output's noise sources with their frame filters."""
    ring = [k for k in kicks if k.block == "ring"]

    # The injected edge passes the reference copy of the return NAND3 and the output NAND2,
    # which are taken to match the ring's return NAND3 on its falling edge and osc rising
    multiplexer = [k for k in ring if k.group in ("ring fall", "osc rise")]
    if not any(k.group == "ring fall" for k in multiplexer) or not any(k.group == "osc rise"
                                                                        for k in multiplexer):
        raise BudgetError("the ring kicks miss the return NAND3 fall or the osc rise")
    # The detector's two inputs come from copies of the return NAND3 and of the reference
    # NAND3, so each is taken as one more return NAND3 fall, independent of the other
    return_fall = [k for k in ring if k.group == "ring fall"]
    terms = {
        "ring": ("ring", ring, 1, None),
        "refbuf": ("held", [k for k in kicks if k.block == "refbuf"], 1, None),
        "multiplexer": ("held", multiplexer, 1, None),
        "detector": ("tracked", return_fall, 2, TRACK_BANDWIDTH),
        "outbuf": ("edge", [k for k in kicks if k.block == "outbuf"], 1, None),
    }
    sources = {}
    for name, (kind, members, copies, bandwidth) in terms.items():
        white, flicker = block_terms(members)
        sources[name] = Source(name, kind, copies * white, frequencies, copies * flicker, bandwidth)
    return sources


def save_kicks(path, kicks):
    lines = ["node,block,group,offset_ps,weight_ps,charge_fc,sensitivity_ps_per_fc,white_a2_per_hz"]
    for k in kicks:
        lines.append(f"{k.node},{k.block},{k.group},{k.offset * 1e12:.3f},{k.weight * 1e12:.3f},"
                     f"{k.charge * 1e15:.5g},{k.sensitivity * 1e-3:.5g},{k.white:.4g}")
    path.write_text("\n".join(lines) + "\n")


def save_budget(path, sources, corner, code, line):
    data = {"corner": corner, "code": list(code), "line": line, "edge_rate": 1 / TARGET_PERIOD,
            "sources": {name: {"kind": source.kind, "white": source.white,
                               "frequencies": source.frequencies.tolist(),
                               "flicker": source.flicker.tolist(), "bandwidth": source.bandwidth}
                        for name, source in sources.items()}}
    path.write_text(json.dumps(data, indent=1) + "\n")
    log(f"wrote {path}")


def load_budget(path):
    """Sources, corner and edge rate of a budget that a run saved."""
    try:
        data = json.loads(Path(path).read_text())
        sources = {name: Source(name, entry["kind"], entry["white"], entry["frequencies"], entry["flicker"],
                                entry["bandwidth"])
                   for name, entry in data["sources"].items()}
        corner, edge_rate = str(data["corner"]), float(data["edge_rate"])
        code = tuple(int(value) for value in data["code"])
        line = str(data["line"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BudgetError(f"{path}: not a saved budget ({error})") from None
    if sorted(sources) != sorted(SOURCES):
        raise BudgetError(f"{path}: sources {sorted(sources)} are not {sorted(SOURCES)}")
    return sources, corner, edge_rate, code, line


def plot(sources, edge_rate, path, corner, code, line):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Stop short of the reference rate, where the frame folds the ring's flicker back to DC
    hertz = np.geomspace(BAND[0], 0.8 * F_REF, 300)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    total = np.zeros_like(hertz)
    for name, source in sources.items():
        psd = output_psd(source, hertz / edge_rate, edge_rate)
        total += psd
        axes.semilogx(hertz, 10 * np.log10((2 * np.pi * edge_rate) ** 2 * psd / edge_rate + 1e-300),
                      label=name, linewidth=1)
    axes.semilogx(hertz, 10 * np.log10((2 * np.pi * edge_rate) ** 2 * total / edge_rate), color="black",
                  label="total", linewidth=1.6)
    for limit in BAND:
        axes.axvline(limit, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    jitter = math.sqrt(sum(integrated_jitter(source, edge_rate) ** 2 for source in sources.values()))
    axes.set_title(f"clk_out phase noise estimate, noise bench at {corner}, code {code}, {line}\n"
                   f"{jitter * 1e12:.2f} ps rms from {BAND[0] / 1e3:g} kHz to {BAND[1] / 1e6:g} MHz",
                   fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    log(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", type=Path, help="draw phase noise by source to this PNG")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "noise",
                        help="work folder when not run by signoff")
    parser.add_argument("--budget", type=Path,
                        help="plot the budget.json of an earlier run instead of simulating")
    parser.add_argument("--code", help="take COARSE,FINE as the ring code instead of searching for it")
    parser.add_argument("--ring-kicks", type=int, default=RING_KICKS, help="kicks on the ring nodes")
    parser.add_argument("--edge-kicks", type=int, default=EDGE_KICKS, help="kicks on each buffer node")
    args = parser.parse_args()

    # Redraw a saved budget
    if args.budget:
        if not args.plot:
            parser.error("--budget needs --plot")
        try:
            sources, corner, edge_rate, code, line = load_budget(args.budget)
        except BudgetError as error:
            print(f"noise: FAILED: {error}", file=sys.stderr)
            return 1
        plot(sources, edge_rate, args.plot, corner, code, line)
        return 0

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    work = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else args.dir
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    log(f"corner {corner}, vdd {vdd:g} V, work in {work}")
    began = time.time()

    try:
        if not 20 <= args.ring_kicks <= 50 or args.edge_kicks < 2:
            raise BudgetError("give 20 to 50 ring kicks and at least 2 kicks a buffer node")
        text = netlist_text()
        chains = chain_nodes(text)
        prefix = line_net_prefix(text)
        line = "extracted line" if prefix == EXTRACTED_PREFIX else "schematic"
        if args.code:
            try:
                coarse, fine = (int(value) for value in args.code.split(","))
            except ValueError:
                raise BudgetError(f"--code takes COARSE,FINE, not {args.code!r}") from None
            control_bits(coarse, fine)
        else:
            coarse, fine = search_code(vdd, work)
        log(f"ring code ({coarse}, {fine}) for {1e-6 / TARGET_PERIOD:g} MHz")
        ring = ring_nodes(coarse, prefix)
        waves = first_run(vdd, coarse, fine, ring, chains, work)
        kicks, period, ring_edge, references = plan_kicks(waves, vdd, ring, chains, args.ring_kicks,
                                                          args.edge_kicks)
        log(f"ring period {period * 1e12:.1f} ps in the first run, {len(kicks)} kicks planned")
        capacitance, frequencies = noise_run(vdd, coarse, fine, ring, chains, kicks, waves, work)
        for node, value in capacitance.items():
            log(f"node {node}: {value * 1e15:.1f} fF")
        kick_run(vdd, coarse, fine, chains, kicks, period, ring_edge, references, capacitance, work)
        sources = budget(kicks, frequencies)
        edge_rate = 1 / TARGET_PERIOD
        jitter = {name: integrated_jitter(source, edge_rate) for name, source in sources.items()}
    except (BudgetError, WaveformError) as error:
        print(f"noise: FAILED: {error}", file=sys.stderr)
        return 1

    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    log("rj_ps is an estimate from simulated impulse sensitivities (charge kicks in a transient) "
        "and ngspice .noise of the devices at the cycle's bias points, never from a noiseless "
        "transient")
    log(f"sources over {BAND[0]:g} Hz to {BAND[1]:g} Hz, added in power:")
    for name in SOURCES:
        log(f"  {name:12s} {jitter[name] * 1e12:6.3f} ps  {100 * jitter[name] ** 2 / total ** 2:5.1f}% "
            f"of the variance")
    log(f"run time {time.time() - began:.0f} s")
    save_kicks(work / "kicks.csv", kicks)
    save_budget(work / "budget.json", sources, corner, (coarse, fine), line)
    if args.plot:
        plot(sources, edge_rate, args.plot, corner, (coarse, fine), line)

    print(f"code_coarse = {coarse}")
    print(f"code_fine = {fine}")
    for name in SOURCES:
        print(f"rj_{name}_ps = {jitter[name] * 1e12:.4g}")
    print(f"rj_ps = {total * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
