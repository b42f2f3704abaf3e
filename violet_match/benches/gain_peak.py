"""Frequency of the differential voltage gain's peak, from a run folder of the sp bench."""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from .. import ngspice
from . import BenchDataError
from .sp_post import differential_drive

SPAN = (1.8e9, 3.2e9)
POINTS = 701
TIMEOUT = 600


def sweep_deck(text):
    """The deck with its differential-drive sweep widened to SPAN."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:2] == ["wrdata", "sp_a_diff.txt"]]
    if len(found) != 1 or found[0] == 0 or not lines[found[0] - 1].lstrip().startswith("ac "):
        raise BenchDataError("the deck has no single ac sweep written to sp_a_diff.txt")
    lines[found[0] - 1] = f"ac lin {POINTS} {SPAN[0]:.6e} {SPAN[1]:.6e}"
    return "\n".join(lines) + "\n"


def peak(frequency, pins):
    """Frequency (Hz) and gain (dB) of the peak, from a parabola through the highest point in dB."""
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = 20 * np.log10(np.abs(pins["outp"] - pins["outn"]) / np.abs(pins["inp"] - pins["inn"]))
    if not np.all(np.isfinite(gain)):
        raise BenchDataError("differential drive: no input voltage between inp and inn")
    top = int(np.argmax(gain))
    if top == 0 or top == len(gain) - 1:
        raise BenchDataError(f"the gain peaks at the edge of the sweep, {frequency[top] / 1e9:.3f} GHz")
    below, at, above = gain[top - 1:top + 2]
    step = frequency[top + 1] - frequency[top]
    curvature = below - 2 * at + above
    shift = 0.5 * (below - above) / curvature
    return frequency[top] + shift * step, at - 0.25 * (below - above) * shift


def run(folder):
    """Run the folder's run.sp again with the wide sweep, in a copy, and return the peak."""
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise BenchDataError(f"no run.sp in {folder}")
    with tempfile.TemporaryDirectory() as scratch:
        for path in folder.glob("*.spice"):
            shutil.copy(path, scratch)
        Path(scratch, "run.sp").write_text(sweep_deck(deck.read_text()))
        Path(scratch, ".spiceinit").write_text(ngspice.spiceinit())
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch, capture_output=True, text=True,
                                    timeout=TIMEOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchDataError(f"cannot run ngspice on {deck}: {error}") from None
        if result.returncode != 0:
            raise BenchDataError(f"ngspice failed on {deck}: {(result.stdout + result.stderr).strip()[-500:]}")
        return peak(*differential_drive(scratch))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Peak of the differential voltage gain in sp bench run folders.")
    parser.add_argument("folders", nargs="+", help="run folders of the sp bench (each with run.sp)")
    args = parser.parse_args(argv)
    status = 0
    for folder in args.folders:
        try:
            frequency, gain = run(folder)
        except BenchDataError as error:
            print(f"gain_peak: {folder}: {error}", file=sys.stderr)
            status = 2
            continue
        print(f"{folder}: {gain:.2f} dB at {frequency / 1e9:.4f} GHz")
    return status


if __name__ == "__main__":
    sys.exit(main())
