"""The spiral's capacitances written outside the model, as extract.py writes them, against caps=1."""

from pathlib import Path

import pytest

from violet_match import extract, ngspice
from violet_match.ngspice import NgspiceError

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "models" / "inductor2.lib"
FREQUENCIES = (1e9, 2.44e9, 5e9)
TOLERANCE = 1e-3

# L_d of ccc_lna, the PCell default and a wide two-turn spiral
GEOMETRIES = {
    "l_d": {"w": 8.5, "s": 2.1, "d": 132.23, "nr_r": 5},
    "default": {"w": 2.0, "s": 2.1, "d": 15.48, "nr_r": 1},
    "wide": {"w": 10.0, "s": 4.0, "d": 150.0, "nr_r": 2},
}
VARIANTS = ("model", "outside", "planted")
ENTRIES = ("y11", "y21", "y12", "y22")


def spiral_lines(name, size, variant):
    """One two-port between nodes a_NAME and b_NAME, the substrate pin on ground."""
    a, b = f"a_{name}", f"b_{name}"
    geometry = f"w={size['w']}u s={size['s']}u d={size['d']}u nr_r={size['nr_r']}"
    if variant == "model":
        return [f"x_{name} {a} {b} 0 inductor2 {geometry} caps=1"]

    caps = extract.spiral_parasitics(size)
    oxide = caps.oxide * (2 if variant == "planted" else 1)
    lines = [f"x_{name} {a} {b} 0 inductor2 {geometry} caps=0",
             f"c_winding_{name} {a} {b} {caps.winding:.9e}"]
    for end, node in (("a", a), ("b", b)):
        under = f"u{end}_{name}"
        lines += [f"c_oxide_{end}_{name} {node} {under} {oxide:.9e}",
                  f"r_substrate_{end}_{name} {under} 0 {caps.substrate_r:.9e}",
                  f"c_substrate_{end}_{name} {under} 0 {caps.substrate_c:.9e}"]
    return lines


def deck(rsh_tm2=True):
    body = [".param rsh_tm2=0.011"] if rsh_tm2 else []
    probes = []
    for label, size in GEOMETRIES.items():
        for variant in VARIANTS:
            # one copy driven at each port, the other port shorted by its 0 V source
            for driven in (1, 2):
                name = f"{label}_{variant}_{driven}"
                body += spiral_lines(name, size, variant)
                body += [f"va_{name} a_{name} 0 dc 0 ac {1 if driven == 1 else 0}",
                         f"vb_{name} b_{name} 0 dc 0 ac {1 if driven == 2 else 0}"]
                probes += [(f"y1{driven}_{label}_{variant}", f"va_{name}"),
                           (f"y2{driven}_{label}_{variant}", f"vb_{name}")]

    body.append(".control")
    for index, frequency in enumerate(FREQUENCIES):
        body.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for figure, source in probes:
            # the source current flows into its plus node, so the port current is its negative
            body.append(f"let {figure}_{index}_re = real(-i({source}))")
            body.append(f"let {figure}_{index}_im = imag(-i({source}))")
            body.append(f"print {figure}_{index}_re {figure}_{index}_im")
    body.append(".endc")
    return "\n".join(body), [f"{figure}_{index}_{part}" for figure, _ in probes
                             for index in range(len(FREQUENCIES)) for part in ("re", "im")]


@pytest.fixture(scope="module")
def admittances(tmp_path_factory):
    body, expect = deck()
    result = ngspice.run(body, tmp_path_factory.mktemp("spiral_y"), includes=[LIB],
                         title="inductor2 caps inside and outside", expect=expect)
    values = result.figures
    return {key: complex(values[f"{key}_re"], values[f"{key}_im"])
            for key in (name[:-3] for name in expect if name.endswith("_re"))}


def worst_difference(pairs):
    """Largest |outside - model| / |model| over (outside, model) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("nothing to compare")
    return max(abs(outside - model) / abs(model) for outside, model in pairs)


def two_port(admittances, label, variant, index):
    """Y11, Y21, Y12 and Y22, and the current into the substrate with either end driven."""
    y = {entry: admittances[f"{entry}_{label}_{variant}_{index}"] for entry in ENTRIES}
    # The shunt of a small spiral is thousands of times below its series admittance,
    # so a wrong oxide capacitor hides in Y11 and shows only in Y11 + Y21.
    y["shunt_a"] = y["y11"] + y["y21"]
    y["shunt_b"] = y["y22"] + y["y12"]
    return y


def differences(admittances, label, variant):
    rows = {}
    for index, frequency in enumerate(FREQUENCIES):
        model = two_port(admittances, label, "model", index)
        other = two_port(admittances, label, variant, index)
        rows[frequency] = {
            "y": worst_difference((other[entry], model[entry]) for entry in ENTRIES),
            "shunt": worst_difference((other[entry], model[entry]) for entry in ("shunt_a", "shunt_b")),
        }
    return rows


@pytest.mark.parametrize("label", GEOMETRIES)
def test_outside_matches_model(admittances, label):
    rows = differences(admittances, label, "outside")
    for frequency, row in rows.items():
        print(f"{label} {frequency / 1e9:g} GHz: Y {row['y']:.1e}, shunt {row['shunt']:.1e} (relative)")
    assert max(max(row.values()) for row in rows.values()) < TOLERANCE, f"{label}: {rows}"


@pytest.mark.parametrize("label", GEOMETRIES)
def test_planted_oxide_differs(admittances, label):
    rows = differences(admittances, label, "planted")
    worst = {part: max(row[part] for row in rows.values()) for part in ("y", "shunt")}
    print(f"{label}: doubled oxide moves Y by {worst['y'] * 100:.3f} % and the shunt by {worst['shunt'] * 100:.1f} %")
    assert worst["shunt"] > TOLERANCE


def test_worst_difference_limit():
    assert worst_difference([(1.0009, 1.0)]) < TOLERANCE
    assert worst_difference([(1.0011, 1.0)]) > TOLERANCE
    assert worst_difference([(1.0, 1.0), (1j * 1.002, 1j)]) == pytest.approx(2e-3)
    assert worst_difference([(1j * 1.002, 1j), (1.0, 1.0)]) == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        worst_difference([])


def test_without_sheet_resistance_fails(tmp_path):
    body, expect = deck(rsh_tm2=False)
    with pytest.raises(NgspiceError):
        ngspice.run(body, tmp_path, includes=[LIB], expect=expect)


def test_geometry_below_pcell_fails():
    with pytest.raises(ValueError):
        extract.spiral_parasitics({"w": 8.0, "s": 2.1, "d": 50.0, "nr_r": 5})
