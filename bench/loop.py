#!/usr/bin/env python3
"""Closed loop bench"""

import argparse
import math
import os
import subprocess
import sys
import time as clock
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "bench"))

import waveform  # noqa: E402
from waveform import WaveformError  # noqa: E402

BLOCKS = ["refbuf", "inj_mux", "coarse_line", "fine_stage", "dcdl",
          "ringbuf", "div8", "bbpd", "st_retime", "outbuf"]

PDK_LIB = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
STD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOGIC_VVP = ROOT / "build" / "rtl" / "aramdll_logic.vvp"

T_REF = 10e-9
REF_DELAY = 5e-9
EDGE = 300e-12
PHASE_STEP = 150e-12
START_STEPS = -4
# Relock start cases: stored fine steps off the lock code, and the reference
# step at the wake (positive late). The model runs all four and the worst goes
# to transistors.
START_CASES = ((-4, PHASE_STEP), (4, PHASE_STEP), (-4, -PHASE_STEP), (4, -PHASE_STEP))
HELD_CYCLES = 16
RELOCK_LIMIT = 24
LIMITS = ROOT / "signoff" / "aramdll.limits.toml"

# Release reset after the first reference edge, because the Icarus shim loses
# the logic's outputs when an input changes before that.
RESET_RELEASE = 12e-9

# Register map
CTRL, STATUS, COARSE, FINE, K_REG, LOCKCFG = range(6)
CTRL_RUN, CTRL_MANUAL, CTRL_HOLD = 0x01, 0x02, 0x04
F_BITS = 2

# Sequence in reference cycles. The ring runs held at the stored codes,
# stops for standby, and wakes into the relock that the bench measures.
WRITE_CYCLE = 3
STBY_CYCLE = 14
RELEASE_CYCLE = 16
WAKE_CYCLE = 18
# Reference edges from the first one after stby falls to the edge that
# restarts the ring: two synchroniser flops, the second on the falling edge,
# and run_req on the falling edge after INJECT.
WAKE_LATENCY = 2
# Cycles simulated after lock is set, and the last cycle without lock
HELD_MARGIN = 1.3
LAST_CYCLE = WAKE_CYCLE + WAKE_LATENCY + RELOCK_LIMIT + HELD_CYCLES + 1

# Two-run form. The model's settling run gives lock, relock and jitter, and
# the transistor run wakes the ring for ten reference cycles. Standby starts
# after the logic's first start has loaded the stored codes into st_retime,
# which ends near 107 ns, because codes_kept compares them across standby.
SHORT_STBY_CYCLE = 12
SHORT_RELEASE_CYCLE = 14
SHORT_WAKE_CYCLE = 16
TRANSISTOR_CYCLES = 10
RING_EDGES = 8

# Manual start from stored codes four fine steps slow, with no hold and no
# standby, and the reference late from a cycle after the injected restart
MANUAL_STEPS = 4
MANUAL_STEP_CYCLE = 20
MANUAL_CYCLES = MANUAL_STEP_CYCLE + RELOCK_LIMIT + HELD_CYCLES + 1

# Nodes
OWN_EDGE = ("tap", "fall")
REF_EDGE = ("ref_buf", "rise")
LOGIC_INPUT_NODES = ["ref_buf", "early", "injected", "xcore.rclk", "div_clk", "q3", "q2", "q1", "q0"]
CODE_NODES = ([f"s{i}" for i in range(16)] + [f"t{i}" for i in range(16)]
              + [f"f{i}" for i in range(30)])


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def spec_limit(name, key, path=LIMITS):
    """One positive limit of the specification's row name, key "min" or "max"."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise WaveformError(f"cannot read the limits {path} ({error})") from None
    limits = [row.get(key) for row in rows if row.get("name") == name]
    if len(limits) != 1 or not isinstance(limits[0], (int, float)) or not limits[0] > 0:
        raise WaveformError(f"{path} gives no single positive {name} {key}imum")
    return limits[0]


def jitter_limit(path=LIMITS):
    """The specification's det_jitter limit in s, which bounds the own-edge offset of a locked frame."""
    return spec_limit("det_jitter", "max", path) * 1e-12


def lock_verdict(offsets, injected, jitter, limit):
    """1 when the locked frames make a lock, else 0, with the reason.

    A lock needs at least HELD_CYCLES locked frames, each closed by the
    reference, the own eighth edge spread over them and clk_out's peak-to-peak
    TIE (jitter, in s, or None) both within limit. The own edge's mean offset
    at the detector is set by the design's balance and is not bounded.
    """
    offsets = np.asarray(offsets, dtype=float)
    injected = np.asarray(injected, dtype=bool)
    if offsets.shape != injected.shape:
        raise WaveformError("lock verdict: one offset and one window flag are needed for each locked frame")
    if offsets.size < HELD_CYCLES:
        return 0, f"lock held {offsets.size} cycles, fewer than {HELD_CYCLES}"
    if not injected.all():
        return 0, f"{int(np.sum(~injected))} windows after lock were not closed by the reference"
    if not np.all(np.isfinite(offsets)):
        return 0, "an own eighth edge after lock has no offset"
    spread = float(offsets.max() - offsets.min())
    if spread > limit:
        return 0, (f"the own eighth edge spreads {spread * 1e12:.1f} ps over the locked frames, "
                   f"past {limit * 1e12:.0f} ps")
    if jitter is None or not math.isfinite(jitter):
        return 0, "clk_out gives no peak-to-peak figure over the locked frames"
    if jitter > limit:
        return 0, f"clk_out moves {jitter * 1e12:.1f} ps peak to peak over the locked frames, past {limit * 1e12:.0f} ps"
    return 1, (f"own eighth edge spread {spread * 1e12:.1f} ps and clk_out {jitter * 1e12:.1f} ps peak to peak "
               f"over the locked frames")


def worst_case(results):
    """Index of the worst relock among (label, cycles) results; no lock (None) is the worst, ties go to the first."""
    if not results:
        raise WaveformError("worst case: no relock case")
    keys = [math.inf if cycles is None else cycles for _, cycles in results]
    return int(np.argmax(keys))


def limit_cycle(values, longest=32):
    """Shortest period in frames with which the sequence repeats exactly over its length, or None."""
    values = np.asarray(values)
    for period in range(1, min(longest, values.size // 2) + 1):
        if np.array_equal(values[period:], values[:-period]):
            return period
    return None


def parse_arguments():
    parser = argparse.ArgumentParser(description="Closed loop of aramdll in ngspice")
    parser.add_argument("--behavioural", action="store_true",
                        help="use analog/behav/ for every block")
    parser.add_argument("--behavioural-except", default="",
                        help="comma-separated blocks that stay transistors, all others behavioural")
    parser.add_argument("--keep", help="write the deck and waveforms in this folder")
    parser.add_argument("--plot", help="plot the lock to this PNG file")
    parser.add_argument("--illegal-start", action="store_true",
                        help="start st_retime with element 0 past-turn and report ring_runs")
    parser.add_argument("--preset", help="lock code as COARSE,FINE,K instead of the fit")
    parser.add_argument("--no-model", action="store_true",
                        help="skip the model and its comparison (needs --preset)")
    parser.add_argument("--cycles", type=int, help="stop after this many reference cycles, with no figures")
    parser.add_argument("--one-run", action="store_true",
                        help="settle the whole relock on transistors instead of the two-run form "
                             "(also with ARAMDLL_LOOP_ONE_RUN=1 in the environment)")
    parser.add_argument("--handover", nargs="?", const="nearest", choices=("nearest", "up", "down"),
                        help="lock a few LSB inside a fine end and ramp the reference across a coarse "
                             "handover (the crossing nearest the bench's reference, or the one named)")
    parser.add_argument("--handover-from", type=int, metavar="COARSE",
                        help="make the handover leave this band code, even with a reference outside "
                             "75 to 100 MHz")
    parser.add_argument("--manual-start", action="store_true",
                        help="start with CTRL.manual from stored codes four fine steps slow, with the reference "
                             f"{PHASE_STEP * 1e12:.0f} ps late from cycle {MANUAL_STEP_CYCLE}, and settle the "
                             "whole lock on transistors")
    parser.add_argument("--max-step", type=float, default=10.0, help="maximum time step in ps")
    parser.add_argument("--vvp", default=str(LOGIC_VVP), help="compiled logic")
    return parser.parse_args()


# Block selection

def choose_blocks(arguments):
    if arguments.behavioural:
        transistor = set()
    elif arguments.behavioural_except:
        transistor = {name.strip() for name in arguments.behavioural_except.split(",") if name.strip()}
        unknown = transistor - set(BLOCKS)
        if unknown:
            fail(f"unknown block in --behavioural-except: {', '.join(sorted(unknown))}")
        if "dcdl" in transistor:
            transistor |= {"coarse_line", "fine_stage"}
    else:
        transistor = set(BLOCKS)
    return transistor


def block_files(transistor):
    files = []
    for name in BLOCKS:
        if name == "dcdl":
            path = ROOT / "analog" / "dcdl.sp"
            if not {"coarse_line", "fine_stage"} & transistor:
                path = ROOT / "analog" / "behav" / "dcdl.sp"
        elif name in transistor:
            path = ROOT / "analog" / f"{name}.sp"
        else:
            path = ROOT / "analog" / "behav" / f"{name}.sp"
        if not path.exists():
            fail(f"missing block file {path.relative_to(ROOT)}")
        files.append(path)
    return files


# Stimulus

def ref_edge_time(cycle):
    """Start of the nominal rising edge of reference cycle n at the source."""
    return REF_DELAY + cycle * T_REF


def reference_pwl(cycles, step_cycle, vdd, step=PHASE_STEP):
    """Reference source as PWL points, every edge from step_cycle on step late (early when negative)."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        start = ref_edge_time(cycle) + (step if cycle >= step_cycle else 0.0)
        points += [(start, 0.0), (start + EDGE, vdd),
                   (start + T_REF / 2 - EDGE, vdd), (start + T_REF / 2, 0.0)]
    return points


def register_writes(lock_code, k_value, steps=START_STEPS, release_cycle=RELEASE_CYCLE):
    """Write cycles and (address, data) of the start from stored codes steps off the lock code.

    The loop runs held at the stored codes, so that st_retime holds them
    through standby, and hold is released while the ring is stopped.
    """
    coarse, fine = lock_code
    start_fine = fine + steps
    if not 0 <= start_fine <= 255:
        fail(f"start code fine {start_fine} is outside 0..255")
    ctrl = CTRL_RUN | CTRL_MANUAL | (F_BITS << 3)
    writes = [(COARSE, coarse), (FINE, start_fine), (K_REG, k_value), (CTRL, ctrl | CTRL_HOLD)]
    sequence = [(WRITE_CYCLE + index, address, data) for index, (address, data) in enumerate(writes)]
    return sequence + [(release_cycle, CTRL, ctrl)]


def bit_pwl(levels, vdd):
    """PWL for the kit inverter that drives a logic input: (time, level) in, inverted out."""
    merged = {}
    for moment, level in levels:
        merged[moment] = level
    points = []
    for moment, level in sorted(merged.items()):
        value = 0.0 if level else vdd
        if points:
            points.append((moment, points[-1][1]))
        points.append((moment + 100e-12, value))
    return " ".join(f"{moment:.12g} {value:.6g}" for moment, value in points)


def write_deck(path, files, settings):
    vdd = settings["vdd"]
    lines = ["* aramdll closed loop", ""]

    # Models and cells
    if settings["header"]:
        lines.append(f".include {settings['header']}")
    else:
        lines.append(f".lib {PDK_LIB} tt")
        lines.append(f".param vdd={vdd}")
    lines.append(f".include {STD_CELLS}")
    if settings["netlist"]:
        lines.append(f".include {settings['netlist']}")
    else:
        lines += [f".include {file}" for file in files]
    lines.append(f".include {ROOT / 'analog' / 'mdll_core.sp'}")
    lines.append("")

    # Supplies, the IP apart from the bench
    lines += ["* Supplies",
              "vip vdd_ip 0 {vdd}",
              "vtb vdd_tb 0 {vdd}",
              "vlg vdd_lg 0 {vdd}", ""]

    # Reference through 100 ohm
    points = " ".join(f"{moment:.12g} {value:.6g}" for moment, value in settings["reference"])
    lines += ["* Reference", f"vref ref_src 0 pwl({points})", "rref ref_src ref_in 100", ""]

    # Logic inputs through kit inverters
    lines.append("* Bench controls, inverted by the kit drivers")
    for name, levels in settings["controls"].items():
        lines.append(f"v{name} {name}_drive 0 pwl({bit_pwl(levels, vdd)})")
        lines.append(f"xi{name} {name}_drive 0 0 vdd_tb vdd_tb {name} sky130_fd_sc_hd__inv_1")
    lines.append("")

    # Core and load
    d_nodes = " ".join(f"d{i}" for i in range(62))
    lines += ["* Core",
              f"xcore ref_in clk_out ref_buf early injected div_clk ld core_rst_n run_req inj_en req {d_nodes} "
              "q0 q1 q2 q3 vdd_ip 0 mdll_core",
              "cload clk_out 0 0.5p", ""]

    # Logic pins as kit cells: input buffers load the nets as the logic will,
    # and output buffers drive the core as the logic's cells will.
    lines.append("* Logic input cells")
    bridged = []
    for node in LOGIC_INPUT_NODES:
        inner = "li_" + node.replace(".", "_")
        lines.append(f"xb{inner} {node} 0 0 vdd_lg vdd_lg {inner} sky130_fd_sc_hd__buf_1")
        bridged.append(inner)
    lines.append("")
    # The code lines change at most once a frame, so they leave the bridge
    # directly to keep the device count down.
    out_names = ["core_rst_n", "run_req", "inj_en", "req"]
    lines.append("* Logic output cells")
    for name in out_names:
        lines.append(f"xo{name} lo_{name} 0 0 vdd_lg vdd_lg {name} sky130_fd_sc_hd__buf_1")
    lines.append("")

    # Logic through d_cosim, vectors top bit first
    half = vdd / 2
    inputs = (["li_ref_buf", "rst_n", "stby", "reg_we"]
              + [f"reg_addr{i}" for i in reversed(range(4))]
              + [f"reg_wdata{i}" for i in reversed(range(8))]
              + ["li_early", "li_injected", "li_xcore_rclk", "li_div_clk",
                 "li_q3", "li_q2", "li_q1", "li_q0"])
    outputs = ([f"rd{i}" for i in reversed(range(8))]
               + ["lo_core_rst_n", "lo_run_req", "lo_inj_en", "lo_req"]
               + [f"d{i}" for i in reversed(range(16))]
               + [f"d{i}" for i in reversed(range(16, 32))]
               + [f"d{i}" for i in reversed(range(32, 62))]
               + ["llock", "llol", "lcal"]
               + [f"lc{i}" for i in reversed(range(4))]
               + [f"lf{i}" for i in reversed(range(8))])
    digital_in = [f"g_{name}" for name in inputs]
    digital_out = [f"g_{name}" for name in outputs]
    observed = {"llock": "lock", "llol": "lol", "lcal": "cal_fail"}
    observed.update({f"lc{i}": f"coarse{i}" for i in range(4)})
    observed.update({f"lf{i}": f"fine{i}" for i in range(8)})
    lines += ["* Logic",
              f".model logic_in adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)",
              f".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={half} input_load=1e-15 "
              "t_rise=100p t_fall=100p)",
              f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{settings['vvp']}\"] delay=10p",
              f"ain [{' '.join(inputs)}] [{' '.join(digital_in)}] logic_in",
              f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic",
              f"aout [{' '.join('g_' + name for name in outputs if name.startswith(('lo_', 'd')))}] "
              f"[{' '.join(name for name in outputs if name.startswith(('lo_', 'd')))}] logic_out",
              f"aobs [{' '.join('g_' + name for name in observed)}] [{' '.join(observed.values())}] logic_out",
              ""]

    # Start the retiming flops with element 0 past-turn (S0 = T0 = 1) by their
    # slave nodes, because the flop output only follows its slave node.
    if settings["illegal"]:
        lines += ["* Illegal start of the retiming flops",
                  ".ic v(xcore.xst.xbit0.s)=0 v(xcore.xst.xbit16.s)=0", ""]

    # Codes of the line before standby and after wake
    measures = []
    checks = (("before", settings["check_before"]), ("after", settings["check_after"]))
    fixed = settings["short"] or settings.get("handover")
    for label, moment in checks if settings["check_after"] < settings["stop"] and not fixed else ():
        for node in CODE_NODES:
            measures.append(f"meas tran code_{label}_{node} find v(xcore.{node}) at={moment:.12g}")

    names = ["ref_buf", "clk_out", "osc", "tap", "early", "injected", "lock", "lol", "cal_fail", "req",
             "run_req", "inj_en", "core_rst_n", "stby", "ip", "run"]
    names += [f"coarse{i}" for i in range(4)] + [f"fine{i}" for i in range(8)]
    lets = ["let osc = v(xcore.osc)", "let tap = v(xcore.tap)", "let run = v(xcore.run)",
            "let ip = i(vip)"]
    lines += [".option method=trap klu",
              ".control",
              "set num_threads=1",
              *run_lines(settings),
              *lets,
              *measures,
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=15",
              f"wrdata {settings['waves']} {' '.join(names)}",
              ".endc",
              ".end"]
    path.write_text("\n".join(lines) + "\n")


def run_lines(settings):
    """Transient that ends HELD_CYCLES and a bit after lock is first set, or at the stop time."""
    tran = f"tran 2p {settings['stop']:.12g} 0 {settings['max_step']}p"
    if settings["short"] or settings["illegal"] or settings.get("handover") or settings.get("two_run"):
        return [tran]
    held = (HELD_CYCLES + HELD_MARGIN) * T_REF
    return [f"stop when v(lock) > {settings['vdd'] / 2}",
            tran,
            "let t_set = time[length(time) - 1]",
            f"if t_set < {settings['stop'] - 1e-12:.12g}",
            f"  let t_held = t_set + {held:.12g}",
            "  delete all",
            "  stop when time > $&t_held",
            "  resume",
            "end"]


# Measurement

def sample(time, values, at):
    return np.interp(at, time, values)


def read_codes(log_text, vdd):
    """Line code levels before standby and after wake from the deck's measures."""
    values = {}
    for line in log_text.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0].startswith("code_") and parts[1] == "=":
            try:
                values[parts[0]] = float(parts[2])
            except ValueError:
                raise WaveformError(f"unreadable measure line: {line.strip()}")
    codes = {}
    for label in ("before", "after"):
        bits = []
        for node in CODE_NODES:
            key = f"code_{label}_{node}"
            if key not in values:
                raise WaveformError(f"measure {key} is missing from the log")
            bits.append(int(values[key] > vdd / 2))
        codes[label] = bits
    return codes


def relock_cycles(ref_edges, t_wake, t_lock):
    """Reference cycles from the first edge after t_wake to the edge that set lock."""
    ref = np.asarray(ref_edges, dtype=float)
    after = ref[ref > t_wake]
    if after.size == 0:
        raise WaveformError("no reference edge after the wake")
    if t_lock < after[0]:
        raise WaveformError("lock was set before the first reference edge after the wake")
    return int(np.sum(after < t_lock))


def wake_frames(waves, vdd, settings):
    """Reference edges, osc rises, and each frame's own-edge offset and code after the wake."""
    time = waves["time"]
    half = vdd / 2
    start = settings.get("start_label", "wake")

    # Check that the logic ran
    if not sample(time, waves["core_rst_n"], settings["t_stby"]) > half:
        raise WaveformError("the logic never released core_rst_n: the start did not run")

    ref = waveform.crossings(time, waves["ref_buf"], half, "rise", name="ref_buf")
    t_wake, t_end = settings["t_wake"], float(time[-1])
    awake = ref[(ref > t_wake) & (ref < t_end)]
    if awake.size < 4:
        raise WaveformError(f"fewer than four reference edges after the {start}")

    # Check that the ring restarted on the first reference edge after run_req rose
    osc_rise = waveform.crossings(time, waves["osc"], half, "rise", name="osc")
    restarts = osc_rise[osc_rise > t_wake]
    if restarts.size == 0:
        raise WaveformError(f"the ring did not restart after the {start}")
    restart_cycle = int(np.floor((restarts[0] - REF_DELAY) / T_REF))
    if restart_cycle != settings["wake_edge"]:
        raise WaveformError(f"the ring restarted on reference cycle {restart_cycle}, not on cycle "
                            f"{settings['wake_edge']}, the first reference edge after run_req rose")
    awake = awake[awake > restarts[0] + T_REF / 2]

    # Own eighth edge against the reference edge, frame by frame
    own = waveform.crossings(time, waves[OWN_EDGE[0]], half, OWN_EDGE[1], name=OWN_EDGE[0])
    offsets = waveform.nearest_offsets(own, awake)
    print(f"loop: own eighth edge minus reference edge by cycle after the {start} (ps): "
          + " ".join(f"{value * 1e12:.0f}" for value in offsets))
    fine = np.zeros(awake.size, dtype=int)
    for bit in range(8):
        fine += (sample(time, waves[f"fine{bit}"], awake + 1e-9) > half).astype(int) << bit
    coarse = np.zeros(awake.size, dtype=int)
    for bit in range(4):
        coarse += (sample(time, waves[f"coarse{bit}"], awake + 1e-9) > half).astype(int) << bit
    print(f"loop: code by cycle after the {start}: " + " ".join(f"{c}/{f}" for c, f in zip(coarse, fine)))
    return {"ref": ref, "osc_rise": osc_rise, "restart": restarts[0], "awake": awake, "offsets": offsets,
            "coarse": coarse, "fine": fine}


def measure(waves, log_text, vdd, settings):
    time = waves["time"]
    half = vdd / 2
    figures = {}
    frames = wake_frames(waves, vdd, settings)
    ref, osc_rise, awake, offsets = frames["ref"], frames["osc_rise"], frames["awake"], frames["offsets"]
    fine = frames["fine"]
    t_wake, t_end = settings["t_wake"], float(time[-1])

    # Lock held to the end of the run
    t_lock = waveform.held_from(time, waves["lock"], half, t_end, name="lock")
    locked = 0
    held = None
    if t_lock is None or t_lock < t_wake:
        print("loop: lock is not held to the end of the run")
        window = (awake[max(0, awake.size - 17)], awake[-1])
    else:
        held = awake[awake > t_lock]
        cycles = relock_cycles(ref, t_wake, t_lock)
        figures["relock_cycles"] = cycles
        print(f"loop: lock set {cycles} reference cycles after the {settings.get('start_label', 'wake')} "
              f"and held for {held.size}")
        window = (held[0], held[-1])
        figures["_held_frames"] = held.size - 1

    # Jitter and power over the locked frames, or the last 16
    t_start, t_stop = window
    jitter = None
    try:
        out_rise = waveform.crossings(time, waves["clk_out"], half, "rise", name="clk_out")
        out_rise = out_rise[(out_rise >= t_start) & (out_rise < t_stop)]
        jitter = waveform.tie_pp(out_rise, T_REF / 8)
        figures["dj_pp_ps"] = jitter * 1e12
    except WaveformError as error:
        print(f"loop: no jitter figure ({error})")
    figures["power_mw"] = waveform.average_power(time, waves["ip"], vdd, t_start, t_stop) * 1e3

    if held is not None:
        # Every window closed by the reference, sampled mid-frame, the own edge's spread and clk_out
        injected = sample(time, waves["injected"], held + T_REF / 2) > half
        frame_offsets = offsets[awake > t_lock]
        if frame_offsets.size:
            print(f"loop: own eighth edge over the locked frames: mean {np.mean(frame_offsets) * 1e12:+.1f} ps "
                  f"from the reference edge at the detector (set by the balance, not bounded), spread "
                  f"{np.ptp(frame_offsets) * 1e12:.1f} ps")
            period = limit_cycle(fine[awake > t_lock])
            print("loop: fine code over the locked frames " + ("repeats every " + str(period) + " frames"
                                                               if period else "shows no repeat"))
        locked, reason = lock_verdict(frame_offsets, injected, jitter, jitter_limit())
        print(f"loop: {reason}")

        # Injected period at osc against the frame's other seven
        inj_offsets = waveform.injected_offsets(osc_rise, held)
        print("loop: injected period minus the frame's other periods at osc by locked frame (ps): "
              + " ".join(f"{value * 1e12:.1f}" for value in inj_offsets))
        figures["inj_offset_ps"] = float(np.mean(inj_offsets)) * 1e12
    figures["locked"] = locked

    if not settings.get("manual"):
        figures["codes_kept"] = codes_kept(log_text, vdd)
    figures["_offsets"] = offsets
    figures["_t_lock"] = t_lock
    return figures


def codes_kept(log_text, vdd):
    """1 when every line code after the wake equals the code before standby."""
    codes = read_codes(log_text, vdd)
    changed = [node for node, a, b in zip(CODE_NODES, codes["before"], codes["after"]) if a != b]
    if changed:
        print(f"loop: codes changed across standby: {', '.join(changed)}")
    return int(not changed)


def frame_counts(rises, ref_edges, period=T_REF):
    """Rises of a ring clock in each reference frame, or raise WaveformError.

    The frames are placed by the clock's own injected edge: its median delay
    after the reference edges, less half a ring period, starts each frame, so
    a frame of a right count holds the injected rise and seven own rises.
    """
    rises = np.asarray(rises, dtype=float)
    ref = np.asarray(ref_edges, dtype=float)
    if ref.size < 2:
        raise WaveformError("frame count: fewer than two reference edges")
    after = np.searchsorted(rises, ref)
    if np.any(after >= rises.size):
        raise WaveformError("frame count: a reference edge has no clock rise after it")
    lead = float(np.median(rises[after] - ref))
    bounds = ref + lead - period / 16
    return [int(np.sum((rises >= start) & (rises < stop))) for start, stop in zip(bounds[:-1], bounds[1:])]


def correction_verdict(start_fine, lock_fine, fines, offsets):
    """1 when the fine code corrects with the right sign, else 0, with the reason.

    The first fine step and the net move go from the start toward the lock
    code, and the own edge's error at the end is below its largest after the
    restart frame. The lock code is the bench's estimate, so the run may end
    past it.
    """
    fines = [int(value) for value in fines]
    errors = np.abs(np.asarray(offsets, dtype=float))
    if start_fine == lock_fine:
        raise WaveformError("correction: the run starts at the lock code, so no correction has a sign")
    if not fines or len(fines) != errors.size or errors.size < 3:
        raise WaveformError("correction: at least three frames, each with a code and an offset, are needed")
    toward = 1 if lock_fine > start_fine else -1
    moves = [b - a for a, b in zip([start_fine] + fines[:-1], fines) if b != a]
    if not moves:
        return 0, f"the fine code stays at {start_fine}"
    if moves[0] * toward < 0:
        return 0, f"the first fine step goes from {start_fine} away from the lock code {lock_fine}"
    if (fines[-1] - start_fine) * toward <= 0:
        return 0, f"the fine code ends at {fines[-1]}, not past {start_fine} toward the lock code {lock_fine}"
    if not errors[-1] < errors[1:].max():
        return 0, f"the own edge's error ends at {errors[-1] * 1e12:.0f} ps, its largest after the restart frame"
    return 1, (f"the fine code moves from {start_fine} to {fines[-1]} toward the lock code {lock_fine}, and the own "
               f"edge's error falls from {errors[1:].max() * 1e12:.0f} to {errors[-1] * 1e12:.0f} ps")


def measure_short(waves, log_text, vdd, settings):
    """Figures of the two-run form's transistor run: count, correction, codes, power and the injected period."""
    time = waves["time"]
    half = vdd / 2
    figures = {}
    frames = wake_frames(waves, vdd, settings)
    awake = frames["awake"]
    if awake.size < TRANSISTOR_CYCLES - 1:
        raise WaveformError(f"{awake.size} frames after the restart, {TRANSISTOR_CYCLES - 1} are needed")

    # Eight ring edges a frame from the restart on, at osc and at clk_out
    restart_edge = frames["ref"][frames["ref"] < frames["restart"]][-1]
    counted = np.concatenate(([restart_edge], awake))
    out_rise = waveform.crossings(time, waves["clk_out"], half, "rise", name="clk_out")
    counts = {"osc": frame_counts(frames["osc_rise"], counted), "clk_out": frame_counts(out_rise, counted)}
    for name, values in counts.items():
        print(f"loop: {name} rises by frame after the restart: " + " ".join(str(count) for count in values))
    figures["count_ok"] = int(all(count == RING_EDGES for values in counts.values() for count in values))

    # Fine code toward the lock code
    figures["correction_ok"], reason = correction_verdict(settings["start_fine"], settings["lock_fine"],
                                                          frames["fine"], frames["offsets"])
    print(f"loop: transistor run: {reason}")

    # Power and the injected period over the frames after the restart
    figures["power_mw"] = waveform.average_power(time, waves["ip"], vdd, awake[0], awake[-1]) * 1e3
    inj_offsets = waveform.injected_offsets(frames["osc_rise"], awake)
    print("loop: injected period minus the frame's other periods at osc by frame after the restart (ps): "
          + " ".join(f"{value * 1e12:.1f}" for value in inj_offsets))
    figures["inj_offset_ps"] = float(np.mean(inj_offsets)) * 1e12
    try:
        out_rise = out_rise[(out_rise >= awake[0]) & (out_rise < awake[-1])]
        print(f"loop: clk_out {waveform.tie_pp(out_rise, T_REF / 8) * 1e12:.1f} ps peak to peak over the "
              "transistor run's frames, while the code still corrects")
    except WaveformError as error:
        print(f"loop: no clk_out figure over the transistor run ({error})")
    figures["codes_kept"] = codes_kept(log_text, vdd)
    figures["_offsets"] = frames["offsets"]
    return figures


def model_settling(model, trace, wake_ns):
    """Lock verdict, jitter in ps and reason of the model's settling run, judged as the one run judges transistors."""
    held = trace.held_from("lock")
    if held is None or held < wake_ns:
        return 0, "lock is not held to the end of the model's run", None
    edges = trace.ref[trace.ref > held][:HELD_CYCLES + 1]
    if edges.size < 2:
        return 0, "the model's lock holds over less than one reference cycle", None
    offsets = waveform.nearest_offsets(trace.tap * 1e-9, edges * 1e-9)

    # A frame belongs to the reference edge nearest its own edge
    own, by_reference = trace.frames[:, 1], trace.frames[:, 2]
    half = T_REF * 1e9 / 2
    injected = np.array([bool(np.any((np.abs(own - edge) < half) & (by_reference > 0))) for edge in edges])
    try:
        jitter_ps = model.locked_jitter_ps(trace, HELD_CYCLES)
    except model.ModelError as error:
        return 0, f"the model gives no clk_out figure over its locked frames ({error})", None
    locked, reason = lock_verdict(offsets, injected, None if jitter_ps is None else jitter_ps * 1e-12,
                                  jitter_limit())
    return locked, reason, jitter_ps


def ring_runs(waves, vdd):
    """1 when osc makes eight rising edges within four reference cycles of the run request."""
    time = waves["time"]
    half = vdd / 2
    try:
        request = waveform.crossings(time, waves["run_req"], half, "rise", name="run_req")
    except WaveformError:
        raise WaveformError("the logic never raised run_req")
    run_edge = request[0]
    if time[-1] < run_edge + 4 * T_REF:
        raise WaveformError("the run ends before four reference cycles after the run request")
    try:
        edges = waveform.crossings(time, waves["osc"], half, "rise", name="osc")
    except WaveformError:
        return 0
    inside = (edges > run_edge) & (edges < run_edge + 4 * T_REF)
    return int(np.sum(inside) >= 8)


# Handover in lock

# The lock code sits this many LSB inside the fine end, so that the needed code
# passes the end within the ramp but not while the loop acquires.
HANDOVER_MARGIN = 2
# Reference ramp: at its start the needed code moves 0.15 LSB a cycle, 60% of
# the 2^-F step, in the smaller LSB of the crossed end and the landing code, so
# that the loop tracks it with decisions of both signs on either side. It is
# the model testbench's sine modulation with a low ratio, so that the model
# sees exactly the same reference, and it slows by 12% over 40 cycles.
RAMP_LSB = 0.15
RAMP_RATIO = 0.002
HANDOVER_CYCLES = 64
HANDOVER_WRITE_CYCLE = 3
# Frames measured before the first crossing, and the least after it. The ramp
# is placed so that the model crosses FRAMES_PLANNED before the end.
FRAMES_BEFORE = 8
FRAMES_AFTER = 8
FRAMES_PLANNED = 16
REF_RANGE_HZ = (75e6, 100e6)
# Injection runs at the start code that correct the fit's reference period
CHECK_TRIES = 2
CHECK_EDGES = 4


def reference_for_period(fitted, period_ps):
    """Reference period in ps at which the fitted loop locks with this ring period."""
    skew = 8 * fitted.lock_period_ps(1e12 / (T_REF * 1e12)) - T_REF * 1e12
    return 8 * period_ps - skew


def handover_plan(fitted, direction=None, margin=HANDOVER_MARGIN, limits=REF_RANGE_HZ, start_coarse=None):
    """Lock code, reference period and K of a crossing in the fitted line.

    Each band code gives one crossing up from its top end and one down from
    its bottom end. K is the fine jump between the codes of equal period at
    the end that is crossed. Of the crossings whose reference lies in the
    range, the one nearest the loop bench's own reference is taken. With
    start_coarse the crossing leaves that code, wherever its reference lies.
    """
    shortest, longest = 1e12 / limits[1], 1e12 / limits[0]
    plans = []

    # Band codes 0 to 4, each end with a legal code beyond it
    for coarse in range(5):
        for way, end, other in (("up", 255, coarse + 1), ("down", 0, coarse - 1)):
            if direction not in (None, way) or not 0 <= other <= 14 or start_coarse not in (None, coarse):
                continue
            fine = end - margin if way == "up" else end + margin
            landing = fitted.fine_at(other, fitted.period_ps(coarse, end))
            if landing is None:
                continue
            k_value = end - landing if way == "up" else landing - end
            period = reference_for_period(fitted, fitted.period_ps(coarse, fine))
            inside = shortest <= period <= longest
            if not 16 <= k_value <= 240 or not (inside or start_coarse is not None):
                continue
            lsb = min(fitted.lsb_ps(coarse, end if way == "up" else 0), fitted.lsb_ps(other, landing))
            ramp = 8 * RAMP_LSB * lsb * (1 if way == "up" else -1)
            plans.append({"direction": way, "coarse": coarse, "fine": fine, "k": int(k_value),
                          "period_ps": float(period), "ramp_ps": float(ramp), "landing": (other, int(landing)),
                          "in_range": inside})
    if not plans and start_coarse is not None:
        raise WaveformError(f"no {direction or ''} crossing leaves coarse {start_coarse} with K in 16 to 240")
    if not plans:
        which = f"{direction} crossing" if direction else "crossing"
        raise WaveformError(f"no {which} of the fitted line has its reference within "
                            f"{limits[0] / 1e6:.0f} to {limits[1] / 1e6:.0f} MHz")
    return min(plans, key=lambda plan: abs(plan["period_ps"] - T_REF * 1e12))


def ramp_periods(cycles, period, start_cycle, ramp, ratio=RAMP_RATIO):
    """Reference period of each cycle in s: steady, then the sine ramp from start_cycle on.

    A negative ramp shortens the period, for a crossing down.
    """
    amplitude = ramp / (2 * math.pi * ratio)
    return np.array([period + (amplitude * math.sin(2 * math.pi * ratio * (cycle - start_cycle))
                               if cycle >= start_cycle else 0.0) for cycle in range(cycles + 1)])


def ramp_edges(periods):
    """Nominal rising edge of each reference cycle at the source."""
    return REF_DELAY + np.concatenate(([0.0], np.cumsum(periods[:-1])))


def ramp_pwl(periods, vdd):
    """Reference source as PWL points, high for half of each cycle."""
    points = [(0.0, 0.0)]
    for start, period in zip(ramp_edges(periods), periods):
        points += [(start, 0.0), (start + EDGE, vdd), (start + period / 2 - EDGE, vdd),
                   (start + period / 2, 0.0)]
    return points


def manual_writes(coarse, fine, k_value, first_cycle=HANDOVER_WRITE_CYCLE):
    """Write cycles and (address, data) of a manual start from stored codes with no hold, tracking at once."""
    ctrl = CTRL_RUN | CTRL_MANUAL | (F_BITS << 3)
    writes = [(COARSE, coarse), (FINE, fine), (K_REG, k_value), (CTRL, ctrl)]
    return [(first_cycle + index, address, data) for index, (address, data) in enumerate(writes)]


def shortest_pulse_share(rises, falls, ref_edges):
    """Shortest high or low clk_out pulse as a share of an eighth of the reference cycle that holds it."""
    rises, falls = np.sort(np.asarray(rises, dtype=float)), np.sort(np.asarray(falls, dtype=float))
    ref = np.asarray(ref_edges, dtype=float)
    if ref.size < 2:
        raise WaveformError("shortest pulse: two reference edges are needed")
    edges = np.concatenate([np.stack([rises, np.ones_like(rises)], 1), np.stack([falls, np.zeros_like(falls)], 1)])
    edges = edges[np.argsort(edges[:, 0])]
    keep = (edges[:, 0] >= ref[0]) & (edges[:, 0] <= ref[-1])
    edges = edges[keep]
    if edges.shape[0] < 2:
        raise WaveformError("shortest pulse: no whole clk_out pulse between the reference edges")
    if np.any(edges[1:, 1] == edges[:-1, 1]):
        raise WaveformError("shortest pulse: clk_out edges do not alternate")
    widths = np.diff(edges[:, 0])
    cycle = np.clip(np.searchsorted(ref, edges[:-1, 0], side="right") - 1, 0, ref.size - 2)
    shares = widths / (np.diff(ref)[cycle] / 8)
    return float(shares.min())


def crossing_figures(coarse, offsets, lock, lol, injected, limit):
    """Figures of the frames around the first coarse change made in lock.

    Every argument but limit holds one value for each frame, in order. The
    window runs from FRAMES_BEFORE frames before the first change, or from
    the frame that set lock if later, to the last frame.
    """
    coarse = np.asarray(coarse, dtype=int)
    offsets = np.asarray(offsets, dtype=float)
    lock, lol, injected = (np.asarray(flags, dtype=bool) for flags in (lock, lol, injected))
    if not coarse.size == offsets.size == lock.size == lol.size == injected.size:
        raise WaveformError("crossing: one code, offset and flag set is needed for each frame")
    changes = np.flatnonzero(np.diff(coarse)) + 1
    figures = {"crossings": int(changes.size), "kept": 0, "within": 0}
    if changes.size == 0:
        figures["reason"] = f"the coarse code stayed {coarse[-1]} to the end of the run"
        return figures
    first = int(changes[0])
    figures["first"] = first
    figures["direction"] = int(np.sign(coarse[first] - coarse[first - 1]))
    if not lock[first - 1]:
        figures["reason"] = f"lock was not set in the frame before the coarse change in frame {first}"
        return figures
    start = first - 1
    while start > 0 and lock[start - 1] and first - start < FRAMES_BEFORE:
        start -= 1
    window = slice(start, coarse.size)
    figures["window"] = (start, coarse.size)
    figures["after"] = int(coarse.size - first)
    inside = offsets[window]
    if np.all(np.isfinite(inside)):
        worst = int(np.argmax(np.abs(inside)))
        figures["worst_offset_ps"] = float(inside[worst]) * 1e12
        figures["worst_frame"] = start + worst
        figures["spread_ps"] = float(inside.max() - inside.min()) * 1e12
    reasons = []
    if figures["after"] < FRAMES_AFTER:
        reasons.append(f"only {figures['after']} frames after the crossing, fewer than {FRAMES_AFTER}")
    if not lock[window].all():
        reasons.append(f"lock fell in {int(np.sum(~lock[window]))} frames")
    if lol[window].any():
        reasons.append(f"lol rose in frame {start + int(np.argmax(lol[window]))}")
    if not injected[window].all():
        reasons.append(f"{int(np.sum(~injected[window]))} windows were not closed by the reference")
    if "worst_offset_ps" not in figures:
        reasons.append("an own eighth edge has no offset")
    elif abs(figures["worst_offset_ps"]) > limit * 1e12:
        reasons.append(f"the own eighth edge is {figures['worst_offset_ps']:+.1f} ps off in frame "
                       f"{figures['worst_frame']}, past {limit * 1e12:.0f} ps")
    figures["kept"] = int(figures["after"] >= FRAMES_AFTER and bool(lock[window].all())
                          and not lol[window].any() and bool(injected[window].all()))
    figures["within"] = int("worst_offset_ps" in figures and abs(figures["worst_offset_ps"]) <= limit * 1e12)
    figures["reason"] = "; ".join(reasons) if reasons else "lock kept and every own eighth edge within the limit"
    return figures


def frame_bits(time, waves, names, at, level):
    """Binary number of the named waves at each time, first name the LSB."""
    value = np.zeros(np.size(at), dtype=int)
    for bit, name in enumerate(names):
        value += (sample(time, waves[name], at) > level).astype(int) << bit
    return value


def measure_handover(waves, vdd, settings):
    time = waves["time"]
    half = vdd / 2
    figures = {}

    # Frames after the ring's injected restart
    if not sample(time, waves["core_rst_n"], settings["t_writes"]) > half:
        raise WaveformError("the logic never released core_rst_n: the start did not run")
    ref = waveform.crossings(time, waves["ref_buf"], half, "rise", name="ref_buf")
    osc_rise = waveform.crossings(time, waves["osc"], half, "rise", name="osc")
    # The first stop ends the open run of the manual start. Later ones are
    # frames that the window held for a reference cycle.
    stops = np.flatnonzero(np.diff(osc_rise) > settings["period"] / 2)
    if stops.size == 0:
        raise WaveformError("the ring never stopped for the injected restart of the manual start")
    restart = osc_rise[stops[0] + 1]
    periods = np.diff(ref)
    frames = ref[:-1][(ref[:-1] > restart + settings["period"] / 2)]
    frame_periods = periods[(ref[:-1] > restart + settings["period"] / 2)]
    if frames.size < FRAMES_BEFORE + FRAMES_AFTER:
        raise WaveformError(f"only {frames.size} reference frames after the injected restart")
    print(f"loop: injected restart at {restart * 1e9:.1f} ns, {frames.size} frames after it")

    # Codes, flags and own eighth edge of each frame
    own = waveform.crossings(time, waves[OWN_EDGE[0]], half, OWN_EDGE[1], name=OWN_EDGE[0])
    offsets = waveform.nearest_offsets(own, frames)
    coarse = frame_bits(time, waves, [f"coarse{bit}" for bit in range(4)], frames + 1e-9, half)
    fine = frame_bits(time, waves, [f"fine{bit}" for bit in range(8)], frames + 1e-9, half)
    middle = frames + frame_periods / 2
    lock = sample(time, waves["lock"], middle) > half
    lol = sample(time, waves["lol"], middle) > half
    injected = sample(time, waves["injected"], middle) > half
    first_cycle = int(np.sum(ref <= frames[0])) - 1
    for index in range(frames.size):
        print(f"loop: frame {index:2d} (cycle {first_cycle + index:2d}) T {frame_periods[index] * 1e12:8.1f} ps "
              f"code {coarse[index]:2d}/{fine[index]:3d} own edge {offsets[index] * 1e12:+7.1f} ps "
              f"lock {int(lock[index])} lol {int(lol[index])} injected {int(injected[index])}")

    # The crossing and the frames around it
    crossing = crossing_figures(coarse, offsets, lock, lol, injected, jitter_limit())
    print(f"loop: {crossing['reason']}")
    figures["handover_crossings"] = crossing["crossings"]
    figures["handover_lock_kept"] = crossing["kept"]
    figures["handover_edge_within"] = crossing["within"]
    if "window" in crossing:
        start, stop = crossing["window"]
        print(f"loop: coarse {coarse[crossing['first'] - 1]} to {coarse[crossing['first']]} in frame "
              f"{crossing['first']} (cycle {first_cycle + crossing['first']}), fine {fine[crossing['first'] - 1]} "
              f"to {fine[crossing['first']]}, window frames {start} to {stop - 1}")
        for name in ("worst_offset_ps", "spread_ps"):
            if name in crossing:
                figures[f"handover_{name}"] = crossing[name]
        rises = waveform.crossings(time, waves["clk_out"], half, "rise", name="clk_out")
        falls = waveform.crossings(time, waves["clk_out"], half, "fall", name="clk_out")
        bounds = np.append(frames[start:stop], frames[stop - 1] + frame_periods[stop - 1])
        share = shortest_pulse_share(rises, falls, bounds) * 100
        figures["handover_min_pulse_pct"] = share
        pulse_limit = spec_limit("min_pulse", "min")
        figures["handover_pulse_within"] = int(share >= pulse_limit)
        print(f"loop: shortest clk_out pulse {share:.1f}% of an eighth of the reference cycle "
              f"over the window, limit {pulse_limit:g}%")
    figures["handover_passed"] = int(figures["handover_lock_kept"] and figures["handover_edge_within"]
                                     and figures.get("handover_pulse_within", 0))
    return figures


def check_reference(model, fitted, folder, header, netlist, vdd, plan):
    """Reference period in ps at which the start code locks in the model bench's injection run.

    The running ring at the start code is injected at the planned reference,
    and the period is corrected by how late the own tap edge comes against
    the detector's threshold, until it lands within half an LSB of it.
    """
    period = plan["period_ps"]
    code = (plan["coarse"], plan["fine"])
    tolerance = 4 * fitted.lsb_ps(*code)
    for attempt in range(CHECK_TRIES):
        try:
            late, figures = injection_lateness(model, fitted, folder, header, netlist, vdd, code, period / 1000,
                                               f"handover_check_{attempt}")
        except (model.ModelError, WaveformError) as error:
            fail(f"injection run at the start code {code} with a {period:.1f} ps reference failed: {error}")
        print(f"loop: injection at {code} with a {period:.1f} ps reference: ring period "
              f"{figures['frame_period_ps']:.1f} ps against {fitted.period_ps(*code):.1f} ps in the fit, own tap "
              f"edge {late:+.1f} ps from the detector's threshold, osc {figures['osc_low_v']:.2f} to "
              f"{figures['osc_high_v']:.2f} V")
        if abs(late) <= tolerance:
            return period
        period += late
    print(f"loop: the start code check did not settle after {CHECK_TRIES} runs, so the reference keeps "
          f"{period:.1f} ps")
    return period


def model_handover(model, fitted, folder, plan, periods, start_cycle, name):
    """The same start and reference in the fitted model; returns its frames from the injected restart."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    edges_ns = ramp_edges(periods) * 1e9
    first_period_ns = periods[0] * 1e9
    schedule = [(0.0, "rst_n", 0), (RESET_RELEASE * 1e9, "rst_n", 1)]
    # The model holds each write for one period, so a write may not start
    # before the last one ends, and the schedule keeps whole ps.
    last = -first_period_ns
    for cycle, address, data in handover_writes(plan["coarse"], plan["fine"], plan["k"]):
        at = max(edges_ns[cycle] - periods[cycle] * 1e9 / 2, last + first_period_ns + 0.001)
        at = math.ceil(at * 1000) / 1000
        schedule.append((at, "write", address, data))
        last = at
    ramp = {}
    if start_cycle < periods.size:
        ramp = {"modulation_ps": f"{plan['ramp_ps'] / (2 * math.pi * RAMP_RATIO):.6f}",
                "modulation_ratio": f"{RAMP_RATIO:g}", "modulation_start": str(start_cycle)}
    try:
        vvp = model.build_model(folder)
        trace = model.run_model(vvp, fitted, folder, name, schedule, edges_ns[-1], check_assertions=False,
                                ref_period_ps=f"{first_period_ns * 1000:.3f}",
                                ref_first_ps=f"{REF_DELAY * 1e12:.1f}", **ramp)
    except model.ModelError as error:
        fail(f"model handover run failed: {error}")
    if not trace.starts:
        fail(f"the model ring never started in {name}")
    restart = trace.starts[-1]
    ref = trace.ref[:-1]
    frames = ref[ref > restart + first_period_ns / 2]
    codes = [(at, coarse, fine) for at, coarse, fine in trace.codes]
    coarse = np.array([[c for at, c, f in codes if at <= moment + 1.0][-1] for moment in frames])
    fine = np.array([[f for at, c, f in codes if at <= moment + 1.0][-1] for moment in frames])
    lock = np.array([trace.level_at("lock", moment + first_period_ns / 2) for moment in frames], dtype=bool)
    lol = np.array([trace.level_at("lol", moment + first_period_ns / 2) for moment in frames], dtype=bool)
    offsets = waveform.nearest_offsets(trace.tap * 1e-9, frames * 1e-9)
    first_cycle = int(np.sum(trace.ref <= frames[0])) - 1
    return {"frames": frames, "first_cycle": first_cycle, "coarse": coarse, "fine": fine, "lock": lock,
            "lol": lol, "offsets": offsets, "assertions": trace.assertions}


# Model

def fit_model(folder, header, netlist, vdd):
    import model
    try:
        return model, model.measure_and_fit(folder, header, netlist, vdd)
    except model.ModelError as error:
        fail(f"model fit failed: {error}")


def search_code(model, fitted, folder):
    """Code at which the logic's own search and tracking lock in the fitted model."""
    try:
        vvp = model.build_model(folder)
        trace = model.run_model(vvp, fitted, folder, "cold_0", model.cold_schedule(), model.COLD_STOP_NS,
                                ref_first_ps=f"{model.REF_FIRST_NS * 1000:.1f}")
    except model.ModelError as error:
        fail(f"model cold start failed: {error}")
    if model.cold_lock_time(trace) is None or not trace.codes:
        fail("the model did not lock from a cold start, so it gives no lock code")
    coarse, fine = trace.codes[-1][1:]
    print(f"loop: the model's cold start locks at ({coarse}, {fine})")
    held = trace.held_from("lock")
    edges = trace.ref[trace.ref > held]
    fines = [[f for at, c, f in trace.codes if at <= edge + 1.0][-1] for edge in edges[:-1]]
    period = limit_cycle(fines[-64:])
    print(f"loop: in the model's lock the fine code " + (f"repeats every {period} frames" if period
                                                          else "shows no repeat within 32 frames")
          + ", last frames " + " ".join(str(f) for f in fines[-24:]))
    return int(coarse), int(fine)


def injection_lateness(model, fitted, folder, header, netlist, vdd, code, period_ns, tag):
    """Inject the running ring at a code and return its own tap edge's distance from the detector's threshold."""
    edges = [REF_DELAY * 1e9 + index * period_ns for index in range(CHECK_EDGES)]
    waves = Path(folder) / f"{tag}.dat"
    waves.unlink(missing_ok=True)
    deck = Path(folder) / f"{tag}.sp"
    stop = edges[-1] + (model.INJECTION_RISES + 2) * fitted.period_ps(*code) / 1000
    deck.write_text(model.restart_deck(header, netlist, vdd, code, waves.name, edges, stop))
    model.run_ngspice(deck, Path(folder), tag)
    figures = model.injection_figures(waveform.read_wrdata(waves), vdd)
    return figures["own_offset_ps"] - fitted.delays["detector_offset_ps"], figures


def check_lock_code(model, fitted, folder, header, netlist, vdd, code):
    """Lock code on transistors: the model's code moved by the own tap edge's distance from the detector's threshold.

    The ring at the code is injected by the bench's reference in the model
    bench's injection deck, and the fine code is moved by that distance in
    eighth-edge LSBs of the fit, until it is within one LSB. From the second
    run on, the step comes from the slope between the two runs nearest lock
    on either side, or the last two, when it is positive.
    """
    points = []
    for attempt in range(CHECK_TRIES + 1):
        try:
            late, _ = injection_lateness(model, fitted, folder, header, netlist, vdd, code, T_REF * 1e9,
                                         f"lock_check_{attempt}")
        except (model.ModelError, WaveformError) as error:
            fail(f"injection run at the lock code {code} failed: {error}")
        points.append((code[1], late))
        moved = int(round(-late / (8 * fitted.lsb_ps(*code))))
        slope = measured_slope(points)
        if slope is not None and abs(late) > 8 * fitted.lsb_ps(*code) / 2:
            moved = int(round(-late / slope))
        print(f"loop: injection at {code}: own tap edge {late:+.1f} ps from the detector's threshold, "
              f"{moved:+d} fine steps to lock")
        if moved == 0:
            return code
        if attempt == CHECK_TRIES:
            print(f"loop: the lock code check did not settle after {CHECK_TRIES + 1} runs, "
                  f"so the run starts from {code}, {moved:+d} fine steps from where the last run put lock")
            return code
        code = (code[0], min(255 - 8, max(8, code[1] + moved)))
    return code


def measured_slope(points):
    """Own-edge lateness per fine step from the runs nearest lock on either side, else the last two, or None."""
    if len(points) < 2:
        return None
    early = [point for point in points if point[1] < 0]
    late = [point for point in points if point[1] >= 0]
    if early and late:
        (fine_a, late_a), (fine_b, late_b) = max(early, key=lambda p: p[1]), min(late, key=lambda p: p[1])
    else:
        (fine_a, late_a), (fine_b, late_b) = points[-2], points[-1]
    if fine_a == fine_b:
        return None
    slope = (late_b - late_a) / (fine_b - fine_a)
    return slope if slope > 0 else None


def relock_cases(model, fitted, folder, lock_code):
    """Run the four relock start cases in the model; return the worst one's steps, phase step, K and run."""
    results, settings = [], []
    for steps, phase_step in START_CASES:
        coarse, fine = lock_code[0], lock_code[1] + steps
        try:
            k_value = fitted.coarse_step_lsb(coarse, fine)
            trace = model.model_relock(fitted, folder, {"coarse": coarse, "fine": fine, "k": k_value,
                                                        "phase_step_ps": phase_step * 1e12})
        except model.ModelError as error:
            fail(f"model relock from fine {steps:+d} with the reference {phase_step * 1e12:+.0f} ps failed: {error}")
        label = f"fine {steps:+d}, reference {abs(phase_step) * 1e12:.0f} ps {'late' if phase_step > 0 else 'early'}"
        print(f"loop: model relock from {label}: "
              + (f"lock after {trace.relock_cycles} cycles" if trace.relock_cycles is not None else "no lock"))
        results.append((label, trace.relock_cycles))
        settings.append((steps, phase_step, k_value, trace))
    worst = worst_case(results)
    print(f"loop: the worst case in the model is {results[worst][0]}, run on transistors")
    return settings[worst]


# Run

def simulate(deck, folder, waves_path, cycles):
    """Run the deck in ngspice and return its log, stopping on any failure."""
    begin = clock.time()
    log = folder / "loop.log"
    if waves_path.exists():
        waves_path.unlink()
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT,
                                cwd=folder)
    seconds = clock.time() - begin
    print(f"loop: ngspice took {seconds:.0f} s for {cycles} reference cycles")
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if result.returncode != 0 or errors or not waves_path.exists():
        print("\n".join(text.splitlines()[-20:]), file=sys.stderr)
        fail(f"ngspice failed (exit {result.returncode}), log in {log}")
    return text


def restart_edge(waves, vdd, after):
    """Time of inj_en's rise after a moment, and the cycle of the reference edge that restarts the ring.

    A start with injection raises inj_en while the ring is stopped, then
    run_req on a falling reference edge, and the ring restarts on the rising
    edge after it.
    """
    time, half = waves["time"], vdd / 2
    inj_rise = waveform.crossings(time, waves["inj_en"], half, "rise", name="inj_en")
    inj_rise = inj_rise[inj_rise > after]
    if inj_rise.size == 0:
        raise WaveformError("inj_en never rose after the start's register writes")
    run_rise = waveform.crossings(time, waves["run_req"], half, "rise", name="run_req")
    run_rise = run_rise[run_rise > inj_rise[0]]
    if run_rise.size == 0:
        raise WaveformError("run_req never rose after inj_en")
    return float(inj_rise[0]), int(math.ceil((run_rise[0] - REF_DELAY) / T_REF))


def run_manual_start(arguments, corner, vdd, folder, header, netlist, files):
    # Lock code at this corner, checked on transistors
    begin = clock.time()
    model, fitted = fit_model(folder / "model", header, netlist, vdd)
    print(f"loop: model fitted in {clock.time() - begin:.0f} s")
    code = search_code(model, fitted, folder / "model")
    lock_coarse, lock_fine = check_lock_code(model, fitted, folder / "model", header, netlist, vdd, code)
    start_fine = lock_fine + MANUAL_STEPS
    if not 0 <= start_fine <= 255:
        fail(f"start code fine {start_fine} is outside 0..255")
    k_value = fitted.coarse_step_lsb(lock_coarse, start_fine)
    print(f"loop: manual start from ({lock_coarse}, {start_fine}), {MANUAL_STEPS} fine steps slow of the lock "
          f"code ({lock_coarse}, {lock_fine}), K {k_value}, with no hold and no standby, and the reference "
          f"{PHASE_STEP * 1e12:.0f} ps late from cycle {MANUAL_STEP_CYCLE} on")

    # Deck
    writes = manual_writes(lock_coarse, start_fine, k_value, WRITE_CYCLE)
    controls = {"rst_n": [(0.0, 0), (RESET_RELEASE, 1)], "stby": [(0.0, 0)], "reg_we": [(0.0, 0)]}
    for bit in range(4):
        controls[f"reg_addr{bit}"] = [(0.0, 0)]
    for bit in range(8):
        controls[f"reg_wdata{bit}"] = [(0.0, 0)]
    for cycle, address, data in writes:
        start = ref_edge_time(cycle) - T_REF / 2
        controls["reg_we"] += [(start, 1), (start + T_REF, 0)]
        for bit in range(4):
            controls[f"reg_addr{bit}"].append((start, (address >> bit) & 1))
        for bit in range(8):
            controls[f"reg_wdata{bit}"].append((start, (data >> bit) & 1))
    cycles = MANUAL_CYCLES
    stop = ref_edge_time(cycles)
    t_written = ref_edge_time(writes[-1][0])
    settings = {
        "vdd": vdd, "header": header, "netlist": netlist, "vvp": str(Path(arguments.vvp).resolve()),
        "illegal": False, "controls": controls, "short": False, "manual": True, "start_label": "restart",
        "reference": reference_pwl(cycles, MANUAL_STEP_CYCLE, vdd, PHASE_STEP),
        "check_before": stop, "check_after": stop, "stop": stop, "max_step": arguments.max_step,
        "waves": str(folder / "loop.dat"),
    }
    deck = folder / "loop.sp"
    write_deck(deck, files, settings)
    print(f"loop: deck {deck}, at most {cycles} reference cycles")

    # Simulate and measure from the injected restart
    waves_path = Path(settings["waves"])
    text = simulate(deck, folder, waves_path, cycles)
    try:
        waves = waveform.read_wrdata(waves_path)
        t_inject, restart_cycle = restart_edge(waves, vdd, t_written)
        if restart_cycle >= MANUAL_STEP_CYCLE:
            raise WaveformError(f"the ring restarted on reference cycle {restart_cycle}, after the reference "
                                f"step in cycle {MANUAL_STEP_CYCLE}")
        print(f"loop: inj_en rose at {t_inject * 1e9:.2f} ns and the ring restarted on reference cycle "
              f"{restart_cycle}")
        settings.update({"t_stby": t_inject, "t_wake": t_inject, "wake_edge": restart_cycle})
        figures = measure(waves, text, vdd, settings)
    except WaveformError as error:
        fail(str(error))
    if "relock_cycles" not in figures:
        figures.pop("dj_pp_ps", None)
        print("loop: no lock held to the end, so no jitter figure after lock")
    for name in ("locked", "dj_pp_ps", "inj_offset_ps"):
        if name in figures:
            value = figures[name]
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")

    # Plot
    if arguments.plot:
        subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_lock.py"), str(waves_path), arguments.plot,
                        "--ref", "v(ref_buf)", "--title", f"Manual start at {corner} (loop bench, extracted line)"],
                       check=True)


def run_handover(arguments, corner, vdd, folder, header, netlist, files):
    # Fit the model and plan the crossing at this corner
    begin = clock.time()
    model, fitted = fit_model(folder / "model", header, netlist, vdd)
    print(f"loop: model fitted in {clock.time() - begin:.0f} s")
    try:
        plan = handover_plan(fitted, None if arguments.handover == "nearest" else arguments.handover,
                             start_coarse=arguments.handover_from)
    except WaveformError as error:
        fail(str(error))
    period = plan["period_ps"] * 1e-12
    print(f"loop: handover {plan['direction']} from ({plan['coarse']}, {plan['fine']}) with a "
          f"{plan['period_ps']:.1f} ps reference ({1e6 / plan['period_ps']:.2f} MHz), a ramp of "
          f"{plan['ramp_ps']:+.2f} ps a cycle, K {plan['k']} "
          f"to land at {plan['landing']}; the fit's coarse step at the start code is "
          f"{fitted.coarse_step_lsb(plan['coarse'], plan['fine'])} LSB")
    if not plan["in_range"]:
        print(f"loop: note that this reference lies outside {REF_RANGE_HZ[0] / 1e6:.0f} to "
              f"{REF_RANGE_HZ[1] / 1e6:.0f} MHz, so the run stands for a drift of the line, not for service")

    # Correct the reference on transistors. The model keeps its own reference,
    # at which it locks at the same start code, and the ramp is placed from it.
    checked = check_reference(model, fitted, folder / "model", header, netlist, vdd, plan) * 1e-12
    print(f"loop: the transistor reference is {(checked - period) * 1e12:+.1f} ps from the fit's")

    # Start the ramp where the model, on a steady reference, has locked
    cycles = HANDOVER_CYCLES
    steady = model_handover(model, fitted, folder / "model", plan, ramp_periods(cycles, period, cycles + 1, 0.0),
                            cycles + 1, "handover_steady")
    locked = np.flatnonzero(steady["lock"])
    if locked.size == 0:
        fail("the model does not lock at the start code on a steady reference")
    start_cycle = steady["first_cycle"] + int(locked[0])
    print(f"loop: the model locks in cycle {start_cycle} on a steady reference")

    # Move the ramp earlier, down to the injected restart, until the model
    # crosses FRAMES_PLANNED cycles before the end
    target = cycles - FRAMES_PLANNED
    for attempt in range(3):
        periods = ramp_periods(cycles, period, start_cycle, plan["ramp_ps"] * 1e-12)
        predicted = model_handover(model, fitted, folder / "model", plan, periods, start_cycle,
                                   f"handover_ramp_{attempt}")
        changes = np.flatnonzero(np.diff(predicted["coarse"])) + 1
        crossing = predicted["first_cycle"] + int(changes[0]) if changes.size else cycles
        print(f"loop: ramp from cycle {start_cycle}: the model's coarse code "
              + (f"changes in cycle {crossing}" if changes.size else "does not change"))
        earliest = steady["first_cycle"]
        if crossing <= target or start_cycle == earliest:
            break
        start_cycle = max(earliest, start_cycle - (crossing - target))
    print(f"loop: the ramp starts in cycle {start_cycle}, and the model's reference reaches "
          f"{periods[-1] * 1e12:.1f} ps in cycle {cycles}")

    # The model's own figures of the same run
    print("loop: model frames (code, own edge ps): " + " ".join(
        f"{c}/{f}:{o * 1e12:+.0f}" for c, f, o in zip(predicted["coarse"], predicted["fine"], predicted["offsets"])))
    in_model = crossing_figures(predicted["coarse"], predicted["offsets"], predicted["lock"], predicted["lol"],
                                np.ones(predicted["lock"].size, dtype=bool), jitter_limit())
    print(f"loop: in the model, {in_model['reason']}"
          + (f", first coarse change in cycle {predicted['first_cycle'] + in_model['first']}"
             if "first" in in_model else "")
          + (f", own edge {in_model['worst_offset_ps']:+.1f} ps at worst and {in_model['spread_ps']:.1f} ps "
             f"spread" if "spread_ps" in in_model else "")
          + f", {predicted['assertions']} model assertion failures")

    # Deck
    periods = periods + (checked - period)
    writes = manual_writes(plan["coarse"], plan["fine"], plan["k"])
    edges = ramp_edges(periods)
    controls = {"rst_n": [(0.0, 0), (RESET_RELEASE, 1)], "stby": [(0.0, 0)], "reg_we": [(0.0, 0)]}
    for bit in range(4):
        controls[f"reg_addr{bit}"] = [(0.0, 0)]
    for bit in range(8):
        controls[f"reg_wdata{bit}"] = [(0.0, 0)]
    for cycle, address, data in writes:
        start = edges[cycle] - periods[cycle] / 2
        controls["reg_we"] += [(start, 1), (start + periods[cycle], 0)]
        for bit in range(4):
            controls[f"reg_addr{bit}"].append((start, (address >> bit) & 1))
        for bit in range(8):
            controls[f"reg_wdata{bit}"].append((start, (data >> bit) & 1))
    stop = float(edges[-1])
    settings = {
        "vdd": vdd, "header": header, "netlist": netlist, "vvp": str(Path(arguments.vvp).resolve()),
        "illegal": False, "controls": controls, "reference": ramp_pwl(periods, vdd), "short": False,
        "handover": True, "check_before": stop - 1e-9, "check_after": stop - 1e-9, "stop": stop,
        "max_step": arguments.max_step, "waves": str(folder / "loop.dat"),
        "t_writes": edges[writes[-1][0] + 3], "period": checked,
    }
    deck = folder / "loop.sp"
    write_deck(deck, files, settings)
    print(f"loop: deck {deck}, {cycles} reference cycles")

    # Simulate and measure
    waves_path = Path(settings["waves"])
    simulate(deck, folder, waves_path, cycles)
    try:
        figures = measure_handover(waveform.read_wrdata(waves_path), vdd, settings)
    except WaveformError as error:
        fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")

    # Plot
    if arguments.plot:
        subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_lock.py"), str(waves_path), arguments.plot,
                        "--ref", "v(ref_buf)", "--title", f"Handover run at {corner} (loop bench, extracted line)"],
                       check=True)


def main():
    sys.stdout.reconfigure(line_buffering=True)
    arguments = parse_arguments()
    signoff = "SIGNOFF_DIR" in os.environ

    # Settings from signoff or from the command line
    if signoff:
        for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if name not in os.environ:
                fail(f"{name} is not set")
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        for name in (header, netlist):
            if not Path(name).is_file():
                fail(f"missing file {name}")
        transistor = set(BLOCKS)
        files = []
    else:
        corner = "tt"
        vdd = 1.8
        folder = (Path(arguments.keep) if arguments.keep else Path("/tmp") / f"aramdll-loop-{os.getpid()}").resolve()
        header = netlist = None
        transistor = choose_blocks(arguments)
        files = block_files(transistor)
    folder.mkdir(parents=True, exist_ok=True)
    if arguments.illegal_start and "st_retime" not in transistor:
        fail("--illegal-start needs the transistor st_retime, whose state an .ic can set")
    if not Path(arguments.vvp).is_file():
        fail(f"missing logic {arguments.vvp} (build it with make rtl)")
    if arguments.no_model and not arguments.preset and not arguments.illegal_start:
        fail("--no-model needs --preset COARSE,FINE,K")
    print(f"loop: corner {corner}, transistors: {', '.join(b for b in BLOCKS if b in transistor) or 'none'}")
    if arguments.handover and arguments.manual_start:
        fail("--handover and --manual-start are two runs of their own")
    if arguments.handover:
        if arguments.preset or arguments.no_model or arguments.illegal_start or arguments.cycles is not None:
            fail("--handover takes its codes from the fit and runs whole, so it goes with none of "
                 "--preset, --no-model, --illegal-start and --cycles")
        run_handover(arguments, corner, vdd, folder, header, netlist, files)
        return
    if arguments.manual_start:
        if arguments.preset or arguments.no_model or arguments.illegal_start or arguments.cycles is not None:
            fail("--manual-start takes its codes from the fit and runs whole, so it goes with none of "
                 "--preset, --no-model, --illegal-start and --cycles")
        run_manual_start(arguments, corner, vdd, folder, header, netlist, files)
        return

    # Fit the model at this corner for the lock code and the comparison
    model = fitted = None
    if not arguments.no_model and not arguments.illegal_start:
        begin = clock.time()
        model, fitted = fit_model(folder / "model", header, netlist, vdd)
        print(f"loop: model fitted in {clock.time() - begin:.0f} s")
    if arguments.illegal_start:
        lock_coarse, lock_fine, k_value = None, None, None
    elif arguments.preset:
        try:
            lock_coarse, lock_fine, k_value = (int(value) for value in arguments.preset.split(","))
        except ValueError:
            fail(f"--preset takes COARSE,FINE,K, not {arguments.preset!r}")
    else:
        lock_coarse, lock_fine = search_code(model, fitted, folder / "model")
    steps, phase_step = START_STEPS, PHASE_STEP
    settling = None
    if fitted is not None:
        steps, phase_step, case_k, settling = relock_cases(model, fitted, folder / "model", (lock_coarse, lock_fine))
        k_value = k_value if arguments.preset else case_k
        if not arguments.preset:
            lock_coarse, lock_fine = check_lock_code(model, fitted, folder / "model", header, netlist, vdd,
                                                     (lock_coarse, lock_fine))
    elif not arguments.illegal_start:
        print(f"loop: no model, so the transistor run takes the start {START_STEPS:+d} fine steps with the "
              f"reference {PHASE_STEP * 1e12:.0f} ps late, not the worst of the four cases")

    # The two-run form unless the whole relock is asked for on transistors
    one_run = arguments.one_run or os.environ.get("ARAMDLL_LOOP_ONE_RUN") == "1"
    two_run = settling is not None and not arguments.preset and not one_run and arguments.cycles is None
    if two_run:
        print(f"loop: two-run form: the model's settling run of that case gives lock, relock and jitter, and "
              f"{TRANSISTOR_CYCLES} reference cycles after the wake on transistors give the count and the "
              "correction's sign")
    stby_cycle, release_cycle, wake_cycle = ((SHORT_STBY_CYCLE, SHORT_RELEASE_CYCLE, SHORT_WAKE_CYCLE) if two_run
                                             else (STBY_CYCLE, RELEASE_CYCLE, WAKE_CYCLE))
    if arguments.illegal_start:
        print("loop: start from an illegal st_retime state with CTRL.run alone")
        writes = [(WRITE_CYCLE, CTRL, CTRL_RUN)]
    else:
        print(f"loop: lock code ({lock_coarse}, {lock_fine}), K {k_value}, "
              f"stored code fine {lock_fine + steps}, reference {abs(phase_step) * 1e12:.0f} ps "
              f"{'late' if phase_step > 0 else 'early'} after the wake")
        writes = register_writes((lock_coarse, lock_fine), k_value, steps, release_cycle)

    # Sequence
    t_write = {cycle: ref_edge_time(cycle) - T_REF / 2 for cycle, _, _ in writes}
    t_stby = ref_edge_time(stby_cycle) - T_REF / 2
    t_wake = ref_edge_time(wake_cycle) - T_REF / 2
    wake_edge = wake_cycle + WAKE_LATENCY
    cycles = wake_edge + TRANSISTOR_CYCLES + 1 if two_run else LAST_CYCLE
    if arguments.illegal_start:
        cycles = WRITE_CYCLE + len(writes) + 8
    short = arguments.cycles is not None and arguments.cycles < cycles
    if short:
        cycles = arguments.cycles

    # Bench controls as levels over time
    controls = {"rst_n": [(0.0, 0), (RESET_RELEASE, 1)],
                "stby": [(0.0, 0), (t_stby, 1), (t_wake, 0)],
                "reg_we": [(0.0, 0)]}
    for bit in range(4):
        controls[f"reg_addr{bit}"] = [(0.0, 0)]
    for bit in range(8):
        controls[f"reg_wdata{bit}"] = [(0.0, 0)]
    for cycle, address, data in writes:
        start = t_write[cycle]
        controls["reg_we"] += [(start, 1), (start + T_REF, 0)]
        for bit in range(4):
            controls[f"reg_addr{bit}"].append((start, (address >> bit) & 1))
        for bit in range(8):
            controls[f"reg_wdata{bit}"].append((start, (data >> bit) & 1))
    if arguments.illegal_start:
        controls["stby"] = [(0.0, 0)]

    settings = {
        "vdd": vdd, "header": header, "netlist": netlist, "vvp": str(Path(arguments.vvp).resolve()),
        "illegal": arguments.illegal_start, "controls": controls,
        "reference": reference_pwl(cycles, wake_edge + 1, vdd, phase_step),
        "t_stby": t_stby, "t_wake": t_wake, "wake_edge": wake_edge, "short": short,
        "check_before": t_stby - 1e-9, "check_after": ref_edge_time(wake_edge) + 8e-9,
        "stop": ref_edge_time(cycles), "max_step": arguments.max_step,
        "waves": str(folder / "loop.dat"), "two_run": two_run,
    }
    if two_run:
        settings["start_fine"], settings["lock_fine"] = lock_fine + steps, lock_fine
    if arguments.illegal_start:
        settings["check_before"] = settings["check_after"] = settings["stop"] - 1e-9
    deck = folder / "loop.sp"
    write_deck(deck, files, settings)
    print(f"loop: deck {deck}, {cycles} reference cycles")

    # Simulate
    waves_path = Path(settings["waves"])
    text = simulate(deck, folder, waves_path, cycles)

    # Measure
    try:
        waves = waveform.read_wrdata(waves_path)
        if arguments.illegal_start:
            print(f"ring_runs = {ring_runs(waves, vdd)}")
            return
        if short:
            print("loop: run stopped early by --cycles, so no figures")
            return
        figures = measure_short(waves, text, vdd, settings) if two_run else measure(waves, text, vdd, settings)
    except WaveformError as error:
        fail(str(error))

    # Lock, relock and jitter of the two-run form from the model's settling run
    if two_run:
        settled, reason, model_jitter = model_settling(model, settling.trace, settling.wake_ns)
        print(f"loop: model settling run: relock "
              + (f"after {settling.relock_cycles} cycles" if settling.relock_cycles is not None else "not reached")
              + f", {reason}")
        print(f"loop: transistor run: {'eight' if figures['count_ok'] else 'not eight'} osc and clk_out rises in every frame, "
              f"correction {'of the right sign' if figures['correction_ok'] else 'missing or of the wrong sign'}")
        figures["locked"] = int(settled and figures["count_ok"] and figures["correction_ok"])
        if settling.relock_cycles is not None:
            figures["relock_cycles"] = settling.relock_cycles
        if model_jitter is not None:
            figures["dj_pp_ps"] = model_jitter
        print("loop: locked, relock_cycles and dj_pp_ps come from the model's settling run (locked also needs "
              "the transistor run's count and correction), and codes_kept, power_mw and inj_offset_ps from "
              "the transistor run")

    for name in ("locked", "relock_cycles", "codes_kept", "dj_pp_ps", "power_mw", "inj_offset_ps",
                 "count_ok", "correction_ok"):
        if name in figures:
            value = figures[name]
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    print("loop: power_mw is the IP supply of the analog blocks; the logic's share is not included")

    # Compare with the model on the same start
    if fitted is not None:
        try:
            model_trace = settling
            if arguments.preset:
                model_trace = model.model_relock(fitted, folder / "model", {
                    "coarse": lock_coarse, "fine": lock_fine + steps, "k": k_value,
                    "phase_step_ps": phase_step * 1e12})
            transistor_trace = figures["_offsets"] * 1e12
            print(f"loop: model relock after {model_trace.relock_cycles} cycles, phase error "
                  + " ".join(f"{value:.0f}" for value in model_trace.errors_ps[:24]) + " ps")
            cycles = min(TRANSISTOR_CYCLES if two_run else 24, transistor_trace.size, model_trace.errors_ps.size)
            error_pct = model.compare_response(model_trace, transistor_trace, cycles=cycles)
            model_jitter = None if two_run else model.locked_jitter_ps(model_trace.trace, figures.get("_held_frames"))
        except model.ModelError as error:
            fail(f"model comparison failed: {error}")
        print(f"loop: model against transistors over the first {cycles} cycles after the restart")
        print(f"model_error_pct = {error_pct:.3f}")
        if not two_run and model_jitter is None:
            print("loop: the model did not hold lock after the relock, so it gives no model_dj_pp_ps")
        elif not two_run:
            print(f"loop: clk_out peak to peak over the locked frames, {figures.get('dj_pp_ps', float('nan')):.1f} ps "
                  f"on transistors and {model_jitter:.1f} ps in the model")
            print(f"model_dj_pp_ps = {model_jitter:.3f}")
        print(f"loop: in the model the injected edge reaches osc {fitted.steady_offset_ps():+.1f} ps after "
              "the own edge would have, in lock")

    # Plot
    if arguments.plot:
        subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_lock.py"), str(waves_path), arguments.plot,
                        "--ref", "v(ref_buf)", "--title", f"Loop lock at {corner} (loop bench, extracted line)"],
                       check=True)


if __name__ == "__main__":
    main()
