"""Figures of the sp bench from the vectors that tb_sp writes with wrdata."""

import sys
from pathlib import Path

import numpy as np
import skrf

from . import BenchDataError, read_table, run_post

Z0 = 50.0
BAND = (2.40e9, 2.48e9)
CENTRE = 2.44e9
WIDE = (1e6, 10e9)
WIDE_STEP = 10 ** (1 / 40)
BAND_STEP_MAX = 5e6
FREQUENCY_TOLERANCE = 1e-7
PORTS = ("inp", "inn", "outp", "outn")
INPUTS = PORTS[:2]


def read_wrdata(path):
    """Frequency and complex vectors of one file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    header, data = read_table(path)
    if len(header) < 3 or header[0] != "frequency" or len(header) % 2 == 0:
        raise BenchDataError(f"{path}: no wrdata header of frequency and complex vectors")
    names = header[1::2]
    if names != header[2::2]:
        raise BenchDataError(f"{path}: header does not pair real and imaginary columns")
    if len(data) == 0:
        raise BenchDataError(f"{path}: no data lines")

    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        raise BenchDataError(f"{path}: NaN or infinite value at {data[bad][0, 0]:.6e} Hz")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise BenchDataError(f"{path}: frequency does not increase")

    vectors = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}
    return frequency, vectors


def vector(vectors, name, path):
    if name not in vectors:
        raise BenchDataError(f"{path}: no vector {name}")
    return vectors[name]


def waves(vectors, ports, path):
    """Incident and reflected power waves at the ports, shape (points, ports)."""
    incident, reflected = [], []
    for port in ports:
        voltage = vector(vectors, f"v({port})", path)
        current = -vector(vectors, f"i(vport_{port})", path)
        incident.append((voltage + Z0 * current) / (2 * np.sqrt(Z0)))
        reflected.append((voltage - Z0 * current) / (2 * np.sqrt(Z0)))
    return np.stack(incident, axis=-1), np.stack(reflected, axis=-1)


def scattering(paths, ports):
    """S = B A^-1 from one run per driven port, so the terminations need not be exactly Z0."""
    frequency = None
    incident, reflected = [], []
    for path in paths:
        run_frequency, vectors = read_wrdata(path)
        if frequency is None:
            frequency = run_frequency
        elif len(run_frequency) != len(frequency) or not np.allclose(run_frequency, frequency, rtol=1e-9, atol=0):
            raise BenchDataError(f"{path}: frequencies differ from {paths[0]}")
        a, b = waves(vectors, ports, path)
        incident.append(a)
        reflected.append(b)

    # columns are the drives
    a = np.stack(incident, axis=-1)
    b = np.stack(reflected, axis=-1)
    try:
        s = b @ np.linalg.inv(a)
    except np.linalg.LinAlgError:
        raise BenchDataError(f"{paths[0]}: the drives are not independent") from None
    if not np.isfinite(s).all():
        raise BenchDataError(f"{paths[0]}: the drives are not independent")
    return frequency, s


def network(frequency, s):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)


def input_network(folder):
    """Two-port at inp and inn with the outputs loaded by the mixer load alone (configuration A)."""
    folder = Path(folder)
    frequency, s = scattering([folder / f"sp_a_{port}.txt" for port in INPUTS], INPUTS)
    return network(frequency, s)


def four_port(folder):
    """Four single-ended ports at inp, inn, outp and outn, band and wide sweeps merged (configuration B)."""
    folder = Path(folder)
    band_frequency, band_s = scattering([folder / f"sp_b_{port}_band.txt" for port in PORTS], PORTS)
    wide_frequency, wide_s = scattering([folder / f"sp_b_{port}_wide.txt" for port in PORTS], PORTS)
    wide_spacing(wide_frequency, "configuration B wide sweep")

    # wide points that repeat a band point are dropped
    repeated = np.array([np.any(np.abs(band_frequency - f) <= FREQUENCY_TOLERANCE * f) for f in wide_frequency])
    frequency = np.concatenate([band_frequency, wide_frequency[~repeated]])
    s = np.concatenate([band_s, wide_s[~repeated]])
    order = np.argsort(frequency)
    return network(frequency[order], s[order])


def wide_spacing(frequency, label):
    """Refuse a wide sweep with fewer points per decade than the bench asks for, since K could dip between them."""
    if len(frequency) < 2:
        raise BenchDataError(f"{label}: a single point")
    ratio = frequency[1:] / frequency[:-1]
    worst = int(np.argmax(ratio))
    if ratio[worst] > WIDE_STEP * (1 + FREQUENCY_TOLERANCE):
        raise BenchDataError(
            f"{label}: step of x{ratio[worst]:.6g} from {frequency[worst]:.6e} to {frequency[worst + 1]:.6e} Hz, "
            f"x{WIDE_STEP:.6g} allowed")


def differential(single_ended):
    """Sdd of a network whose ports run in pairs (inp, inn, outp, outn), 100 ohm per pair."""
    pairs = single_ended.nports // 2
    mixed = single_ended.copy()
    mixed.se2gmm(p=pairs)
    return mixed.subnetwork(list(range(pairs)))


def point_index(frequency, target, label):
    hits = np.flatnonzero(np.abs(frequency - target) <= FREQUENCY_TOLERANCE * target)
    if len(hits) == 0:
        raise BenchDataError(f"{label}: no point at {target / 1e9:.4f} GHz")
    return hits[0]


def within(frequency, low, high):
    return (frequency >= low * (1 - FREQUENCY_TOLERANCE)) & (frequency <= high * (1 + FREQUENCY_TOLERANCE))


def band_indices(frequency, label):
    """Indices of the band points, which must include both edges and the centre with no wide gap."""
    for target in (*BAND, CENTRE):
        point_index(frequency, target, label)
    inside = np.flatnonzero(within(frequency, *BAND))
    step = np.max(np.diff(frequency[inside]))
    if step > BAND_STEP_MAX * (1 + FREQUENCY_TOLERANCE):
        raise BenchDataError(f"{label}: {step / 1e6:.3f} MHz between band points, {BAND_STEP_MAX / 1e6:.0f} MHz allowed")
    return inside


def db(values):
    return 20 * np.log10(np.abs(values))


def s11_max_db(input_two_port):
    sdd = differential(input_two_port)
    band = band_indices(sdd.f, "configuration A")
    return float(np.max(db(sdd.s[band, 0, 0])))


def s12_max_db(single_ended):
    sdd = differential(single_ended)
    band = band_indices(sdd.f, "configuration B")
    return float(np.max(db(sdd.s[band, 0, 1])))


def k_min(single_ended):
    sdd = differential(single_ended)
    for target in WIDE:
        point_index(sdd.f, target, "configuration B")
    value = float(np.min(sdd.stability[within(sdd.f, *WIDE)]))
    if not np.isfinite(value):
        raise BenchDataError("configuration B: no transmission between the differential ports, K is undefined")
    return value


def differential_drive(folder):
    path = Path(folder) / "sp_a_diff.txt"
    frequency, vectors = read_wrdata(path)
    pins = {pin: vector(vectors, f"v({pin})", path) for pin in PORTS}
    return frequency, pins


def av_min_db(frequency, pins):
    band = band_indices(frequency, "differential drive")
    gain = np.abs(pins["outp"] - pins["outn"]) / np.abs(pins["inp"] - pins["inn"])
    value = float(np.min(20 * np.log10(gain[band])))
    if not np.isfinite(value):
        raise BenchDataError("differential drive: no input voltage between inp and inn")
    return value


def balance(frequency, pins):
    """Amplitude (dB) and phase (degrees, 0 to 180) imbalance of outp against outn at the centre."""
    centre = point_index(frequency, CENTRE, "differential drive")
    ratio = pins["outp"][centre] / pins["outn"][centre]
    amplitude = abs(20 * np.log10(abs(ratio)))
    phase = abs(180.0 - abs(np.degrees(np.angle(ratio))))
    if not (np.isfinite(amplitude) and np.isfinite(phase)):
        raise BenchDataError("differential drive: no output voltage at the centre")
    return float(amplitude), float(phase)


def read_run(folder):
    frequency, pins = differential_drive(folder)
    return input_network(folder), four_port(folder), frequency, pins


def figures(input_two_port, single_ended, frequency, pins):
    amplitude, phase = balance(frequency, pins)
    return {
        "s11_max_db": s11_max_db(input_two_port),
        "av_min_db": av_min_db(frequency, pins),
        "s12_max_db": s12_max_db(single_ended),
        "k_min": k_min(single_ended),
        "amp_imb_db": amplitude,
        "phase_imb_deg": phase,
    }


def run_folder(folder):
    input_two_port, single_ended, frequency, pins = read_run(folder)
    values = figures(input_two_port, single_ended, frequency, pins)
    try:
        single_ended.write_touchstone("sp_b", dir=str(folder))
    except OSError as error:
        raise BenchDataError(f"{Path(folder) / 'sp_b.s4p'}: {error.strerror or error}") from None
    return values


def main(argv=None):
    return run_post("sp_post", run_folder, argv)


if __name__ == "__main__":
    sys.exit(main())
