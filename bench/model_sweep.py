#!/usr/bin/env python3
"""Model cold-lock sweeps"""

import argparse
import datetime
import json
import math
import subprocess
import sys
import time as clock
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402
from model import ModelError  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
INTERVALS = 2
INTERVAL_STEPS = 20
RANGE_MHZ = (75.0, 100.0)
RANGE_STEP_MHZ = 1.0
RUN_CYCLES = 600
START_PHASES = 8
LOCK_LIMIT_US = 4.0
INJECTION_LIMIT = 1 / 8

# Values of state_t in the logic
STATE_SAR = 1
STATE_INJECT = 2


def say(message):
    print(f"model_sweep: {message}", flush=True)


# Period grids

def coarse_position(base_ps, period_ps):
    """Coarse code plus the share of the interval to the next code at which a period lies on the ladder."""
    base = np.asarray(base_ps, dtype=float)
    if base.size < 2 or np.any(np.diff(base) <= 0):
        raise ModelError("sweep: the coarse ladder does not rise with the code")
    if not base[0] <= period_ps <= base[-1]:
        raise ModelError(f"sweep: {period_ps:.1f} ps lies off the coarse ladder "
                         f"({base[0]:.1f} to {base[-1]:.1f} ps)")
    return float(np.interp(period_ps, base, np.arange(base.size)))


def interval_grid(base_ps, fast_ps, slow_ps, intervals=INTERVALS, steps=INTERVAL_STEPS):
    """(position, target period in ps) over whole coarse intervals in 1/steps steps.

    The grid is centred on the middle of the coarse positions of fast_ps and
    slow_ps, so as much of it as the intervals allow lies between them.
    """
    if intervals < 1 or steps < 1:
        raise ModelError("sweep: the interval grid needs at least one interval and one step")
    if not fast_ps < slow_ps:
        raise ModelError(f"sweep: {fast_ps:.1f} ps is not faster than {slow_ps:.1f} ps")
    middle = (coarse_position(base_ps, fast_ps) + coarse_position(base_ps, slow_ps)) / 2
    last = len(base_ps) - 1
    start = min(max(middle - intervals / 2, 0.0), last - intervals)
    if start < 0:
        raise ModelError(f"sweep: the ladder holds fewer than {intervals} coarse intervals")
    positions = start + np.arange(intervals * steps + 1) / steps
    periods = np.interp(positions, np.arange(len(base_ps)), base_ps)
    return [(float(x), float(p)) for x, p in zip(positions, periods)]


def frequency_grid(low_mhz=RANGE_MHZ[0], high_mhz=RANGE_MHZ[1], step_mhz=RANGE_STEP_MHZ):
    """Reference frequencies in MHz from low to high, both included."""
    if not 0 < low_mhz < high_mhz or step_mhz <= 0:
        raise ModelError(f"sweep: no frequency grid from {low_mhz} to {high_mhz} MHz in {step_mhz} MHz steps")
    count = int(round((high_mhz - low_mhz) / step_mhz))
    if not math.isclose(low_mhz + count * step_mhz, high_mhz, abs_tol=1e-9):
        raise ModelError(f"sweep: {step_mhz} MHz steps do not reach {high_mhz} MHz from {low_mhz} MHz")
    return [low_mhz + index * step_mhz for index in range(count + 1)]


def schedule(period_ns, first_ns=model.REF_FIRST_NS):
    """Reset release, then CTRL.run written mid-cycle once the reset synchroniser has let go."""
    write = model.edge_after(first_ns, model.RESET_RELEASE_NS, period_ns) + 2.5 * period_ns
    return [(0.0, "rst_n", 0), (model.RESET_RELEASE_NS, "rst_n", 1),
            (write, "write", model.ADDR_CTRL, model.CTRL_RUN | model.CTRL_F2)]


# Events of tb_model

@dataclass
class Events:
    """Injected edges (own, release), state changes and carries of one run, times in ns."""

    injections: list = field(default_factory=list)
    states: list = field(default_factory=list)
    carries: list = field(default_factory=list)
    end_ns: float = None


def read_events(path):
    """Parse the events file that tb_model writes with +sweep_events, refusing a garbled or cut one."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read the sweep events {path} ({error})") from None
    events = Events()
    sizes = {"inject": 2, "state": 2, "carry": 2, "end": 1}
    for number, line in enumerate(lines, 1):
        cells = line.split()
        if not cells:
            continue
        kind = cells[0]
        # An unknown state before reset prints as x
        if kind == "state" and len(cells) == 3 and cells[2].lower() in ("x", "z"):
            cells[2] = "-1"
        try:
            values = [float(cell) for cell in cells[1:]]
        except ValueError:
            raise ModelError(f"{path} line {number} is garbled: {line!r}") from None
        if kind not in sizes or len(values) != sizes[kind] or not all(map(math.isfinite, values)):
            raise ModelError(f"{path} line {number} is garbled: {line!r}")
        if events.end_ns is not None:
            raise ModelError(f"{path} line {number} follows the closing line")
        if kind == "inject":
            events.injections.append((values[0], values[1]))
        elif kind == "state":
            events.states.append((values[0], int(values[1])))
        elif kind == "carry":
            if values[1] not in (1, -1):
                raise ModelError(f"{path} line {number}: a carry goes up (1) or down (-1): {line!r}")
            events.carries.append((values[0], int(values[1])))
        else:
            events.end_ns = values[0]
    if events.end_ns is None:
        raise ModelError(f"{path} has no closing line, so the model run did not finish")
    return events


# One start

@dataclass
class Start:
    """Cold start of the model at one reference period and start phase.

    The first reference edge comes phase eighths of a reference period after
    REF_FIRST_NS.
    """

    sweep: str
    name: str
    ref_period_ps: float
    phase: int = 0
    position: float = None
    lock_us: float = None
    search_end_ns: float = None
    first_window: str = "none"
    first_offset: float = None
    entry_carries: int = 0
    cal_fail: bool = False
    assertions: int = 0
    assertion_text: str = ""
    final_code: list = None
    reasons: list = field(default_factory=list)

    @property
    def ref_mhz(self):
        return 1e6 / self.ref_period_ps

    @property
    def target_ps(self):
        return self.ref_period_ps / 8

    @property
    def run_name(self):
        return f"{self.name}_p{self.phase}"

    @property
    def first_ns(self):
        return model.REF_FIRST_NS + self.phase * self.ref_period_ps / 1000 / START_PHASES


def search_end(events):
    """Time at which the logic first went from the search to injected operation, or None."""
    for (_, before), (at, after) in zip(events.states, events.states[1:]):
        if before == STATE_SAR and after == STATE_INJECT:
            return at
    return None


def first_injection(trace, events, after_ns, target_ps):
    """Outcome of the first window after a time, and the injected edge's offset from the own edge in T.

    The outcome is "injected", "timed out" or "none" (no window opened).
    """
    windows = [frame for frame in trace.frames if frame[0] >= after_ns]
    if not windows:
        return "none", None
    start, own, by_reference = windows[0]
    if not by_reference:
        return "timed out", None
    match = [release for own_ns, release in events.injections if abs(own_ns - own) < 1e-6]
    if len(match) != 1:
        raise ModelError(f"sweep: {len(match)} injected edges match the window of the frame from {start:.3f} ns")
    return "injected", (match[0] - own) * 1000.0 / target_ps


def entry_carries(events, after_ns, lock_ns):
    """Carries of the integrator from a time to the lock that holds, or to the run's end."""
    until = lock_ns if lock_ns is not None else math.inf
    return sum(1 for at, _ in events.carries if after_ns <= at < until)


REASONS = ("model assertion failed", "cal_fail raised", "no lock held to the end",
           "lock later than 4 µs", "no handover from the search", "no window after the search",
           "first window timed out", "first injection outside ±T/8", "carry before lock")


def failures(start):
    """Reasons why a start fails, each one of REASONS, empty when it passes."""
    reasons = []
    if start.assertions:
        reasons.append(REASONS[0])
    if start.cal_fail:
        reasons.append(REASONS[1])
    if start.lock_us is None:
        reasons.append(REASONS[2])
    elif start.lock_us > LOCK_LIMIT_US:
        reasons.append(REASONS[3])
    if start.search_end_ns is None:
        reasons.append(REASONS[4])
    elif start.first_window == "none":
        reasons.append(REASONS[5])
    elif start.first_window == "timed out":
        reasons.append(REASONS[6])
    elif abs(start.first_offset) > INJECTION_LIMIT:
        reasons.append(REASONS[7])
    if start.entry_carries:
        reasons.append(REASONS[8])
    return reasons


def judge(start, trace, events, log_text=""):
    """Fill a start's figures and reasons from its trace and events."""
    start.lock_us = model.cold_lock_time(trace)
    held = trace.held_from("lock")
    start.cal_fail = any(level for _, level in trace.flags.get("cal_fail", []))
    start.assertions = trace.assertions
    if trace.assertions:
        errors = [line.strip() for line in log_text.splitlines()
                  if "aramdll_model:" in line and "ERROR" in line.upper()]
        start.assertion_text = "; ".join(errors[:2])
    start.final_code = list(trace.codes[-1][1:]) if trace.codes else None
    start.search_end_ns = search_end(events)
    if start.search_end_ns is not None:
        start.first_window, start.first_offset = first_injection(trace, events, start.search_end_ns,
                                                                 start.target_ps)
        start.entry_carries = entry_carries(events, start.search_end_ns, held)
    start.reasons = failures(start)
    return start


def run_start(vvp, fit, folder, start):
    """Cold start for RUN_CYCLES reference cycles; a run that cannot be read raises."""
    folder = Path(folder).resolve()
    period_ns = start.ref_period_ps / 1000
    events_path = folder / f"{start.run_name}.events"
    events_path.unlink(missing_ok=True)
    trace = model.run_model(vvp, fit, folder, start.run_name, schedule(period_ns, start.first_ns),
                            RUN_CYCLES * period_ns, check_assertions=False,
                            ref_period_ps=f"{start.ref_period_ps:.3f}",
                            ref_first_ps=f"{start.first_ns * 1000:.1f}", sweep_events=str(events_path))
    events = read_events(events_path)
    log = folder / f"{start.run_name}.log"
    judge(start, trace, events, log.read_text(errors="replace") if log.is_file() else "")
    return start


def describe(start, corner):
    lock = f"lock {start.lock_us:.3f} us" if start.lock_us is not None else "no lock"
    offset = f"{start.first_offset:+.3f} T" if start.first_offset is not None else start.first_window
    verdict = "PASS" if not start.reasons else "FAIL: " + ", ".join(start.reasons)
    return (f"{corner} {start.sweep} {start.run_name}: {start.ref_mhz:.3f} MHz, {lock}, first injection {offset}, "
            f"carries {start.entry_carries}, cal_fail {int(start.cal_fail)}, code {start.final_code}, {verdict}")


# Corner run

def commit():
    """Short commit of the working tree, marked dirty when it holds changes."""
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True)
    except OSError:
        return "unknown (no git)"
    return result.stdout.strip() if result.returncode == 0 else "unknown (not a git tree)"


def plan(fit):
    """Starts of both sweeps from a corner's fit, every start phase at each reference period."""
    starts = []
    fast, slow = (1e6 / mhz / 8 for mhz in (RANGE_MHZ[1], RANGE_MHZ[0]))
    for index, (position, target) in enumerate(interval_grid(fit.base_ps, fast, slow)):
        starts += [Start("interval", f"interval_{index:02d}", 8 * target, phase, position)
                   for phase in range(START_PHASES)]
    for mhz in frequency_grid():
        position = coarse_position(fit.base_ps, 1e6 / mhz / 8)
        starts += [Start("range", f"range_{mhz:05.1f}MHz", 1e6 / mhz, phase, position)
                   for phase in range(START_PHASES)]
    return starts


def run_corner(corner, fit_path, folder):
    """Every start of both sweeps with the corner's own fit; returns the results to save."""
    fit = model.read_fit(fit_path)
    if fit.corner != corner:
        raise ModelError(f"sweep: the fit {fit_path} is for corner {fit.corner}, not {corner}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vvp = model.build_model(folder)
    starts = plan(fit)
    say(f"corner {corner}: {len(starts)} starts, fit {fit_path}")
    begin = clock.time()
    for start in starts:
        run_start(vvp, fit, folder, start)
        say(describe(start, corner))
    seconds = clock.time() - begin
    failed = sum(1 for start in starts if start.reasons)
    say(f"corner {corner}: {failed} of {len(starts)} starts fail, {seconds:.0f} s")
    return {"corner": corner, "fit": str(Path(fit_path).resolve()), "seconds": round(seconds),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "commit": commit(), "starts": [asdict(start) for start in starts]}


# Results page

def load_results(path):
    """Read one corner's results, refusing a file with a missing field or a start that does not add up."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the sweep results {path} ({error})") from None
    for key in ("corner", "fit", "seconds", "date", "commit", "starts"):
        if key not in data:
            raise ModelError(f"{path} gives no {key}")
    starts = []
    for row in data["starts"]:
        try:
            starts.append(Start(**row))
        except TypeError as error:
            raise ModelError(f"{path}: a start cannot be read ({error})") from None
    if not starts:
        raise ModelError(f"{path} holds no start")
    for start in starts:
        if start.reasons != failures(start):
            raise ModelError(f"{path}: the reasons of {start.run_name} do not follow from its figures")
    data["starts"] = starts
    return data


def group(starts):
    """Starts by point (sweep and name), in the order of the sweep."""
    points = {}
    for start in starts:
        points.setdefault((start.sweep, start.name), []).append(start)
    return points


def worst(starts):
    """Worst figures over starts: lock time (None if one has no lock), offset and counts."""
    locks = [start.lock_us for start in starts]
    offsets = [start.first_offset for start in starts if start.first_offset is not None]
    return {
        "lock": None if any(value is None for value in locks) else max(locks),
        "offset": max(offsets, key=abs) if offsets else None,
        "carries": sum(1 for start in starts if start.entry_carries),
        "cal_fail": sum(1 for start in starts if start.cal_fail),
        "failed": sum(1 for start in starts if start.reasons),
    }


def reason_summary(starts):
    """Each reason of a point with the number of its starts that show it."""
    total = len(starts)
    parts = []
    for reason in REASONS:
        count = sum(1 for start in starts if reason in start.reasons)
        if count:
            parts.append(f"{reason} ({count} of {total})")
    return ", ".join(parts)


def lock_text(value):
    return "no lock" if value is None else f"{value:.3f}"


def offset_text(value):
    return "none" if value is None else f"{value:+.3f}"


def corner_summary(data):
    """One sentence with the number of failing points and of points that show each reason."""
    points = group(data["starts"])
    failing = [starts for starts in points.values() if any(start.reasons for start in starts)]
    if not failing:
        return f"At {data['corner']} all {len(points)} points pass."
    counts = []
    for reason in REASONS:
        count = sum(1 for starts in failing if any(reason in start.reasons for start in starts))
        if count:
            counts.append(f"{reason} at {count}")
    return (f"At {data['corner']} {len(failing)} of the {len(points)} points fail "
            f"({', '.join(counts)}).")


def corner_section(data):
    lines = [f"### {data['corner']}", "", corner_summary(data), ""]
    lines += ["| Sweep | Points | Reference (MHz) | Worst cold lock (µs) | Largest first-injection offset (T) | "
              "Starts with a carry | Starts with cal_fail | Failing starts | Failing points |",
              "|---|---|---|---|---|---|---|---|---|"]
    points = group(data["starts"])
    for sweep in ("interval", "range"):
        starts = [start for start in data["starts"] if start.sweep == sweep]
        if not starts:
            continue
        names = [key for key in points if key[0] == sweep]
        figures = worst(starts)
        failing = sum(1 for key in names if any(start.reasons for start in points[key]))
        low, high = min(start.ref_mhz for start in starts), max(start.ref_mhz for start in starts)
        lines.append(f"| {sweep} | {len(names)} | {low:.2f} to {high:.2f} | {lock_text(figures['lock'])} | "
                     f"{offset_text(figures['offset'])} | {figures['carries']} | {figures['cal_fail']} | "
                     f"{figures['failed']} of {len(starts)} | {failing} |")
    lines.append("")
    failing = [(key, starts) for key, starts in points.items() if any(start.reasons for start in starts)]
    if failing:
        lines += ["| Point | Reference (MHz) | Coarse position | Worst cold lock (µs) | "
                  "Largest first-injection offset (T) | Reasons (starts) |",
                  "|---|---|---|---|---|---|"]
        for (_, name), starts in failing:
            figures = worst(starts)
            lines.append(f"| {name} | {starts[0].ref_mhz:.3f} | {starts[0].position:.2f} | "
                         f"{lock_text(figures['lock'])} | {offset_text(figures['offset'])} | "
                         f"{reason_summary(starts)} |")
    else:
        lines.append("Every point passes at every start phase.")
    lines += ["", f"Run: `make model-sweep` on {data['date']} at commit {data['commit']}, corner "
              f"{data['corner']}, with the model fitted from the schematic blocks by the model bench at that "
              f"corner in the same run ({data['seconds']} s of sweep).", ""]
    return lines


PAGE_HEAD = """# Model cold-lock sweeps

This page is written by `make model-sweep` (bench/model_sweep.py) from the results of its last run.

The sweeps start the real-number model cold, from reset release, at many reference periods, so that the code search meets targets at every place on the coarse ladder and over the whole reference range. At each corner the model bench fits the model from the schematic blocks, and every start at that corner uses that fit.

## Sweeps

The interval sweep moves the target period (the reference period divided by 8) across two coarse intervals of the fitted ladder in steps of 1/20 of an interval, 41 points. An interval is the period step from one coarse code to the next at fine code 0, so the coarse position in the tables counts codes. The two intervals are centred on the middle of the reference range, and where they are wider than the range some points lie outside 75 to 100 MHz. The range sweep runs the reference from 75 to 100 MHz in 1 MHz steps, 26 points.

Each point is started at 8 phases, with the first reference edge 5 ns after time zero plus 0 to 7 eighths of a reference period. Reset is released at 12 ns, CTRL.run is written, and the run lasts 600 reference cycles. A start passes when all of these hold:

- lock is set within 4 µs of reset release and held to the end of the run,
- cal_fail is never raised and no model assertion fails,
- the first window after the search is closed by the reference, and the injected edge lies within ±T/8 of the ring's own edge at osc, where T is the target period,
- the integrator does not carry between the end of the search and the lock that holds.

The first-injection offset is the injected edge at osc minus the time at which the ring's own edge would have come, as a share of T, so it is negative when the reference comes first. A point fails when one of its starts fails. The 4 µs limit is applied at every reference frequency, although the cold_lock row of sign-off is taken at 100 MHz. Points outside 75 to 100 MHz are judged the same way.

## Running the sweeps

Run `make -j3 model-sweep` from the project root, which takes one core for each corner. At each corner it runs the model bench through signoff into build/model-sweep/CORNER/signoff, sweeps with the fit that the bench wrote there, and saves the results in build/model-sweep/CORNER/sweep.json. It then writes this page, and exits with an error when a point fails or a run cannot be read. `make model-sweep-test` runs the tests of the sweep code. CI does not run the sweeps.

## What the sweeps leave out

The sweeps run the model alone, at the three corners of sign-off with each corner's own supply and temperature, and without mismatch. No transistor run checks a point. Every start is a cold start from reset with CTRL.run written once, so standby wakes, relocks, supply ramps and a reference that drifts or jitters are not covered. The window and tracking rules are those of the model at the commit named with each corner.

## Results
"""


def write_page(results, path):
    lines = PAGE_HEAD.splitlines() + [""]
    for data in results:
        lines += corner_section(data)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")


# Command line

def main():
    parser = argparse.ArgumentParser(description="Cold-lock sweeps of the real-number model")
    commands = parser.add_subparsers(dest="command", required=True)
    corner = commands.add_parser("corner", help="sweep one corner with that corner's fit")
    corner.add_argument("--corner", required=True, choices=CORNERS)
    corner.add_argument("--fit", required=True, type=Path)
    corner.add_argument("--dir", required=True, type=Path)
    page = commands.add_parser("page", help="write the results page from every corner's results")
    page.add_argument("--out", required=True, type=Path)
    page.add_argument("results", nargs="+", type=Path)
    arguments = parser.parse_args()

    try:
        if arguments.command == "corner":
            data = run_corner(arguments.corner, arguments.fit, arguments.dir)
            out = arguments.dir / "sweep.json"
            out.write_text(json.dumps(data, indent=1) + "\n")
            say(f"results written to {out}")
            return 0

        results = [load_results(path) for path in arguments.results]
        corners = [data["corner"] for data in results]
        if sorted(corners) != sorted(CORNERS):
            raise ModelError(f"sweep: results for {', '.join(corners)}, but the page needs {', '.join(CORNERS)}")
        results.sort(key=lambda data: CORNERS.index(data["corner"]))
        write_page(results, arguments.out)
        say(f"page written to {arguments.out}")
        failed = sum(1 for data in results for start in data["starts"] if start.reasons)
        if failed:
            say(f"{failed} starts fail")
            return 1
        return 0
    except ModelError as error:
        print(f"model_sweep: FAILED: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
