"""The ccc_cg equations against hand calculations and ngspice, and the design file the sizing wrote."""

import math
import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from violet_match import cli, gmid, ngspice, passives
from violet_match.topologies import ccc_cg

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "ccc_lna.toml"
CASES = ROOT / "tests" / "cases" / "sizing"
BENCHES = ROOT / "build" / "ccc_lna" / "benches"
TABLES = ROOT / "build" / "gmid"
BOLTZMANN = 1.380649e-23


def corner(spec, name):
    return next(corner for corner in spec.corners if corner.name == name)


def db(factor):
    return 10 * math.log10(factor)


# equations by hand

def test_noise_factor_without_rds_is_the_textbook_one():
    # eq. 2.36: F = 1 + (gamma/alpha) / (g_m R_s) for g_m = G_m,eff and r_ds without bound
    value = ccc_cg.noise_factor(gm=0.02, g_eff=0.02, r_ds=1e15, r_s=50, r_p=500, gamma=0.9, kelvin=290)
    assert value == pytest.approx(1 + 0.9 / (0.02 * 50), rel=1e-9)


def test_boosted_noise_factor_is_eq_5_8():
    # F = 1 + (gamma/alpha) g_m R_s / (G_m,eff R_s)^2, a quarter of the channel term for G = 2 g_m
    plain = ccc_cg.noise_factor(gm=0.01, g_eff=0.01, r_ds=1e15, r_s=50, r_p=500, gamma=1.0, kelvin=290)
    boosted = ccc_cg.noise_factor(gm=0.01, g_eff=0.02, r_ds=1e15, r_s=50, r_p=500, gamma=1.0, kelvin=290)
    assert boosted - 1 == pytest.approx((plain - 1) / 4, rel=1e-9)


def test_device_noise_follows_the_corner_temperature():
    # finding 3: at 85 C the device and loss terms are 358.15 / 290 of their 290 K value
    common = dict(gm=0.012, g_eff=0.02, r_ds=2500, r_s=50, r_p=600, gamma=0.9, g_shunt=1e-3)
    cold = ccc_cg.noise_factor(kelvin=290, **common)
    hot = ccc_cg.noise_factor(kelvin=358.15, **common)
    assert hot - 1 == pytest.approx((cold - 1) * 358.15 / 290, rel=1e-9)


def test_load_noise_at_match_is_four_g_rs():
    # a matched common-gate stage with r_ds unbounded: F_load = 4 G_loss R_s
    value = ccc_cg.load_noise(g_eff=0.02, r_ds=1e15, r_s=50, y_source=1 / 50, y_load=1 / 500, g_loss=1 / 500, kelvin=290)
    assert value == pytest.approx(4 * 50 / 500, rel=1e-6)


def test_load_noise_stays_as_rds_grows():
    # the term the thesis's eq. 2.38 writes for the load vanishes here, ours must not
    finite = ccc_cg.load_noise(0.02, 3000, 50, 1 / 50, 1 / 500, 1 / 500, 290)
    unbounded = ccc_cg.load_noise(0.02, 1e15, 50, 1 / 50, 1 / 500, 1 / 500, 290)
    assert 0.3 < finite < 0.5 and unbounded == pytest.approx(0.4, rel=1e-6)


def test_boost_is_the_gate_node_divider():
    # gate node: C_c to the other input (-v_s), C_gs to the source (v_s), C_gd to the drain (A_v v_s)
    c_c, c_gs, c_gd, drain_gain = 2e-12, 76e-15, 50e-15, 6.0
    v_gate = (-c_c + c_gs + drain_gain * c_gd) / (c_c + c_gs + c_gd)
    a = ccc_cg.boost(c_c, c_gs, c_gd, drain_gain)
    assert v_gate - 1 == pytest.approx(-(1 + a), rel=1e-12)
    assert a == pytest.approx((2000 - 76 - 300) / 2126, rel=1e-9)
    assert ccc_cg.boost(1e-6, c_gs) == pytest.approx(1, abs=1e-6)


def test_input_resistance_is_eq_3_1():
    # R_in = (r_ds + R_p) / (1 + G r_ds)
    admittance = ccc_cg.channel_admittance(0.02, 2500.0, 600.0)
    assert 1 / admittance == pytest.approx((2500 + 600) / (1 + 0.02 * 2500), rel=1e-12)
    assert ccc_cg.voltage_gain(0.02, 2500.0, 600.0) == pytest.approx(600 * admittance, rel=1e-12)


# equations against ngspice

@pytest.mark.parametrize("load_noisy", [False, True], ids=["load_noiseless", "load_noisy"])
def test_common_gate_stage_noise_at_ss_hot(spec, load_noisy, tmp_path):
    """One common-gate stage with ideal passives: predicted NF within 0.3 dB of .noise at ss_hot."""
    hot = corner(spec, "ss_hot")
    table = gmid.table(hot, TABLES)
    deck = (CASES / "cg_stage.spice").read_text()
    if load_noisy:
        deck = deck.replace("Rload drain vdd {r_load} noisy=0", "Rload drain vdd {r_load}")
        assert "noisy=0" in deck and "{r_load}\n" in deck
    biased = replace(hot, params={"vgate": 0.5})
    first = ngspice.run(deck, tmp_path / "op", biased, expect=["id_ua"])
    device = ccc_cg.operating_point(table, 100.0, first.figures["id_ua"] * 1e-6, hot.vdd)

    # resonate the source node with the ideal inductor
    omega = 2 * math.pi * 2.44e9
    l_source = 1 / (omega ** 2 * (device.csb + device.cgs))
    run = ngspice.run(deck.replace("l_source=6n", f"l_source={l_source:.6g}"), tmp_path / "noise", biased,
                      expect=["id_ua", "s_in"])
    simulated = 1 + run.figures["s_in"] / (4 * BOLTZMANN * 290 * 50)

    r_load = 500.0
    y_load = 1 / r_load + 1 / (1j * omega * 10e-6) + 1j * omega * (device.cdb + device.cgd)
    kelvin = hot.temp + 273.15
    g_eff = device.gm + device.gmb
    predicted = ccc_cg.noise_factor(device.gm, g_eff, 1 / device.gds, 50, (1 / y_load).real, device.gamma, kelvin)
    if load_noisy:
        predicted += ccc_cg.load_noise(g_eff, 1 / device.gds, 50, 1 / 50 + 0j, y_load, 1 / r_load, kelvin)
    print(f"NF simulated {db(simulated):.3f} dB, predicted {db(predicted):.3f} dB")
    assert db(predicted) == pytest.approx(db(simulated), abs=0.3)


# the design file

def pair_current_from_op(spec, name, tmp_path):
    body = ngspice.bench_body((BENCHES / "op.spice").read_text())
    cell = ROOT / "build" / "ccc_lna" / "ccc_lna.spice"
    run = ngspice.run(body, tmp_path / name, corner(spec, name), includes=[ROOT / "models" / "inductor2.lib", cell],
                      expect=["idd_ma"])
    return (run.figures["idd_ma"] * 1e-3 - corner(spec, name).params["ibias"]) / 2


def test_predicted_pair_current_is_the_op_of_the_block(spec, design, tmp_path):
    # the tables' pair current, with the spirals' DC drops, against .op of the built block at every corner
    if not (ROOT / "build" / "ccc_lna" / "ccc_lna.spice").is_file():
        raise FileNotFoundError("build/ccc_lna/ccc_lna.spice is missing: run `make ccc_lna` first")
    pair = design["devices"]["input_pair"]
    ratio = pair["w"] * pair["fingers"] / (design["devices"]["reference"]["w"] * design["devices"]["reference"]["fingers"])
    for item in spec.corners:
        predicted = design["bias"]["predicted_pair_current_ua"][item.name] * 1e-6
        measured = pair_current_from_op(spec, item.name, tmp_path)
        print(f"{item.name}: predicted {predicted * 1e6:.2f} uA, op {measured * 1e6:.2f} uA, "
              f"width ratio alone {ratio * item.params['ibias'] * 1e6:.2f} uA")
        assert predicted == pytest.approx(measured, rel=0.05), item.name


def test_pair_device_follows_the_source_drop(spec, design):
    # a source spiral of more DC resistance lowers the pair current, and the tables see it
    tt = corner(spec, "tt")
    table = gmid.table(tt, TABLES)
    devices = design["devices"]
    plain = ccc_cg.pair_device(table, devices, tt)
    long_source = {**devices, "l_s": {**devices["l_s"], "w": devices["l_s"]["w"] / 2}}
    lower = ccc_cg.pair_device(table, long_source, tt)
    assert lower.current < plain.current
    # with the spiral drops, the source sits I R_dc above vss: a few mV, not volts
    r_source = passives.series_resistance(ccc_cg.spiral(devices["l_s"]), tt.params["rsh_tm2"], tt.temp, frequency=0)
    assert 0 < plain.current * r_source < 0.01


def test_mirror_vgs_carries_ibias(spec):
    # the reference at the solved gate voltage carries ibias, by a lookup in the same tables
    tt = corner(spec, "tt")
    table = gmid.table(tt, TABLES)
    vgs = ccc_cg.mirror_vgs(table, tt)
    width = ccc_cg.REFERENCE["w"] * 1e-6
    assert table.lookup("id_w", 0.13, vgs, vgs, 0.0) * width == pytest.approx(10e-6, rel=1e-4)


def test_mirror_refuses_a_current_out_of_reach(spec):
    tt = corner(spec, "tt")
    with pytest.raises(ValueError, match="cannot carry"):
        ccc_cg.mirror_vgs(gmid.table(tt, TABLES), replace(tt, params={**tt.params, "ibias": 1.0}))


@pytest.mark.parametrize("fingers, scale, expected", [
    (30, 0.5, 26),     # 30 / 1.15 = 26.1
    (10, 2.0, 12),     # 10 * 1.15 = 11.5
    (20, 1.01, 21),    # a wish below one finger still moves one
    (20, 0.99, 19),
    (20, 1.0, 20),
])
def test_finger_count_moves_in_bounded_steps(fingers, scale, expected):
    assert ccc_cg.FINGER_STEP == 1.15
    assert ccc_cg.next_fingers(fingers, scale) == expected


def test_resized_keeps_the_boost():
    # C_c follows the finger count, so A = C_c / (C_c + C_gs) stays
    devices = {"input_pair": {"w": 5.0, "l": 0.13, "fingers": 20}, "c_c": {"w": 40.0, "l": 40.0}}
    before = ccc_cg.mim(devices["c_c"])
    ccc_cg.resized(devices, 25)
    assert devices["input_pair"]["fingers"] == 25
    assert ccc_cg.mim(devices["c_c"]) == pytest.approx(before * 25 / 20, rel=0.01)
    # the count stops where C_c reaches its 60 um side, below MAX_FINGERS here
    ccc_cg.resized(devices, 200)
    assert devices["input_pair"]["fingers"] < ccc_cg.MAX_FINGERS
    assert devices["c_c"]["w"] <= ccc_cg.C_C_MAX_SIDE + 0.005
    # and at MAX_FINGERS where C_c stays small
    small = {"input_pair": {"w": 5.0, "l": 0.13, "fingers": 20}, "c_c": {"w": 20.0, "l": 20.0}}
    ccc_cg.resized(small, 200)
    assert small["input_pair"]["fingers"] == ccc_cg.MAX_FINGERS


def test_design_keeps_every_margin_after_extraction(spec, design):
    # finding 4 and issue 16: every binding figure of the extracted layout keeps the spec file's margin
    goals = ccc_cg.targets(spec)
    assert set(design["figures"]) == {corner.name for corner in spec.corners}
    extracted = {name: views["extracted"] for name, views in design["figures"].items()}
    for name, values in extracted.items():
        for figure in ccc_cg.FIGURES + ("peak_ghz",):
            assert figure in values, f"{name}: no extracted {figure} in the design file"
        assert ("idd_mc_ma" in values) == (name in ccc_cg.MISMATCH_CORNERS)
        assert ("idd_3sigma_ma" in values) == (name in ccc_cg.MISMATCH_CORNERS)
    extracted["tt"]["peak_offset_mhz"] = abs(extracted["tt"]["peak_ghz"] - 2.44) * 1e3
    found = ccc_cg.misses(extracted, goals)
    assert not found, "\n".join(f"{c} {f} = {v} (goal {g})" for c, f, v, g, _ in found)
    assert design["converged"] and not design["misses"]


def test_design_file_records_each_view_and_the_passes(spec, design):
    for name, views in design["figures"].items():
        assert set(views) == {"predicted", "schematic", "extracted"}, name
        for view in ("predicted", "schematic", "extracted"):
            for figure in ("idd_ma", "s11_max_db", "av_min_db", "nf_max_db"):
                assert math.isfinite(views[view][figure]), f"{name} {view} {figure}"
    passes = design["passes"]
    assert passes["layout_cap"] == ccc_cg.LAYOUT_PASSES and passes["schematic_cap"] == ccc_cg.MAX_ITERATIONS
    assert 1 <= passes["chosen"] <= passes["layout"] <= passes["layout_cap"]
    assert len(passes["schematic"]) == passes["layout"]
    assert all(1 <= count <= ccc_cg.MAX_ITERATIONS for count in passes["schematic"])
    # each parasitic carries its unit in its key
    for net, values in design["read_back"].items():
        assert set(values) == {"c_ground_ff", "c_to_ff", "r_ohm", "l_nh"}, net


def test_design_file_schematic_figures_are_those_of_its_devices(spec, design, tmp_path):
    """The schematic figures in the design file are what its own devices give now, at tt."""
    tt = corner(spec, "tt")
    runner = ccc_cg.Runner(tmp_path, BENCHES, [ROOT / "models" / "inductor2.lib"])
    fresh = runner.simulate(runner.cell(design["devices"], spec), spec, [tt], ccc_cg.BENCHES)["tt"]
    for figure in ccc_cg.FIGURES:
        assert fresh[figure] == pytest.approx(design["figures"]["tt"]["schematic"][figure], abs=2e-3), figure


def signoff_sp(corner_name):
    """sp on the extracted netlist of the built block at one corner, as signoff simulates it."""
    if not (ROOT / "build" / "ccc_lna" / "ccc_lna.extracted.spice").is_file():
        raise FileNotFoundError("build/ccc_lna/ccc_lna.extracted.spice is missing: run `make ccc_lna` first")
    run = subprocess.run(["signoff", "sim", "signoff/ccc_lna.toml", "sp", "--corner", corner_name, "--samples", "0"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600, env=dict(os.environ, PDK="ihp-sg13g2"))
    found = re.search(rf"^sp {corner_name}: (.*)$", run.stdout, re.M)
    assert found, f"no sp figures at {corner_name}:\n{run.stdout}\n{run.stderr}"
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", found.group(1))}


def test_design_file_extracted_gain_is_what_signoff_simulates(design):
    # the sizing's own extraction and runs, against signoff sim on the build of the same design file
    figures = signoff_sp("tt")
    print(f"tt gain: design file {design['figures']['tt']['extracted']['av_min_db']} dB, "
          f"signoff sim {figures['av_min_db']} dB")
    assert figures["av_min_db"] == pytest.approx(design["figures"]["tt"]["extracted"]["av_min_db"], abs=0.05)
    assert figures["s11_max_db"] == pytest.approx(design["figures"]["tt"]["extracted"]["s11_max_db"], abs=0.1)


def test_tank_peak_at_tt_lies_in_the_band_after_extraction(spec, design):
    # the sized tank, with the wiring read back and the mixer load, peaks inside the band at tt
    peaks = {name: views["extracted"]["peak_ghz"] for name, views in design["figures"].items()}
    assert set(peaks) == {corner.name for corner in spec.corners}
    assert 2.40 <= peaks["tt"] <= 2.48
    assert abs(peaks["tt"] - 2.44) <= ccc_cg.PEAK_TOLERANCE_MHZ / 1e3


def test_read_back_route_inductance_is_in_the_design_file(design):
    # half-circuit inductance of each routed net, the drains far longer than the sources
    routes = {net: values["l_nh"] for net, values in design["read_back"].items()}
    assert set(routes) == set(ccc_cg.ROUTED)
    assert routes["outp"] == pytest.approx(routes["outn"], rel=0.02)
    assert routes["inp"] == pytest.approx(routes["inn"], rel=0.02)
    assert 0.2 < routes["outp"] < 0.4 and 0.01 < routes["inp"] < routes["outp"]


def test_extraction_options_are_signoff_s(spec):
    # the sizing's runs start from gmin stepping as signoff's do, or they judge another operating point
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "ccc_lna.toml").read_text())
    assert config["spice"]["options"] == ngspice.OPTIONS


# goals and misses

def test_three_sigma_by_hand():
    # mean 2, sample sigma 1 for (1, 2, 3): 2 + 3 = 5, in either order
    assert ccc_cg.three_sigma([1.0, 2.0, 3.0]) == pytest.approx(5.0)
    assert ccc_cg.three_sigma([3.0, 1.0, 2.0]) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        ccc_cg.three_sigma([1.0])


def test_goals_are_the_limits_moved_in_by_the_margins(spec):
    assert ccc_cg.targets(spec) == {
        "idd_ma": ("max", pytest.approx(1.35)),
        "s11_max_db": ("max", -13.0),
        "av_min_db": ("min", 14.0),
        "nf_max_db": ("max", 4.0),
        "s12_max_db": ("max", -28.0),
        "idd_mc_ma": ("max", pytest.approx(1.5)),
        "idd_3sigma_ma": ("max", pytest.approx(1.5)),
        "peak_offset_mhz": ("max", 20.0),
    }


@pytest.mark.parametrize("figure, inside, outside", [
    ("idd_ma", 1.3499, 1.3501),
    ("s11_max_db", -13.001, -12.999),
    ("av_min_db", 14.001, 13.999),
    ("nf_max_db", 3.999, 4.001),
    ("s12_max_db", -28.001, -27.999),
    ("peak_offset_mhz", 19.999, 20.001),
    ("idd_mc_ma", 1.4999, 1.5001),
    ("idd_3sigma_ma", 1.4999, 1.5001),
])
def test_a_figure_just_past_its_goal_is_a_miss(spec, figure, inside, outside):
    goals = ccc_cg.targets(spec)
    assert ccc_cg.misses({"tt": {figure: inside}}, goals) == []
    found = ccc_cg.misses({"tt": {figure: outside}}, goals)
    assert [(corner, name) for corner, name, _, _, _ in found] == [("tt", figure)]
    assert found[0][4] == pytest.approx(0.0001 if figure.startswith("idd") else 0.001, rel=1e-6)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_score_adds_every_corner_in_either_order(spec, order):
    values = {"tt": {"av_min_db": 13.5, "idd_ma": 1.40}, "ss_hot": {"av_min_db": 12.5, "idd_ma": 1.0}}
    simulated = {name: values[name] for name in order}
    found = ccc_cg.misses(simulated, ccc_cg.targets(spec))
    assert sorted((corner, figure) for corner, figure, _, _, _ in found) == [
        ("ss_hot", "av_min_db"), ("tt", "av_min_db"), ("tt", "idd_ma")]
    assert ccc_cg.score(found) == pytest.approx(0.5 + 1.5 + 10 * 0.05)


# the command and its inputs

def test_size_refuses_a_spec_of_an_unknown_kit(tmp_path, capsys):
    bad = tmp_path / "ccc_lna.toml"
    bad.write_text(SPEC.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    out = tmp_path / "design.json"
    assert cli.main(["size", str(bad), "--out", str(out), "--benches", str(BENCHES)]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not out.exists()


def test_size_needs_the_benches(tmp_path, capsys):
    out = tmp_path / "design.json"
    assert cli.main(["size", str(SPEC), "--out", str(out), "--benches", str(tmp_path / "none")]) == 2
    assert "no op, sp, noise bench" in capsys.readouterr().err
    assert not out.exists()


def test_size_refuses_a_topology_it_cannot_size_yet(tmp_path, capsys):
    # cascode_cg has a spec file but no sizing module yet
    out = tmp_path / "design.json"
    assert cli.main(["size", str(ROOT / "specs" / "cascode_lna.toml"), "--out", str(out),
                     "--benches", str(BENCHES)]) == 2
    assert "unknown topology 'cascode_cg'" in capsys.readouterr().err
    assert not out.exists()
