"""The op and sp benches on passive cells whose figures are known by hand."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from violet_match.benches import run_post, sp_post
from violet_match.kits import ihp_sg13g2 as kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
CORNER = ".param vdd=1.2 ibias=10u rsh_tm1=0.018 rsh_tm2=0.011"
OPEN_LOADS = {"c_pad": "0", "c_mixer": "0", "r_mixer": "1e15"}

# the specification's loads and the bench's port parts
C_PAD = 100e-15
R_MIXER = 2e3
C_MIXER = 200e-15
C_BLOCK = 1e-6
R_OPEN = 1e12
R_DC = 1e9
L_TANK = 21.27e-9
Z0 = 50.0


# netlisting and running the benches

def netlist(bench, folder):
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", XSCHEM_USER_LIBRARY_PATH=str(CASES))
    name = f"{bench}.spice"
    command = [
        "xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschemrc()),
        "--tcl", "set undo_type memory", "-o", str(folder), "-N", name, str(ROOT / "xschem" / f"{bench}.sch"),
    ]
    result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=60)
    deck = folder / name
    assert result.returncode == 0 and deck.is_file(), result.stderr

    # xschem exits 0 with a comment in place of an instance whose symbol it cannot find
    text = deck.read_text()
    assert "IS MISSING" not in text
    assert re.search(r"(?m)^xdut inp inn outp outn ibias vdd GND ccc_lna$", text), text
    return text


def run_deck(deck, cell, folder, loads=None):
    """Run a bench deck as signoff does: its model lines and cell copies dropped, the corner's parameters added."""
    lines = deck.splitlines()
    body, inside = [], False
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
        if not inside and word not in (".lib", ".include"):
            body.append(line)
        if word == ".ends":
            inside = False
    text = "\n".join(body)

    for name, value in (loads or {}).items():
        text, count = re.subn(rf"(?m)^(\.param\b.*\b{name}=)\S+", rf"\g<1>{value}", text)
        assert count == 1, f"no .param {name} in the deck"

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text("\n".join([lines[0], CORNER, f".include {CASES / cell}", text]) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in log.lower(), log
    return result.stdout


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    return {bench: netlist(bench, folder) for bench in ("tb_op", "tb_sp")}


@pytest.fixture(scope="module")
def sp_run(decks, tmp_path_factory):
    runs = {}

    def run(cell, loads=None):
        key = (cell, tuple(sorted((loads or {}).items())))
        if key not in runs:
            folder = tmp_path_factory.mktemp(Path(cell).stem)
            run_deck(decks["tb_sp"], cell, folder, loads)
            runs[key] = folder
        return runs[key]

    return run


# hand calculation: ABCD chains of the differential half circuit, 50 ohm per side

def omega(frequency):
    return 2 * np.pi * np.asarray(frequency, dtype=float)


def series(z):
    z = np.asarray(z, dtype=complex)
    m = np.zeros(z.shape + (2, 2), dtype=complex)
    m[..., 0, 0] = m[..., 1, 1] = 1
    m[..., 0, 1] = z
    return m


def shunt(y):
    y = np.asarray(y, dtype=complex)
    m = np.zeros(y.shape + (2, 2), dtype=complex)
    m[..., 0, 0] = m[..., 1, 1] = 1
    m[..., 1, 0] = y
    return m


def chain(*stages):
    result = stages[0]
    for stage in stages[1:]:
        result = result @ stage
    return result


def abcd_to_s(m):
    a, b, c, d = m[..., 0, 0], m[..., 0, 1], m[..., 1, 0], m[..., 1, 1]
    denominator = a + b / Z0 + c * Z0 + d
    s = np.empty(m.shape, dtype=complex)
    s[..., 0, 0] = (a + b / Z0 - c * Z0 - d) / denominator
    s[..., 0, 1] = 2 * (a * d - b * c) / denominator
    s[..., 1, 0] = 2 / denominator
    s[..., 1, 1] = (-a + b / Z0 - c * Z0 + d) / denominator
    return s


def open_reflection(m):
    """Reflection at the input of a chain whose output is open."""
    z_in = m[..., 0, 0] / m[..., 1, 0]
    return (z_in - Z0) / (z_in + Z0)


def pad(frequency):
    return shunt(1j * omega(frequency) * C_PAD)


def mixer_half(frequency):
    return shunt(2 / R_MIXER + 1j * omega(frequency) * C_MIXER)


def series_r50(frequency):
    points = len(frequency)
    return chain(pad(frequency), shunt(np.full(points, 1 / R_DC)), series(np.full(points, 50.0)), mixer_half(frequency))


def rollett(s):
    delta = s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]
    numerator = 1 - abs(s[..., 0, 0]) ** 2 - abs(s[..., 1, 1]) ** 2 + abs(delta) ** 2
    return numerator / (2 * abs(s[..., 0, 1] * s[..., 1, 0]))


def assert_db(measured, expected, tolerance=0.05):
    assert np.max(np.abs(sp_post.db(measured) - sp_post.db(expected))) < tolerance


# op bench

def test_op_counts_the_reference_current(decks, tmp_path):
    output = run_deck(decks["tb_op"], "supply_1ma.spice", tmp_path)
    figures = re.findall(r"^idd_ma\s*=\s*(\S+)$", output, re.MULTILINE)
    assert len(figures) == 1, output
    assert float(figures[0]) == pytest.approx(1.2 / 1.2e3 * 1e3 + 10e-3, abs=1e-6)


# sp bench against hand values

def test_series_resistor_input_match_and_gain(sp_run):
    folder = sp_run("series_r50.spice")
    input_sdd = sp_post.differential(sp_post.input_network(folder))
    hand = series_r50(input_sdd.f)
    assert_db(input_sdd.s[:, 0, 0], open_reflection(hand))

    frequency, pins = sp_post.differential_drive(folder)
    gain = (pins["outp"] - pins["outn"]) / (pins["inp"] - pins["inn"])
    hand_gain = 1 / series_r50(frequency)[:, 0, 0]
    assert_db(gain, hand_gain)
    assert sp_post.av_min_db(frequency, pins) == pytest.approx(np.min(sp_post.db(hand_gain)), abs=0.05)
    assert sp_post.s11_max_db(sp_post.input_network(folder)) == pytest.approx(
        np.max(sp_post.db(open_reflection(hand))), abs=0.05)


def test_series_resistor_four_port(sp_run):
    folder = sp_run("series_r50.spice")
    single_ended = sp_post.four_port(folder)
    sdd = sp_post.differential(single_ended)
    hand = abcd_to_s(series_r50(sdd.f))
    for row, column in ((0, 0), (1, 0), (0, 1), (1, 1)):
        assert_db(sdd.s[:, row, column], hand[:, row, column])

    band = (sdd.f >= 2.40e9 * (1 - 1e-7)) & (sdd.f <= 2.48e9 * (1 + 1e-7))
    assert sp_post.s12_max_db(single_ended) == pytest.approx(np.max(sp_post.db(hand[band, 0, 1])), abs=0.05)


def test_series_resistor_is_balanced(sp_run):
    amplitude, phase = sp_post.balance(*sp_post.differential_drive(sp_run("series_r50.spice")))
    assert amplitude < 1e-6 and phase < 1e-6


def test_swapped_ports_give_mirrored_figures(sp_run):
    forward = sp_run("series_shunt.spice", OPEN_LOADS)
    reverse = sp_run("shunt_series.spice", OPEN_LOADS)
    forward_sdd = sp_post.differential(sp_post.four_port(forward))
    reverse_sdd = sp_post.differential(sp_post.four_port(reverse))
    points = len(forward_sdd.f)
    forward_hand = abcd_to_s(chain(series(np.full(points, 50.0)), shunt(np.full(points, 1 / 200))))
    reverse_hand = abcd_to_s(chain(shunt(np.full(points, 1 / 200)), series(np.full(points, 50.0))))

    for row, column in ((0, 0), (1, 0), (0, 1), (1, 1)):
        assert_db(forward_sdd.s[:, row, column], forward_hand[:, row, column])
        assert_db(reverse_sdd.s[:, row, column], reverse_hand[:, row, column])
        assert_db(reverse_sdd.s[:, row, column], forward_sdd.s[:, 1 - row, 1 - column])

    # outputs open: 250 ohm into the forward cell, 200 ohm into the reverse one
    assert sp_post.s11_max_db(sp_post.input_network(forward)) == pytest.approx(20 * np.log10(200 / 300), abs=0.05)
    assert sp_post.s11_max_db(sp_post.input_network(reverse)) == pytest.approx(20 * np.log10(150 / 250), abs=0.05)


def balance_by_hand(frequency, output_port):
    """Nodal solution of the 10 fF cell under a differential drive, with output_port from each output to ground."""
    w = omega(frequency)
    source = Z0 + 1 / (1j * w * C_BLOCK)
    y = np.zeros((4, 4), dtype=complex)

    def branch(first, second, admittance):
        y[first, first] += admittance
        if second is not None:
            y[second, second] += admittance
            y[first, second] -= admittance
            y[second, first] -= admittance

    inp, inn, outp, outn = range(4)
    for pin in (inp, inn):
        branch(pin, None, 1 / source + 1j * w * C_PAD + 1 / R_DC)
    branch(inp, outp, 1e-3)
    branch(inn, outn, 1e-3)
    branch(outp, None, 1j * w * (C_MIXER + 10e-15) + 1 / (1j * w * L_TANK) + 1 / output_port)
    branch(outn, None, 1j * w * C_MIXER + 1 / (1j * w * L_TANK) + 1 / output_port)
    branch(outp, outn, 1 / R_MIXER)
    voltage = np.linalg.solve(y, np.array([1 / source, -1 / source, 0, 0]))

    ratio = voltage[outp] / voltage[outn]
    return abs(20 * np.log10(abs(ratio))), abs(180 - abs(np.degrees(np.angle(ratio))))


def test_balance_sees_the_mixer_load_alone(sp_run):
    amplitude, phase = sp_post.balance(*sp_post.differential_drive(sp_run("outp_plus_10f.spice")))
    w = omega(2.44e9)
    hand_amplitude, hand_phase = balance_by_hand(2.44e9, R_OPEN + 1 / (1j * w * C_BLOCK))
    assert amplitude == pytest.approx(hand_amplitude, abs=0.02)
    assert phase == pytest.approx(hand_phase, abs=0.1)

    # 50 ohm ports on the outputs would have hidden most of it
    ported_amplitude, ported_phase = balance_by_hand(2.44e9, Z0 + 1 / (1j * w * C_BLOCK))
    assert phase > 3.0 and ported_phase < phase / 5


def test_k_of_a_matched_pad(sp_run):
    assert sp_post.k_min(sp_post.four_port(sp_run("t_pad_6db.spice", OPEN_LOADS))) == pytest.approx(2.125, abs=1e-3)


def test_k_of_a_pad_with_the_bench_loads(sp_run):
    single_ended = sp_post.four_port(sp_run("t_pad_6db.spice"))
    frequency = sp_post.differential(single_ended).f
    points = len(frequency)
    pad_half = chain(series(np.full(points, 50 / 3)), shunt(np.full(points, 3 / 200)), series(np.full(points, 50 / 3)))
    hand = rollett(abcd_to_s(chain(pad(frequency), pad_half, mixer_half(frequency))))
    k = sp_post.k_min(single_ended)
    assert k > 1
    assert k == pytest.approx(np.min(hand), rel=1e-3)


def test_post_script_from_the_project_root(sp_run):
    folder = sp_run("series_r50.spice")
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "violet_match.benches.sp_post"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["s11_max_db", "av_min_db", "s12_max_db", "k_min", "amp_imb_db", "phase_imb_deg"]
    assert (folder / "sp_b.s4p").is_file()


# the post script refuses damaged runs

def damaged_copy(source, target, damage):
    shutil.copytree(source, target)
    damage(target)
    return target


def edit_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


def drop_rows(pattern, keep):
    def damage(folder):
        for path in folder.glob(pattern):
            lines = path.read_text().splitlines()
            rows = [line for line in lines[1:] if keep(float(line.split()[0]))]
            path.write_text("\n".join([lines[0], *rows]) + "\n")
    return damage


def near(frequency, target):
    return abs(frequency - target) < 1e3


def garble(line):
    return line.replace("e", "e.e", 1)


def shorten(line):
    return line.rsplit(maxsplit=1)[0]


def put_nan(line):
    first, _, rest = line.split(maxsplit=2)
    return f"{first} nan {rest}"


DAMAGES = {
    "missing file": lambda folder: (folder / "sp_a_diff.txt").unlink(),
    "garbled number": lambda folder: edit_line(folder / "sp_b_outp_wide.txt", 10, garble),
    "short line": lambda folder: edit_line(folder / "sp_b_inn_band.txt", 5, shorten),
    "nan": lambda folder: edit_line(folder / "sp_a_inp.txt", 7, put_nan),
    "no header": lambda folder: edit_line(folder / "sp_a_inn.txt", 0, lambda line: ""),
    "empty file": lambda folder: (folder / "sp_b_inp_band.txt").write_text(""),
    "no centre point": drop_rows("sp_a_*.txt", lambda f: not near(f, 2.44e9)),
    "no band edge": drop_rows("sp_b_*_band.txt", lambda f: not near(f, 2.48e9)),
    "no band sweep": drop_rows("sp_b_*_band.txt", lambda f: False),
    "7.5 MHz gap": drop_rows("sp_a_*.txt", lambda f: not (near(f, 2.4125e9) or near(f, 2.415e9))),
    "no 10 GHz point": drop_rows("sp_b_*_wide.txt", lambda f: f < 5e9),
    "drives differ": drop_rows("sp_b_outn_band.txt", lambda f: not near(f, 2.45e9)),
}


@pytest.mark.parametrize("damage", DAMAGES, ids=list(DAMAGES))
def test_post_script_fails_on_damaged_run(sp_run, tmp_path, capsys, damage):
    folder = damaged_copy(sp_run("series_r50.spice"), tmp_path / "run", DAMAGES[damage])
    assert sp_post.main([str(folder)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("sp_post: ")


def test_post_script_takes_a_5_mhz_gap(sp_run, tmp_path, capsys):
    damage = drop_rows("sp_a_*.txt", lambda f: not near(f, 2.4125e9))
    folder = damaged_copy(sp_run("series_r50.spice"), tmp_path / "run", damage)
    assert sp_post.main([str(folder)]) == 0
    assert len(capsys.readouterr().out.splitlines()) == 6


def test_post_script_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sp_post.main([]) != 0


# band points and tolerances

BAND_POINTS = np.linspace(2.40e9, 2.48e9, 33)
COARSE_BAND_POINTS = np.linspace(2.40e9, 2.48e9, 17)


def test_band_grid_of_5_mhz_is_taken():
    assert len(sp_post.band_indices(COARSE_BAND_POINTS, "grid")) == 17


# 1e-7 of 2.44 GHz is 244 Hz, and 1e-7 of the 5 MHz step is 0.5 Hz
@pytest.mark.parametrize("grid, index, shift, accepted", [
    (BAND_POINTS, 16, 200.0, True),
    (BAND_POINTS, 16, 300.0, False),
    (BAND_POINTS, 32, -300.0, False),
    (BAND_POINTS, 0, 300.0, False),
    (COARSE_BAND_POINTS, 1, 0.2, True),
    (COARSE_BAND_POINTS, 1, 10.0, False),
])
def test_band_point_tolerance(grid, index, shift, accepted):
    grid = grid.copy()
    grid[index] += shift
    if accepted:
        sp_post.band_indices(grid, "grid")
    else:
        with pytest.raises(sp_post.BenchDataError):
            sp_post.band_indices(grid, "grid")


# worst and least points, first and last

MIXED_TO_SINGLE = {
    2: np.array([[1, -1], [1, 1]]) / np.sqrt(2),
    4: np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2),
}


def single_ended(frequency, sdd):
    """Single-ended network with the given Sdd and no common-mode or mode-conversion terms."""
    ports = 2 * sdd.shape[-1]
    mixed = np.zeros((len(frequency), ports, ports), dtype=complex)
    mixed[:, : ports // 2, : ports // 2] = sdd
    m = MIXED_TO_SINGLE[ports]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=m.T @ mixed @ m, z0=Z0)


ORDERS = {"worst first": lambda values: values[::-1], "worst last": lambda values: values}


@pytest.mark.parametrize("order", ORDERS)
def test_s11_max_picks_the_worst(order):
    magnitude = ORDERS[order](np.linspace(0.1, 0.4, 33))
    network = single_ended(BAND_POINTS, magnitude.reshape(-1, 1, 1))
    assert sp_post.s11_max_db(network) == pytest.approx(20 * np.log10(0.4), abs=1e-9)


@pytest.mark.parametrize("order", ORDERS)
def test_s12_max_picks_the_worst_in_band(order):
    frequency = np.concatenate([[2.3e9], BAND_POINTS, [2.6e9]])
    transmission = np.concatenate([[0.9], ORDERS[order](np.linspace(0.01, 0.05, 33)), [0.9]])
    sdd = np.zeros((len(frequency), 2, 2), dtype=complex)
    sdd[:, 0, 1] = sdd[:, 1, 0] = transmission
    assert sp_post.s12_max_db(single_ended(frequency, sdd)) == pytest.approx(20 * np.log10(0.05), abs=1e-9)


@pytest.mark.parametrize("order", ORDERS)
def test_k_min_picks_the_least_in_range(order):
    frequency = np.concatenate([np.logspace(6, 10, 41), [20e9]])
    transmission = np.concatenate([ORDERS[order](np.linspace(0.2, 0.6, 41)), [0.95]])
    sdd = np.zeros((42, 2, 2), dtype=complex)
    sdd[:, 0, 1] = sdd[:, 1, 0] = transmission
    assert sp_post.k_min(single_ended(frequency, sdd)) == pytest.approx((1 + 0.6**4) / (2 * 0.6**2), rel=1e-9)


@pytest.mark.parametrize("order", ORDERS)
def test_av_min_picks_the_least(order):
    gain = ORDERS[order](np.linspace(5.0, 3.0, 33))
    pins = {"inp": np.full(33, 0.5), "inn": np.full(33, -0.5), "outp": gain / 2, "outn": -gain / 2}
    assert sp_post.av_min_db(BAND_POINTS, pins) == pytest.approx(20 * np.log10(3.0), abs=1e-9)


# wide sweep spacing

WIDE_POINTS = 10 ** (6 + np.arange(161) / 40)


def printed(frequency):
    return np.array([float(f"{f:.8e}") for f in frequency])


@pytest.mark.parametrize("grid, accepted", [
    (printed(WIDE_POINTS), True),
    (printed(np.delete(WIDE_POINTS, 80)), False),
    (printed(WIDE_POINTS[[0, -1]]), False),
    (printed(WIDE_POINTS[:1]), False),
], ids=["40 per decade", "one point dropped", "ends alone", "one point"])
def test_wide_sweep_spacing(grid, accepted):
    if accepted:
        sp_post.wide_spacing(grid, "wide sweep")
    else:
        with pytest.raises(sp_post.BenchDataError, match="wide sweep"):
            sp_post.wide_spacing(grid, "wide sweep")


def thinned(folder):
    for port in sp_post.PORTS:
        shutil.copy(CASES / f"sp_post_thinned_{port}_wide.txt", folder / f"sp_b_{port}_wide.txt")


SPARSE_WIDE = {
    "thinned to the ends": (thinned, "x10000 "),
    "one point dropped": (drop_rows("sp_b_*_wide.txt", lambda f: not near(f, 1e8)), "x1.12202 "),
}


@pytest.mark.parametrize("damage", SPARSE_WIDE, ids=list(SPARSE_WIDE))
def test_post_script_refuses_a_sparse_wide_sweep(sp_run, tmp_path, capsys, damage):
    change, step = SPARSE_WIDE[damage]
    folder = damaged_copy(sp_run("series_r50.spice"), tmp_path / "run", change)
    assert sp_post.main([str(folder)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("sp_post: configuration B wide sweep: ") and error.count("\n") == 1
    assert step in error and "x1.05925 allowed" in error


# unreadable input

def put_bytes(name, change):
    def damage(folder):
        path = folder / name
        path.write_bytes(change(path.read_bytes()))
    return damage


def in_number(insert):
    """Bytes placed inside the second number of the sixth line."""
    def change(data):
        lines = data.split(b"\n")
        first, second, rest = lines[5].split(maxsplit=2)
        lines[5] = b"  ".join([first, second[:4] + insert + second[4:], rest])
        return b"\n".join(lines)
    return change


def folder_for_file(name):
    def damage(folder):
        path = folder / name
        path.unlink(missing_ok=True)
        path.mkdir()
    return damage


def binary_rubbish(data):
    return data.split(b"\n")[0] + b"\n" + bytes(range(256)) * 8


UNREADABLE = {
    "not UTF-8": ("sp_a_inp.txt", put_bytes("sp_a_inp.txt", lambda data: b"\xff\xfe\x00garbage")),
    "Latin-1 byte in a number": ("sp_a_inn.txt", put_bytes("sp_a_inn.txt", in_number(b"\xb5"))),
    "Arabic digit in a number": ("sp_b_inp_band.txt", put_bytes("sp_b_inp_band.txt", in_number("\u0669".encode()))),
    "binary after the header": ("sp_b_outp_wide.txt", put_bytes("sp_b_outp_wide.txt", binary_rubbish)),
    "folder for a table": ("sp_a_diff.txt", folder_for_file("sp_a_diff.txt")),
    "folder for the Touchstone file": ("sp_b.s4p", folder_for_file("sp_b.s4p")),
}


def run_post_script(folder):
    return subprocess.run([sys.executable, "-m", "violet_match.benches.sp_post", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def assert_one_error_line(result):
    assert result.returncode == 1 and result.stdout == "", result.stdout + result.stderr
    assert result.stderr.startswith("sp_post: ") and result.stderr.count("\n") == 1, result.stderr


@pytest.mark.parametrize("damage", UNREADABLE, ids=list(UNREADABLE))
def test_post_script_reports_unreadable_input(sp_run, tmp_path, damage):
    name, change = UNREADABLE[damage]
    folder = damaged_copy(sp_run("series_r50.spice"), tmp_path / "run", change)
    result = run_post_script(folder)
    assert_one_error_line(result)
    assert result.stderr.startswith(f"sp_post: {folder / name}")


@pytest.mark.skipif(os.geteuid() == 0, reason="runs as root, which reads a chmod 000 file anyway")
def test_post_script_reports_an_unreadable_file(sp_run, tmp_path):
    folder = damaged_copy(sp_run("series_r50.spice"), tmp_path / "run", lambda folder: None)
    (folder / "sp_a_inp.txt").chmod(0)
    try:
        assert_one_error_line(run_post_script(folder))
    finally:
        (folder / "sp_a_inp.txt").chmod(0o644)


def test_post_wrapper_reports_os_errors_and_raises_the_rest(tmp_path, capsys):
    def denied(folder):
        raise PermissionError(13, "Permission denied", str(folder))

    def broken(folder):
        return {"k_min": 1 / 0}

    assert run_post("sp_post", denied, [str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("sp_post: ")
    with pytest.raises(ZeroDivisionError):
        run_post("sp_post", broken, [str(tmp_path)])


# a unilateral amplifier, read with the inputs as inputs and with inputs and outputs swapped

AMPLIFIER = CASES / "sp_post_unilateral.s4p"

# the values sp_post_unilateral.py built it with
INPUT = 0.08 * np.exp(1j * np.radians(-40))
REVERSE = 0.0105 * np.exp(1j * np.radians(-60))
FORWARD = 5.6 * np.exp(1j * np.radians(150))
OUTPUT = 0.15 * np.exp(1j * np.radians(70))

PORT_ORDERS = {"forward": [0, 1, 2, 3], "swapped": [2, 3, 0, 1]}


def amplifier(order):
    """Single-ended S of the amplifier with the bench's ports on its pins in the given order."""
    s = skrf.Network(str(AMPLIFIER)).s[0]
    built = single_ended([2.44e9], np.array([[[INPUT, REVERSE], [FORWARD, OUTPUT]]])).s[0]
    assert np.allclose(s, built, rtol=0, atol=1e-12)
    pins = PORT_ORDERS[order]
    return s[np.ix_(pins, pins)]


def differential_terms(order):
    """Sdd11, Sdd12, Sdd21 and Sdd22 as the bench sees them."""
    if order == "forward":
        return INPUT, REVERSE, FORWARD, OUTPUT
    return OUTPUT, FORWARD, REVERSE, INPUT


def write_wrdata(path, frequency, s, drive, open_ports=()):
    """Vectors of one tb_sp analysis, with drive in volts behind 50 ohm on each port and open_ports left open."""
    reflection = np.diag([1.0 if port in open_ports else 0.0 for port in sp_post.PORTS])
    source = np.asarray(drive, dtype=complex) / (2 * np.sqrt(Z0))
    b = np.linalg.solve(np.eye(4) - s @ reflection, s @ source)
    a = reflection @ b + source
    voltage = np.sqrt(Z0) * (a + b)

    # i(vport) flows out of the pin
    current = (b - a) / np.sqrt(Z0)
    names = [f"v({port})" for port in sp_post.PORTS] + [f"i(vport_{port})" for port in sp_post.PORTS]
    columns = [frequency]
    for value in (*voltage, *current):
        columns += [np.full(len(frequency), value.real), np.full(len(frequency), value.imag)]
    header = " ".join(["frequency", *(f"{name} {name}" for name in names)])
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", header=header, comments="")


def amplifier_run(folder, order):
    s = amplifier(order)
    outputs = ("outp", "outn")
    folder.mkdir()
    for index, port in enumerate(sp_post.PORTS):
        drive = np.eye(4)[index]
        write_wrdata(folder / f"sp_b_{port}_band.txt", BAND_POINTS, s, drive)
        write_wrdata(folder / f"sp_b_{port}_wide.txt", WIDE_POINTS, s, drive)
        if port in sp_post.INPUTS:
            write_wrdata(folder / f"sp_a_{port}.txt", BAND_POINTS, s, drive, outputs)
    write_wrdata(folder / "sp_a_diff.txt", BAND_POINTS, s, [1, -1, 0, 0], outputs)
    return folder


def amplifier_misses(values, order):
    """Figures more than 0.05 (dB, degrees, or K) away from the built values."""
    s11, s12, s21, s22 = differential_terms(order)

    # outputs open in configuration A
    reflection = s11 + s12 * s21 / (1 - s22)
    delta = s11 * s22 - s12 * s21
    expected = {
        "s11_max_db": sp_post.db(reflection),
        "av_min_db": sp_post.db(2 * s21 / ((1 - s22) * (1 + reflection))),
        "s12_max_db": sp_post.db(s12),
        "k_min": (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21)),
        "amp_imb_db": 0.0,
        "phase_imb_deg": 0.0,
    }
    return [name for name in expected if not abs(values.get(name, np.nan) - expected[name]) <= 0.05]


@pytest.mark.parametrize("order", PORT_ORDERS)
def test_unilateral_amplifier(tmp_path, order):
    folder = amplifier_run(tmp_path / "run", order)
    _, s12, s21, _ = differential_terms(order)
    sdd = sp_post.differential(sp_post.four_port(folder))
    assert_db(sdd.s[:, 1, 0], np.full(len(sdd.f), s21))
    assert_db(sdd.s[:, 0, 1], np.full(len(sdd.f), s12))
    assert amplifier_misses(sp_post.run_folder(folder), order) == []


MUTATIONS = ROOT / "tests" / "cases" / "mutations"

FIGURES_OF_TREE = """
import sys
from pathlib import Path
from violet_match.benches import sp_post
tree, folder = (Path(argument).resolve() for argument in sys.argv[1:])
assert Path(sp_post.__file__).resolve().is_relative_to(tree), sp_post.__file__
sys.exit(sp_post.main([str(folder)]))
"""


def figures_of_tree(tree, folder):
    """The figures that the sp_post of tree prints for folder, run in a process that imports from tree alone."""
    result = subprocess.run([sys.executable, "-c", FIGURES_OF_TREE, str(tree), str(folder)], cwd=tree,
                            env=dict(os.environ, PYTHONPATH=str(tree)), capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert len(values) == 6, result.stdout
    return {name: float(value) for name, value in values.items()}


def test_s12_swap_mutation_is_caught(tmp_path):
    mutant = tmp_path / "mutant"
    shutil.copytree(ROOT / "violet_match", mutant / "violet_match", ignore=shutil.ignore_patterns("__pycache__"))
    patch = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i",
                            str(MUTATIONS / "sp_post_s12_swapped.patch")],
                           cwd=mutant, capture_output=True, text=True, timeout=60)
    assert patch.returncode == 0, patch.stdout + patch.stderr

    for order in PORT_ORDERS:
        folder = amplifier_run(tmp_path / order, order)
        assert amplifier_misses(figures_of_tree(ROOT, folder), order) == []
        assert amplifier_misses(figures_of_tree(mutant, folder), order) == ["s12_max_db"]
