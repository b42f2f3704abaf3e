"""Input-referred 1 dB compression point from the p1db_NN.txt records that tb_p1db writes."""

import re
import sys
from pathlib import Path

import numpy as np

from . import BenchDataError, run_post, tones

TONE = 2.44e9
R_SOURCE = 100.0
COMPRESSION_DB = 1.0
NAMES = ("v(drive)", "v(outp)", "v(outn)")
RECORD = re.compile(r"p1db_(\d\d)\.txt")

# least share of the drive's RMS at the tone, which is 1 for a sine over whole periods
TONE_SHARE_MIN = 0.99


def record_paths(folder):
    """The records in step order, numbered from 00 without a gap."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchDataError(f"{folder}: no such folder")
    steps = {}
    for path in folder.iterdir():
        match = RECORD.fullmatch(path.name)
        if match:
            steps[int(match.group(1))] = path
    if not steps:
        raise BenchDataError(f"{folder}: no p1db_NN.txt records")
    missing = sorted(set(range(max(steps) + 1)) - set(steps))
    if missing:
        raise BenchDataError(f"{folder}: record of step {missing[0]:02d} is missing")
    if len(steps) < 2:
        raise BenchDataError(f"{folder}: one step only, a compression point needs two")
    return [steps[step] for step in sorted(steps)]


def step_point(path):
    """Available input power (dBm) and gain from the source EMF to v(outp) - v(outn) (dB) of one record."""
    time, vectors = tones.read_record(path, NAMES)
    window = tones.whole_periods(time, [TONE], path)
    time = time[window]
    drive = vectors["v(drive)"][window]
    output = vectors["v(outp)"][window] - vectors["v(outn)"][window]

    drive_tone = tones.phasor(time, drive, TONE)
    drive_rms = np.std(drive)
    if drive_rms == 0 or abs(drive_tone) / np.sqrt(2) < TONE_SHARE_MIN * drive_rms:
        raise BenchDataError(f"{path}: no drive tone at {TONE / 1e9:.2f} GHz")

    output_tone = tones.phasor(time, output, TONE)
    if output_tone == 0:
        raise BenchDataError(f"{path}: no output at {TONE / 1e9:.2f} GHz")
    return float(tones.dbm(drive_tone, R_SOURCE)), float(tones.db(output_tone / drive_tone))


def compression_point(power_dbm, gain_db):
    """Input power where the gain first falls COMPRESSION_DB below the first step's, linear in dB between steps."""
    power_dbm = np.asarray(power_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    drop = gain_db[0] - gain_db
    past = np.flatnonzero(drop >= COMPRESSION_DB)
    if len(past) == 0:
        raise BenchDataError(f"no 1 dB compression up to {power_dbm[-1]:.2f} dBm, "
                             f"the gain falls {np.max(drop):.3f} dB at most")
    step = past[0]
    fraction = (COMPRESSION_DB - drop[step - 1]) / (drop[step] - drop[step - 1])
    return float(power_dbm[step - 1] + fraction * (power_dbm[step] - power_dbm[step - 1]))


def read_run(folder):
    power_dbm, gain_db = [], []
    for path in record_paths(folder):
        power, gain = step_point(path)
        if power_dbm and power <= power_dbm[-1]:
            raise BenchDataError(f"{path}: drive power {power:.3f} dBm does not rise above "
                                 f"the step before ({power_dbm[-1]:.3f} dBm)")
        power_dbm.append(power)
        gain_db.append(gain)
    return np.array(power_dbm), np.array(gain_db)


def figures(power_dbm, gain_db):
    return {"ip1db_dbm": compression_point(power_dbm, gain_db), "gain_db": float(gain_db[0])}


def main(argv=None):
    return run_post("p1db_post", lambda folder: figures(*read_run(folder)), argv)


if __name__ == "__main__":
    sys.exit(main())
