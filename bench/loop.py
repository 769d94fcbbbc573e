#!/usr/bin/env python3
"""Closed loop bench"""

import argparse
import os
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import waveform  # noqa: E402
from waveform import WaveformError  # noqa: E402

BLOCKS = ["refbuf", "inj_mux", "coarse_line", "fine_stage", "dcdl",
          "ringbuf", "div8", "bbpd", "st_retime", "outbuf"]
RING_BLOCKS = ["coarse_line", "fine_stage", "inj_mux"]

PDK_LIB = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
STD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOGIC_VVP = ROOT / "build" / "rtl" / "aramdll_loop.vvp"

T_REF = 10e-9
REF_DELAY = 5e-9
# Release reset after the first reference edge, because the Icarus shim loses
# the logic's outputs when an input changes before that.
RESET_RELEASE = 12e-9
START_OFFSET = 150e-12
# Start four fine steps below the lock code, because the first decision, made
# while the ring is still stopped, is always early and steps the code up.
START_STEPS = -4

# Lock codes and start timing per corner. Each row gives the lock code
# (coarse, fine), the ring period at the reset code (coarse 8, fine 128), the
# time from the first osc edge to the ring's own eighth edge (tap fall) when
# started four steps off lock, the delay from the run_req driver to the first
# osc edge and the delay of the reference buffer, all in ps.
PRESETS = {
    # Closed loop on analog/behav/ at its default parameters
    "behavioural": {"coarse": 4, "fine": 82, "mid_period_ps": 2123, "first_frame_ps": 14294,
                    "run_delay_ps": 249, "refbuf_delay_ps": 85},
    # Transistor rows: lock code from the line_tuning bench, taking the highest
    # coarse code that reaches 800 MHz, because heavy fine load at code 0 cuts
    # the osc swing. Start timing from a loop run of analog/ at the same corner.
    "tt": {"coarse": 1, "fine": 40, "mid_period_ps": 3566, "first_frame_ps": 22127,
           "run_delay_ps": 650, "refbuf_delay_ps": 134},
}


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def parse_arguments():
    parser = argparse.ArgumentParser(description="Closed loop of aramdll in ngspice")
    parser.add_argument("--behavioural", action="store_true",
                        help="use analog/behav/ for every block")
    parser.add_argument("--behavioural-except", default="",
                        help="comma-separated blocks that stay transistors, all others behavioural")
    parser.add_argument("--cycles", type=int,
                        help="reference cycles to simulate (48, or 7 with --illegal-start)")
    parser.add_argument("--keep", help="write the deck and waveforms in this folder")
    parser.add_argument("--plot", help="plot the lock to this PNG file")
    parser.add_argument("--illegal-start", action="store_true",
                        help="start st_retime with element 0 past-turn and report ring_runs")
    parser.add_argument("--preset", help="lock code as COARSE,FINE instead of the table")
    parser.add_argument("--max-step", type=float, default=10.0, help="maximum time step in ps")
    parser.add_argument("--vvp", default=str(LOGIC_VVP), help="compiled loop logic")
    arguments = parser.parse_args()
    if arguments.cycles is None:
        arguments.cycles = 7 if arguments.illegal_start else 48
    return arguments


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
            # Take the transistor wiring when it exists, because it is the same as the model's
            path = ROOT / "analog" / "dcdl.sp"
            if not path.exists() or not {"coarse_line", "fine_stage"} & transistor:
                path = ROOT / "analog" / "behav" / "dcdl.sp"
        elif name in transistor:
            path = ROOT / "analog" / f"{name}.sp"
        else:
            path = ROOT / "analog" / "behav" / f"{name}.sp"
        if not path.exists():
            fail(f"missing block file {path.relative_to(ROOT)}")
        files.append(path)
    return files


# Deck

def first_logic_edge():
    """Start of the first reference edge after reset release."""
    return REF_DELAY + np.ceil((RESET_RELEASE - REF_DELAY) / T_REF) * T_REF


def start_timing(row):
    """Time of the run_req edge that puts the ring's own first eighth edge START_OFFSET after a reference edge."""
    delay = (row["first_frame_ps"] + row["run_delay_ps"]) * 1e-12
    target = first_logic_edge() + (row["refbuf_delay_ps"] * 1e-12) + START_OFFSET

    # Take the first frame that starts after reset
    while target - delay < RESET_RELEASE + 1e-9:
        target += T_REF
    return target - delay, target


def write_deck(path, arguments, files, settings):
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
              "vtb vdd_tb 0 {vdd}", ""]

    # Reference through 100 ohm
    period = T_REF
    lines += ["* Reference",
              f"vref ref_src 0 pulse(0 1.8 {REF_DELAY} 300p 300p {period / 2 - 300e-12} {period})",
              "rref ref_src ref_in 100", ""]

    # Controls through kit inverters
    run_edge = settings["run_edge"]
    inject_edge = settings["inject_edge"]
    stop = settings["stop"]
    lines += ["* Controls, inverted by the kit drivers",
              f"vrst rst_drive 0 pwl(0 {{vdd}} {RESET_RELEASE} {{vdd}} {RESET_RELEASE + 100e-12} 0)",
              f"vrun run_drive 0 pwl(0 {{vdd}} {run_edge} {{vdd}} {run_edge + 100e-12} 0)",
              f"vinj inj_drive 0 pwl(0 {{vdd}} {inject_edge} {{vdd}} {inject_edge + 100e-12} 0)",
              "xirst rst_drive 0 0 vdd_tb vdd_tb rst_n sky130_fd_sc_hd__inv_1",
              "xirun run_drive 0 0 vdd_tb vdd_tb run_req sky130_fd_sc_hd__inv_1",
              "xiinj inj_drive 0 0 vdd_tb vdd_tb inj_en sky130_fd_sc_hd__inv_1", ""]

    # Core and load
    d_nodes = " ".join(f"d{i}" for i in range(62))
    lines += ["* Core",
              f"xcore ref_in clk_out ref_buf early injected div_clk ld rst_n run_req inj_en req {d_nodes} "
              "q0 q1 q2 q3 vdd_ip 0 mdll_core",
              "cload clk_out 0 0.5p", ""]

    # Logic through d_cosim
    sim_args = [settings["vvp"], f"+coarse={settings['coarse']}", f"+fine={settings['fine']}", "+frac=2"]
    quoted = " ".join(f'"{argument}"' for argument in sim_args)
    # Each vector maps top bit first, and the code leaves as s, t and f
    # because the Icarus shim hangs on a port wider than 32 bits.
    logic_out = " ".join(f"ld{i}" for group in ((0, 16), (16, 32), (32, 62))
                         for i in reversed(range(*group)))
    coarse_out = " ".join(f"lc{i}" for i in reversed(range(4)))
    fine_out = " ".join(f"lf{i}" for i in reversed(range(8)))
    half = vdd / 2
    # Give the input bridge one threshold, because an unknown early reaches the
    # integrator and corrupts its code.
    lines += ["* Loop logic",
              f".model logic_in adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)",
              f".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={half} input_load=1e-15 "
              "t_rise=100p t_fall=100p)",
              f".model logic d_cosim simulation=\"ivlng\" sim_args=[{quoted}] delay=10p",
              "ain [ref_buf rst_n early injected] [lref lrst learly linj] logic_in",
              f"alogic [lref lrst learly linj] [{logic_out} lreq llock {coarse_out} {fine_out}] logic",
              f"acode [{' '.join(f'ld{i}' for i in range(62))} lreq] [{d_nodes} req] logic_out",
              f"aobs [llock {' '.join(f'lc{i}' for i in range(4))} {' '.join(f'lf{i}' for i in range(8))}] "
              f"[lock {' '.join(f'coarse{i}' for i in range(4))} {' '.join(f'fine{i}' for i in range(8))}] logic_out",
              ""]

    # Start the retiming flops with element 0 past-turn (S0 = T0 = 1) by their
    # slave nodes, because the flop output only follows its slave node.
    if settings["illegal"]:
        lines += ["* Illegal start of the retiming flops",
                  ".ic v(xcore.xst.xbit0.s)=0 v(xcore.xst.xbit16.s)=0", ""]

    # Analysis
    names = ["ref_buf", "clk_out", "osc", "tap", "early", "injected", "lock", "req", "ip", "run"]
    names += [f"coarse{i}" for i in range(4)] + [f"fine{i}" for i in range(8)]
    lets = ["let osc = v(xcore.osc)", "let tap = v(xcore.tap)", "let run = v(xcore.run)",
            "let ip = i(vip)"]
    lines += [".option method=trap klu",
              ".control",
              "set num_threads=1",
              f"tran 2p {stop} 0 {arguments.max_step}p",
              *lets,
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=15",
              f"wrdata {settings['waves']} {' '.join(names)}",
              ".endc",
              ".end"]
    path.write_text("\n".join(lines) + "\n")


# Measurement

def sample(time, values, at):
    return np.interp(at, time, values)


def code_at(waves, vdd, at):
    fine = np.zeros(len(at), dtype=int)
    coarse = np.zeros(len(at), dtype=int)
    for bit in range(8):
        fine += (sample(waves["time"], waves[f"fine{bit}"], at) > vdd / 2).astype(int) << bit
    for bit in range(4):
        coarse += (sample(waves["time"], waves[f"coarse{bit}"], at) > vdd / 2).astype(int) << bit
    return coarse, fine


def measure(waves, vdd, settings):
    time = waves["time"]
    t_end = time[-1]
    half = vdd / 2
    figures = {}

    ref = waveform.crossings(time, waves["ref_buf"], half, "rise", name="ref_buf")
    ref = ref[ref < t_end - 1e-12]
    first_injection = settings["first_injection"]
    ref_active = ref[ref > first_injection - T_REF / 4]
    if ref_active.size < 2:
        raise WaveformError("the run ends before the second injected reference edge; give more --cycles")
    t_ref = float(np.median(np.diff(ref)))

    # Check that the logic runs, because vvp can stop and leave every output low
    req = sample(time, waves["req"], first_logic_edge() + 1e-9)
    if req < half:
        raise WaveformError("the logic did not start: req is low one reference edge after reset release")

    # Report the start from the ring's own edge at the tap
    osc_rise = waveform.crossings(time, waves["osc"], half, "rise", name="osc")
    tap_fall = waveform.crossings(time, waves["tap"], half, "fall", name="tap")
    own = waveform.nearest_offsets(tap_fall, ref_active)
    print(f"loop: ring's own first eighth edge {own[0] * 1e12:+.0f} ps from the reference edge")
    coarse, fine = code_at(waves, vdd, ref + 1e-9)
    print("loop: fine code by reference cycle: " + " ".join(str(value) for value in fine))
    print(f"loop: coarse code {coarse[-1]} at the end")

    # Find lock held to the end
    t_lock = waveform.held_from(time, waves["lock"], half, t_end, name="lock")
    locked = 0
    after = None
    if t_lock is None:
        print("loop: lock is not set at the end of the run")
    else:
        after = ref_active[ref_active > t_lock]
        cycles = int(np.sum(ref_active <= t_lock))
        print(f"loop: lock set {cycles} reference cycles after the first injected edge "
              f"and held for {after.size}")
        # Sample injected mid-frame, after the window has closed and before the next one opens
        middle = after + t_ref / 2
        injected = sample(time, waves["injected"], middle[middle < t_end]) > half
        try:
            errors = waveform.phase_errors(osc_rise, after)
            spread = float(errors.max() - errors.min())
        except WaveformError as error:
            print(f"loop: {error}")
            spread = float("inf")
        print(f"loop: ring edge after the reference edge spreads {spread * 1e12:.1f} ps after lock")
        if after.size >= 2 and injected.all() and spread < 0.1 * t_ref / 8:
            locked = 1
        elif not injected.all():
            print(f"loop: {int(np.sum(~injected))} windows after lock were not closed by the reference")
    figures["locked"] = locked

    # Take whole reference cycles after lock, or the last 16 without it
    if after is not None and after.size >= 2:
        window = after
    else:
        window = ref[-17:]
    t_start, t_stop = window[0], window[-1]

    # Jitter of clk_out against an ideal eighth of the reference
    try:
        out_rise = waveform.crossings(time, waves["clk_out"], half, "rise", name="clk_out")
        out_rise = out_rise[(out_rise >= t_start) & (out_rise < t_stop)]
        figures["dj_pp_ps"] = waveform.tie_pp(out_rise, t_ref / 8) * 1e12
    except WaveformError as error:
        print(f"loop: no jitter figure ({error})")

    # Power of the IP supply
    figures["power_mw"] = waveform.average_power(time, waves["ip"], vdd, t_start, t_stop) * 1e3
    return figures


def ring_runs(waves, vdd, run_edge):
    """1 when osc makes eight rising edges within four reference cycles of the run request."""
    time = waves["time"]
    if time[-1] < run_edge + 4 * T_REF:
        raise WaveformError("the run ends before four reference cycles after the run request")
    try:
        edges = waveform.crossings(time, waves["osc"], vdd / 2, "rise", name="osc")
    except WaveformError:
        return 0
    inside = (edges > run_edge) & (edges < run_edge + 4 * T_REF)
    return int(np.sum(inside) >= 8)


# Run

def main():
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
        fail(f"missing loop logic {arguments.vvp} (build it with make -f rtl/rtl.mk)")

    # Pick the start code
    ring_kind = corner if set(RING_BLOCKS) <= transistor else "behavioural"
    if ring_kind not in PRESETS:
        if not arguments.preset:
            fail(f"no preset codes for corner {corner}; give --preset COARSE,FINE")
        print(f"loop: no row for corner {corner}, start timing from the tt row")
        ring_kind = "tt"
    row = PRESETS[ring_kind]
    lock_coarse, lock_fine = row["coarse"], row["fine"]
    if arguments.preset:
        try:
            lock_coarse, lock_fine = (int(value) for value in arguments.preset.split(","))
        except ValueError:
            fail(f"--preset takes COARSE,FINE, not {arguments.preset!r}")
    start_fine = lock_fine + START_STEPS

    # The ring is stopped at the first reference edge after reset, so the
    # logic's first decision is early and adds one step.
    preset_fine = start_fine - 1
    print(f"loop: corner {corner}, transistors: {', '.join(b for b in BLOCKS if b in transistor) or 'none'}")
    print(f"loop: lock code ({lock_coarse}, {lock_fine}) from the {ring_kind} row, "
          f"start at fine {start_fine}")

    run_edge, target = start_timing(row)
    settings = {
        "vdd": vdd, "header": header, "netlist": netlist, "vvp": str(Path(arguments.vvp).resolve()),
        "coarse": lock_coarse, "fine": preset_fine, "illegal": arguments.illegal_start,
        "run_edge": run_edge,
        "inject_edge": run_edge + 2 * row["mid_period_ps"] * 1e-12,
        "first_injection": target - START_OFFSET - row["refbuf_delay_ps"] * 1e-12,
        "stop": REF_DELAY + arguments.cycles * T_REF,
        "waves": str(folder / "loop.dat"),
    }
    deck = folder / "loop.sp"
    write_deck(deck, arguments, files, settings)
    print(f"loop: deck {deck}")

    # Simulate
    begin = clock.time()
    log = folder / "loop.log"
    waves_path = Path(settings["waves"])
    if waves_path.exists():
        waves_path.unlink()
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT,
                                cwd=folder)
    seconds = clock.time() - begin
    print(f"loop: ngspice took {seconds:.0f} s for {arguments.cycles} reference cycles")
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if result.returncode != 0 or errors or not waves_path.exists():
        print("\n".join(text.splitlines()[-20:]), file=sys.stderr)
        fail(f"ngspice failed (exit {result.returncode}), log in {log}")

    # Measure
    try:
        waves = waveform.read_wrdata(waves_path)
        if arguments.illegal_start:
            print(f"ring_runs = {ring_runs(waves, vdd, settings['run_edge'])}")
            return
        figures = measure(waves, vdd, settings)
    except WaveformError as error:
        fail(str(error))
    for name in ("locked", "dj_pp_ps", "power_mw"):
        if name in figures:
            value = figures[name]
            print(f"{name} = {value}" if name == "locked" else f"{name} = {value:.3f}")

    # Plot
    if arguments.plot:
        subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_lock.py"), str(waves_path), arguments.plot,
                        "--ref", "v(ref_buf)", "--title", f"Loop lock at {corner} (loop bench, schematic)"],
                       check=True)


if __name__ == "__main__":
    main()
