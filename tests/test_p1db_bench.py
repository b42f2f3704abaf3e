"""The P1dB bench on a cubic stage whose compression point is known by hand, and its post script on made-up records."""

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from test_benches import CASES, ROOT, netlist
from test_noise_bench import LNA, SPIRAL, corners, with_loads
from violet_match import ngspice
from violet_match.benches import p1db_post

CUBIC = CASES / "cubic_stage.spice"
TONE = 2.44e9
R_SOURCE = 100.0
STEPS = 34

# the cubic stage's coefficients; its gain is 1 dB down at the amplitude sqrt(0.145 a1 / a3)
A1 = 4.0
A3 = 66.6667
P1DB_DBM = 10 * np.log10((0.145 * A1 / A3) / (8 * R_SOURCE) / 1e-3)


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return netlist("tb_p1db", tmp_path_factory.mktemp("netlist"))


def with_start(body, dbm):
    body, count = re.subn(r"(?m)^(\.csparam p_start_dbm=)\S+", rf"\g<1>{dbm}", body)
    assert count == 1, "no .csparam p_start_dbm in the deck"
    return body


# the bench on the cubic stage

def test_cubic_stage_compression_point(deck, tmp_path):
    # The pads are removed because the cubic acts on the pin voltage, which 100 fF per pin would hold
    # 0.3% below the source EMF. Without them the 1 Gohm cell draws no current, so the pins see the EMF.
    # The steps start at -45 dBm here, 25 dB below the cell's compression point, and end at -12 dBm,
    # short of the -10 dBm where its fundamental output falls to zero.
    body = with_start(with_loads(ngspice.bench_body(deck), {"c_pad": 0}), -45)
    ngspice.run("\n".join([".param vdd=1.2 ibias=10u", body]), tmp_path, includes=[CUBIC], title="tb_p1db")

    power, gain = p1db_post.read_run(tmp_path)
    figures = p1db_post.figures(power, gain)
    print(f"cubic stage: {figures} (hand {P1DB_DBM:.4f} dBm)")
    assert len(power) == STEPS
    assert np.diff(power) == pytest.approx(np.ones(STEPS - 1), abs=1e-3)

    # linearize interpolates straight between time points up to 10 ps apart, which takes about
    # 0.02 dB off the drive and the output alike
    assert power[0] == pytest.approx(-45, abs=0.03)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(A1), abs=0.01)
    assert figures["ip1db_dbm"] == pytest.approx(P1DB_DBM, abs=0.1)


def test_lna_compresses_inside_the_steps(deck, tmp_path):
    if not LNA.is_file():
        raise FileNotFoundError(f"{LNA.relative_to(ROOT)} is missing: run `make ccc_lna` first")
    ngspice.run(ngspice.bench_body(deck), tmp_path, corners()["tt"], includes=[SPIRAL, LNA], title="tb_p1db")
    power, gain = p1db_post.read_run(tmp_path)
    figures = p1db_post.figures(power, gain)
    print(f"ccc_lna at tt, schematic: {figures}")
    assert len(power) == STEPS
    assert figures["ip1db_dbm"] - power[0] > 20
    assert power[-1] - figures["ip1db_dbm"] > 3


# made-up records

def write_record(path, power_dbm, gain_db, frequency=TONE, periods=25, samples=32, drive_scale=1.0):
    """A record as wrdata writes it after linearize: both ends of a whole-period window of the tone."""
    amplitude = np.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (power_dbm / 10))
    gain = 10 ** (gain_db / 20)
    time = 20e-9 + np.arange(periods * samples + 1) / (TONE * samples)
    phase = 2 * np.pi * frequency * (time - time[0])
    drive = drive_scale * amplitude * np.sin(phase)
    output = gain * amplitude * np.sin(phase + 0.7)
    rows = [" time              v(drive)          v(outp)           v(outn)          "]
    rows += [f" {t:.10e} {d: .10e} {1.2 + o / 2: .10e} {1.2 - o / 2: .10e} " for t, d, o in zip(time, drive, output)]
    path.write_text("\n".join(rows) + "\n")


def write_run(folder, power_dbm, gain_db):
    folder.mkdir(parents=True, exist_ok=True)
    for step, (power, gain) in enumerate(zip(power_dbm, gain_db)):
        write_record(folder / f"p1db_{step:02d}.txt", power, gain)
    return folder


def crossing(power, drop, step):
    """The 1 dB point between step - 1 and step, linear in dB."""
    return power[step - 1] + (1 - drop[step - 1]) / (drop[step] - drop[step - 1]) * (power[step] - power[step - 1])


POWER = np.arange(-10.0, -3.0)
CURVES = {
    # expands by 0.8 dB first, so a reference at the peak would cross between steps 4 and 5
    "expands then compresses": [0, 0, -0.3, -0.8, -0.5, 0.4, 1.1],
    "shallow dip, then deep": [0, 0.2, 1.5, 0.5, 0.3, 3.0, 4.0],
    "deep dip, then shallow": [0, 0.2, 0.6, 3.0, 0.5, 1.5, 2.5],
}
FIRST_CROSSING = {"expands then compresses": 6, "shallow dip, then deep": 2, "deep dip, then shallow": 3}


@pytest.mark.parametrize("curve", CURVES, ids=list(CURVES))
def test_first_crossing_is_taken(tmp_path, curve):
    drop = np.array(CURVES[curve])
    folder = write_run(tmp_path, POWER, 10.0 - drop)
    figures = p1db_post.figures(*p1db_post.read_run(folder))
    assert figures["gain_db"] == pytest.approx(10.0, abs=1e-6)
    assert figures["ip1db_dbm"] == pytest.approx(crossing(POWER, drop, FIRST_CROSSING[curve]), abs=1e-4)


JUST = [0, 0, 0.05, 0.1, 0.2, 0.4]


@pytest.mark.parametrize("last", [1.001, 1.0], ids=["just past", "exactly"])
def test_compression_at_or_just_past_1_db(last):
    drop = np.array([*JUST, last])
    assert p1db_post.compression_point(POWER, 10.0 - drop) == pytest.approx(-5 + 0.6 / (last - 0.4), abs=1e-9)


def test_compression_just_short_of_1_db():
    with pytest.raises(p1db_post.BenchDataError, match="no 1 dB compression up to -4.00 dBm"):
        p1db_post.compression_point(POWER, 10.0 - np.array([*JUST, 0.999]))


def test_records_give_power_and_gain(tmp_path):
    power = np.arange(-20.0, -8.0)
    gain = 10.0 - np.linspace(0, 2.2, len(power))
    power_read, gain_read = p1db_post.read_run(write_run(tmp_path, power, gain))
    assert power_read == pytest.approx(power, abs=1e-6)
    assert gain_read == pytest.approx(gain, abs=1e-6)


def test_post_script_from_the_project_root(tmp_path):
    folder = write_run(tmp_path, POWER, 10.0 - np.array(CURVES["expands then compresses"]))
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "violet_match.benches.p1db_post"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["ip1db_dbm", "gain_db"]


def test_post_script_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert p1db_post.main([]) == 2
    assert len(capsys.readouterr().err.splitlines()) == 1


# damaged runs

def edit_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


def drop_lines(path, numbers):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for number, line in enumerate(lines) if number not in numbers) + "\n")


def swap(first, second):
    def damage(folder):
        first_path, second_path = folder / first, folder / second
        text = first_path.read_text()
        first_path.write_text(second_path.read_text())
        second_path.write_text(text)
    return damage


def rewrite(step, **record):
    def damage(folder):
        write_record(folder / f"p1db_{step:02d}.txt", POWER[step], 10.0, **record)
    return damage


def keep_steps(count):
    def damage(folder):
        for path in folder.glob("p1db_*.txt"):
            if int(path.stem.split("_")[1]) >= count:
                path.unlink()
    return damage


def flat_gain(folder):
    for step, power in enumerate(POWER):
        write_record(folder / f"p1db_{step:02d}.txt", power, 10.0)


def same_outputs(folder):
    path = folder / "p1db_04.txt"
    header, *lines = path.read_text().splitlines()
    rows = [" ".join([*line.split()[:3], line.split()[2]]) for line in lines]
    path.write_text("\n".join([header, *rows]) + "\n")


DAMAGES = {
    "no folder": (shutil.rmtree, "no such folder"),
    "no records": (lambda folder: [path.unlink() for path in folder.glob("p1db_*.txt")], "no p1db_NN.txt records"),
    "first record missing": (lambda folder: (folder / "p1db_00.txt").unlink(), "step 00 is missing"),
    "middle record missing": (lambda folder: (folder / "p1db_03.txt").unlink(), "step 03 is missing"),
    "one step only": (keep_steps(1), "one step only"),
    "empty file": (lambda folder: (folder / "p1db_02.txt").write_text(""), "no wrdata header"),
    "no header": (lambda folder: edit_line(folder / "p1db_04.txt", 0, lambda line: ""), "no wrdata header"),
    "vector missing": (lambda folder: edit_line(folder / "p1db_01.txt", 0, lambda line: line.replace("(outn)", "(o)")),
                       "no vector v(outn)"),
    "garbled number": (lambda folder: edit_line(folder / "p1db_05.txt", 40, lambda line: line.replace("e", "e.e", 1)),
                       "cannot read"),
    "short line": (lambda folder: edit_line(folder / "p1db_03.txt", 12, lambda line: line.rsplit(maxsplit=1)[0]),
                   "3 columns where 4"),
    "nan": (lambda folder: edit_line(folder / "p1db_06.txt", 9, lambda line: line.replace(line.split()[2], "nan", 1)),
            "NaN"),
    "uneven samples": (lambda folder: drop_lines(folder / "p1db_02.txt", {300}), "not evenly spaced"),
    "not whole periods": (lambda folder: drop_lines(folder / "p1db_01.txt", set(range(790, 802))),
                          "not a whole number of periods"),
    "no drive tone": (rewrite(3, drive_scale=0.0), "p1db_03.txt: no drive tone"),
    "drive off the tone": (rewrite(3, frequency=2.40e9), "p1db_03.txt: no drive tone"),
    "no output": (same_outputs, "p1db_04.txt: no output"),
    "power falls": (swap("p1db_03.txt", "p1db_04.txt"), "p1db_04.txt: drive power -7.000 dBm does not rise"),
    "no compression": (flat_gain, "no 1 dB compression up to -4.00 dBm"),
}


@pytest.mark.parametrize("damage", DAMAGES, ids=list(DAMAGES))
def test_post_script_fails_on_damaged_run(tmp_path, capsys, damage):
    folder = write_run(tmp_path / "run", POWER, 10.0 - np.array(CURVES["expands then compresses"]))
    assert p1db_post.main([str(folder)]) == 0
    capsys.readouterr()

    change, message = DAMAGES[damage]
    change(folder)
    assert p1db_post.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
    assert captured.err.startswith("p1db_post: ")
    assert message in captured.err
