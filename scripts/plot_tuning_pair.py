#!/usr/bin/env python3
"""Tuning curves of two line_tuning runs side by side."""

import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^line_tuning: coarse\s+(\d+)\s+([0-9.]+) to\s+([0-9.]+) MHz\s*$")
CORNER = re.compile(r"^line_tuning: corner (\S+),")


class LogError(Exception):
    pass


def read_log(path):
    """Corner and {coarse: (MHz at fine 0, MHz at fine 255)} from a line_tuning log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LogError(f"cannot read {path}: {error}") from None
    corner, codes = None, {}
    for line in text.splitlines():
        match = CORNER.match(line)
        if match:
            corner = match.group(1)
        match = LINE.match(line)
        if match:
            codes[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if corner is None or sorted(codes) != list(range(16)):
        raise LogError(f"{path}: not a whole line_tuning log (corner {corner}, coarse codes {sorted(codes)})")
    return corner, codes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", help="line_tuning log of the schematic line")
    parser.add_argument("extracted", help="line_tuning log of the extracted line")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--title", default="Open ring over the coarse codes")
    args = parser.parse_args()

    try:
        corner_s, schematic = read_log(args.schematic)
        corner_e, extracted = read_log(args.extracted)
    except LogError as error:
        print(f"plot_tuning_pair: {error}", file=sys.stderr)
        return 1
    if corner_s != corner_e:
        print(f"plot_tuning_pair: the logs are of two corners, {corner_s} and {corner_e}", file=sys.stderr)
        return 1
    ratio = extracted[0][0] / schematic[0][0]
    print(f"plot_tuning_pair: (0, 0) at {corner_s}: schematic {schematic[0][0]:.1f} MHz, "
          f"extracted {extracted[0][0]:.1f} MHz, ratio {ratio:.3f}", flush=True)

    # Draw each coarse code's fine range as a bar, the two lines side by side
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    for offset, (label, codes, colour) in enumerate((("schematic", schematic, "tab:blue"),
                                                     ("extracted layout", extracted, "tab:red"))):
        for code, (fast, slow) in codes.items():
            x = code - 0.15 + 0.3 * offset
            axes.plot([x, x], [slow, fast], color=colour, linewidth=4, solid_capstyle="butt",
                      label=label if code == 0 else None)
    axes.axhspan(600, 800, color="0.85", label="600 to 800 MHz")
    axes.set_xlabel("coarse code (bar: fine 255 to fine 0)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_yscale("log")
    axes.set_xticks(range(16))
    axes.set_title(f"{args.title} at {corner_s}: (0, 0) extracted / schematic = {ratio:.3f}", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_tuning_pair: wrote {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
