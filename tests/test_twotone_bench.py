"""The two-tone bench on a cubic stage whose intercept is known by hand, and its post script on made-up records."""

import math
import re

import numpy as np
import pytest

from test_benches import CASES, netlist
from test_noise_bench import corners
from violet_match import ngspice
from violet_match.benches import twotone_post
from violet_match.benches.sp_post import BenchDataError

R_SOURCE = 100.0
CUBIC = CASES / "cubic_stage.spice"

# the cubic stage's coefficients, and the intercept amplitude sqrt(4 a1 / (3 a3)) of eq. 2.17
A1 = 4.0
A3 = 66.6667
IIP3_DBM = 10 * math.log10(4 * A1 / (3 * A3) / (8 * R_SOURCE) / 1e-3)


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return netlist("tb_twotone", tmp_path_factory.mktemp("netlist"))


def run_bench(deck, folder, cell, change=None):
    body = ngspice.bench_body(deck)
    if change is not None:
        changed = change(body)
        assert changed != body
        body = changed
    ngspice.run(body, folder, corners()["tt"], includes=[cell], title="tb_twotone")
    return twotone_post.figures(folder)


def scaled_tone(name, factor):
    """The deck with one tone's amplitude scaled, so the two tones differ."""
    def change(body):
        line = rf"(?m)^(\s*)(alter @vtone_{name}\[sin\] = \[ 0 )\$&amplitude "
        return re.sub(line, rf"\g<1>let scaled = {factor} * amplitude\n\g<1>\g<2>$&scaled ", body)
    return change


def quintic(tmp_path):
    """The cubic stage with its x^3 term replaced by x^5, so the products rise 5 dB per dB."""
    text = CUBIC.read_text()
    changed = text.replace("{a3} * v(inp,inn) * v(inp,inn) * v(inp,inn)",
                           "{a3} * 300 * v(inp,inn) * v(inp,inn) * v(inp,inn) * v(inp,inn) * v(inp,inn)")
    assert changed != text
    cell = tmp_path / "quintic_stage.spice"
    cell.write_text(changed)
    return cell


# the bench on the cubic stage

def test_cubic_stage_intercept(deck, tmp_path):
    figures = run_bench(deck, tmp_path, CUBIC)
    print(f"cubic stage: {figures} (hand {IIP3_DBM:.4f} dBm)")
    for centre in twotone_post.CENTRES_MHZ:
        assert figures[f"iip3_{centre}_dbm"] == pytest.approx(IIP3_DBM, abs=0.5)
    assert figures["iip3_min_dbm"] == min(figures[f"iip3_{centre}_dbm"] for centre in twotone_post.CENTRES_MHZ)


@pytest.mark.parametrize("tone", ["low", "high"])
def test_unequal_tones_in_both_orders(deck, tmp_path, tone):
    figures = run_bench(deck, tmp_path, CUBIC, scaled_tone(tone, 2))
    print(f"{tone} tone 6 dB stronger: {figures}")
    assert figures["iip3_min_dbm"] == pytest.approx(IIP3_DBM, abs=0.5)


def test_fifth_order_stage_fails_the_slope(deck, tmp_path):
    with pytest.raises(BenchDataError, match=r"rises 5\.\d\d dB per dB of its tone, outside 3 \+/- 0\.3"):
        run_bench(deck, tmp_path, quintic(tmp_path))


# the post script on made-up records

WINDOW = 200e-9
SETTLE = 50e-9
SAMPLES = 8000
LEVELS = (-45.0, -35.0)
EDGE_LEVEL = -30.0


def amplitude(dbm):
    return math.sqrt(8 * R_SOURCE * 10 ** ((dbm - 30) / 10))


def write_record(path, centre, level, iip3_dbm, slope=3.0, gain=4.0, samples=SAMPLES, extra=0, tones=(1.0, 1.0),
                 floor_db=None):
    """A record of a stage whose products follow `slope` from the weaker level and meet `iip3_dbm`.

    The weaker level sets the products exactly as a cubic of that intercept would, and the stronger
    one scales them by its tone ratio to the power `slope`.
    """
    low, high, product_low, product_high = twotone_post.products(centre * 1e6)
    time = SETTLE + np.arange(samples + 1 + extra) * (WINDOW / samples)
    drive_low, drive_high = amplitude(level) * tones[0], amplitude(level) * tones[1]
    weak = amplitude(min(LEVELS))
    intercept = amplitude(iip3_dbm) ** 2
    scale = (amplitude(level) / weak) ** (slope - 3)
    output = (gain * drive_low * np.cos(2 * np.pi * low * time)
              + gain * drive_high * np.cos(2 * np.pi * high * time)
              + scale * gain * drive_low ** 2 * drive_high / intercept * np.cos(2 * np.pi * product_low * time)
              + scale * gain * drive_low * drive_high ** 2 / intercept * np.cos(2 * np.pi * product_high * time))
    if floor_db is not None:
        product = scale * gain * min(drive_low ** 2 * drive_high, drive_low * drive_high ** 2) / intercept
        output += product * 10 ** (-floor_db / 20) * np.cos(2 * np.pi * (centre * 1e6 + 10e6) * time)
    drive = drive_low * np.cos(2 * np.pi * low * time) + drive_high * np.cos(2 * np.pi * high * time)
    lines = [" time v(drive) v(outp) v(outn)"]
    lines += [f" {t:.10e} {d:.10e} {1.2 + o / 2:.10e} {1.2 - o / 2:.10e}" for t, d, o in zip(time, drive, output)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(folder, intercepts=None, **options):
    """Both levels at the slope centre and one level at the band edges, as the bench runs them."""
    intercepts = intercepts or {}
    for centre in twotone_post.CENTRES_MHZ:
        levels = LEVELS if centre == twotone_post.SLOPE_CENTRE_MHZ else (EDGE_LEVEL,)
        for level in levels:
            write_record(folder / f"twotone_{centre}_{level:g}.txt", centre, level, intercepts.get(centre, 5.0), **options)
    return folder


def test_made_up_records_read_their_intercept(tmp_path):
    figures = twotone_post.figures(write_run(tmp_path))
    for centre in twotone_post.CENTRES_MHZ:
        assert figures[f"iip3_{centre}_dbm"] == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("least", [2400, 2480])
def test_least_of_the_centres(tmp_path, least):
    intercepts = {centre: 5.0 for centre in twotone_post.CENTRES_MHZ}
    intercepts[least] = 1.0
    figures = twotone_post.figures(write_run(tmp_path, intercepts))
    assert figures["iip3_min_dbm"] == pytest.approx(1.0, abs=1e-3)
    assert figures[f"iip3_{least}_dbm"] == figures["iip3_min_dbm"]


@pytest.mark.parametrize("slope, least", [(3.2, 4.0), (2.8, 5.0)], ids=["upper level least", "lower level least"])
def test_least_of_the_two_levels(tmp_path, slope, least):
    # the lower level meets 5 dBm, and the upper one 5 - 5 (slope - 3) dBm because its products scale off the cubic
    figures = twotone_post.figures(write_run(tmp_path, slope=slope))
    assert figures[f"iip3_{twotone_post.SLOPE_CENTRE_MHZ}_dbm"] == pytest.approx(least, abs=1e-3)


@pytest.mark.parametrize("tones", [(1.0, 0.5), (0.5, 1.0)], ids=["lower stronger", "upper stronger"])
def test_unequal_made_up_tones(tmp_path, tones):
    figures = twotone_post.figures(write_run(tmp_path, tones=tones))
    assert figures["iip3_min_dbm"] == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("slope, accepted", [(2.71, True), (2.69, False), (3.29, True), (3.31, False)])
def test_slope_band(tmp_path, slope, accepted):
    write_run(tmp_path, slope=slope)
    if accepted:
        twotone_post.figures(tmp_path)
    else:
        with pytest.raises(BenchDataError, match=rf"rises {slope:.2f} dB per dB"):
            twotone_post.figures(tmp_path)


@pytest.mark.parametrize("margin, accepted", [(15.1, True), (14.9, False)])
def test_numerical_floor_between_the_products(tmp_path, margin, accepted):
    write_run(tmp_path)
    write_record(tmp_path / "twotone_2440_-45.txt", 2440, -45, 5.0, floor_db=margin)
    if accepted:
        twotone_post.figures(tmp_path)
    else:
        with pytest.raises(BenchDataError, match=r"a product stands 14\.9 dB above the empty bins"):
            twotone_post.figures(tmp_path)


def drop_last_line(folder):
    path = folder / "twotone_2440_-35.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")


def garble(folder):
    path = folder / "twotone_2400_-30.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def one_tone(folder):
    write_record(folder / "twotone_2480_-30.txt", 2480, -30, 5.0, tones=(1.0, 0.0))


def lose_record(folder):
    (folder / "twotone_2440_-45.txt").unlink()


def foreign_centre(folder):
    write_record(folder / "twotone_2420_-45.txt", 2420, -45, 5.0)


def no_output_column(folder):
    path = folder / "twotone_2400_-30.txt"
    path.write_text(path.read_text().replace("v(outn)", "v(outm)", 1))


def same_levels(folder):
    write_record(folder / "twotone_2440_-35.txt", 2440, -45, 5.0)


DAMAGES = {
    "not whole periods": (drop_last_line, "is not a whole number of periods"),
    "garbled line": (garble, "cannot read"),
    "missing tone": (one_tone, "no tone at 2485 MHz in v(drive)"),
    "missing record": (lose_record, "1 records at 2440 MHz, expected 2"),
    "second record at an edge": (lambda folder: write_record(folder / "twotone_2400_-45.txt", 2400, -45, 5.0),
                                 "2 records at 2400 MHz, expected 1"),
    "unknown centre": (foreign_centre, "a record at 2420 MHz"),
    "missing vector": (no_output_column, "no vector v(outn)"),
    "extra sample": (lambda folder: write_record(folder / "twotone_2400_-30.txt", 2400, -30, 5.0, extra=1),
                     "is not a whole number of periods"),
    "levels too close": (same_levels, "the two levels differ by 0.00 dB"),
    "slope outside the band": (lambda folder: write_record(folder / "twotone_2440_-35.txt", 2440, -35, 5.0, slope=3.5),
                               "rises 3.50 dB per dB of its tone, outside 3 +/- 0.3"),
}


@pytest.mark.parametrize("damage", DAMAGES, ids=list(DAMAGES))
def test_damaged_run_fails_with_one_line(tmp_path, capsys, damage):
    change, message = DAMAGES[damage]
    write_run(tmp_path)
    change(tmp_path)
    assert twotone_post.main([str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("twotone_post: ")
    assert message in error


def test_post_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert twotone_post.main([]) == 2
    assert "give the run folder" in capsys.readouterr().err
