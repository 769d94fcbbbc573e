#!/usr/bin/env python3
"""Lock transient plot."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, crossings, nearest_offsets, read_wrdata  # noqa: E402

RING_CANDIDATES = ("v(osc)", "v(ring)", "v(clk_out)")
FINE_BITS = [f"v(fine{bit})" for bit in range(8)]

DESCRIPTION = """\
Plot a loop lock transient from an ngspice wrdata file (wr_singlescale and
wr_vecnames set). The top panel is the phase error of the ring edge nearest
each rising reference edge, in ps. The bottom panel is the fine code and lock
sampled in the middle of each reference cycle.

Needed vectors: the reference clock (--ref, v(ref) unless given) and one ring clock. The ring clock is --ring if given,
else the falling edge of v(tap) (the ring's own edge, as the detector sees it),
else the rising edge of the first of v(osc), v(ring) and v(clk_out).
Optional vectors: v(lock) and the fine code bits v(fine0) (LSB) to v(fine7).
Digital vectors are read against half the swing of the reference clock.
"""


def parse_arguments():
    parser = argparse.ArgumentParser(description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("wavefile", help="wrdata file of the loop run")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--title", default=None, help="plot title (default: the file name)")
    parser.add_argument("--ref", default="v(ref)", metavar="VECTOR",
                        help="reference clock vector (default: v(ref))")
    parser.add_argument("--ring", default=None, metavar="VECTOR",
                        help="ring clock vector, for example 'v(osc)'")
    parser.add_argument("--edge", choices=("rise", "fall"), default=None,
                        help="ring clock edge (default: fall for v(tap), else rise)")
    parser.add_argument("--per-frame", type=int, default=8,
                        help="ring periods in a reference period (default: 8)")
    arguments = parser.parse_args()
    if arguments.per_frame < 1:
        parser.error("--per-frame must be at least 1")
    return arguments


def pick_ring(waves, name, edge):
    if name is not None:
        return name, edge or "rise"
    if waves.get("v(tap)") is not None:
        return "v(tap)", edge or "fall"
    for candidate in RING_CANDIDATES:
        if waves.get(candidate) is not None:
            return candidate, edge or "rise"
    raise WaveformError(f"{waves.path}: no ring clock vector (looked for v(tap), "
                        f"{', '.join(RING_CANDIDATES)}); name one with --ring")


def sample_bits(waves, names, times, threshold):
    return {name: np.interp(times, waves["time"], waves[name]) > threshold
            for name in names if waves.get(name) is not None}


def measure(arguments):
    print(f"plot_lock: reading {arguments.wavefile}")
    waves = read_wrdata(arguments.wavefile)
    time = waves["time"]

    # Accept bare node names as written by wrdata for nodes
    for name in list(waves):
        if name != "time" and "(" not in name:
            waves.setdefault(f"v({name})", waves[name])

    # Find the reference edges
    ref = waves[arguments.ref]
    threshold = (ref.min() + ref.max()) / 2
    ref_edges = crossings(time, ref, threshold, "rise")
    if ref_edges.size < 2:
        raise WaveformError(f"{arguments.ref} in {waves.path}: {ref_edges.size} rising edges, at least 2 are needed")

    # Find the ring edges
    ring_name, ring_edge = pick_ring(waves, arguments.ring, arguments.edge)
    ring = waves[ring_name]
    ring_edges = crossings(time, ring, (ring.min() + ring.max()) / 2, ring_edge)
    if ring_edges.size == 0:
        raise WaveformError(f"{ring_name} in {waves.path}: no {ring_edge} edges")
    print(f"plot_lock: {ref_edges.size} reference edges, {ring_edges.size} {ring_edge} edges "
          f"of {ring_name}")

    # Keep reference edges with a ring edge within half a ring period
    offsets = nearest_offsets(ring_edges, ref_edges)
    limit = 0.5 * np.median(np.diff(ref_edges)) / arguments.per_frame
    running = np.abs(offsets) <= limit
    if not running.any():
        raise WaveformError(f"{ring_name} in {waves.path}: no reference edge has a ring edge "
                            f"within {limit * 1e12:.0f} ps")
    if not running.all():
        print(f"plot_lock: {np.count_nonzero(~running)} reference edges without a ring edge nearby "
              f"are left out")

    # Sample the fine code and lock half a cycle after each reference edge
    middle = ref_edges + np.median(np.diff(ref_edges)) / 2
    bits = sample_bits(waves, FINE_BITS, middle, threshold)
    fine = None
    if bits:
        fine = sum(bits[name].astype(int) << FINE_BITS.index(name) for name in bits)
    lock = sample_bits(waves, ["v(lock)"], middle, threshold).get("v(lock)")
    present = [FINE_BITS.index(name) for name in bits]
    print(f"plot_lock: fine bits {present or 'none'}, lock {'present' if lock is not None else 'absent'}")

    # Report the start and end of the transient
    last = ref_edges.size - 1
    kept = np.flatnonzero(running)
    print(f"plot_lock: phase error {offsets[kept[0]] * 1e12:+.1f} ps at cycle {kept[0]}, "
          f"{offsets[kept[-1]] * 1e12:+.1f} ps at cycle {kept[-1]}")
    if fine is not None:
        print(f"plot_lock: fine code {fine[0]} at cycle 0, {fine[-1]} at cycle {last}")
    if lock is not None:
        low = np.flatnonzero(~lock)
        if low.size and low[-1] == last:
            print(f"plot_lock: lock low at cycle {last}")
        else:
            print(f"plot_lock: lock held from cycle {low[-1] + 1 if low.size else 0}")

    return {
        "name": Path(arguments.wavefile).name,
        "ring": f"{ring_name} {ring_edge}",
        "ref": arguments.ref,
        "cycles": np.arange(ref_edges.size),
        "running": running,
        "offsets": offsets,
        "fine": fine,
        "fine_bits": present,
        "lock": lock,
    }


def plot(result, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    figure.suptitle(title or result["name"], fontsize=11)

    # Draw the phase error
    cycles = result["cycles"]
    running = result["running"]
    upper.plot(cycles[running], result["offsets"][running] * 1e12, "o-", markersize=3,
               color="tab:blue", label=f"{result['ring']} minus {result['ref']} rise")
    upper.axhline(0, color="0.6", linewidth=0.8)
    upper.set_ylabel("phase error (ps)")
    upper.legend(loc="best", fontsize=8)
    upper.grid(alpha=0.3)

    # Draw the fine code and lock
    handles = []
    if result["fine"] is not None:
        bits = result["fine_bits"]
        label = "fine code" if len(bits) == 8 else f"fine code (bits {bits} only)"
        handles += lower.step(cycles, result["fine"], where="post", color="tab:green", label=label)
        lower.set_ylabel("fine code")
    if result["lock"] is not None:
        twin = lower.twinx()
        handles += twin.step(cycles, result["lock"].astype(int), where="post", color="tab:red",
                             label="lock")
        twin.set_ylim(-0.1, 1.1)
        twin.set_yticks([0, 1])
        twin.set_ylabel("lock")
    if handles:
        lower.legend(handles=handles, loc="center right", fontsize=8)
    else:
        lower.text(0.5, 0.5, "no v(fine*) or v(lock) in the file", ha="center", va="center",
                   transform=lower.transAxes)
    lower.set_xlabel("reference cycle")
    lower.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    arguments = parse_arguments()
    try:
        result = measure(arguments)
    except WaveformError as error:
        print(f"plot_lock: error: {error}", file=sys.stderr)
        return 1
    try:
        plot(result, arguments.output, arguments.title)
    except OSError as error:
        print(f"plot_lock: error: cannot write {arguments.output} ({error})", file=sys.stderr)
        return 1
    print(f"plot_lock: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
