#!/usr/bin/env python3
"""Flow of the aramdll logic on sky130hd"""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LINES = ROOT / "tests" / "cases" / "logic"
GATE_BENCH = ROOT / "tests" / "rtl" / "tb_gate.sv"
MODEL = ROOT / "model" / "aramdll_model.sv"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
CELL_LIBS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
DESIGN = "aramdll_logic"

# The fastest code that the search and manual writes reach, (0, FINE_FLOOR)
FINE_FLOOR = 8

# Library corner, its line and div8 corner, and the typical library for power
CORNERS = {
    "slow": {"lib": "sky130_fd_sc_hd__ss_100C_1v60.lib", "line": "ss_hot",
             "process": "ss", "vdd": 1.71, "temp": 105},
    "fast": {"lib": "sky130_fd_sc_hd__ff_n40C_1v95.lib", "line": "ff_cold",
             "process": "ff", "vdd": 1.89, "temp": -40},
}
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
DUTIES = (40, 60)
DERATE_PCT = 5


class FlowError(Exception):
    pass


def log(text):
    print(f"flow: {text}", flush=True)


def run(command, log_path, cwd, env=None):
    """Run a command with its output in a log, and return its output."""
    with open(log_path, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT, text=True)
    text = Path(log_path).read_text(errors="replace")
    if result.returncode != 0:
        tail = " ".join(text.split()[-40:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}: {tail}")
    return text


def fastest_period_ns(line):
    """Return the ring period at (0, FINE_FLOOR) from the corner's line file."""
    path = LINES / f"line_{line}.txt"
    try:
        for row in path.read_text().splitlines():
            fields = row.split()
            if fields and fields[0] == "0" and len(fields) == 3:
                low, high = float(fields[1]), float(fields[2])
                return (low + FINE_FLOOR * (high - low) / 255.0) / 1000.0
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error
    raise FlowError(f"{path} has no row for coarse 0")


def div8_delays(corner, period_ns, work):
    """Measure div8's delay to q and div_clk at the corner, in ns."""
    settings = CORNERS[corner]
    deck = (FLOW / "div8_delay.sp").read_text().format(
        process=settings["process"], vdd=settings["vdd"], temp=settings["temp"],
        period=f"{period_ns:.4f}", root=ROOT, stop=f"{0.2 + 40 * period_ns:.3f}")
    path = work / f"div8_{corner}.sp"
    path.write_text(deck)
    text = run(["ngspice", "-b", str(path)], work / f"div8_{corner}.log", work)
    figures = {}
    for key in ("q_min", "q_max", "div_min", "div_max"):
        match = re.search(rf"^div8_{key}_s = (\S+)$", text, re.M)
        if not match:
            raise FlowError(f"div8 at {corner}: no {key} line, see {work / f'div8_{corner}.log'}")
        value = float(match.group(1)) * 1e9
        if not 0.0 < value < period_ns:
            raise FlowError(f"div8 at {corner}: {key} of {value:.3f} ns is not inside a ring period")
        figures[key] = value
    return figures


def corner_env(corner, periods, delays, duty):
    """Return the environment that sets the SDC's figures for one corner."""
    env = dict(os.environ)
    env["ARAMDLL_RING_NS"] = f"{periods[corner]:.4f}"
    env["ARAMDLL_DIV8_NS"] = f"{delays[corner]['q_max']:.4f}"
    env["ARAMDLL_DIV8_MIN_NS"] = f"{min(delays[corner]['q_min'], delays[corner]['div_min']):.4f}"
    env["ARAMDLL_DERATE_PCT"] = str(DERATE_PCT)
    env["ARAMDLL_REF_DUTY"] = str(duty)
    return env


def run_orfs(work, env, cores):
    """Run the stock flow to the final reports."""
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"NUM_CORES={cores}", f"ARAMDLL_ROOT={ROOT}"]
    run(command, work / "orfs.log", work, env)


def time_corner(corner, duty, results, work, env):
    """Return the worst setup and hold slack of the routed logic at one corner and duty, in ns."""
    script = work / f"sta_{corner}_{duty}.tcl"
    script.write_text("\n".join([
        f"read_liberty {CELL_LIBS / CORNERS[corner]['lib']}",
        f"read_verilog {results / '6_final.v'}",
        f"link_design {DESIGN}",
        f"read_spef {results / '6_final.spef'}",
        f"read_sdc {FLOW / 'aramdll_logic.sdc'}",
        "set_propagated_clock [all_clocks]",
        "puts \"setup_ns [sta::worst_slack_cmd max]\"",
        "puts \"hold_ns [sta::worst_slack_cmd min]\"",
        "report_checks -path_delay max -group_path_count 3 -format end",
        "report_checks -path_delay min -group_path_count 3 -format end",
        "report_checks -path_delay max -fields {fanout}",
        "exit", ""]))
    text = run(["sta", "-no_splash", "-exit", str(script)], work / f"sta_{corner}_{duty}.log", work, env)
    slacks = {}
    for kind in ("setup", "hold"):
        match = re.search(rf"^{kind}_ns (\S+)$", text, re.M)
        if not match:
            raise FlowError(f"no {kind} slack at {corner}, {duty}% duty, see {work / f'sta_{corner}_{duty}.log'}")
        slacks[kind] = float(match.group(1)) * 1e9
    return slacks


def count_violations(work, results, reports):
    """Return routing, antenna and design-rule violations of the routed logic."""
    counts = {}
    drc = reports / "5_route_drc.rpt"
    if not drc.is_file():
        raise FlowError(f"no routing DRC report {drc}")
    counts["route_drc"] = len(re.findall(r"^\s*violation type", drc.read_text(), re.M | re.I))
    antenna_log = work / "logs" / "sky130hd" / DESIGN / "base" / "5_2_route.log"
    if not antenna_log.is_file():
        raise FlowError(f"no detailed routing log {antenna_log}")
    text = antenna_log.read_text(errors="replace")
    match = re.findall(r"Found (\d+) net violations", text)
    if not match:
        raise FlowError(f"no antenna summary in {antenna_log}")
    counts["antenna"] = int(match[-1])
    finish = reports / "6_finish.rpt"
    if not finish.is_file():
        raise FlowError(f"no final report {finish}")
    match = re.findall(r"^max (?:slew|cap|fanout) violation count (\d+)", finish.read_text(), re.M)
    if len(match) < 3:
        raise FlowError(f"no design-rule counts in {finish}")
    counts["design_rules"] = sum(int(value) for value in match)
    return counts


def write_sdf(corner, lib, results, work, env):
    """Write the routed logic's delays at one library for Icarus."""
    sdf = work / f"aramdll_logic_{corner}.sdf"
    script = work / f"sdf_{corner}.tcl"
    script.write_text("\n".join([
        f"read_liberty {CELL_LIBS / lib}",
        f"read_verilog {results / '6_final.v'}",
        f"link_design {DESIGN}",
        f"read_spef {results / '6_final.spef'}",
        f"read_sdc {FLOW / 'aramdll_logic.sdc'}",
        "set_propagated_clock [all_clocks]",
        f"write_sdf -include_typ -no_timestamp {sdf}",
        "exit", ""]))
    run(["sta", "-no_splash", "-exit", str(script)], work / f"sdf_{corner}.log", work, env)
    if not sdf.is_file() or sdf.stat().st_size == 0:
        raise FlowError(f"no delays written to {sdf}")
    return sdf


def plain_name(name):
    """Return a Verilog name without escapes for a netlist name."""
    plain = re.sub(r"[^A-Za-z0-9_]", "_", name.replace(".", "__").replace("$", "_d_"))
    return plain if re.match(r"[A-Za-z_]", plain) else f"n_{plain}"


def plain_netlist(results, work):
    """Write the routed netlist with plain names, which Icarus's SDF reader needs."""
    text = (results / "6_final.v").read_text()
    names = {}

    def replace(match):
        plain = plain_name(match.group(1))
        if names.setdefault(plain, match.group(1)) != match.group(1):
            raise FlowError(f"two netlist names map to {plain}")
        return plain + " "

    path = work / "aramdll_logic_gate.v"
    path.write_text(re.sub(r"\\(\S+) ", replace, text))
    return path


def plain_sdf(sdf, work):
    """Write the delays with the netlist's plain names and without the top cell's
    interconnect delays, which Icarus cannot annotate."""
    head, *cells = re.split(r"\n(?= \(CELL\n)", sdf.read_text())
    head = "\n".join(line for line in head.splitlines()
                     if not line.lstrip().startswith(("(VOLTAGE", "(PROCESS", "(TEMPERATURE")))
    kept = []
    for cell in cells:
        if '(CELLTYPE "aramdll_logic")' in cell:
            continue
        kept.append(re.sub(r"\(INSTANCE (.+)\)", lambda match: f"(INSTANCE {plain_name(match.group(1).replace(chr(92), ''))})", cell))
    if not kept:
        raise FlowError(f"no cell delays in {sdf}")
    if not kept[-1].rstrip().endswith(")"):
        raise FlowError(f"{sdf} ends before its last cell")
    path = work / f"{sdf.stem}_gate.sdf"
    path.write_text("\n".join([head, *kept]) + "\n")
    return path


def gate_run(name, case, sdf, results, work, fit):
    """Run the gate-level bench on the routed netlist and return its failed checks and its log."""
    vvp = work / "tb_gate.vvp"
    command = ["vvp", "-n", str(vvp), f"+case={case}", f"+sdf={plain_sdf(sdf, work)}", f"+aramdll_fit={fit}"]
    if case == "lock":
        command.append(f"+vcd={work / 'lock.vcd'}")
    text = run(command, work / f"gate_{name}.log", work)
    errors = [line for line in text.splitlines() if "SDF ERROR" in line]
    if errors:
        raise FlowError(f"gate-level {name}: {len(errors)} delays not annotated, first: {errors[0]}")
    match = re.search(r"^done checks (\d+) failed (\d+)$", text, re.M)
    if not match or int(match.group(1)) == 0:
        raise FlowError(f"gate-level {name}: no result line, see {work / f'gate_{name}.log'}")
    for line in text.splitlines():
        if line.startswith(("check FAIL", "count:", "gate:", "ERROR")):
            log(f"gate-level {name}: {line}")
    return int(match.group(2)), text


def logic_power(work, results, vcd):
    """Return the logic's power at typical in mW, with the switching of a locked run."""
    script = work / "power_tt.tcl"
    script.write_text("\n".join([
        f"read_liberty {CELL_LIBS / TYPICAL_LIB}",
        f"read_verilog {results / '6_final.v'}",
        f"link_design {DESIGN}",
        f"read_spef {results / '6_final.spef'}",
        f"read_sdc {FLOW / 'aramdll_logic.sdc'}",
        "set_propagated_clock [all_clocks]",
        f"read_vcd -scope tb_gate/dut/logic_core {vcd}",
        "report_power",
        "exit", ""]))
    text = run(["sta", "-no_splash", "-exit", str(script)], work / "power_tt.log", work)
    annotated = re.search(r"^Annotated (\d+) pin activities", text, re.M)
    if not annotated or int(annotated.group(1)) == 0:
        raise FlowError(f"no switching read from {vcd}, see {work / 'power_tt.log'}")
    log(f"power at typical from {annotated.group(1)} pin activities of a locked run")
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if not match:
        raise FlowError(f"no total power in {work / 'power_tt.log'}")
    return float(match.group(4)) * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "flow", help="work folder when not run by signoff")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", os.cpu_count() or 2)))
    parser.add_argument("--reports-only", action="store_true",
                        help="time and report a flow already run in the work folder, while working")
    args = parser.parse_args()
    work = (Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else args.dir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    start = time.time()

    # Take the fastest ring period of each corner and measure div8 there
    periods = {corner: fastest_period_ns(settings["line"]) for corner, settings in CORNERS.items()}
    for corner in CORNERS:
        log(f"{corner}: fastest ring period {periods[corner]:.4f} ns at (0, {FINE_FLOOR})")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {corner: pool.submit(div8_delays, corner, periods[corner], work) for corner in CORNERS}
        delays = {corner: job.result() for corner, job in jobs.items()}
    for corner, figures in delays.items():
        log(f"{corner}: div8 q {figures['q_min']:.3f} to {figures['q_max']:.3f} ns, "
            f"div_clk {figures['div_min']:.3f} ns")

    # Run the stock flow with the slow corner's clocks
    if args.reports_only:
        log(f"taking the flow already run in {work}")
    else:
        log(f"running the stock flow on {args.cores} cores in {work}")
        run_orfs(work, corner_env("slow", periods, delays, DUTIES[0]), args.cores)
    results = work / "results" / "sky130hd" / DESIGN / "base"
    reports = work / "reports" / "sky130hd" / DESIGN / "base"
    log(f"stock flow done after {time.time() - start:.0f} s")

    # Time the routed logic at each library corner and duty
    slacks = {}
    with ThreadPoolExecutor(max_workers=min(args.cores, 4)) as pool:
        jobs = {(corner, duty): pool.submit(time_corner, corner, duty, results, work,
                                            corner_env(corner, periods, delays, duty))
                for corner in CORNERS for duty in DUTIES}
        for key, job in jobs.items():
            slacks[key] = job.result()
            log(f"{key[0]}, {key[1]}% duty: setup {slacks[key]['setup']:.3f} ns, hold {slacks[key]['hold']:.3f} ns")

    violations = count_violations(work, results, reports)
    log("violations " + ", ".join(f"{name} {count}" for name, count in violations.items()))

    # Gate-level runs of the routed netlist with its delays: the count across a
    # frame at both libraries, and a lock at typical whose switching gives the power
    sys.path.insert(0, str(ROOT / "bench"))
    import logic
    fit = logic.write_fit(next(case for case in logic.CASES if case.name == "cold_lock_tt_100"), work / "tt.fit")
    sdf = {corner: write_sdf(corner, settings["lib"], results, work, corner_env(corner, periods, delays, DUTIES[0]))
           for corner, settings in CORNERS.items()}
    sdf["typical"] = write_sdf("typical", TYPICAL_LIB, results, work, corner_env("slow", periods, delays, DUTIES[0]))
    run(["iverilog", "-g2012", "-gspecify", "-s", "tb_gate", "-o", str(work / "tb_gate.vvp"),
         str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v"),
         str(plain_netlist(results, work)), str(MODEL), str(GATE_BENCH)], work / "tb_gate.compile.log", work)
    gate_failures = 0
    with ThreadPoolExecutor(max_workers=min(args.cores, 3)) as pool:
        jobs = [pool.submit(gate_run, f"count_{corner}", "count", sdf[corner], results, work, fit) for corner in CORNERS]
        jobs.append(pool.submit(gate_run, "lock_typical", "lock", sdf["typical"], results, work, fit))
        for job in jobs:
            gate_failures += job.result()[0]
    power = logic_power(work, results, work / "lock.vcd")

    for corner in CORNERS:
        worst = min(min(slacks[(corner, duty)].values()) for duty in DUTIES)
        print(f"slack_{corner}_ns = {worst:.3f}", flush=True)
    print(f"violations = {sum(violations.values())}", flush=True)
    print(f"derate_pct = {DERATE_PCT}", flush=True)
    print(f"power_mw = {power:.3f}", flush=True)
    print(f"gate_failures = {gate_failures}", flush=True)
    log(f"done after {time.time() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: FAIL: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
