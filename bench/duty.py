#!/usr/bin/env python3
"""Ring and output buffer duty cycle at the loop's lock code for a 100 MHz reference.

The code is the one that the logic's search ends on: the coarse search keeps
the slowest coarse code whose fine code 16 still counts 33 ring periods in four
reference cycles, and the fine code is the one nearest an eighth of the
reference period, with the search's move to the next coarse code when that
fine code lies within 16 of the top. A run with mismatch also measures the
same code without mismatch and prints that nominal duty beside the sample's.
"""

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
# The logic's coarse search: a trial at fine SEARCH_FINE is kept when it counts
# SEARCH_COUNT ring periods over SEARCH_WINDOW reference cycles (doc/logic.md, Cold start)
REF_EDGES = 8
SEARCH_FINE = 16
SEARCH_COUNT = 33
SEARCH_WINDOW = 4
# The search moves one coarse code up, at most twice, when the fine code ends
# within FINE_END_MARGIN of the top
FINE_END_MARGIN = 16
SEARCH_REPEATS = 2
# The mismatch switch of the kit's models in the header of a sample
MISMATCH_ON = ".param MC_MM_SWITCH=1"
MISMATCH_OFF = ".param MC_MM_SWITCH=0"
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


def deck_text(vdd, header=None):
    """Return the deck of the open ring with its buffers and the pad load."""
    return ring_deck("Duty cycle of the open ring and output buffer", vdd, BLOCK_FILES, [
        "* Output buffer into the rated pad load",
        "xout clk clk_out vdd vss outbuf",
        "cpad clk_out vss 0.5p",
        "",
        "* Other ring buffer load, estimated as 15 fF of the div8 clock input",
        "cload_clk clk vss 15f",
        "ccw_clk clk vss {60*0.2f*sw_fox_cap}  $ 60 um of metal 2 to div8 and outbuf",
    ], header)


def nominal_header(header, work):
    """Write a copy of a sample's header with the mismatch switched off and return its path."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the header {header} ({error})") from None
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip() == MISMATCH_ON]
    if len(found) != 1:
        raise MeasurementError(f"the header {header} holds {len(found)} lines '{MISMATCH_ON}', "
                               "so the nominal run cannot switch the mismatch off")
    lines[found[0]] = MISMATCH_OFF
    path = work / "header_nominal.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


class Ring:
    """One ngspice process that holds one mismatch sample across every run."""

    def __init__(self, work, vdd, name="duty", header=None):
        self.vdd = vdd
        self.session = Session(work, name, deck_text(vdd, header), vdd)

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


def search_coarse(ring, target):
    """Return (coarse code of the logic's search, {coarse: period at SEARCH_FINE}).

    A trial is kept while its period at SEARCH_FINE is at most SEARCH_WINDOW
    reference cycles over SEARCH_COUNT, and the periods grow with the coarse
    code, so the search keeps the slowest such code, or coarse 0 if none is.
    """
    limit = SEARCH_WINDOW * REF_EDGES * target / SEARCH_COUNT
    periods, guess, coarse = {}, None, 0
    # Size each run from the code below. The next coarse code is slower
    # than the last by less than NEXT_COARSE_SLOWER.
    for code in range(COARSE_CODES):
        periods[code] = ring.period(code, SEARCH_FINE, guess)
        if periods[code] > limit:
            break
        coarse, guess = code, NEXT_COARSE_SLOWER * periods[code]
    else:
        raise MeasurementError(f"every coarse code counts {SEARCH_COUNT} periods at fine {SEARCH_FINE}, "
                               f"so the search would end past the line")
    print(f"duty: the coarse search keeps coarse {coarse}, whose fine {SEARCH_FINE} runs at "
          f"{1e-6 / periods[coarse]:.1f} MHz against {1e-6 / limit:.1f} MHz", flush=True)
    return coarse, periods


def fine_crossing(ring, coarse, low, high, target):
    """Return (fine, measured cycles) of the code of coarse nearest target between two fine points.

    low and high are (fine, period) points on either side of target. The fine
    code is found by regula falsi. The first guess from the points is rarely
    close, so it runs short, and every later one runs as the final run.
    """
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
    return best[0], cycles


def fine_points(ring, coarse, known, target):
    """Return the fine points (low, high) of coarse that bracket target, or None past its range.

    known holds the period at SEARCH_FINE when it was measured. None means that
    the whole fine range is slower than target.
    """
    start = known if known is not None else ring.period(coarse, SEARCH_FINE, GUESS_MARGIN * target)
    if start >= target:
        fast = ring.period(coarse, 0, GUESS_MARGIN * start)
        return None if fast > target else ((0, fast), (SEARCH_FINE, start))
    return (SEARCH_FINE, start), (FINE_MAX, ring.period(coarse, FINE_MAX, NEXT_COARSE_SLOWER * start))


def find_code(ring, target):
    """Return (coarse, fine, measured cycles) of the code that the logic's search ends on.

    The coarse code is search_coarse's, the fine code the one nearest target.
    When that fine code lies within FINE_END_MARGIN of the top, or the whole
    fine range is faster than target, the search moves one coarse code up, at
    most SEARCH_REPEATS times, and ends at the code found before a move whose
    code cannot reach target. A move down cannot happen: the kept code runs
    faster than target at SEARCH_FINE, and coarse 0 has no code below.
    """
    coarse, periods = search_coarse(ring, target)
    points = fine_points(ring, coarse, periods.get(coarse), target)
    if points is None:
        raise MeasurementError(f"coarse code {coarse} starts below {1e-6 / target:g} MHz")
    found = None
    for repeat in range(SEARCH_REPEATS + 1):
        low, high = points
        if high[1] >= target:
            found = (coarse,) + fine_crossing(ring, coarse, low, high, target)
            if found[1] <= FINE_MAX - FINE_END_MARGIN:
                return found
        if repeat == SEARCH_REPEATS or coarse + 1 == COARSE_CODES:
            break
        points = fine_points(ring, coarse + 1, periods.get(coarse + 1), target)
        if points is None:
            break
        coarse += 1
        print(f"duty: the fine code lies within {FINE_END_MARGIN} of the top, "
              f"so the search moves to coarse {coarse}", flush=True)
    if found is None:
        raise MeasurementError(f"no code of coarse {coarse} or below is as slow as {1e-6 / target:g} MHz")
    print(f"duty: the search ends at ({found[0]}, {found[1]}), whose coarse code it found before the move",
          flush=True)
    return found


def nominal_duties(work, vdd, coarse, fine, target):
    """Return the measured cycles of code (coarse, fine) without mismatch, or None without a header."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        return None
    ring = Ring(work, vdd, "duty_nominal", nominal_header(header, work))
    try:
        return ring.measure(coarse, fine, target)
    finally:
        ring.close()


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
    target = 1e-6 / TARGET_MHZ
    ring = None
    try:
        ring = Ring(work, vdd)

        # Find this sample's lock code and measure every output there, then
        # the same code without mismatch
        coarse, fine, (period, duties) = find_code(ring, target)
        ring.close()
        runs = ring.runs
        nominal = nominal_duties(work, vdd, coarse, fine, target) if seed else None
    except MeasurementError as error:
        print(f"duty: FAILED: {error}", file=sys.stderr)
        return 1
    finally:
        if ring is not None:
            ring.close()
    print(f"duty: {runs + (nominal is not None)} runs in {time.time() - start:.0f} s", flush=True)
    if nominal is None:
        print("duty: no mismatch in this run, so its duty is the nominal one", flush=True)
        nominal = (period, duties)

    figures = {
        "lock_coarse": coarse,
        "lock_fine": fine,
        "freq_mhz": 1e-6 / period,
        "ring_duty_pct": float(np.mean(duties["osc"])),
        "ringbuf_duty_pct": float(np.mean(duties["clk"])),
        "duty_mean_pct": float(np.mean(duties["clk_out"])),
        "duty_min_pct": float(np.min(duties["clk_out"])),
        "duty_max_pct": float(np.max(duties["clk_out"])),
        "nominal_freq_mhz": 1e-6 / nominal[0],
        "nominal_ring_duty_pct": float(np.mean(nominal[1]["osc"])),
        "nominal_ringbuf_duty_pct": float(np.mean(nominal[1]["clk"])),
        "nominal_duty_pct": float(np.mean(nominal[1]["clk_out"])),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
