"""Post scripts of the testbenches and what they share."""

import os
import sys
from pathlib import Path

import numpy as np


class BenchDataError(Exception):
    pass


def read_table(path):
    """Header and numeric rows of a file written by wrdata with wr_vecnames."""
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise BenchDataError(f"{path}: {error.strerror or error}") from None

    # wrdata writes ASCII alone, and float() would take the digits of other scripts
    try:
        lines = raw.decode("ascii").split("\n")
    except UnicodeDecodeError as error:
        number = raw.count(b"\n", 0, error.start) + 1
        raise BenchDataError(f"{path}:{number}: byte 0x{raw[error.start]:02x} is not ASCII") from None

    header = lines[0].split() if lines else []
    if not header:
        return header, np.empty((0, 0))
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise BenchDataError(f"{path}:{number}: {len(fields)} columns where {len(header)} were expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchDataError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    return header, np.array(rows)


def run_post(name, figures, argv=None):
    """Print a post script's figures for the run folder in argv or $SIGNOFF_DIR; 1 on bad data, 2 on no folder."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        folder = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print(f"{name}: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        values = figures(folder)
    except (BenchDataError, OSError, UnicodeDecodeError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for key, value in values.items():
        print(f"{key} = {value:.4f}")
    return 0
