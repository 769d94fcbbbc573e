#!/usr/bin/env python3
"""Quick timing check of the aramdll logic"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_LIBS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
SLOW_LIB = CELL_LIBS / "sky130_fd_sc_hd__ss_100C_1v60.lib"
DESIGN = "aramdll_logic"
WORST_LINE = re.compile(r"^worst (-?\d+\.\d+) (\S+) -> (\S+)$")


class QuickError(Exception):
    pass


def run(command, log_path, env=None):
    with open(log_path, "w") as handle:
        result = subprocess.run(command, cwd=log_path.parent, env=env, stdout=handle, stderr=subprocess.STDOUT, text=True)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise QuickError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return text


def read_cells(text):
    """Return the cell count of a yosys stat report."""
    cells = re.findall(r"^\s+(\d+)\s+\S+\s+cells$", text, re.M)
    if not cells:
        raise QuickError("no cell count in the statistics")
    return int(cells[-1])


def read_slack(text, kind):
    """Return the worst setup or hold slack printed by the timing script, in ns."""
    match = re.search(rf"^{kind}_ns (\S+)$", text, re.M)
    if not match:
        raise QuickError(f"no {kind} slack in the timing log")
    try:
        return float(match.group(1)) * 1e9
    except ValueError as error:
        raise QuickError(f"unreadable {kind} slack {match.group(1)!r}") from error


def worst_by_register(text):
    """Return the worst slack into each register, its bits together, with the
    path's start, worst first."""
    worst = {}
    lines = [line for line in text.splitlines() if line.startswith("worst ")]
    if not lines:
        raise QuickError("no path lines in the timing log")
    for line in lines:
        match = WORST_LINE.match(line)
        if not match:
            raise QuickError(f"unreadable path line {line!r}")
        slack, start, end = float(match.group(1)), match.group(2), re.sub(r"\[\d+\]$", "", match.group(3))
        if end not in worst or slack < worst[end][0]:
            worst[end] = (slack, start)
    return sorted(((slack, start, end) for end, (slack, start) in worst.items()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "quick")
    parser.add_argument("--duty", type=int, default=40, help="reference duty in percent")
    parser.add_argument("--paths", type=int, default=40, help="registers to list")
    parser.add_argument("--to", action="append", default=[], help="register to report the worst path into")
    parser.add_argument("--show-above", type=float, default=1.0, help="list registers with less slack, in ns")
    args = parser.parse_args()
    work = args.dir.resolve()
    work.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / name) for name in (ROOT / "rtl" / "sources.f").read_text().split()]

    # Map to the slow library
    netlist = work / f"{DESIGN}.v"
    print(f"quick: mapping {len(sources)} files to {SLOW_LIB.name}", flush=True)
    script = "; ".join([
        f"read_slang {' '.join(sources)}",
        f"synth -top {DESIGN} -flatten",
        f"dfflibmap -liberty {SLOW_LIB}",
        f"abc -D 10000 -liberty {SLOW_LIB}",
        "opt_clean -purge",
        "setundef -zero",
        "hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        f"tee -o {work / 'stat.txt'} stat -liberty {SLOW_LIB}",
        f"write_verilog -noattr -noexpr {netlist}"])
    run(["yosys", "-q", "-l", str(work / "yosys.log"), "-p", script], work / "yosys.stdout")
    print(f"quick: {read_cells((work / 'stat.txt').read_text())} cells", flush=True)

    # Place roughly and buffer, then time with the flow's constraints at the
    # slow corner. Without buffering the reset and enable trees dominate.
    platform = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hd"
    tcl = work / "place.tcl"
    tcl.write_text("\n".join([
        f"read_lef {platform / 'lef' / 'sky130_fd_sc_hd.tlef'}",
        f"read_lef {platform / 'lef' / 'sky130_fd_sc_hd_merged.lef'}",
        f"read_liberty {SLOW_LIB}",
        f"read_verilog {netlist}",
        f"link_design {DESIGN}",
        f"read_sdc {ROOT / 'flow' / 'aramdll_logic.sdc'}",
        f"source {platform / 'setRC.tcl'}",
        "initialize_floorplan -utilization 40 -aspect_ratio 1 -core_space 2 -site unithd",
        f"source {platform / 'make_tracks.tcl'}",
        "place_pins -hor_layers met3 -ver_layers met2",
        "global_placement -skip_io -density 0.55",
        "estimate_parasitics -placement",
        "repair_design",
        "estimate_parasitics -placement",
        "puts \"setup_ns [sta::worst_slack_cmd max]\"",
        "puts \"hold_ns [sta::worst_slack_cmd min]\"",
        f"report_checks -path_delay max -group_path_count {args.paths} -format end",
        "report_checks -path_delay max -group_path_count 1 -format full -fields {fanout net}",
        "proc flop_net {pin} {",
        "    if {[catch {get_cells -of_objects $pin} cells] || [llength $cells] != 1} { return [get_full_name $pin] }",
        "    set cell [lindex $cells 0]",
        "    foreach name {Q Q_N} {",
        "        set out [get_pins -quiet [get_full_name $cell]/$name]",
        "        if {$out ne \"\"} { return [get_full_name [get_nets -of_objects $out]] }",
        "    }",
        "    return [get_full_name $pin]",
        "}",
        "foreach path [find_timing_paths -path_delay max -group_path_count 3000 -endpoint_path_count 1 -sort_by_slack] {",
        "    set start [get_property $path startpoint]",
        "    set end [get_property $path endpoint]",
        "    puts \"worst [format %.3f [get_property $path slack]] [flop_net $start] -> [flop_net $end]\"",
        "}",
        *[f"report_checks -path_delay max -fields {{net}} -to [get_pins [get_full_name [get_cells -of_objects "
          f"[get_pins -of_objects [get_nets {{{name}}}] -filter \"direction == output\"]]]/D]" for name in args.to],
        "exit", ""]))
    env = dict(os.environ, ARAMDLL_REF_DUTY=str(args.duty))
    text = run(["openroad", "-no_splash", "-threads", "1", "-exit", str(tcl)], work / "place.log", env)
    for kind in ("setup", "hold"):
        print(f"quick: worst {kind} slack {read_slack(text, kind):.3f} ns at {args.duty}% duty", flush=True)

    # List the worst path into each register
    for slack, start, end in worst_by_register(text)[:args.paths]:
        if slack < args.show_above:
            print(f"quick: {slack:8.3f} ns  {start} -> {end}", flush=True)
    print(f"quick: paths in {work / 'place.log'}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except QuickError as error:
        print(f"quick: FAIL: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
