#!/usr/bin/env python3
"""Running ring through the coarse steps of the loop, loaded by st_retime."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import line_tuning  # noqa: E402
from line_tuning import MeasurementError, control_bits, edge_times, read_columns  # noqa: E402

MODEL_LIBRARY = line_tuning.MODEL_LIBRARY
CELL_LIBRARY = line_tuning.CELL_LIBRARY
STEP_FILES = line_tuning.RING_FILES + ["analog/div8.sp", "analog/st_retime.sp", "analog/outbuf.sp"]

TARGETS_MHZ = (800.0, 600.0)
FINE_MAX = line_tuning.FINE_MAX

# Run plan in ring periods from the start. The divider leaves count 7 on the first
# edge, the code toggle is released mid-frame, and the code steps up in frame 1
# and back in frame 2.
FRAME = 8
ENABLE_PERIODS = 4
REFERENCE_FROM = 1.5
WATCH_FROM = FRAME + 1
RUN_PERIODS = 3 * FRAME + 1
STEPS_PER_PERIOD = 100
START_DELAY = 0.5e-9

WATCH_NODES = ("osc", "rclk")


class StepError(MeasurementError):
    pass


def pulse_widths(time_s, volts, threshold, start, stop):
    """Return (high widths, low widths) of the pulses that lie whole in [start, stop]."""
    rises = edge_times(time_s, volts, threshold, rising=True)
    falls = edge_times(time_s, volts, threshold, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    falls = falls[(falls >= start) & (falls <= stop)]
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    for (_, first), (_, second) in zip(edges, edges[1:]):
        if first == second:
            raise StepError("wave edges do not alternate")
    high = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] == 1]
    low = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] == 0]
    if len(high) < 2 or len(low) < 2:
        raise StepError(f"only {len(high)} high and {len(low)} low pulses between "
                        f"{start * 1e9:.3g} and {stop * 1e9:.3g} ns")
    return np.array(high), np.array(low)


def reference_period(time_s, volts, threshold, start, stop):
    """Return the mean period of the rising edges in [start, stop], which must be steady."""
    rises = edge_times(time_s, volts, threshold, rising=True)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 4:
        raise StepError(f"only {rises.size} rising edges before the steps")
    periods = np.diff(rises)
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    if np.max(np.abs(periods - period)) > 0.02 * period:
        raise StepError("ring period is not steady before the steps")
    return period


def shortest_pulse_pct(time_s, volts, threshold, reference_from, start, stop):
    """Return (shortest pulse in % of the period, period) over [start, stop].

    The period is taken from [reference_from, start], before the code changes.
    """
    period = reference_period(time_s, volts, threshold, reference_from, start)
    high, low = pulse_widths(time_s, volts, threshold, start, stop)
    return 100.0 * min(high.min(), low.min()) / period, period


def switch_count(time_s, volts, threshold, start):
    """Return the number of threshold crossings after start."""
    rises = edge_times(time_s, volts, threshold, rising=True)
    falls = edge_times(time_s, volts, threshold, rising=False)
    return int(np.sum(rises >= start) + np.sum(falls >= start))


def fine_for_period(curve, period):
    """Return the fine code whose period is nearest, from (fine, period) points.

    The points are interpolated linearly and the code is clamped to 0..255.
    """
    points = sorted(curve)
    fines = np.array([p[0] for p in points], dtype=float)
    periods = np.array([p[1] for p in points], dtype=float)
    if fines.size < 2 or np.any(np.diff(periods) <= 0):
        raise StepError("fine curve does not rise with the code")
    if period <= periods[0]:
        return int(fines[0])
    if period >= periods[-1]:
        return int(fines[-1])
    return int(round(float(np.interp(period, periods, fines))))


def step_plan(ends, target_periods):
    """Return [(coarse, step period)] of the coarse steps that the loop makes in the band.

    ends maps coarse code to (period at fine 0, period at fine 255), and the band runs
    between the target periods. The loop hands over from c to c+1 inside their overlap,
    or between their fine ends where the codes leave a gap. Every pair whose span
    meets the band steps at each target inside its span, or else at the end of its
    span nearest to a target.
    """
    if len(target_periods) < 1:
        raise StepError("no target frequency")
    band = (min(target_periods), max(target_periods))
    plan = []
    for code in sorted(ends):
        if code + 1 not in ends:
            continue
        low, high = sorted((ends[code + 1][0], ends[code][1]))
        if high < band[0] or low > band[1]:
            continue
        inside = [p for p in target_periods if low <= p <= high]
        if inside:
            plan += [(code, p) for p in inside]
        else:
            nearest = min(target_periods, key=lambda p: min(abs(p - low), abs(p - high)))
            plan.append((code, min(max(nearest, low), high)))
    if not plan:
        raise StepError(f"no coarse step lies between {1e-6 / band[1]:.0f} and "
                        f"{1e-6 / band[0]:.0f} MHz")
    last = max(ends)
    if ends[last][0] <= band[1]:
        raise StepError(f"coarse {last} still reaches the band, so a higher pair may step in it")
    return plan


def codes_to_add(ends, band_slow):
    """Return True while the highest measured code still reaches the band.

    ends maps coarse code to (period at fine 0, period at fine 255), and band_slow is
    the longest period of the band. A code whose fine 0 period is no longer than
    band_slow still reaches the band, so the pair above it may step in it.
    """
    if not ends:
        raise StepError("no coarse code measured")
    return ends[max(ends)][0] <= band_slow


def bit_names():
    return ([f"s{i}" for i in range(16)] + [f"t{i}" for i in range(16)]
            + [f"f{i}" for i in range(30)])


def code_bits(coarse, fine):
    s, t, f = control_bits(coarse, fine)
    return s + t + f


def step_deck(first, second, vdd, period, wave):
    """Return the deck that runs the ring at first and steps to second and back."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    lines = [f"* Line steps, {first} to {second} and back"]
    if header and netlist:
        lines += [f".include {header}", f".include {netlist}"]
    else:
        lines += [f".lib {MODEL_LIBRARY} tt", f".param vdd={vdd}"]
        lines += [f".include {ROOT / name}" for name in STEP_FILES]
    lines += [f".include {CELL_LIBRARY}", ".option method=trap klu", ""]

    names = bit_names()
    d_nodes = [f"d{i}" for i in range(62)]
    start_bits = code_bits(*first)
    end_bits = code_bits(*second)
    enable_time = START_DELAY + ENABLE_PERIODS * period
    stop_time = START_DELAY + RUN_PERIODS * period

    def chunks(nodes, size=16):
        return [" ".join(nodes[i:i + size]) for i in range(0, len(nodes), size)]

    lines += [
        "* Supplies, named apart from the vdd parameter for the long st_retime line",
        "vpwr vpwr 0 {vdd}",
        "vss vss 0 0",
        "",
        "* Ring",
        f"xline osc ring tap gate {chunks(names[:16])[0]}",
        f"+ {chunks(names[16:32])[0]}",
        f"+ {' '.join(names[32:])} vpwr vss dcdl",
        "xmux ring tap ref sel run osc gate injected vpwr vss inj_mux",
        "xbuf osc rclk vpwr vss ringbuf",
        "ccw_rclk rclk vss {60*0.2f*sw_fox_cap}  $ 60 um of metal 2 to div8 and outbuf",
        "",
        "* Ring buffer loads",
        "xdiv rclk rst_n inj_en run_req sel run ld div_clk q0 q1 q2 q3 vpwr vss div8",
        "xst osc ld req st_rst_n",
    ]
    lines += [f"+ {chunk}" for chunk in chunks(d_nodes)]
    lines += [f"+ {chunk}" for chunk in chunks(names)]
    lines += [
        "+ vpwr vss st_retime",
        "xout rclk clk_out vpwr vss outbuf",
        "cload_out clk_out vss 0.5p",
        "",
        "* Tap load, estimated as the detector input",
        "cload_tap tap vss 4f",
        "ccw_tap tap vss {20*0.2f*sw_fox_cap}  $ 20 um of metal 1 to the detector",
        "",
        "* Wire loads as in the core",
        "ccw_osc osc vss {15*0.2f*sw_fox_cap}  $ 15 um of metal 1 to ringbuf and st_retime",
        "ccw_ring ring vss {5*0.2f*sw_fox_cap}  $ 5 um of metal 1 from the fine array to inj_mux",
        "ccw_gate gate vss {5*0.2f*sw_fox_cap}  $ 5 um of metal 1 from inj_mux to the line",
        "ccw_injected injected vss {50*0.2f*sw_fox_cap}  $ 50 um of metal 2 to the logic",
    ]
    lines += [f"ccw_{name} {name} vss {{60*0.2f*sw_fox_cap}}  $ 60 um of metal 2 to the line"
              for name in names]
    lines += [f"ccw_q{i} q{i} vss {{50*0.2f*sw_fox_cap}}  $ 50 um of metal 2 to the logic"
              for i in range(4)]
    lines += [
        "",
        "* Divider output loads, copies of the logic inputs",
        "xlq0 q0 vss vss vpwr vpwr lq0 sky130_fd_sc_hd__inv_1",
        "xlq1 q1 vss vss vpwr vpwr lq1 sky130_fd_sc_hd__inv_1",
        "xlq2 q2 vss vss vpwr vpwr lq2 sky130_fd_sc_hd__inv_1",
        "xlq3 q3 vss vss vpwr vpwr lq3 sky130_fd_sc_hd__inv_1",
        "xlinj injected vss vss vpwr vpwr linj sky130_fd_sc_hd__inv_1",
        "",
        "* Start the ring on one reference edge through 100 ohm, injection off",
        f"vref ref_src 0 pulse(0 {{vdd}} {START_DELAY + 0.1e-9:g} 300p 300p 600p 1 1)",
        "rref ref_src ref 100",
        "vinj inj_src 0 {vdd}",
        "xinj inj_src vss vss vpwr vpwr inj_en sky130_fd_sc_hd__inv_1",
        "vrst rst_src 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)",
        "xrst rst_src vss vss vpwr vpwr rst_n sky130_fd_sc_hd__inv_1",
        f"vrun run_src 0 pwl(0 {{vdd}} {START_DELAY:g} {{vdd}} {START_DELAY + 50e-12:g} 0)",
        "xrun run_src vss vss vpwr vpwr run_req sky130_fd_sc_hd__inv_1",
        "",
        "* Hold req and the st_retime reset high, and start st_retime at the first code by .ic",
        "vone one_src 0 0",
        "vzero zero_src 0 {vdd}",
        "xreq one_src vss vss vpwr vpwr req sky130_fd_sc_hd__inv_1",
        "xst_rst one_src vss vss vpwr vpwr st_rst_n sky130_fd_sc_hd__inv_1",
        "",
        "* Code logic: a kit flop on div_clk toggles between the two codes every frame,",
        "* so each code changes at count 0 as the loop logic changes it on the reference edge",
        f"vgo go_src 0 pwl(0 0 {enable_time:g} 0 {enable_time + 50e-12:g} {{vdd}})",
        "xgo go_src vss vss vpwr vpwr go_b sky130_fd_sc_hd__inv_1",
        "xgo2 go_b vss vss vpwr vpwr go sky130_fd_sc_hd__inv_1",
        "xtoggle div_clk toggle_b go vss vss vpwr vpwr toggle sky130_fd_sc_hd__dfrtp_1",
        "xtoggle_b toggle vss vss vpwr vpwr toggle_b sky130_fd_sc_hd__inv_1",
        "",
        "* Code bits through kit inverters",
    ]
    for index, (a, b) in enumerate(zip(start_bits, end_bits)):
        if a == b:
            source = "zero_src" if a == 0 else "one_src"
        else:
            source = "toggle_b" if b == 1 else "toggle"
        lines.append(f"xd{index} {source} vss vss vpwr vpwr d{index} sky130_fd_sc_hd__inv_1")
    lines.append("")

    lines.append("* Start st_retime at the first code, with its load enables off")
    for index, bit in enumerate(start_bits):
        lines.append(f".ic v(xst.xbit{index}.s)={0 if bit else vdd:g}")
    lines.append(f".ic v(xst.en_even_l)={vdd:g} v(xst.en_odd_l)={vdd:g} v(xst.en_fine_l)=0")

    save = " ".join(f"v({node})" for node in WATCH_NODES + ("ld", "div_clk"))
    changed = [names[i] for i, (a, b) in enumerate(zip(start_bits, end_bits)) if a != b]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"save {save} " + " ".join(f"v({name})" for name in changed),
        f"tran 2p {stop_time:.4g} 0 {period / STEPS_PER_PERIOD:.4g}",
        f"wrdata {wave} {save} " + " ".join(f"v({name})" for name in changed),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), changed, stop_time


def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        raise StepError(f"ngspice failed (exit {result.returncode}): "
                        + "; ".join(bad[:3]) + f", see {log_path}")


def run_step(first, second, vdd, period, work, tag):
    """Run one step pair and return (shortest pulse %, {node: shortest pulse %})."""
    wave = f"{tag}.txt"
    (work / wave).unlink(missing_ok=True)
    deck, changed, stop_time = step_deck(first, second, vdd, period, wave)
    reference_from = START_DELAY + REFERENCE_FROM * period
    watch_from = START_DELAY + WATCH_FROM * period
    deck_path = work / f"{tag}.sp"
    deck_path.write_text(deck)
    print(f"line_steps: {tag}: {first} to {second} and back, {stop_time * 1e9:.1f} ns", flush=True)
    start = time.time()
    run_ngspice(deck_path, work / f"{tag}.log")
    print(f"line_steps: {tag}: ngspice took {time.time() - start:.0f} s", flush=True)

    names = list(WATCH_NODES) + ["ld", "div_clk"] + changed
    time_s, columns = read_columns(work / wave, len(names))
    if time_s[-1] < 0.99 * stop_time:
        raise StepError(f"{tag} stopped at {time_s[-1]:g} s")
    waves = dict(zip(names, columns))

    # Every changed bit must switch to the second code and back
    for name in changed:
        count = switch_count(time_s, waves[name], vdd / 2, watch_from)
        if count != 2:
            raise StepError(f"{tag}: bit {name} switched {count} times, the steps were not loaded")

    result = {}
    for node in WATCH_NODES:
        share, _ = shortest_pulse_pct(time_s, waves[node], vdd / 2, reference_from,
                                      watch_from, stop_time)
        result[node] = share
    return min(result.values()), result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "line_steps",
                        help="work folder when not run by signoff")
    parser.add_argument("--targets", default=",".join(f"{t:g}" for t in TARGETS_MHZ),
                        help="target frequencies in MHz")
    args = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    work = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else args.dir
    work.mkdir(parents=True, exist_ok=True)
    try:
        targets = [float(t) for t in args.targets.split(",")]
    except ValueError:
        print(f"line_steps: FAILED: bad --targets {args.targets}", file=sys.stderr)
        return 1
    print(f"line_steps: corner {corner}, vdd {vdd:g} V, work in {work}", flush=True)

    try:
        # Measure the fine ends of the coarse codes on the open ring from code 0 until a
        # code lies wholly below the band, then refine the step codes once in the same run
        band_slow = max(1e-6 / target for target in targets)
        print(f"line_steps: open ring in {work / 'ends'}.sp", flush=True)
        start = time.time()
        with line_tuning.Session(work, "ends", line_tuning.deck_text(vdd), vdd) as session:
            sweep = line_tuning.Sweep(session, "ends")
            ends = line_tuning.band_ends(sweep, [0], band_slow)
            for c in sorted(ends):
                print(f"line_steps: coarse {c}  {1e-6 / ends[c][0]:7.1f} to "
                      f"{1e-6 / ends[c][1]:7.1f} MHz", flush=True)
            if codes_to_add(ends, band_slow):
                raise StepError(f"coarse {max(ends)} still reaches the band and is the last code")

            # Pick the pairs and their fine codes, then refine the codes once
            plan = step_plan(ends, [1e-6 / target for target in targets])
            curves = {c: {0: ends[c][0], FINE_MAX: ends[c][1]} for c in ends}
            guesses = sorted({(c, fine_for_period(curves[c].items(), p)) for lower, p in plan
                              for c in (lower, lower + 1)})
            for (c, fine), (p, _) in sweep.measure(guesses).items():
                curves[c][fine] = p
        sweep.summary(time.time() - start)

        figures = {}
        shortest = []
        for index, (coarse, period) in enumerate(plan):
            first = (coarse, fine_for_period(curves[coarse].items(), period))
            second = (coarse + 1, fine_for_period(curves[coarse + 1].items(), period))
            share, by_node = run_step(first, second, vdd, period, work, f"step{index}")
            print(f"line_steps: {1e-6 / period:.0f} MHz, {first} to {second}: shortest pulse "
                  + ", ".join(f"{node} {value:.1f}%" for node, value in by_node.items()), flush=True)
            figures[f"min_pulse_step{index}_pct"] = share
            shortest.append(share)
        figures["min_pulse_pct"] = min(shortest)
        figures["steps"] = 2 * len(plan)
    except MeasurementError as error:
        print(f"line_steps: FAILED: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
