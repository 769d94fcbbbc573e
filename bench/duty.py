#!/usr/bin/env python3
"""Ring and output buffer duty cycle at the 800 MHz code."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from line_tuning import (FINE_MAX, MAX_STEP, RETRY_GROWTH, ROOT, RUN_DELAY,  # noqa: E402
                         TARGET_MHZ, MeasurementError, Session, TooFewEdges, edge_times,
                         read_columns, ring_deck, ring_period, settle_time)

BLOCK_FILES = ["analog/coarse_line.sp", "analog/fine_stage.sp", "analog/dcdl.sp",
               "analog/inj_mux.sp", "analog/ringbuf.sp", "analog/outbuf.sp"]
COARSE_CODES = 16
# A search run measures two periods after one guessed period of settling, because the
# ring repeats to 0.2 ps from its second period on
SEARCH_SETTLE = 1.0
SEARCH_MEASURED = 2
SEARCH_PERIODS = SEARCH_SETTLE + 3.6
FIRST_RUN = 8e-9
SEARCH_STEPS = 80
NEXT_COARSE_SLOWER = 1.6
SECANT_STEPS = 4
PERIOD_TOLERANCE = 0.005
FINAL_SETTLE = 2
FINAL_CYCLES = 6
FINAL_STEPS = 100
GUESS_MARGIN = 1.15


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


def retry_guess(time_s, volts, vdd, stop):
    """Return (guess, stop) of a longer run for a wave with too few edges, from its own edges."""
    rises = edge_times(time_s, volts, vdd / 2, rising=True)
    rises = rises[rises > RUN_DELAY]
    longer = RETRY_GROWTH * stop
    if rises.size < 2:
        return longer / SEARCH_PERIODS, longer
    guess = GUESS_MARGIN * float(rises[-1] - rises[-2])
    stop = max(SEARCH_PERIODS * guess, longer)
    return stop / SEARCH_PERIODS, stop


def deck_text(vdd):
    """Return the deck of the open ring with its buffers and the pad load."""
    return ring_deck("Duty cycle of the open ring and output buffer", vdd, BLOCK_FILES, [
        "* Output buffer into the rated pad load",
        "xout clk clk_out vdd vss outbuf",
        "cpad clk_out vss 0.5p",
        "",
        "* Other ring buffer load, estimated as 15 fF of the div8 clock input",
        "cload_clk clk vss 15f",
        "ccw_clk clk vss {60*0.2f*sw_fox_cap}  $ 60 um of metal 2 to div8 and outbuf",
    ])


class Ring:
    """One ngspice process that holds one mismatch sample across every run."""

    def __init__(self, work, vdd):
        self.vdd = vdd
        self.session = Session(work, "duty", deck_text(vdd), vdd)

    @property
    def runs(self):
        return self.session.runs

    def run(self, coarse, fine, stop, step):
        """Simulate one code and return the time, osc, clk and clk_out columns."""
        wave = f"run{self.session.runs + 1}_{coarse}_{fine}.txt"
        time_s, (osc, clk, clk_out) = self.session.run((coarse, fine), stop, step,
                                                       ["v(osc)", "v(clk)", "v(clk_out)"], wave)
        return time_s, osc, clk, clk_out

    def period(self, coarse, fine, guess=None):
        """Return the ring period of one code from a run a few guessed periods long.

        Without a guess the run lasts FIRST_RUN. A run with too few edges is repeated
        once, longer and sized from its own edges.
        """
        stop = FIRST_RUN if guess is None else SEARCH_PERIODS * guess
        step = MAX_STEP if guess is None else guess / SEARCH_STEPS
        for attempt in (1, 2):
            time_s, osc, _, _ = self.run(coarse, fine, stop, step)
            try:
                if guess is None:
                    settle = settle_time(time_s, osc, self.vdd)
                else:
                    settle = SEARCH_SETTLE * guess
                period, _ = ring_period(time_s, osc, self.vdd, settle, SEARCH_MEASURED)
                break
            except TooFewEdges as error:
                if attempt == 2:
                    raise MeasurementError(f"code ({coarse}, {fine}): {error} in the longer run "
                                           f"of {stop * 1e9:.2f} ns") from error
                guess, stop = retry_guess(time_s, osc, self.vdd, stop)
                step = min(step, guess / SEARCH_STEPS)
                print(f"duty: code ({coarse}, {fine}): {error}, running {stop * 1e9:.2f} ns",
                      flush=True)
            except MeasurementError as error:
                raise MeasurementError(f"code ({coarse}, {fine}): {error}") from error
        print(f"duty: code ({coarse:2d}, {fine:3d})  {1e-6 / period:7.1f} MHz", flush=True)
        return period

    def measure(self, coarse, fine, target):
        """Return (period, {node: duty of each cycle}) of the measured cycles of one code.

        The run settles for two periods near target and then holds the measured cycles of
        osc, clk and clk_out, so a search run of this shape can serve as the final run.
        """
        guess = GUESS_MARGIN * target
        stop = (FINAL_SETTLE + FINAL_CYCLES + 1.5) * guess
        time_s, osc, clk, clk_out = self.run(coarse, fine, stop, target / FINAL_STEPS)
        settle = FINAL_SETTLE * guess
        try:
            period, ring_duties = cycle_duties(time_s, osc, self.vdd / 2, settle, FINAL_CYCLES)
            duties = {"osc": ring_duties}
            for name, wave in (("clk", clk), ("clk_out", clk_out)):
                wave_period, duties[name] = cycle_duties(time_s, wave, self.vdd / 2, settle,
                                                         FINAL_CYCLES)
                if abs(wave_period - period) > 0.01 * period:
                    raise MeasurementError(f"{name} does not follow the ring")
        except MeasurementError as error:
            raise MeasurementError(f"code ({coarse}, {fine}): {error}") from error
        print(f"duty: code ({coarse:2d}, {fine:3d})  {1e-6 / period:7.1f} MHz, "
              f"{FINAL_CYCLES} cycles measured", flush=True)
        return period, duties

    def close(self):
        return self.session.close()


def find_code(ring, target):
    """Return (coarse, fine, measured cycles) of the code nearest target.

    The coarse code is the lowest that reaches target. The measured cycles are those of
    Ring.measure at that code.
    """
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

    # Close in on the fine code by regula falsi. The first guess from the fine ends is
    # rarely close, so it runs short, and every later one runs as the final run.
    low, high = (0, fast), (FINE_MAX, slow)
    best, cycles = min(low, high, key=lambda point: abs(point[1] - target)), None
    for step in range(SECANT_STEPS):
        if abs(best[1] - target) <= PERIOD_TOLERANCE * target or high[0] - low[0] < 2:
            break
        fine = min(max(next_fine(low, high, target), low[0] + 1), high[0] - 1)
        if step == 0:
            chord = low[1] + (fine - low[0]) * (high[1] - low[1]) / (high[0] - low[0])
            point, kept = (fine, ring.period(coarse, fine, GUESS_MARGIN * chord)), None
        else:
            kept = ring.measure(coarse, fine, target)
            point = (fine, kept[0])
        if point[1] < target:
            low = point
        else:
            high = point
        if abs(point[1] - target) < abs(best[1] - target):
            best, cycles = point, kept
    if cycles is None:
        cycles = ring.measure(coarse, best[0], target)
    return coarse, best[0], cycles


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

        # Find the 800 MHz code of this sample and measure every output there
        coarse, fine, (period, duties) = find_code(ring, 1e-6 / TARGET_MHZ)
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
