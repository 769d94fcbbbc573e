"""Lock plot tests."""

import struct
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_lock.py"
CASES = ROOT / "tests" / "cases" / "waveform"
PS = 1e-12
NS = 1e-9


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def clock(edges, width, time, high=1.8, ramp=50 * PS):
    values = np.zeros_like(time)
    for start in edges:
        rise = np.clip((time - start) / ramp + 0.5, 0.0, 1.0)
        fall = np.clip((time - start - width) / ramp + 0.5, 0.0, 1.0)
        values += high * (rise - fall)
    return values


def write_lock_case(path, cycles=12):
    # Start the ring 150 ps late and take 30 ps back each cycle until lock
    period = 10 * NS
    time = np.arange(0.0, (cycles + 0.5) * period, 20 * PS)
    ref_edges = 1 * NS + period * np.arange(cycles)
    errors = np.maximum(150 - 30 * np.arange(cycles), 0) * PS
    ring_edges = (ref_edges[:, None] + errors[:, None] + period / 8 * np.arange(8)).ravel()
    fine = np.maximum(132 - np.arange(cycles), 128)
    lock = np.arange(cycles) >= 8

    columns = {"v(ref)": clock(ref_edges, period / 2, time),
               "v(clk_out)": clock(ring_edges, period / 16, time)}
    steps = np.searchsorted(ref_edges + 200 * PS, time, side="right") - 1
    held = np.clip(steps, 0, cycles - 1)
    columns["v(lock)"] = 1.8 * lock[held]
    for bit in range(8):
        columns[f"v(fine{bit})"] = 1.8 * ((fine[held] >> bit) & 1)

    table = np.column_stack([time, *columns.values()])
    header = " ".join(["time", *columns])
    np.savetxt(path, table, fmt="%.8e", header=header, comments="")


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_writes_png(tmp_path):
    wavefile = tmp_path / "lock.txt"
    output = tmp_path / "lock.png"
    write_lock_case(wavefile)
    result = run(wavefile, output, "--title", "synthetic lock")
    assert result.returncode == 0, result.stderr
    assert "12 reference edges" in result.stdout
    assert "phase error +150.0 ps at cycle 0, +0.0 ps at cycle 11" in result.stdout
    assert "fine code 132 at cycle 0, 128 at cycle 11" in result.stdout
    assert "lock held from cycle 8" in result.stdout
    width, height = png_size(output)
    assert (width, height) == (800, 500)


def test_garbled_file_fails(tmp_path):
    output = tmp_path / "garbled.png"
    result = run(CASES / "garbled_cell.txt", output)
    assert result.returncode == 1
    assert "garbled_cell.txt" in result.stderr and "not a number" in result.stderr
    assert not output.exists()


def test_missing_reference_fails(tmp_path):
    output = tmp_path / "missing.png"
    result = run(CASES / "no_singlescale.txt", output)
    assert result.returncode == 1
    assert "wr_singlescale" in result.stderr
    wavefile = tmp_path / "noref.txt"
    wavefile.write_text(" time v(clk_out)\n 0 0\n 1e-9 1.8\n 2e-9 0\n")
    result = run(wavefile, output)
    assert result.returncode == 1
    assert "no vector 'v(ref)'" in result.stderr
    assert not output.exists()


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt", tmp_path / "absent.png")
    assert result.returncode == 1
    assert "no such waveform file" in result.stderr
