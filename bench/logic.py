#!/usr/bin/env python3
"""Logic bench around the real-number model"""

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "logic" / "tb_logic.sv"
MISSES = ROOT / "tests" / "logic" / "known_misses.txt"
LINES = ROOT / "tests" / "cases" / "logic"
RTL_SOURCES = ROOT / "rtl" / "sources.f"
MODEL_SOURCES = [ROOT / "model" / "aramdll_model.sv"]
RESET_TESTBENCH = ROOT / "tests" / "rtl" / "tb_reset.sv"
RING_STUB = ROOT / "tests" / "rtl" / "ring_stub.sv"

COARSE_CODES = 16

# A window that never times out, as the transistor window is fitted today
NO_TIMEOUT_PS = 1.0e6

CHECK_LINE = re.compile(r"^check (PASS|FAIL) ([A-Za-z0-9_.\[\]-]+)(?:: (.+))?$")
DONE_LINE = re.compile(r"^done checks (\d+) failed (\d+)$")
FLAG_LINE = re.compile(r"^flag cal_fail ([01])$")
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (\d+)$")
PROTOCOL_WORDS = ("check", "done", "flag")


class LogicBenchError(Exception):
    pass


@dataclass
class Case:
    name: str
    scenario: str
    line: str
    ref_mhz: float
    line_scale: float = 1.0
    plusargs: tuple = ()
    delays: tuple = ()


@dataclass
class CaseResult:
    checks: int
    failures: list = field(default_factory=list)
    cal_fail: int | None = None


# Every case of the bench, with the line it runs on
CASES = [
    *(Case(f"cold_lock_{corner}_{mhz}", "cold_lock", corner, float(mhz))
      for corner in ("tt", "ss_hot", "ff_cold") for mhz in (100, 98, 91, 83, 75)),
    Case("calibration_too_slow", "calibration_failure", "tt", 100.0, line_scale=1.8, plusargs=("+cause=1",)),
    Case("calibration_too_fast", "calibration_failure", "ff_cold", 75.0, line_scale=0.33,
         plusargs=("+cause=2",)),
    Case("first_window_retry", "first_window", "tt", 100.0, plusargs=("+withheld=1",)),
    Case("first_window_neighbour", "first_window", "tt", 100.0, plusargs=("+withheld=4",)),
    Case("first_window_never", "first_window", "tt", 100.0, plusargs=("+withheld=5",)),
    Case("wake_period_error", "wake_period_error", "tt", 100.0),
    Case("count_start_phase", "count_start_phase", "tt", 100.0),
    Case("handover_both_ways", "handover", "tt", 100.0),
    Case("handover_both_ways_ss_hot", "handover", "ss_hot", 100.0),
    Case("handover_both_ways_ff_cold", "handover", "ff_cold", 100.0),
    *(Case(f"reference_drop_{count}{suffix}", "reference_drop", corner, 100.0, plusargs=(f"+drop={count}",))
      for corner, suffix in (("tt", ""), ("ss_hot", "_ss_hot"), ("ff_cold", "_ff_cold")) for count in (1, 2, 3)),
    *(Case(f"reference_drop_{count}_no_timeout", "reference_drop", "tt", 100.0, plusargs=(f"+drop={count}",),
           delays=(("window_timeout_ps", NO_TIMEOUT_PS),))
      for count in (1, 2, 3)),
    Case("lockcfg_track_smaller", "lockcfg_track", "tt", 100.0, plusargs=("+lockcfg=20",)),
    Case("lockcfg_track_larger", "lockcfg_track", "tt", 100.0, plusargs=("+lockcfg=44",)),
    Case("relock_fast_side", "relock_side", "tt", 100.0, plusargs=("+side=1",)),
    Case("relock_slow_side", "relock_side", "tt", 100.0, plusargs=("+side=-1",)),
    Case("reference_stuck_low", "reference_stuck", "tt", 100.0, plusargs=("+stuck=0",)),
    Case("reference_stuck_high", "reference_stuck", "tt", 100.0, plusargs=("+stuck=1",)),
    Case("standby_sweep", "standby_sweep", "tt", 100.0),
    Case("injection_withheld", "injection_withheld", "tt", 100.0),
    Case("register_refusal", "register_refusal", "tt", 100.0),
]


def read_line(path, scale=1.0):
    """Return {coarse: (period at fine 0, period at fine 255)} in ps from a line case file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LogicBenchError(f"cannot read line file {path}: {error}") from error
    periods = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError("needs three fields")
            coarse, fast, slow = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError as error:
            raise LogicBenchError(f"{path}:{number}: cannot parse '{raw}': {error}") from error
        if coarse in periods:
            raise LogicBenchError(f"{path}:{number}: coarse code {coarse} appears twice")
        if not 0 < fast < slow:
            raise LogicBenchError(f"{path}:{number}: periods must be positive and rise with fine")
        periods[coarse] = (fast * scale, slow * scale)
    if sorted(periods) != list(range(COARSE_CODES)):
        raise LogicBenchError(f"{path}: needs coarse codes 0 to {COARSE_CODES - 1} once each")
    for coarse in range(1, COARSE_CODES):
        if periods[coarse][0] <= periods[coarse - 1][0]:
            raise LogicBenchError(f"{path}: coarse code {coarse} is not slower than {coarse - 1}")
    return periods


def read_misses(path, names):
    """Return {case: reason} from the listed misses, refusing unknown cases."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LogicBenchError(f"cannot read listed misses {path}: {error}") from error
    misses = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise LogicBenchError(f"{path}:{number}: a listed miss needs a case and a reason")
        if parts[0] not in names:
            raise LogicBenchError(f"{path}:{number}: no case is named {parts[0]}")
        misses[parts[0]] = parts[1]
    return misses


def delays_file(corner):
    """Return the block delay file of a corner."""
    return LINES / f"delays_{corner}.txt"


def read_delays(path):
    """Return the model's delay parameters from a case file of 'key value' lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LogicBenchError(f"cannot read delay file {path}: {error}") from error
    delays = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError("needs a key and a value")
            value = int(fields[1]) if fields[0] == "detector_sign" else float(fields[1])
        except ValueError as error:
            raise LogicBenchError(f"{path}:{number}: cannot parse '{raw}': {error}") from error
        if fields[0] in delays:
            raise LogicBenchError(f"{path}:{number}: {fields[0]} appears twice")
        delays[fields[0]] = value
    return delays


def parse_case_output(text):
    """Return the CaseResult of one testbench run, or raise on a garbled or short run."""
    checks = 0
    failures = []
    errors = []
    done = None
    cal_fail = None
    for raw in text.splitlines():
        line = raw.strip()
        if done is not None and line.split(" ", 1)[0] in PROTOCOL_WORDS:
            raise LogicBenchError(f"line after the done line: '{line}'")
        if line.startswith("ERROR:"):
            errors.append(line)
            continue
        if line.split(" ", 1)[0] not in PROTOCOL_WORDS:
            continue
        if match := CHECK_LINE.match(line):
            verdict, label, reason = match.groups()
            if (verdict == "FAIL") != (reason is not None):
                raise LogicBenchError(f"check line without its reason or with one too many: '{line}'")
            checks += 1
            if verdict == "FAIL":
                failures.append(f"{label}: {reason}")
        elif match := DONE_LINE.match(line):
            done = (int(match.group(1)), int(match.group(2)))
        elif match := FLAG_LINE.match(line):
            if cal_fail is not None:
                raise LogicBenchError("cal_fail flag printed twice")
            cal_fail = int(match.group(1))
        else:
            raise LogicBenchError(f"cannot parse '{line}'")
    if done is None:
        raise LogicBenchError("the testbench stopped before its done line")
    if done != (checks, len(failures)):
        raise LogicBenchError(f"done line counts {done[0]} checks and {done[1]} failures, "
                              f"but {checks} and {len(failures)} were printed")

    # Count each error message of the model or logic as a failed check
    failures += [f"simulation: {line}" for line in errors]
    return CaseResult(checks + len(errors), failures, cal_fail)


def parse_reset_output(text):
    """Return the count of unknown outputs printed by the reset test."""
    counts = [int(match.group(1)) for raw in text.splitlines()
              if (match := UNKNOWN_LINE.match(raw.strip()))]
    if len(counts) != 1:
        raise LogicBenchError(f"the reset test printed {len(counts)} unknown_outputs lines, not one")
    return counts[0]


def source_list(path):
    """Return the files of a source list, relative to the project."""
    try:
        names = [line.strip() for line in Path(path).read_text().splitlines()]
    except OSError as error:
        raise LogicBenchError(f"cannot read source list {path}: {error}") from error
    files = [ROOT / name for name in names if name and not name.startswith("#")]
    missing = [str(name) for name in files if not name.is_file()]
    if not files or missing:
        raise LogicBenchError(f"{path} lists no sources or missing ones: {', '.join(missing)}")
    return files


def run(command, log, cwd):
    """Run a tool, keep its output in log, and return the output."""
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True,
                            text=True, errors="replace")
    log.write_text(result.stdout + result.stderr)
    return result


def compile_bench(work, top, sources):
    """Compile one Icarus testbench and return its vvp file."""
    output = work / f"{top}.vvp"
    result = run(["iverilog", "-g2012", "-s", top, "-o", output, *sources],
                 work / f"{top}.compile.log", work)
    if result.returncode != 0:
        raise LogicBenchError(f"iverilog failed on {top}: "
                              + " ".join((result.stdout + result.stderr).split())[:400])
    return output


def write_fit(case, path):
    """Write the model's fit for the case's line and return its path."""
    try:
        import model
    except ImportError as error:
        raise LogicBenchError(f"cannot import bench/model.py: {error}") from error

    periods = read_line(LINES / f"line_{case.line}.txt", case.line_scale)
    base = [periods[coarse][0] for coarse in range(COARSE_CODES)]
    span = [periods[coarse][1] - periods[coarse][0] for coarse in range(COARSE_CODES)]
    try:
        delays = read_delays(delays_file(case.line))
        delays.update(dict(case.delays))
        fit = model.Fit(case.line, base, span, [0, 255], [0.0, 1.0], delays)
        return fit.write(path)
    except model.ModelError as error:
        raise LogicBenchError(f"case {case.name}: {error}") from error


def run_case(case, vvp, work):
    """Run one case and return its CaseResult."""
    fit = write_fit(case, work / f"{case.name}.fit")
    command = ["vvp", "-n", vvp, f"+case={case.scenario}", f"+ref_mhz={case.ref_mhz:g}",
               f"+aramdll_fit={fit}", *case.plusargs]
    log = work / f"{case.name}.log"
    result = run(command, log, work)
    try:
        outcome = parse_case_output(result.stdout)
    except LogicBenchError as error:
        raise LogicBenchError(f"case {case.name}: {error}, see {log}") from error
    if result.returncode != 0:
        raise LogicBenchError(f"case {case.name}: vvp exited with {result.returncode}, see {log}")
    if case.scenario == "calibration_failure" and outcome.cal_fail is None:
        raise LogicBenchError(f"case {case.name}: no cal_fail flag line, see {log}")
    return outcome


def run_reset_test(work):
    """Run the reset test of the whole logic and return its unknown outputs."""
    vvp = compile_bench(work, "tb_reset", [*source_list(RTL_SOURCES), RING_STUB, RESET_TESTBENCH])
    log = work / "tb_reset.log"
    result = run(["vvp", "-n", vvp], log, work)
    try:
        return parse_reset_output(result.stdout)
    except LogicBenchError as error:
        raise LogicBenchError(f"tb_reset: {error} (vvp exit {result.returncode}), see {log}") from error


def summarize(results, misses, cases):
    """Print a verdict for each case and return the figures."""
    failures = 0
    calibration = []
    for case in cases:
        outcome = results[case.name]
        failures += len(outcome.failures)
        if case.scenario == "calibration_failure":
            calibration.append(outcome.cal_fail == 1)
        if outcome.failures:
            listed = f", listed miss ({misses[case.name]})" if case.name in misses else ""
            print(f"logic: {case.name} FAIL, {len(outcome.failures)} of {outcome.checks} "
                  f"checks{listed}", flush=True)
            for reason in outcome.failures:
                print(f"logic:     {reason}", flush=True)
        elif case.name in misses:
            failures += 1
            print(f"logic: {case.name} PASS, but it is a listed miss: remove it from the list",
                  flush=True)
        else:
            print(f"logic: {case.name} PASS, {outcome.checks} checks", flush=True)
    flagged = int(bool(calibration) and all(calibration))
    return {"failures": failures, "calfail_flagged": flagged}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "logic" / "run",
                        help="work folder when not run by signoff")
    parser.add_argument("--case", action="append", default=[],
                        help="run only this case (repeat for more), for work on one case")
    args = parser.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else args.dir
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    sys.path.insert(0, str(ROOT / "bench"))
    names = [case.name for case in CASES]
    unknown = [name for name in args.case if name not in names]
    if unknown:
        print(f"logic: FAILED: no case is named {', '.join(unknown)}", file=sys.stderr)
        return 1
    cases = [case for case in CASES if not args.case or case.name in args.case]
    print(f"logic: {len(cases)} cases, work in {work}", flush=True)

    try:
        misses = read_misses(MISSES, names)

        # Build the testbench around the model and the logic
        sources = [*MODEL_SOURCES, *source_list(RTL_SOURCES), TESTBENCH]
        vvp = compile_bench(work, "tb_logic", sources)

        # Run each case
        results = {}
        for case in cases:
            start = time.time()
            print(f"logic: running {case.name}", flush=True)
            results[case.name] = run_case(case, vvp, work)
            print(f"logic: {case.name} took {time.time() - start:.1f} s", flush=True)

        # Run the reset test of the whole logic
        print("logic: running tb_reset", flush=True)
        unknown_outputs = run_reset_test(work)
    except LogicBenchError as error:
        print(f"logic: FAILED: {error}", file=sys.stderr)
        return 1

    figures = summarize(results, misses, cases)
    figures["unknown_outputs"] = unknown_outputs
    for name in ("failures", "calfail_flagged", "unknown_outputs"):
        print(f"{name} = {figures[name]}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
