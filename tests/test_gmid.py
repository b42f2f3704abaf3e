import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from violet_match import gmid, ngspice

ROOT = Path(__file__).resolve().parents[1]
TT = ngspice.Corner("tt", "tt", 1.2, 27)
LENGTHS = (0.13, 0.5)
WIDTH = 20e-6
PAIR_WIDTH = 120.0
KELVIN = 300.15
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# off-grid bias of the direct runs
L, VGS, VDS, VSB = 0.13, 0.4625, 0.6125, 0.05
NOISE_VDS = 0.7

# each capacitance as the sum of PSP variables it stands for
TOTALS = {"cgs": ("cgs", "cgsol"), "cgd": ("cgd", "cgdol"), "cdb": ("cdb", "cjd"), "csb": ("csb", "cjs")}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    path = gmid.build(TT, folder, lengths=LENGTHS)
    return path, gmid.Table.load(path)


@pytest.fixture(scope="module")
def table(built):
    return built[1]


def device_deck(l, vgs, vds, vsb, analysis, names, fingers=4):
    # the device as the sizing draws it, in fingers of 5 um
    lines = [f"vd d 0 dc {vds:g}", f"vg g 0 dc {vgs:g} ac 1", f"vb b 0 dc {-vsb:g}",
             "vm d m dc 0", f"x1 m g 0 b sg13_lv_nmos w={5 * fingers}u l={l:g}u ng={fingers}", "h1 o 0 vm 1",
             ".control", analysis]
    lines += [f"let {name} = {value}" for name, value in names.items()]
    lines += [f"print {name}" for name in names]
    lines.append(".endc")
    return "\n".join(lines)


def operating_point(folder, fingers):
    names = {name: f"@n.x1.nsg13_lv_nmos[{name}]"
             for name in ("ids", "gm", "gmb", "gds", "cgs", "cgsol", "cgd", "cgdol", "cdb", "cjd", "csb", "cjs", "cgg")}
    return ngspice.run(device_deck(L, VGS, VDS, VSB, "op", names, fingers), folder, TT, expect=names).figures


@pytest.fixture(scope="module")
def direct_op(tmp_path_factory):
    return operating_point(tmp_path_factory.mktemp("op"), 4)


@pytest.fixture(scope="module")
def pair_op(tmp_path_factory):
    return operating_point(tmp_path_factory.mktemp("pair_op"), 24)


def direct_gamma(folder, l, vgs, vds):
    names = {"sid": "onoise_spectrum * onoise_spectrum", "gm": "@n.x1.nsg13_lv_nmos[gm]"}
    analysis = f"noise v(o) vg lin 1 {gmid.NOISE_FREQUENCY:g} {gmid.NOISE_FREQUENCY:g}\nsetplot noise1"
    figures = ngspice.run(device_deck(l, vgs, vds, 0.0, analysis, names), folder, TT, expect=names).figures
    return figures["sid"] / (4 * BOLTZMANN * KELVIN * figures["gm"])


def relative(found, expected):
    return found / expected - 1


# against a direct .op at an off-grid point

def test_drain_current(table, direct_op):
    error = relative(table.lookup("id_w", L, VGS, VDS, VSB) * WIDTH, direct_op["ids"])
    print(f"I_D error {100 * error:+.3f}%")
    assert abs(error) < 0.01


def test_transconductance(table, direct_op):
    gm = table.lookup("gm_id", L, VGS, VDS, VSB) * table.lookup("id_w", L, VGS, VDS, VSB) * WIDTH
    error = relative(gm, direct_op["gm"])
    print(f"g_m error {100 * error:+.3f}%")
    assert abs(error) < 0.01


@pytest.mark.parametrize("name", TOTALS)
def test_capacitance_of_four_fingers(table, direct_op, name):
    error = relative(table.capacitance(name, 20, L, VGS, VDS, VSB), sum(direct_op[part] for part in TOTALS[name]))
    print(f"{name} error {100 * error:+.3f}%")
    assert abs(error) < 0.01


def test_capacitance_of_the_pair(table, pair_op):
    # 24 fingers, as the pair is drawn
    errors = {name: relative(table.capacitance(name, PAIR_WIDTH, L, VGS, VDS, VSB),
                             sum(pair_op[part] for part in parts))
              for name, parts in TOTALS.items()}
    print(" ".join(f"{name} {100 * error:+.3f}%" for name, error in errors.items()))
    assert max(abs(error) for error in errors.values()) < 0.01


@pytest.mark.parametrize("name", ["cgs", "csb"])
def test_capacitance_is_not_proportional_to_width(table, name):
    # The kit's model gives the outer fringe and the end diffusion once per device,
    # so six times the 20 um device overstates the 120 um one.
    single = table.capacitance(name, 20, L, VGS, VDS, VSB)
    pair = table.capacitance(name, PAIR_WIDTH, L, VGS, VDS, VSB)
    gap = relative(6 * single, pair)
    print(f"{name}: six times 20 um is {100 * gap:+.2f}% off 120 um")
    assert abs(gap) > 0.03


@pytest.mark.parametrize("name, width, match", [
    ("cgg", 20, "not 'cgg'"), ("cgs_w", 20, "not 'cgs_w'"), ("cgs", 0, "width must be positive"),
    ("cgs", float("inf"), "width must be finite"),
])
def test_capacitance_refuses_bad_arguments(table, name, width, match):
    with pytest.raises(gmid.TableError, match=match):
        table.capacitance(name, width, L, VGS, VDS, VSB)


@pytest.mark.parametrize("name, expected", [
    ("gmb_id", lambda op: op["gmb"] / op["ids"]),
    ("gds_id", lambda op: op["gds"] / op["ids"]),
    ("ft", lambda op: op["gm"] / (2 * math.pi * (op["cgg"] + op["cgsol"] + op["cgdol"]))),
])
def test_other_quantities(table, direct_op, name, expected):
    error = relative(table.lookup(name, L, VGS, VDS, VSB), expected(direct_op))
    print(f"{name} error {100 * error:+.3f}%")
    assert abs(error) < 0.01


def test_offset_grid_within_one_percent(table, tmp_path):
    # every point halfway between grid lines in V_GS and V_DS, at V_SB = 0.05 V
    names = ["v(g)"] + [f"@n.x1.nsg13_lv_nmos[{name}]" for name in ("ids", "gm", "cgs", "cgsol")]
    deck = "\n".join(["vd d 0 dc 0", "vg g 0 dc 0", f"vb b 0 dc {-VSB:g}",
                      f"x1 d g 0 b sg13_lv_nmos w=20u l={L:g}u ng=4", ".control", f"save {' '.join(names)}",
                      "set wr_singlescale", "dc vd 0.0625 1.3375 0.025 vg 0.2125 0.9875 0.025",
                      f"wrdata offset.txt {' '.join(names)}", ".endc"])
    ngspice.run(deck, tmp_path, TT)
    rows = np.loadtxt(tmp_path / "offset.txt")
    assert rows.shape == (52 * 32, 6)
    worst = {"I_D": 0.0, "g_m": 0.0, "C_gs": 0.0}
    for vds, vgs, ids, gm, cgs, cgsol in rows:
        current = table.lookup("id_w", L, vgs, vds, VSB) * WIDTH
        found = {"I_D": (current, ids), "g_m": (table.lookup("gm_id", L, vgs, vds, VSB) * current, gm),
                 "C_gs": (table.capacitance("cgs", 20, L, vgs, vds, VSB), cgs + cgsol)}
        for name, (value, expected) in found.items():
            worst[name] = max(worst[name], abs(relative(value, expected)))
    print(" ".join(f"{name} {100 * value:.3f}%" for name, value in worst.items()))
    assert max(worst.values()) < 0.01


def test_transit_frequency_plausible(table):
    # 63 GHz at tt; a lost 2 or 2 pi lands outside
    ft = table.lookup("ft", 0.13, 0.8, 0.6)
    print(f"f_T {ft / 1e9:.1f} GHz")
    assert 40e9 < ft < 100e9


# noise

@pytest.mark.parametrize("vds", [NOISE_VDS, VDS])
@pytest.mark.parametrize("l", LENGTHS)
def test_gamma_matches_direct_noise(table, tmp_path, l, vds):
    expected = direct_gamma(tmp_path, l, VGS, vds)
    error = relative(table.lookup("gamma", l, VGS, vds), expected)
    print(f"gamma at l = {l:g} um, vds = {vds:g} V: {expected:.4f}, error {100 * error:+.3f}%")
    assert abs(error) < 0.02


def test_gamma_long_device_strong_inversion(table):
    gamma = table.lookup("gamma", 0.5, 0.8, NOISE_VDS)
    print(f"gamma {gamma:.3f}")
    assert 0.6 < gamma < 1.5


def test_gamma_weak_inversion_is_shot_noise(table):
    # With S_id = 2 q I_D, gamma is q / (2 k T gm_id). PSP gives about 0.85 of
    # 2 q I_D at this bias, so the band is wide, but a factor of 2 or Celsius
    # in place of kelvin still fall out.
    gamma = table.lookup("gamma", 0.13, 0.2, NOISE_VDS)
    shot = CHARGE / (2 * BOLTZMANN * KELVIN * table.lookup("gm_id", 0.13, 0.2, NOISE_VDS))
    print(f"gamma {gamma:.4f} against shot noise {shot:.4f}")
    assert 0.75 < gamma / shot < 1.05


def test_noise_frequencies_agree(built):
    gap = gmid.spread(built[0])
    print(f"gamma at {gmid.NOISE_FREQUENCY:g} and {gmid.CHECK_FREQUENCY:g} Hz within {100 * gap:.2f}%")
    assert gap < 0.04


# inversion

@pytest.mark.parametrize("name, value", [("gm_id", 12.0), ("gm_id", 5.0), ("id_w", 2.0), ("id_w", 50.0)])
def test_vgs_for_inverts_lookup(table, name, value):
    vgs = table.vgs_for(name, value, L, VDS, VSB)
    assert table.lookup(name, L, vgs, VDS, VSB) == pytest.approx(value, rel=1e-6)


def test_lookup_inverts_vgs_for(table):
    value = table.lookup("gm_id", L, 0.5125, VDS, VSB)
    assert table.vgs_for("gm_id", value, L, VDS, VSB) == pytest.approx(0.5125, abs=1e-6)


def test_vgs_for_out_of_range(table):
    high = table.lookup("id_w", L, 1.0, VDS, VSB)
    assert table.vgs_for("id_w", high * 0.999, L, VDS, VSB) < 1.0
    with pytest.raises(gmid.TableError, match="outside"):
        table.vgs_for("id_w", high * 1.001, L, VDS, VSB)


def test_vgs_for_refuses_two_crossings(table):
    # gm/ID peaks near 0.225 V at this bias, so 27.905 is reached twice and 27.89 once
    assert table.vgs_for("gm_id", 27.89, 0.13, 0.6125) == pytest.approx(0.24, abs=0.01)
    with pytest.raises(gmid.TableError, match="reached at 2 values of vgs"):
        table.vgs_for("gm_id", 27.905, 0.13, 0.6125)


def test_vgs_for_refuses_other_quantities(table):
    with pytest.raises(gmid.TableError, match="gds_id"):
        table.vgs_for("gds_id", 1.0, L, VDS, VSB)


# range

@pytest.mark.parametrize("name, inside, outside", [
    ("vgs", 0.2, 0.1999), ("vgs", 1.0, 1.0001),
    ("vds", 0.05, 0.0499), ("vds", 1.35, 1.3501),
    ("vsb", 0.0, -0.0001), ("vsb", 0.3, 0.3001),
])
def test_past_each_end_raises(table, name, inside, outside):
    point = {"l": L, "vgs": VGS, "vds": VDS, "vsb": VSB}
    table.lookup("id_w", **dict(point, **{name: inside}))
    with pytest.raises(gmid.TableError, match=f"{name} = "):
        table.lookup("id_w", **dict(point, **{name: outside}))


@pytest.mark.parametrize("l", [0.12, 0.51, 0.3])
def test_length_not_in_table_raises(table, l):
    with pytest.raises(gmid.TableError, match="not one of the table's lengths"):
        table.lookup("id_w", l, VGS, VDS)


@pytest.mark.parametrize("vds, vsb, match", [(0.0999, 0.0, "vds = "), (1.3001, 0.0, "vds = "), (0.7, 0.05, "vsb = 0 only")])
def test_gamma_outside_noise_grid_raises(table, vds, vsb, match):
    table.lookup("gamma", L, VGS, 0.1)
    table.lookup("gamma", L, VGS, 1.3)
    with pytest.raises(gmid.TableError, match=match):
        table.lookup("gamma", L, VGS, vds, vsb)


def test_unknown_quantity_raises(table):
    with pytest.raises(gmid.TableError, match="no quantity 'cgs'"):
        table.lookup("cgs", L, VGS, VDS)


def test_not_a_number_raises(table):
    with pytest.raises(gmid.TableError, match="vgs must be finite"):
        table.lookup("id_w", L, float("nan"), VDS)


# damaged files

def rewrite(source, target, change):
    with np.load(source) as stored:
        arrays = {key: stored[key] for key in stored.files}
    change(arrays)
    np.savez(target, **arrays)
    return target


def test_missing_file_raises(tmp_path):
    with pytest.raises(gmid.TableError, match="no such table"):
        gmid.Table.load(tmp_path / "tt.npz")


def test_truncated_file_raises(built, tmp_path):
    data = built[0].read_bytes()
    (tmp_path / "tt.npz").write_bytes(data[:len(data) // 2])
    with pytest.raises(gmid.TableError, match="damaged table"):
        gmid.Table.load(tmp_path / "tt.npz")


def test_text_file_raises(tmp_path):
    (tmp_path / "tt.npz").write_text("id_w = 1\n")
    with pytest.raises(gmid.TableError, match="damaged table"):
        gmid.Table.load(tmp_path / "tt.npz")


@pytest.mark.parametrize("name", ["cgs_w", "cgs_fixed"])
def test_missing_array_raises(built, tmp_path, name):
    path = rewrite(built[0], tmp_path / "tt.npz", lambda arrays: arrays.pop(name))
    with pytest.raises(gmid.TableError, match=f"no array {name}$"):
        gmid.Table.load(path)


@pytest.mark.parametrize("name", ["id_w", "gamma"])
def test_nan_in_table_raises(built, tmp_path, name):
    def spoil(arrays):
        arrays[name] = arrays[name].copy()
        arrays[name].flat[7] = np.nan
    path = rewrite(built[0], tmp_path / "tt.npz", spoil)
    with pytest.raises(gmid.TableError, match=f"{name} holds NaN"):
        gmid.Table.load(path)


def test_wrong_shape_raises(built, tmp_path):
    path = rewrite(built[0], tmp_path / "tt.npz", lambda arrays: arrays.update(cgs_w=arrays["cgs_w"][..., :3]))
    with pytest.raises(gmid.TableError, match=r"cgs_w has shape \(2, 33, 53, 3\)"):
        gmid.Table.load(path)


# table()

def test_table_uses_the_file_and_caches(built):
    path = built[0]
    stamp = path.stat().st_mtime_ns
    first = gmid.table(TT, path.parent, lengths=LENGTHS)
    assert gmid.table(TT, path.parent, lengths=LENGTHS) is first
    assert path.stat().st_mtime_ns == stamp


def test_table_rebuilds_for_another_temperature(built, tmp_path):
    shutil.copy(built[0], tmp_path / "tt.npz")
    hot = gmid.table(ngspice.Corner("tt", "tt", 1.2, 85), tmp_path, lengths=(0.5,))
    assert hot.temperature == 85
    assert hot.axes["l"].tolist() == [0.5]


def test_table_rebuilds_one_without_the_fixed_parts(built, tmp_path):
    # the table of 0.5 um alone as it was written before the fixed parts were stored
    def strip(arrays):
        for name in gmid.CAPACITANCES:
            arrays.pop(f"{name}_fixed")
        for name in ("l",) + gmid.QUANTITIES + gmid.NOISE_QUANTITIES:
            if name in arrays:
                arrays[name] = arrays[name][1:]

    rewrite(built[0], tmp_path / "tt.npz", strip)
    with pytest.raises(gmid.TableError, match="no array cgs_fixed"):
        gmid.Table.load(tmp_path / "tt.npz")
    found = gmid.table(TT, tmp_path, lengths=(0.5,))
    assert "cgs_fixed" in found.data
    assert gmid.Table.load(tmp_path / "tt.npz").axes["l"].tolist() == [0.5]


# two runs in one folder

BUILDER = """
import hashlib, sys
import numpy as np
from violet_match import gmid, ngspice
corner = ngspice.Corner("tt", "tt", 1.2, 27)
if sys.argv[2] == "table":
    path = gmid.table(corner, sys.argv[1], lengths=(0.13,)).source
else:
    path = gmid.build(corner, sys.argv[1], lengths=(0.13,))
with np.load(path) as stored:
    digest = hashlib.sha256(b"".join(stored[key].tobytes() for key in sorted(stored.files))).hexdigest()
print(digest)
"""


@pytest.mark.parametrize("call", ["table", "build"])
def test_two_builds_at_once(tmp_path, call):
    runs = [subprocess.Popen([sys.executable, "-c", BUILDER, str(tmp_path), call], cwd=ROOT,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for _ in range(2)]
    results = [run.communicate(timeout=300) + (run.returncode,) for run in runs]
    for stdout, stderr, status in results:
        assert status == 0, stderr
    digests = [stdout.strip() for stdout, _, _ in results]
    assert len(digests[0]) == 64 and digests[0] == digests[1]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["tt", "tt.lock", "tt.npz"]


# command

@pytest.mark.parametrize("case, arguments, match", [
    (ROOT / "specs" / "missing.toml", [], "missing.toml"),
    (ROOT / "tests" / "cases" / "spec" / "garbled_spec.toml", [], "garbled_spec.toml"),
    (ROOT / "specs" / "ccc_lna.toml", ["--corners", "tt,hot"], "no corner .hot. \\(known: tt, ss_hot"),
])
def test_command_errors(tmp_path, capsys, case, arguments, match):
    status = gmid.main([str(case), "--out", str(tmp_path), *arguments])
    error = capsys.readouterr().err
    assert status == 1
    assert len(error.strip().splitlines()) == 1
    assert re.search(match, error), error
    assert not list(tmp_path.iterdir())
