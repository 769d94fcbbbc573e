#!/usr/bin/env python3
"""Injection window bench"""

import argparse
import contextlib
import os
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "scripts"))

import line_tuning  # noqa: E402
import waveform  # noqa: E402
from waveform import WaveformError  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = f"{PDK_ROOT}/sky130A/libs.tech/combined"
CELL_LIBRARY = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BLOCK_FILES = ["analog/coarse_line.sp", "analog/fine_stage.sp", "analog/dcdl.sp",
               "analog/inj_mux.sp", "analog/ringbuf.sp", "analog/div8.sp"]
BODY = ROOT / "bench" / "window.sp"

# Corners of the specification: process, supply, temperature, resistors and capacitors
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom", "nom"),
    "ss_hot": ("ss", 1.71, 105, "high", "high"),
    "ff_cold": ("ff", 1.89, -40, "low", "low"),
}
RESCAP = {"nom": "typical", "high": "high", "low": "low"}

TARGET_PERIOD_PS = 1250.0
FIRST_EDGE_NS = 6.0
RUN_REQUEST_NS = 1.5
EDGE_PS = 300.0
EARLY_SHARE = 0.1
LATE_SHARE = 0.2
MISSING_EDGE = 3
FRAMES_AFTER = 2
WAVES = ["v(ref)", "v(osc)", "v(tap)", "v(gate)", "v(injected)"]


class WindowError(Exception):
    """A run or a measurement of the window bench cannot give a figure."""


def say(message):
    print(f"window: {message}", flush=True)


# Models and blocks

def corner_header(corner, folder):
    """Write the kit models of a corner and the block includes, return both paths."""
    if corner not in CORNERS:
        raise WindowError(f"unknown corner {corner!r}")
    process, vdd, temp, res, cap = CORNERS[corner]
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    parts = [f"continuous/parameters_fet_{process}", f"continuous/parameters_res_{res}",
             f"continuous/parameters_cap_{cap}", "continuous/models_global", "continuous/models_fet",
             "continuous/models_bjt", "continuous/models_diodes", "continuous/models_resistors",
             "continuous/models_capacitors", f"corners/{process}", f"corners/{process}/specialized_cells",
             f"rescap/{rescap}", f"rescap/{rescap}__lin"]
    lines = [f"* Models at {corner}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {KIT}/{part}.spice" for part in parts]
    lines += [f".temp {temp}", f".param vdd={vdd}", ""]
    header = folder / "header.sp"
    header.write_text("\n".join(lines))
    netlist = folder / "blocks.sp"
    netlist.write_text("* Blocks\n" + "\n".join(f".include {ROOT / name}" for name in BLOCK_FILES) + "\n")
    return header, netlist, vdd


@contextlib.contextmanager
def signoff_files(header, netlist):
    """Point the line_tuning deck writer at these model and block files."""
    saved = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    os.environ["SIGNOFF_HEADER"] = str(header)
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    try:
        yield
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


# Code nearest the target period

def fine_between(low, high, target):
    """Fine code at target between two (fine, period) points, linear in period, clipped to the line."""
    (fine_a, period_a), (fine_b, period_b) = low, high
    if period_a == period_b:
        raise WindowError(f"fine codes {fine_a} and {fine_b} give the same period")
    fine = fine_a + (target - period_a) * (fine_b - fine_a) / (period_b - period_a)
    return int(min(line_tuning.FINE_MAX, max(0, round(fine))))


def find_code(folder, header, netlist, vdd, target_ps=TARGET_PERIOD_PS):
    """Band code nearest the target period from short open-ring runs at this corner."""
    try:
        with signoff_files(header, netlist):
            ends = [(c, f) for c in line_tuning.BAND_COARSE for f in (0, line_tuning.FINE_MAX)]
            measured = line_tuning.simulate(ends, vdd, folder, "ends")
            periods = {c: (measured[(c, 0)][0], measured[(c, line_tuning.FINE_MAX)][0])
                       for c in line_tuning.BAND_COARSE}
            (coarse, fine) = line_tuning.target_code(periods, 1e6 / target_ps)
            first = line_tuning.simulate([(coarse, fine)], vdd, folder, "first")[(coarse, fine)][0]
    except line_tuning.MeasurementError as error:
        raise WindowError(f"open ring: {error}") from error

    # One secant step from the nearer fine end
    end = 0 if first > target_ps * 1e-12 else line_tuning.FINE_MAX
    end_period = periods[coarse][0 if end == 0 else 1]
    better = fine_between((end, end_period * 1e12), (fine, first * 1e12), target_ps)
    if better == fine or better == end:
        return (coarse, fine), first * 1e12
    try:
        with signoff_files(header, netlist):
            second = line_tuning.simulate([(coarse, better)], vdd, folder, "second")[(coarse, better)][0]
    except line_tuning.MeasurementError as error:
        raise WindowError(f"open ring: {error}") from error
    if abs(second * 1e12 - target_ps) < abs(first * 1e12 - target_ps):
        return (coarse, better), second * 1e12
    return (coarse, fine), first * 1e12


# Decks

def reference_source(edges_ns, high_ns, stuck=None):
    """PWL of 300 ps reference edges, high for high_ns, or held high over stuck = (from, to)."""
    points = [(0.0, 0)]
    ramp = EDGE_PS / 1000
    for edge in edges_ns:
        if stuck and stuck[0] < edge < stuck[1]:
            continue
        fall = edge + ramp + high_ns
        if stuck and edge < stuck[1] and fall > stuck[0]:
            fall = max(fall, stuck[1])
        if points[-1][0] >= edge:
            raise WindowError(f"reference edge at {edge:.3f} ns overlaps the pulse before it")
        points += [(edge, 0), (edge + ramp, 1), (fall, 1), (fall + ramp, 0)]
    text = " ".join(f"{t:.4f}n {'{vdd}' if level else '0'}" for t, level in points)
    return f"vref ref_src 0 pwl({text})"


def deck_text(includes, code, reference, stop_ns, waves):
    """Window deck: models and blocks, the bench body, the reference and one transient."""
    coarse, fine = code
    lines = ["* Injection window bench"]
    lines += includes
    lines += [f".include {CELL_LIBRARY}", f".param coarse={coarse}", f".param fine={fine}",
              ".option method=trap", f".include {BODY}", "", "* Reference", reference, "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran 2p {stop_ns:.3f}n 0 10p",
              f"wrdata {waves} {' '.join(WAVES)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(folder, tag, text):
    """Run one deck and return its waves."""
    waves = folder / f"{tag}.dat"
    waves.unlink(missing_ok=True)
    deck = folder / f"{tag}.sp"
    deck.write_text(text.replace("WAVES_FILE", waves.name))
    log = folder / f"{tag}.log"
    start = clock.time()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    say(f"{tag}: ngspice took {clock.time() - start:.0f} s")
    bad = [line for line in log.read_text(errors="replace").splitlines()
           if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        raise WindowError(f"{tag}: ngspice failed (exit {result.returncode}): " + "; ".join(bad[:3])
                          + f", see {log}")
    return read_waves(waves)


def read_waves(path):
    """Waves of one wrdata file, refusing a missing or garbled one."""
    try:
        waves = waveform.read_wrdata(path)
    except WaveformError as error:
        raise WindowError(str(error)) from error
    missing = [name for name in WAVES if name.lower() not in {key.lower() for key in waves}]
    if missing:
        raise WindowError(f"{path}: no {', '.join(missing)}")
    return waves


def start_deck(run_deck_for, includes, code):
    """One reference edge long after the run request, then none."""
    reference = reference_source([FIRST_EDGE_NS], 4.0)
    return run_deck_for("start", deck_text(includes, code, reference, FIRST_EDGE_NS + 22.0, "WAVES_FILE"))


def inject_deck(run_deck_for, includes, code, second_ns):
    """The restart edge, a second edge that the window injects, then none."""
    reference = reference_source([FIRST_EDGE_NS, second_ns], 4.0)
    return run_deck_for("inject", deck_text(includes, code, reference, second_ns + 11.0, "WAVES_FILE"))


# Measurements

def edges(waves, name, edge, vdd):
    try:
        return waveform.crossings(waves["time"], waves[name], vdd / 2, edge, name=name)
    except WaveformError as error:
        raise WindowError(str(error)) from error


def ring_period(osc_rises):
    """Median osc period of at least four edges."""
    osc_rises = np.asarray(osc_rises, dtype=float)
    if osc_rises.size < 4:
        raise WindowError(f"{osc_rises.size} osc edges, at least 4 are needed for the period")
    periods = np.diff(osc_rises)
    if np.any(periods <= 0):
        raise WindowError("osc edges are not increasing")
    return float(np.median(periods))


def tap_lead(osc_rises, tap_falls, period):
    """Median time from a tap fall to the osc rise that follows it within half a period."""
    leads = []
    for rise in osc_rises:
        falls = tap_falls[(tap_falls < rise) & (tap_falls > rise - period / 2)]
        if falls.size:
            leads.append(rise - falls[-1])
    if len(leads) < 3:
        raise WindowError("no tap fall precedes most osc edges")
    return float(np.median(leads))


def frame_taps(tap_falls, frame_start, period):
    """Tap falls of the frame that starts at frame_start.

    A tap fall less than half a period after the frame start belongs to the
    frame before: it is the own edge that an early injected edge pre-empted.
    """
    taps = np.asarray(tap_falls, dtype=float)
    return taps[taps > frame_start + period / 2]


def held_edge(osc_rises, tap_falls, frame_start, lead, period):
    """Time the own eighth edge after frame_start is held past its own time, in s.

    The held edge is the eighth tap fall of the frame that the osc rise at
    frame_start starts, its own time at osc is that fall plus lead, and it is
    let go at the next osc rise.
    """
    taps = frame_taps(tap_falls, frame_start, period)
    if taps.size < 8:
        raise WindowError(f"{taps.size} tap falls after the frame start at {frame_start * 1e9:.3f} ns, 8 are needed")
    own = taps[7]
    released = np.asarray(osc_rises, dtype=float)
    released = released[released > own]
    if not released.size:
        raise WindowError(f"osc never rose after the held edge at {own * 1e9:.3f} ns")
    return float(released[0] - own - lead)


def shortest_pulse(osc_rises, osc_falls, start, stop):
    """Shortest high or low osc pulse that lies whole between start and stop, in s."""
    rises = np.asarray(osc_rises, dtype=float)
    falls = np.asarray(osc_falls, dtype=float)
    changes = sorted([(t, 1) for t in rises if start <= t <= stop] + [(t, 0) for t in falls if start <= t <= stop])
    if len(changes) < 3:
        raise WindowError(f"{len(changes)} osc edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                          "at least 3 are needed")
    for (_, first), (_, second) in zip(changes, changes[1:]):
        if first == second:
            raise WindowError("two osc edges of the same direction follow each other")
    return float(min(b - a for (a, _), (b, _) in zip(changes, changes[1:])))


def level_at(waves, name, at, vdd):
    """Logic level of a wave at a time."""
    time = waves["time"]
    if not time[0] <= at <= time[-1]:
        raise WindowError(f"{name} asked at {at * 1e9:.3f} ns, outside the run")
    return int(float(np.interp(at, time, waves[name])) > vdd / 2)


def start_figures(waves, vdd):
    """Restart delay, own eighth edge after the reference and ring period from the start run."""
    ref = edges(waves, "v(ref)", "rise", vdd)
    osc = edges(waves, "v(osc)", "rise", vdd)
    tap = edges(waves, "v(tap)", "fall", vdd)
    if ref.size != 1:
        raise WindowError(f"start run: {ref.size} reference edges, 1 was driven")
    early = osc[osc < ref[0]]
    if early.size:
        raise WindowError(f"start run: osc rose at {early[0] * 1e9:.3f} ns, before the reference edge; "
                          "the stopped window timed out")
    if osc.size < 10:
        raise WindowError(f"start run: {osc.size} osc edges after the restart")
    period = ring_period(osc[1:8])
    own_taps = tap[tap > ref[0]]
    if own_taps.size < 8:
        raise WindowError("start run: fewer than 8 tap falls after the restart")
    return {"restart_ps": (osc[0] - ref[0]) * 1e12, "own_ps": (own_taps[7] - ref[0]) * 1e12,
            "period_ps": period * 1e12, "lead_ps": tap_lead(osc[1:8], tap, period) * 1e12,
            "start_timeout_ps": held_edge(osc, tap, osc[0], tap_lead(osc[1:8], tap, period), period) * 1e12}


def inject_figures(waves, vdd):
    """Own eighth edge after the injected second reference edge, and the hold of that frame's missing edge."""
    ref = edges(waves, "v(ref)", "rise", vdd)
    osc = edges(waves, "v(osc)", "rise", vdd)
    tap = edges(waves, "v(tap)", "fall", vdd)
    if ref.size != 2:
        raise WindowError(f"inject run: {ref.size} reference edges, 2 were driven")
    if osc.size < 10:
        raise WindowError(f"inject run: {osc.size} osc edges")
    period = ring_period(osc[1:8])
    lead = tap_lead(osc[1:8], tap, period)
    injected = osc[osc > ref[1]]
    if not injected.size or injected[0] - ref[1] > 1.5e-9:
        raise WindowError("inject run: osc did not rise within 1.5 ns of the second reference edge")
    taps = frame_taps(tap, injected[0], period)
    if taps.size < 8:
        raise WindowError("inject run: fewer than 8 tap falls after the injected edge")
    flag = level_at(waves, "v(injected)", injected[0] + 4 * period, vdd)
    return {"inject_ps": (injected[0] - ref[1]) * 1e12, "own_ps": (taps[7] - ref[1]) * 1e12,
            "period_ps": period * 1e12, "lead_ps": lead * 1e12, "injected": flag,
            "timeout_ps": held_edge(osc, tap, injected[0], lead, period) * 1e12}


def timeout_run(folder, includes, vdd, code, own_ps, period_ps):
    """Hold of the missing edge after an injected one, from one run.

    own_ps is the own eighth edge after the restart edge, and the second edge
    comes a fifth of a period before it, so the window injects it.
    """
    folder.mkdir(parents=True, exist_ok=True)
    second = FIRST_EDGE_NS + (own_ps - LATE_SHARE * period_ps) / 1000
    figures = inject_figures(inject_deck(lambda tag, text: run_deck(folder, tag, text), includes, code, second),
                             vdd)
    if not figures["injected"]:
        raise WindowError("inject run: the second reference edge did not set injected")
    return figures


def own_offsets(ref_rises, tap_falls, period):
    """For each reference edge, how long before it the own tap fall came (negative when after)."""
    offsets = []
    for edge in ref_rises:
        near = tap_falls[np.abs(tap_falls - edge) < period / 2]
        if not near.size:
            raise WindowError(f"no tap fall within half a period of the reference edge at {edge * 1e9:.3f} ns")
        offsets.append(float(edge - near[np.argmin(np.abs(near - edge))]))
    return offsets


def missing_figures(waves, vdd, edges_ns, period_ps, lead_ps):
    """Timeout, pulses, flags and windows around the missing reference edge."""
    ref = edges(waves, "v(ref)", "rise", vdd)
    osc = edges(waves, "v(osc)", "rise", vdd)
    osc_down = edges(waves, "v(osc)", "fall", vdd)
    tap = edges(waves, "v(tap)", "fall", vdd)
    if ref.size != len(edges_ns):
        raise WindowError(f"missing run: {ref.size} reference edges, {len(edges_ns)} were driven")
    frame = EDGE_PS * 1e-12 + 8 * period_ps * 1e-12

    # Frames before the missing edge, each started by its reference edge
    injected = []
    for edge in ref[1:MISSING_EDGE]:
        after = osc[(osc > edge) & (osc < edge + frame / 8)]
        if not after.size:
            raise WindowError(f"missing run: no osc rise within a ring period of the reference edge "
                              f"at {edge * 1e9:.3f} ns")
        injected.append(level_at(waves, "v(injected)", edge + frame / 2, vdd))
    early = own_offsets(ref[2:MISSING_EDGE], tap, period_ps * 1e-12)
    last = ref[MISSING_EDGE - 1]
    start = osc[osc > last][0]
    timeout = held_edge(osc, tap, start, lead_ps * 1e-12, period_ps * 1e-12)

    # After the timeout: no window, injected low
    held = frame_taps(tap, start, period_ps * 1e-12)[7]
    gate = waves["v(gate)"][waves["time"] > held + period_ps * 1e-12]
    after_flags = [level_at(waves, "v(injected)", edge + frame / 2, vdd) for edge in ref[MISSING_EDGE:]]
    stop = waves["time"][-1]
    return {"timeout_ps": timeout * 1e12, "timeout_share": timeout * 1e12 / period_ps,
            "min_pulse_share": shortest_pulse(osc, osc_down, start, stop) * 1e12 / period_ps,
            "injected_before": sum(injected), "frames_before": len(injected),
            "own_early_ps": max(early) * 1e12,
            "injected_after": sum(after_flags),
            "windows_after": int(gate.size > 0 and float(gate.min()) < vdd / 2)}


def high_figures(waves, vdd, edges_ns, stuck_ns, period_ps):
    """Windows, flags and pulses with the reference high when the window would open."""
    osc = edges(waves, "v(osc)", "rise", vdd)
    osc_down = edges(waves, "v(osc)", "fall", vdd)
    time = waves["time"]
    begin, end = stuck_ns[0] * 1e-9, stuck_ns[1] * 1e-9
    gate = waves["v(gate)"][(time > begin + 2 * period_ps * 1e-12)]
    frame = 8 * period_ps * 1e-12
    flags = [level_at(waves, "v(injected)", at, vdd)
             for at in np.arange(begin + 1.5 * frame, time[-1], frame)]
    return {"min_pulse_share": shortest_pulse(osc, osc_down, begin, time[-1]) * 1e12 / period_ps,
            "windows": int(gate.size > 0 and float(gate.min()) < vdd / 2),
            "injected": sum(flags), "frames": len(flags)}


def measure(folder, includes, vdd, code, cases=("missing", "high"), jobs=2):
    """Start run, then the missing-edge and reference-high runs of cases at one code; return their figures."""
    folder.mkdir(parents=True, exist_ok=True)

    def run_for(tag, text):
        return run_deck(folder, tag, text)

    start = start_figures(start_deck(run_for, includes, code), vdd)
    say(f"code {code}: restart {start['restart_ps']:.0f} ps, own eighth edge {start['own_ps']:.0f} ps "
        f"after the reference, period {start['period_ps']:.1f} ps, tap lead {start['lead_ps']:.0f} ps")

    # Own edge after an injected edge, then a reference period with it a little early, as near lock
    second = FIRST_EDGE_NS + (start["own_ps"] - LATE_SHARE * start["period_ps"]) / 1000
    inject = inject_figures(inject_deck(run_for, includes, code, second), vdd)
    start["inject_timeout_ps"] = inject["timeout_ps"]
    say(f"code {code}: injected edge {inject['inject_ps']:.0f} ps after the reference, own eighth edge "
        f"{inject['own_ps']:.0f} ps after it")
    period_ns = (inject["own_ps"] + EARLY_SHARE * start["period_ps"]) / 1000
    count = MISSING_EDGE + 1 + FRAMES_AFTER
    all_edges = [FIRST_EDGE_NS + k * period_ns for k in range(count)]
    missing = [t for k, t in enumerate(all_edges) if k != MISSING_EDGE]
    stop_ns = all_edges[-1] + 0.7 * period_ns
    stuck = (all_edges[MISSING_EDGE - 1], all_edges[MISSING_EDGE] + 0.5 * period_ns)
    decks = {
        "missing": deck_text(includes, code, reference_source(missing, period_ns / 2 - 0.3), stop_ns,
                             "WAVES_FILE"),
        "high": deck_text(includes, code, reference_source(all_edges, period_ns / 2 - 0.3, stuck), stop_ns,
                          "WAVES_FILE"),
    }
    unknown = set(cases) - set(decks)
    if unknown:
        raise WindowError(f"unknown case {', '.join(sorted(unknown))}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {tag: pool.submit(run_for, tag, decks[tag]) for tag in cases}
        waves = {tag: future.result() for tag, future in futures.items()}
    figures = {"code": code, "start": start}
    if "missing" in waves:
        figures["missing"] = missing_figures(waves["missing"], vdd, missing, start["period_ps"], start["lead_ps"])
    if "high" in waves:
        figures["high"] = high_figures(waves["high"], vdd, all_edges, stuck, start["period_ps"])
    return figures


def report(figures):
    """Print the figures as name = value lines."""
    start, gone, high = figures["start"], figures["missing"], figures["high"]
    lines = {
        "code_coarse": figures["code"][0], "code_fine": figures["code"][1],
        "period_ps": start["period_ps"], "restart_ps": start["restart_ps"],
        "start_timeout_share": start["start_timeout_ps"] / start["period_ps"],
        "inject_timeout_share": start["inject_timeout_ps"] / start["period_ps"],
        "timeout_ps": gone["timeout_ps"], "timeout_share": gone["timeout_share"],
        "missing_min_pulse_share": gone["min_pulse_share"],
        "injected_before_missing": f"{gone['injected_before']}/{gone['frames_before']}",
        "own_early_before_missing_ps": gone["own_early_ps"],
        "injected_after_missing": gone["injected_after"], "windows_after_missing": gone["windows_after"],
        "high_min_pulse_share": high["min_pulse_share"], "high_windows": high["windows"],
        "high_injected": f"{high['injected']}/{high['frames']}",
    }
    for name, value in lines.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(CORNERS))
    parser.add_argument("--dir", type=Path, default=None, help="work folder")
    parser.add_argument("--code", type=int, nargs=2, metavar=("COARSE", "FINE"),
                        help="skip the code search and run at this code")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args()
    folder = (args.dir or ROOT / "build" / "window" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    say(f"corner {args.corner}, work in {folder}")
    try:
        header, netlist, vdd = corner_header(args.corner, folder)
        if args.code:
            code = tuple(args.code)
        else:
            code, period = find_code(folder, header, netlist, vdd)
            say(f"code {code} runs the open ring at {period:.1f} ps")
        figures = measure(folder, [f".include {header}", f".include {netlist}"], vdd, code, jobs=args.jobs)
    except WindowError as error:
        print(f"window: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
