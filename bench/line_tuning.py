#!/usr/bin/env python3
"""Open ring frequency over the delay code space."""

import argparse
import math
import os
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
BAND_FINE_STRIDE = 64
RUN_DELAY = 100e-12

# Period guess for the run length, at least 10% slower than the extracted line at ss_hot
# at every code. The drawn line runs at 1.20 ns at (0, 0), 1.99 ns at (0, 255), 1.57 ns at
# (1, 0) and 9.35 ns at (15, 255) there.
GUESS_BASE = 1.35e-9
GUESS_PER_CODE = 0.58e-9
GUESS_FINE = 1.0e-9
SETTLE_PERIODS = 1.5
RUN_PERIODS = 5.5
STEPS_PER_PERIOD = 120
# Cap the time step at the loop bench's 10 ps. The guess is an upper bound, and at ff_cold
# a 23 ps step made the ring at (3, 128) 5.8 ps slower than with 10 ps, four fine steps.
MAX_STEP = 10e-12


class MeasurementError(Exception):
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


def period_guess(coarse, fine):
    """Return an upper guess of the ring period, used to size each run."""
    return GUESS_BASE + GUESS_PER_CODE * coarse + GUESS_FINE * fine / FINE_MAX


def ring_period(time_s, volts, vdd, settle, min_periods=3):
    """Return (period in s, duty in %) of a ring wave after the settling time."""
    threshold = vdd / 2
    rises = edge_times(time_s, volts, threshold, rising=True)
    falls = edge_times(time_s, volts, threshold, rising=False)
    rises = rises[rises >= settle]
    if rises.size < min_periods + 1:
        raise MeasurementError(f"only {rises.size} rising edges after {settle * 1e9:g} ns")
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
        raise MeasurementError(f"only {rises.size} rising edges after {settle * 1e9:g} ns")
    highs, lows = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = volts[(time_s >= start) & (time_s < stop)]
        if inside.size < 4:
            raise MeasurementError("too few wave samples in a period to read its levels")
        highs.append(float(np.max(inside)))
        lows.append(float(np.min(inside)))
    return min(highs), max(lows)


def band_swing(levels, vdd, coarse_codes=BAND_COARSE):
    """Return the worst osc levels over the band codes as a share of vdd.

    levels maps (coarse, fine) to (lowest high level, highest low level) in V.
    """
    if not vdd > 0:
        raise MeasurementError(f"bad supply {vdd}")
    chosen = [(code, value) for code, value in levels.items() if code[0] in coarse_codes]
    if not chosen:
        raise MeasurementError("no band code has its osc levels")
    for code, (high, low) in chosen:
        if not (math.isfinite(high) and math.isfinite(low)) or high <= low:
            raise MeasurementError(f"code {code} has bad osc levels {high}, {low}")
    high_code, (high, _) = min(chosen, key=lambda item: item[1][0])
    low_code, (_, low) = max(chosen, key=lambda item: item[1][1])
    return {"osc_high_min_pct": 100.0 * high / vdd, "osc_high_min_coarse": high_code[0],
            "osc_high_min_fine": high_code[1], "osc_low_max_pct": 100.0 * low / vdd,
            "osc_low_max_coarse": low_code[0], "osc_low_max_fine": low_code[1]}


def line_figures(periods):
    """Return the range and overlap figures of a line.

    periods maps coarse code to (period at fine 0, period at fine 255) in seconds.
    """
    codes = sorted(periods)
    if codes != list(range(len(codes))) or len(codes) < 2:
        raise MeasurementError(f"coarse codes must run from 0 without a gap, got {codes}")
    for code in codes:
        fast, slow = periods[code]
        if not (math.isfinite(fast) and math.isfinite(slow)) or fast <= 0 or slow <= fast:
            raise MeasurementError(f"coarse code {code} has a bad fine range {fast}, {slow}")

    all_periods = [p for code in codes for p in periods[code]]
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


def deck_text(points, vdd, wave_names):
    """Return an ngspice deck that runs the open ring at every point."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    lines = ["* Line tuning, open ring"]
    if header and netlist:
        lines += [f".include {header}", f".include {netlist}"]
    else:
        lines += [f".lib {MODEL_LIBRARY} tt", f".param vdd={vdd}"]
        lines += [f".include {ROOT / name}" for name in RING_FILES]
    lines += [f".include {CELL_LIBRARY}", ".option method=trap klu", ""]

    s_nodes = " ".join(f"s{i}" for i in range(16))
    t_nodes = " ".join(f"t{i}" for i in range(16))
    f_nodes = " ".join(f"f{i}" for i in range(30))
    lines += [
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
        "* Ring buffer load, estimated as 19 fF of div8 and outbuf inputs",
        "cload_clk clk vss 19f",
        "ccw_clk clk vss {60*0.2f*sw_fox_cap}  $ 60 um of metal 2 to div8 and outbuf",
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
        "* Window request held low",
        "vsel sel_n 0 {vdd}",
        "xsel sel_n vss vss vdd vdd sel sky130_fd_sc_hd__inv_1",
        "",
        "* Start the ring with run",
        f"vrun run_n 0 pulse({{vdd}} 0 {RUN_DELAY:g} 80p 80p 1 2)",
        "xrun run_n vss vss vdd vdd run sky130_fd_sc_hd__inv_1",
        "",
        "* Control bits through kit inverters",
    ]
    first_bits = _bit_map(*points[0])
    for name, bit in first_bits.items():
        lines.append(f"v{name} {name}_n 0 {vdd * (1 - bit):g}")
        lines.append(f"x{name} {name}_n vss vss vdd vdd {name} sky130_fd_sc_hd__inv_1")

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "save v(osc)"]
    previous = None
    for point, wave in zip(points, wave_names):
        bits = _bit_map(*point)
        for name, bit in bits.items():
            if previous is None or previous[name] != bit:
                lines.append(f"alter v{name} dc = {vdd * (1 - bit):g}")
        guess = period_guess(*point)
        lines.append(f"tran 2p {RUN_PERIODS * guess:.4g} 0 {min(guess / STEPS_PER_PERIOD, MAX_STEP):.4g}")
        lines.append(f"wrdata {wave} v(osc)")
        lines.append("destroy all")
        previous = bits
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _bit_map(coarse, fine):
    s, t, f = control_bits(coarse, fine)
    bits = {f"s{i}": b for i, b in enumerate(s)}
    bits.update({f"t{i}": b for i, b in enumerate(t)})
    bits.update({f"f{i}": b for i, b in enumerate(f)})
    return bits


def simulate(points, vdd, work, tag, levels=None):
    """Run every point in one ngspice process, return {point: (period, duty)}.

    When levels is a dict, it gets the osc levels of every point from swing_levels.
    """
    waves = [f"{tag}_{c}_{f}.txt" for c, f in points]
    for wave in waves:
        (work / wave).unlink(missing_ok=True)
    deck = work / f"{tag}.sp"
    deck.write_text(deck_text(points, vdd, waves))
    log = work / f"{tag}.log"
    print(f"line_tuning: {len(points)} points in {deck}", flush=True)
    start = time.time()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT)
    print(f"line_tuning: ngspice took {time.time() - start:.0f} s", flush=True)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        raise MeasurementError(f"ngspice failed (exit {result.returncode}): "
                               + "; ".join(bad[:3]) + f", see {log}")
    measured = {}
    for point, wave in zip(points, waves):
        time_s, volts = read_wave(work / wave)
        guess = period_guess(*point)
        if time_s[-1] < 0.99 * RUN_PERIODS * guess:
            raise MeasurementError(f"run {wave} stopped at {time_s[-1]:g} s")
        try:
            measured[point] = ring_period(time_s, volts, vdd, SETTLE_PERIODS * guess)
            if levels is not None:
                levels[point] = swing_levels(time_s, volts, vdd / 2, SETTLE_PERIODS * guess)
        except MeasurementError as error:
            raise MeasurementError(f"code {point}: {error}") from error
    return measured


def plot(measured_fine, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=120)
    for coarse in sorted({c for c, _ in measured_fine}):
        fines = sorted(f for c, f in measured_fine if c == coarse)
        freqs = [1e-6 / measured_fine[(coarse, f)][0] for f in fines]
        axes.plot(fines, freqs, marker=".", label=f"coarse {coarse}")
    axes.axhline(TARGET_MHZ, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Open ring, line_tuning at {corner}, schematic")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    print(f"line_tuning: wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", type=Path, help="also sweep fine codes near the target and plot")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "line_tuning",
                        help="work folder when not run by signoff")
    args = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    work = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else args.dir
    work.mkdir(parents=True, exist_ok=True)
    print(f"line_tuning: corner {corner}, vdd {vdd:g} V, work in {work}", flush=True)

    try:
        # Sweep every coarse code at both fine ends, and the band codes in fine steps
        points = [(c, f) for c in range(COARSE_CODES) for f in (0, FINE_MAX)]
        points += [(c, f) for c in BAND_COARSE
                   for f in range(BAND_FINE_STRIDE, FINE_MAX, BAND_FINE_STRIDE)]
        levels = {}
        measured = simulate(points, vdd, work, "codes", levels)
        periods = {c: (measured[(c, 0)][0], measured[(c, FINE_MAX)][0])
                   for c in range(COARSE_CODES)}
        for c in range(COARSE_CODES):
            print(f"line_tuning: coarse {c:2d}  {1e-6 / periods[c][0]:7.1f} to "
                  f"{1e-6 / periods[c][1]:7.1f} MHz", flush=True)
        figures = line_figures(periods)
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
        figures.update(band_duty(measured))
        figures.update(band_swing(levels, vdd))
        for code in sorted(levels):
            if code[0] in BAND_COARSE:
                high, low = levels[code]
                print(f"line_tuning: osc at ({code[0]}, {code[1]:3d}) swings "
                      f"{low:.3f} to {high:.3f} V", flush=True)

        if args.plot:
            near = [c for c in (coarse - 1, coarse, coarse + 1) if 0 <= c < COARSE_CODES]
            fine_points = [(c, f) for c in near for f in range(0, 256, 16)] + \
                          [(c, FINE_MAX) for c in near]
            plot(simulate(fine_points, vdd, work, "fine"), args.plot, corner)
    except MeasurementError as error:
        print(f"line_tuning: FAILED: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
