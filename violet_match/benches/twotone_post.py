"""IIP3 of the twotone bench from the records that tb_twotone writes with wrdata."""

import re
import sys
from pathlib import Path

import numpy as np

from . import BenchDataError, run_post, tones

CENTRES_MHZ = (2400, 2440, 2480)
# the centre that is run at two levels for the slope; the band edges are run at one level
SLOPE_CENTRE_MHZ = 2440
OFFSET = 5e6
R_SOURCE = 100.0
SLOPE = 3.0
SLOPE_TOLERANCE = 0.3
LEVEL_GAP_MIN_DB = 3.0
# Bins between the products hold only numerical error and the leakage of a bias that is still
# settling. Anything 15 dB below a product moves it by 1.4 dB at most, which is half the slope
# band over 10 dB and 0.7 dB of intercept.
EMPTY_OFFSETS = (-20e6, -10e6, 10e6, 20e6)
FLOOR_MARGIN_DB = 15.0
# a tone of the drive below this fraction of the other is taken as missing
TONE_RATIO_MIN = 0.1
VECTORS = ("v(drive)", "v(outp)", "v(outn)")
NAME = re.compile(r"^twotone_(\d+)_([-+]?\d+(?:\.\d+)?)\.txt$")


def products(centre):
    """Lower tone, upper tone, lower product 2 f1 - f2 and upper product 2 f2 - f1."""
    low, high = centre - OFFSET, centre + OFFSET
    return low, high, 2 * low - high, 2 * high - low


def measure(path, centre):
    """Drive and output amplitudes of one record at the tones and the third-order products."""
    time, vectors = tones.read_record(path, VECTORS)
    frequencies = products(centre)
    whole = tones.whole_periods(time, frequencies, path)
    time = time[whole]
    drive = vectors["v(drive)"][whole]
    output = vectors["v(outp)"][whole] - vectors["v(outn)"][whole]

    source = [abs(tones.phasor(time, drive, f)) for f in frequencies[:2]]
    if min(source) < TONE_RATIO_MIN * max(source):
        missing = frequencies[int(np.argmin(source))]
        raise BenchDataError(f"{path}: no tone at {missing / 1e6:.6g} MHz in v(drive)")
    amplitudes = [abs(tones.phasor(time, output, f)) for f in frequencies]
    if min(amplitudes[:2]) <= 0 or min(amplitudes[2:]) <= 0:
        raise BenchDataError(f"{path}: no output at a tone or product")

    floor = max(abs(tones.phasor(time, output, centre + offset)) for offset in EMPTY_OFFSETS)
    margin = float(tones.db(min(amplitudes[2:])) - tones.db(floor)) if floor > 0 else np.inf
    if margin < FLOOR_MARGIN_DB:
        raise BenchDataError(f"{path}: a product stands {margin:.1f} dB above the empty bins, "
                             f"{FLOOR_MARGIN_DB:g} dB at least is needed")
    return {"source": source, "tones": amplitudes[:2], "products": amplitudes[2:]}


def intercepts(record):
    """Input intercept (dBm) from the lower and the upper product.

    The product 2 f1 - f2 of a cubic grows as A1^2 A2, so A1 A2 |Y(f1)| / |Y(2 f1 - f2)| is the
    intercept amplitude squared for any two tone amplitudes, and likewise for 2 f2 - f1.
    """
    low, high = record["source"]
    values = []
    for tone, product in zip(record["tones"], record["products"]):
        square = low * high * tone / product
        values.append(float(tones.dbm(np.sqrt(square), R_SOURCE)))
    return values


def slopes(weak, strong):
    """Rise of each product against the rise of its tone between two levels, in dB per dB."""
    values = []
    for side in range(2):
        rise = tones.db(strong["tones"][side]) - tones.db(weak["tones"][side])
        if rise < LEVEL_GAP_MIN_DB:
            raise BenchDataError(f"the two levels differ by {rise:.2f} dB at the output, "
                                 f"{LEVEL_GAP_MIN_DB:g} dB at least is needed")
        values.append(float((tones.db(strong["products"][side]) - tones.db(weak["products"][side])) / rise))
    return values


def records(folder):
    """The records of each centre, weaker first, keyed by centre in MHz."""
    found = {}
    for path in sorted(Path(folder).glob("twotone_*.txt")):
        match = NAME.match(path.name)
        if not match:
            raise BenchDataError(f"{path}: not a twotone_CENTRE_LEVEL.txt record")
        found.setdefault(int(match.group(1)), []).append((float(match.group(2)), path))

    unknown = sorted(set(found) - set(CENTRES_MHZ))
    if unknown:
        raise BenchDataError(f"{folder}: a record at {unknown[0]} MHz, which is no centre of the bench")
    for centre in CENTRES_MHZ:
        expected = 2 if centre == SLOPE_CENTRE_MHZ else 1
        count = len(found.get(centre, ()))
        if count != expected:
            raise BenchDataError(f"{folder}: {count} records at {centre} MHz, expected {expected}")
    return {centre: [path for _, path in sorted(found[centre])] for centre in CENTRES_MHZ}


def figures(folder):
    values = {}
    for centre, paths in records(folder).items():
        measured = [measure(path, centre * 1e6) for path in paths]
        if len(measured) == 2:
            for side, slope in zip(("lower", "upper"), slopes(*measured)):
                if abs(slope - SLOPE) > SLOPE_TOLERANCE:
                    raise BenchDataError(f"{paths[1]}: the {side} product rises {slope:.2f} dB per dB of its tone, "
                                         f"outside {SLOPE:g} +/- {SLOPE_TOLERANCE:g}")
        values[f"iip3_{centre}_dbm"] = min(value for record in measured for value in intercepts(record))
    values["iip3_min_dbm"] = min(values.values())
    return values


def main(argv=None):
    return run_post("twotone_post", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
