#!/usr/bin/env python3
"""Ring and output buffer duty cycle at the 800 MHz code."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from line_tuning import (CELL_LIBRARY, FINE_MAX, MODEL_LIBRARY, ROOT, CORE_RING_LOADS, TARGET_MHZ,  # noqa: E402
                         MeasurementError, control_bits, edge_times, period_guess, ring_period)

BLOCK_FILES = ["analog/coarse_line.sp", "analog/fine_stage.sp", "analog/dcdl.sp",
               "analog/inj_mux.sp", "analog/ringbuf.sp", "analog/outbuf.sp"]
COARSE_CODES = 16
RUN_DELAY = 100e-12
SEARCH_SETTLE = 1.0
SEARCH_PERIODS = SEARCH_SETTLE + 4.6
SEARCH_STEPS = 80
NEXT_COARSE_SLOWER = 1.6
SECANT_STEPS = 4
PERIOD_TOLERANCE = 0.005
FINAL_SETTLE = 2
FINAL_CYCLES = 6
FINAL_STEPS = 100
GUESS_MARGIN = 1.15
DONE = "@@duty-done@@"


def cycle_duties(time_s, volts, threshold, settle, cycles):
    """Return (period in s, duty in % of each cycle) of the first whole cycles after settle."""
    rises = edge_times(time_s, volts, threshold, rising=True)
    falls = edge_times(time_s, volts, threshold, rising=False)
    rises = rises[rises >= settle]
    if rises.size < cycles + 1:
        raise MeasurementError(f"only {rises.size} rising edges after {settle * 1e9:g} ns, "
                               f"{cycles + 1} needed")
    rises = rises[:cycles + 1]
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != cycles:
        raise MeasurementError("edges do not alternate")
    periods = np.diff(rises)
    period = float(np.mean(periods))
    if np.max(np.abs(periods - period)) > 0.02 * period:
        raise MeasurementError("period is not steady")
    high = falls - rises[:-1]
    if np.any(high <= 0) or np.any(high >= periods):
        raise MeasurementError("a fall lies outside its cycle")
    return period, 100.0 * high / periods


def next_fine(low, high, target):
    """Return the fine code between two measured (fine, period) points that gives target."""
    (fine_low, period_low), (fine_high, period_high) = low, high
    if not fine_low < fine_high or not period_low < period_high:
        raise MeasurementError(f"fine points {low} and {high} do not bracket in order")
    share = (target - period_low) / (period_high - period_low)
    return int(round(fine_low + share * (fine_high - fine_low)))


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


def bit_map(coarse, fine):
    s, t, f = control_bits(coarse, fine)
    bits = {f"s{i}": b for i, b in enumerate(s)}
    bits.update({f"t{i}": b for i, b in enumerate(t)})
    bits.update({f"f{i}": b for i, b in enumerate(f)})
    return bits


def deck_text(vdd):
    """Return the deck of the open ring with its buffers and the pad load."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    lines = ["* Duty cycle of the open ring and output buffer"]
    if header and netlist:
        lines += [f".include {header}", f".include {netlist}"]
    else:
        lines += [f".lib {MODEL_LIBRARY} tt", f".param vdd={vdd}"]
        lines += [f".include {ROOT / name}" for name in BLOCK_FILES]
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
        "* Output buffer into the rated pad load",
        "xout clk clk_out vdd vss outbuf",
        "cpad clk_out vss 0.5p",
        "",
        "* Other ring buffer load, estimated as 15 fF of the div8 clock input",
        "cload_clk clk vss 15f",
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
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", ".endc", ".end", ""]
    return "\n".join(lines)


class Ring:
    """One ngspice process that holds one mismatch sample across every run."""

    def __init__(self, work, vdd):
        self.work = work
        self.vdd = vdd
        self.bits = bit_map(0, 0)
        self.runs = 0
        deck = work / "duty.sp"
        deck.write_text(deck_text(vdd))
        self.log = open(work / "duty.log", "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=work, text=True,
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
            raise MeasurementError("ngspice stopped") from error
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

    def run(self, coarse, fine, stop, step):
        """Simulate one code and return the time, osc, clk and clk_out columns."""
        bits = bit_map(coarse, fine)
        lines = [f"alter v{name} dc = {self.vdd * (1 - bit):g}"
                 for name, bit in bits.items() if self.bits[name] != bit]
        self.bits = bits
        self.runs += 1
        wave = self.work / f"run{self.runs}_{coarse}_{fine}.txt"
        wave.unlink(missing_ok=True)
        lines += [f"tran 2p {stop:.4g} 0 {step:.4g}", f"wrdata {wave.name} v(osc) v(clk) v(clk_out)",
                  "destroy all"]
        self.command(lines)
        time_s, (osc, clk, clk_out) = read_columns(wave, 3)
        if time_s[-1] < 0.99 * stop:
            raise MeasurementError(f"run {wave.name} stopped at {time_s[-1]:g} s")
        return time_s, osc, clk, clk_out

    def period(self, coarse, fine, guess=None):
        """Return the ring period of one code from a run a few guessed periods long.

        A run sized from a short guess is repeated once with line_tuning's generous guess.
        """
        guesses = [guess, period_guess(coarse, fine)] if guess else [period_guess(coarse, fine)]
        for attempt, guess in enumerate(guesses, 1):
            time_s, osc, _, _ = self.run(coarse, fine, SEARCH_PERIODS * guess,
                                         guess / SEARCH_STEPS)
            try:
                period, _ = ring_period(time_s, osc, self.vdd, SEARCH_SETTLE * guess)
                break
            except MeasurementError as error:
                if attempt == len(guesses):
                    raise MeasurementError(f"code ({coarse}, {fine}): {error}") from error
                print(f"duty: code ({coarse}, {fine}): {error}, running longer", flush=True)
        print(f"duty: code ({coarse:2d}, {fine:3d})  {1e-6 / period:7.1f} MHz", flush=True)
        return period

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


def find_code(ring, target):
    """Return the lowest coarse code that reaches target, with the fine code nearest it."""
    # Size each run from a code already measured. The next coarse code is slower
    # than the last by less than NEXT_COARSE_SLOWER.
    slow = None
    for coarse in range(COARSE_CODES):
        slow = ring.period(coarse, FINE_MAX, slow and NEXT_COARSE_SLOWER * slow)
        if slow >= target:
            break
    else:
        raise MeasurementError(f"no coarse code is as slow as {1e-6 / target:g} MHz")
    fast = ring.period(coarse, 0, GUESS_MARGIN * slow)
    if fast > target:
        raise MeasurementError(f"coarse code {coarse} starts below {1e-6 / target:g} MHz")

    # Close in on the fine code by regula falsi
    low, high = (0, fast), (FINE_MAX, slow)
    best = min(low, high, key=lambda point: abs(point[1] - target))
    for _ in range(SECANT_STEPS):
        if abs(best[1] - target) <= PERIOD_TOLERANCE * target or high[0] - low[0] < 2:
            break
        fine = min(max(next_fine(low, high, target), low[0] + 1), high[0] - 1)
        point = (fine, ring.period(coarse, fine, GUESS_MARGIN * high[1]))
        if point[1] < target:
            low = point
        else:
            high = point
        best = min(best, point, key=lambda item: abs(item[1] - target))
    return coarse, best[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "duty",
                        help="work folder when not run by signoff")
    args = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    seed = os.environ.get("SIGNOFF_SEED", "")
    work = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else args.dir
    work.mkdir(parents=True, exist_ok=True)
    print(f"duty: corner {corner}, vdd {vdd:g} V, sample {seed or 'none'}, work in {work}",
          flush=True)

    start = time.time()
    ring = None
    try:
        ring = Ring(work, vdd)

        # Find the 800 MHz code of this sample
        target = 1e-6 / TARGET_MHZ
        coarse, fine = find_code(ring, target)

        # Measure every output at that code
        guess = GUESS_MARGIN * target
        stop = (FINAL_SETTLE + FINAL_CYCLES + 1.5) * guess
        time_s, osc, clk, clk_out = ring.run(coarse, fine, stop, target / FINAL_STEPS)
        settle = FINAL_SETTLE * guess
        period, ring_duties = cycle_duties(time_s, osc, vdd / 2, settle, FINAL_CYCLES)
        duties = {"osc": ring_duties}
        for name, wave in (("clk", clk), ("clk_out", clk_out)):
            wave_period, duties[name] = cycle_duties(time_s, wave, vdd / 2, settle, FINAL_CYCLES)
            if abs(wave_period - period) > 0.01 * period:
                raise MeasurementError(f"{name} does not follow the ring")
    except MeasurementError as error:
        print(f"duty: FAILED: {error}", file=sys.stderr)
        return 1
    finally:
        if ring is not None:
            ring.close()
    print(f"duty: {ring.runs} runs in {time.time() - start:.0f} s", flush=True)

    figures = {
        "code_800_coarse": coarse,
        "code_800_fine": fine,
        "freq_mhz": 1e-6 / period,
        "ring_duty_pct": float(np.mean(duties["osc"])),
        "ringbuf_duty_pct": float(np.mean(duties["clk"])),
        "duty_min_pct": float(np.min(duties["clk_out"])),
        "duty_max_pct": float(np.max(duties["clk_out"])),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
