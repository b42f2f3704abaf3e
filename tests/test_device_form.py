"""Gate capacitance of one finger of the input pair, by hand from the kit's model card and in ngspice."""

import math
import os
import re
from pathlib import Path

import pytest

from violet_match import ngspice

TT = ngspice.Corner("tt", "tt", 1.2, 27)
CARD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"

# The pair at tt in the op bench of the schematic at e95302d: gate 0.4272 V, source
# 0.0028 V, drain 1.1969 V and 456.4 uA through 24 fingers.
VGS, VDS = 0.4245, 1.1941
FINGERS = 24
FINGER_WIDTH, LENGTH = 5e-6, 0.13e-6

# the chosen form as the extraction writes an inner finger, and a lone one-finger transistor
SHARE = (f"w={FINGERS * 5}u l=0.13u ng={FINGERS} m={1 / FINGERS:.10g} "
         f"as={0.95 * FINGERS:g}p ad={0.95 * FINGERS:g}p ps={5.38 * FINGERS:g}u pd={5.38 * FINGERS:g}u")
LONE = "w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u"

EPSILON_0 = 8.8541878e-12
EPSILON_SI = 11.7 * EPSILON_0
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
INTRINSIC = 1.0e16   # per m3, silicon at 300 K


def card():
    """The lv NMOS parameters that the hand calculation uses, as the kit's card gives them at tt."""
    text = CARD.read_text()
    start = text.index(".model sg13g2_lv_nmos_psp ")
    body = text[start:text.index(".model", start + 10)]
    values = {}
    for name in ("toxo", "epsroxo", "lap", "dlq", "wot", "dwq", "lov", "toxovo", "novo", "nsubo", "uo", "cfrw"):
        found = re.search(rf"\+?\s{name}\s*=\s*'?\s*(-?[0-9.]+e?[-+]?[0-9]*)", body)
        assert found, f"{name} is not on the card"
        values[name] = float(found.group(1))
    # the corner factors that multiply toxo and toxovo are 1 at tt, and dlq loses its
    # post-layout term with pre_layout=1; cfrw is written as 2e-16 / ng
    assert re.search(r"cfrw\s*=\s*'2e-16 / ng'", body)
    return values


def hand(fingers_of_device, drain_current):
    """C_gg of one 5 um finger in F, per term, at VGS and VDS with `drain_current` through it."""
    c = card()
    oxide = c["epsroxo"] * EPSILON_0 / c["toxo"]
    width_cv = FINGER_WIDTH - 2 * c["wot"] + c["dwq"]
    length_cv = LENGTH - 2 * c["lap"] + c["dlq"]
    overlap = c["epsroxo"] * EPSILON_0 * width_cv * c["lov"] / c["toxovo"]
    fringe = c["cfrw"] / fingers_of_device * (FINGER_WIDTH + c["dwq"]) / 1e-6
    channel_oxide = oxide * width_cv * length_cv

    # drain overlap depleted by the negative gate-drain voltage
    gamma_overlap = math.sqrt(2 * CHARGE * EPSILON_SI * c["novo"]) / oxide
    root = (-gamma_overlap + math.sqrt(gamma_overlap ** 2 + 4 * (VDS - VGS))) / 2
    drain_overlap = overlap / (1 + 2 * root / gamma_overlap)

    # channel in moderate inversion, from the charge-sheet model with the inversion
    # coefficient set by the drain current against the specific current
    thermal = BOLTZMANN * 300.15 / CHARGE
    gamma = math.sqrt(2 * CHARGE * EPSILON_SI * c["nsubo"]) / oxide
    slope = 1 + gamma / (2 * math.sqrt(2 * thermal * math.log(c["nsubo"] / INTRINSIC)))
    specific = 2 * slope * c["uo"] * oxide * thermal ** 2 * (FINGER_WIDTH - 2 * c["wot"]) / (LENGTH - 2 * c["lap"])
    inversion = drain_current / specific
    q = (-1 + math.sqrt(1 + 4 * inversion)) / 2
    inverted = 2 * q * (2 / 3 * q ** 2 + 4 / 3 * q + 0.5) / ((2 * q + 1) * (q + 1) ** 2)
    channel = channel_oxide * ((slope - 1) + inverted) / slope

    return {"channel": channel, "source overlap": overlap, "drain overlap": drain_overlap, "fringe": 2 * fringe}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    forms = {"share": SHARE, "lone": LONE, "whole": f"w={FINGERS * 5}u l=0.13u ng={FINGERS}"}
    lines = [f"vd d 0 dc {VDS}", f"vg g 0 dc {VGS}"]
    lines += [f"x{name} d g 0 0 sg13_lv_nmos {form}" for name, form in forms.items()]
    names = {}
    for name in forms:
        probe = f"@n.x{name}.nsg13_lv_nmos"
        names[f"cgg_{name}"] = f"{probe}[cgg] + {probe}[cgsol] + {probe}[cgdol]"
        names[f"ids_{name}"] = f"{probe}[ids]"
    lines += [".control", "op"] + [f"let {key} = {value}" for key, value in names.items()]
    lines += [f"print {key}" for key in names] + [".endc"]
    return ngspice.run("\n".join(lines), tmp_path_factory.mktemp("form"), TT, expect=names).figures


def test_card_values_the_hand_calculation_reads():
    c = card()
    assert c["toxo"] == pytest.approx(2.2404e-9) and c["lov"] == pytest.approx(2.9423e-8)
    assert c["cfrw"] == pytest.approx(2e-16) and c["novo"] == pytest.approx(3.5714e25)


def test_shares_add_up_to_the_schematic_device(simulated):
    assert simulated["cgg_share"] * FINGERS == pytest.approx(simulated["cgg_whole"], rel=1e-6)
    assert simulated["ids_share"] * FINGERS == pytest.approx(simulated["ids_whole"], rel=1e-6)


def test_hand_calculation_matches_the_chosen_form(simulated):
    terms = hand(FINGERS, simulated["ids_share"])
    total = sum(terms.values())
    error = total / simulated["cgg_share"] - 1
    print(" ".join(f"{name} {value * 1e15:.3f} fF" for name, value in terms.items()),
          f"total {total * 1e15:.3f} fF, ngspice {simulated['cgg_share'] * 1e15:.3f} fF, {100 * error:+.1f}%")
    assert abs(error) < 0.10


def test_hand_calculation_misses_the_one_finger_form(simulated):
    # the chosen form by hand against ngspice's lone finger, and the gap between the two forms
    # against the fringe that the card gives the 23 other fingers' share
    total = sum(hand(FINGERS, simulated["ids_share"]).values())
    gap = simulated["cgg_lone"] / simulated["cgg_share"] - 1
    print(f"lone finger {simulated['cgg_lone'] * 1e15:.3f} fF, {100 * gap:.0f}% above the share")
    assert total / simulated["cgg_lone"] - 1 < -0.20
    fringe = hand(1, simulated["ids_lone"])["fringe"] - hand(FINGERS, simulated["ids_lone"])["fringe"]
    assert simulated["cgg_lone"] - simulated["cgg_share"] == pytest.approx(fringe, rel=0.02)
