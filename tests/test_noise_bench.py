"""The noise bench on passive cells whose noise figure is known by hand, and on the built LNA."""

import dataclasses
import math
import re
import tomllib

import numpy as np
import pytest

from test_benches import CASES, ROOT, chain, netlist, series, shunt
from violet_match import ngspice

FIGURES = ("nf_max_db", "nf_db")
LIMITS = ROOT / "signoff" / "ccc_lna.limits.toml"
LNA = ROOT / "build" / "ccc_lna" / "ccc_lna.spice"
SPIRAL = ROOT / "models" / "inductor2.lib"

T0 = 290.0
KELVIN = 273.15
BAND = np.linspace(2.40e9, 2.48e9, 33)
CENTRE = 16

# the bench's source and pad, per side
R_SOURCE = 50.0
C_BLOCK = 1e-6
C_PAD = 100e-15

# series RLC cells
R_NOISE = 20.0
L_NOISE = 10e-9
R_DC = 1e9


def corners():
    spec = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: ngspice.Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"],
                                          entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("params", {}))
            for entry in spec["corner"]}


def at_temperature(celsius):
    return dataclasses.replace(corners()["tt"], name=f"tt_{celsius:g}c", temp=celsius)


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return netlist("tb_noise", tmp_path_factory.mktemp("netlist"))


def with_loads(body, loads):
    for name, value in loads.items():
        body, count = re.subn(rf"(?m)^(\.param\b.*\b{name}=)\S+", rf"\g<1>{value}", body)
        assert count == 1, f"no .param {name} in the deck"
    return body


def run_bench(deck, folder, cell, corner, loads=None, includes=()):
    body = with_loads(ngspice.bench_body(deck), loads or {})
    return ngspice.run(body, folder, corner, includes=[*includes, cell], title="tb_noise", expect=FIGURES).figures


# hand calculation: a passive half circuit at one temperature behind the bench's source at T0

def noise_figure_db(frequency, cell, kelvin):
    """NF of a chain whose resistors are all at `kelvin`, from the open-circuit output noise 4kT Re(Z_out)."""
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    source = R_SOURCE + 1 / (1j * w * C_BLOCK)
    m = chain(shunt(1j * w * C_PAD), cell)
    a, b, c, d = m[..., 0, 0], m[..., 0, 1], m[..., 1, 0], m[..., 1, 1]
    gain = 1 / (a + c * source)
    z_out = (d * source + b) / (c * source + a)
    own = z_out.real / (source.real * abs(gain) ** 2) - 1
    return 10 * np.log10(1 + kelvin / T0 * own)


def t_pad(frequency):
    points = len(frequency)
    return chain(series(np.full(points, 50 / 3)), shunt(np.full(points, 3 / 200)), series(np.full(points, 50 / 3)))


def shunt_rlc(frequency, capacitance):
    w = 2 * np.pi * np.asarray(frequency, dtype=float)
    return shunt(1 / R_DC + 1 / (R_NOISE + 1j * w * L_NOISE + 1 / (1j * w * capacitance)))


# matched pad

@pytest.mark.parametrize("celsius", [16.85, 27, 85])
def test_matched_pad_reads_its_loss_and_temperature(deck, tmp_path, celsius):
    kelvin = celsius + KELVIN
    loss = 4.0
    formula = 10 * math.log10(1 + (loss - 1) * kelvin / T0)

    bare = run_bench(deck, tmp_path / "bare", CASES / "t_pad_6db.spice", at_temperature(celsius), {"c_pad": 0})
    print(f"pad at {celsius} C, no pad capacitance: {bare} (formula {formula:.4f} dB)")
    assert bare["nf_max_db"] == pytest.approx(formula, abs=0.05)
    assert bare["nf_db"] == pytest.approx(formula, abs=0.05)

    # only a pad at 290 K reads its own loss, and at 27 C it is already 0.11 dB above it
    loss_db = 10 * math.log10(loss)
    at_t0 = math.isclose(kelvin, T0)
    for figure in FIGURES:
        assert (abs(bare[figure] - loss_db) < 0.1) == at_t0, f"{figure} {bare[figure]} dB, loss {loss_db:.4f} dB"

    # with the pad capacitance the source is no longer matched, so the chain is solved by hand
    loaded = run_bench(deck, tmp_path / "loaded", CASES / "t_pad_6db.spice", at_temperature(celsius))
    hand = noise_figure_db(BAND, t_pad(BAND), kelvin)
    print(f"pad at {celsius} C, bench loads: {loaded} (hand {hand.max():.4f} dB)")
    assert loaded["nf_max_db"] == pytest.approx(hand.max(), abs=0.01)
    assert loaded["nf_db"] == pytest.approx(hand[CENTRE], abs=0.01)


# source temperature

def lone_resistor_deck(deck):
    """A 50 ohm resistor written as the bench writes its source, beside a plain one and one with temp=."""
    source = re.search(r"(?m)^Rsource_inp\s.*$", deck)[0]
    assert "noisy=0" in source.split() and "temp" not in source.lower()
    name, _, _, *rest = source.split()
    arithmetic = re.findall(r"(?m)^\s*let (?:boltzmann|t0|source_noise) = .*$", deck)
    assert len(arithmetic) == 3, deck

    def measure(node, added):
        return [f"noise v({node}) vdrive lin 3 2.40e9 2.48e9", "setplot previous", *arithmetic,
                f"let kelvin_{node} = (inoise_spectrum[1]^2 + {added}) / (4 * boltzmann * r_differential)",
                f"print kelvin_{node}"]

    # r_differential is the bench's name for the resistance that source_noise stands for
    return "\n".join([
        ".param r_source=50",
        ".csparam r_differential={r_source}",
        "Vdrive drive 0 dc 0 ac 1",
        " ".join([name, "drive", "bench_way", *rest]),
        "Rplain drive plain {r_source}",
        "Roffset drive offset {r_source} temp=16.85",
        ".control",
        "set num_threads=1",
        *measure("bench_way", "source_noise"),
        *measure("plain", 0),
        *measure("offset", 0),
        ".endc",
    ])


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold", "ff_hot"])
def test_source_noise_is_held_at_290_k(deck, tmp_path, corner):
    condition = corners()[corner]
    figures = ngspice.run(lone_resistor_deck(deck), tmp_path, condition, title="lone 50 ohm resistor").figures
    print(f"{corner}: {figures}")

    # the bench way: noisy=0 and the control script's 4 k T0 R
    assert figures["kelvin_bench_way"] == pytest.approx(T0, rel=1e-9)

    # a plain resistor follows .temp, which shows that the corner's temperature took effect
    assert figures["kelvin_plain"] == pytest.approx(condition.temp + KELVIN, abs=0.01)

    # temp= is an offset from TNOM (27 C), so 16.85 gives 317.0 K at every corner, not 290 K
    assert figures["kelvin_offset"] == pytest.approx(317.0, abs=0.01)


# worst point over the band

@pytest.mark.parametrize("cell, capacitance, worst", [
    ("shunt_rlc_2g1.spice", 0.5744e-12, 0),
    ("shunt_rlc_2g8.spice", 0.3231e-12, len(BAND) - 1),
], ids=["falls", "rises"])
def test_worst_over_the_band(deck, tmp_path, cell, capacitance, worst):
    corner = corners()["tt"]
    figures = run_bench(deck, tmp_path, CASES / cell, corner)
    hand = noise_figure_db(BAND, shunt_rlc(BAND, capacitance), corner.temp + KELVIN)
    print(f"{cell}: {figures} (hand {hand[0]:.4f} to {hand[-1]:.4f} dB)")
    assert np.argmax(hand) == worst
    assert abs(hand[0] - hand[-1]) > 0.4
    assert figures["nf_max_db"] == pytest.approx(hand[worst], abs=0.01)
    assert figures["nf_db"] == pytest.approx(hand[CENTRE], abs=0.01)


# damaged runs

def no_centre_point(body):
    return body.replace("lin 33 2.40e9 2.48e9", "lin 32 2.40e9 2.48e9")


def unknown_source(body):
    return re.sub(r"(?m)^(\s*noise v\(outp,outn\)) vdrive ", r"\1 vnone ", body)


def garbled_figure(body):
    return re.sub(r"(?m)^(\s*)print nf_max_db$", r"\1echo nf_max_db = 6.1e+0O", body)


DAMAGES = {
    "dead output": (None, "outputs_at_vss.spice", "no signal from vdrive reaches"),
    "no 2.44 GHz point": (no_centre_point, "t_pad_6db.spice", "argument out of range for divide"),
    "missing vector": (unknown_source, "t_pad_6db.spice", "doAnalyses: not found"),
    "unparsed figure": (garbled_figure, "t_pad_6db.spice", "no nf_max_db in the output"),
}


@pytest.mark.parametrize("damage", DAMAGES, ids=list(DAMAGES))
def test_damaged_run_fails_with_one_line(deck, tmp_path, damage):
    change, cell, message = DAMAGES[damage]
    body = ngspice.bench_body(deck)
    if change is not None:
        changed = change(body)
        assert changed != body
        body = changed
    with pytest.raises(ngspice.NgspiceError) as error:
        ngspice.run(body, tmp_path, corners()["tt"], includes=[CASES / cell], expect=FIGURES)
    assert "\n" not in str(error.value)
    assert message in str(error.value)


# the built LNA

def built_lna():
    if not LNA.is_file():
        raise FileNotFoundError(f"{LNA.relative_to(ROOT)} is missing: run `make ccc_lna` first")
    return LNA


def test_lna_noise_figure_peaks_slow_and_hot(deck, tmp_path):
    lna = built_lna()
    figures = {name: run_bench(deck, tmp_path / name, lna, corner, includes=[SPIRAL])
               for name, corner in corners().items()}
    print(" ".join(f"{name} {values['nf_max_db']:.3f} dB ({values['nf_db']:.3f} at 2.44 GHz)"
                   for name, values in figures.items()))
    for values in figures.values():
        assert 0 < values["nf_db"] <= values["nf_max_db"]
    # ss_hot and ss_hot_bcs share the devices, the bias and the temperature, and differ in the capacitors alone
    worst = {name: values["nf_max_db"] for name, values in figures.items()}
    assert set(sorted(worst, key=worst.get, reverse=True)[:2]) == {"ss_hot", "ss_hot_bcs"}


# the built LNA by a second route

BOLTZMANN = 1.380649e-23
R_DIFFERENTIAL = 2 * R_SOURCE
SWEEP = "lin 3 2.40e9 2.48e9"


def with_noisy_source(body, ohms):
    """The bench's circuit without its control script, with a noisy resistor's open-circuit voltage in series with vdrive."""
    circuit = re.sub(r"(?ms)^\.control$.*?^\.endc$", "", body)
    circuit, count = re.subn(r"(?m)^Vdrive drive ", "Vdrive source ", circuit)
    assert count == 1, body
    return [circuit, f"Rhot hot GND {ohms:.10g}", "Esource drive source hot GND 1"]


def lone_source_deck(deck, ohms):
    vdrive = re.search(r"(?m)^Vdrive\s.*$", deck)[0]
    return "\n".join([
        *with_noisy_source(vdrive, ohms),
        ".control",
        "set num_threads=1",
        f"noise v(drive) vdrive {SWEEP}",
        "setplot previous",
        "let source_squared = onoise_spectrum[1]^2",
        "print source_squared",
        ".endc",
    ])


def second_route_deck(deck, ohms):
    """NF as total output noise over the source's own share, with that share from its noise voltage and the .ac gain."""
    return "\n".join([
        *with_noisy_source(ngspice.bench_body(deck), ohms),
        ".control",
        "set num_threads=1",
        f"ac {SWEEP}",
        "let gain_squared = mag(v(outp,outn) / v(drive))^2",
        f"noise v(hot) vdrive {SWEEP}",
        "setplot previous",
        "let source_squared = onoise_spectrum^2",
        f"noise v(outp,outn) vdrive {SWEEP}",
        "setplot previous",
        "let alone = noise1.source_squared * ac1.gain_squared",
        "let centre_hz = real(frequency[1])",
        "let nf_second_db = 10 * log10(onoise_spectrum[1]^2 / alone[1])",
        "print centre_hz nf_second_db",
        ".endc",
    ])


def test_lna_noise_figure_by_a_second_route(deck, tmp_path):
    lna = built_lna()
    corner = corners()["ss_hot"]
    kelvin = corner.temp + KELVIN
    bench = run_bench(deck, tmp_path / "bench", lna, corner, includes=[SPIRAL])

    # The resistor sits at the corner temperature, so its value is scaled by 290/T to give 4 k 290 R.
    # A second source left unscaled at the corner temperature must miss the bench.
    second = {}
    for source_kelvin in (T0, kelvin):
        ohms = R_DIFFERENTIAL * source_kelvin / kelvin
        folder = tmp_path / f"source_{source_kelvin:g}k"

        # the source alone
        lone = ngspice.run(lone_source_deck(deck, ohms), folder / "lone", corner, title="noisy source alone",
                           expect=("source_squared",)).figures
        reading = lone["source_squared"] / (4 * BOLTZMANN * R_DIFFERENTIAL)
        assert reading == pytest.approx(source_kelvin, abs=0.01)

        # the source in the bench
        figures = ngspice.run(second_route_deck(deck, ohms), folder / "lna", corner, includes=[SPIRAL, lna],
                              title="tb_noise by a second route", expect=("centre_hz", "nf_second_db")).figures
        assert figures["centre_hz"] == pytest.approx(2.44e9, rel=1e-9)
        second[source_kelvin] = figures["nf_second_db"]

    print(f"ss_hot at 2.44 GHz: bench {bench['nf_db']:.4f} dB, second route {second[T0]:.4f} dB "
          f"(source at {kelvin:g} K {second[kelvin]:.4f} dB)")
    # 0.02 dB also catches a source at 317 K, the temp= offset, which moves NF here by about 0.2 dB
    assert second[T0] == pytest.approx(bench["nf_db"], abs=0.02)
    assert abs(second[kelvin] - bench["nf_db"]) > 0.02
