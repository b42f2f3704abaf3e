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

from violet_match.benches import sp_post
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
