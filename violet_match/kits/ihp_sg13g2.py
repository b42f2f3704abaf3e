"""IHP SG13G2: devices, model libraries, corners, layers, layer stack and rule values."""

import math
import os
from pathlib import Path

NAME = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"


def root():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk_root) / NAME
    if not path.is_dir():
        raise FileNotFoundError(f"no {NAME} under PDK_ROOT={pdk_root}")
    return path


def tech():
    return root() / "libs.tech"


# devices
NMOS = "sg13_lv_nmos"
MIM = "cap_cmim"
RPPD = "rppd"
SPIRAL = "inductor2"
SPIRAL_PCELL = "inductor2"
PCELL_LIBRARY = "SG13_dev"

# ngspice model libraries and their sections
MODEL_LIBS = {
    "mos": ("cornerMOSlv.lib", {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}),
    "res": ("cornerRES.lib", {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}),
    "cap": ("cornerCAP.lib", {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}),
}


def model_dir():
    return tech() / "ngspice" / "models"


def osdi_models():
    return sorted((tech() / "ngspice" / "osdi").glob("*.osdi"))


def model_lines(process, res="typ", cap="typ", mismatch=False):
    """The .lib lines of one corner, with absolute paths; the mismatch sections draw from .option seed."""
    lines = []
    for kind, section in (("mos", process), ("res", res), ("cap", cap)):
        library, sections = MODEL_LIBS[kind]
        if section not in sections:
            raise ValueError(f"unknown {kind} corner '{section}' (known: {', '.join(sections)})")
        lines.append(f".lib {model_dir() / library} {sections[section]}{'_mismatch' if mismatch else ''}")
    return lines


def spiceinit():
    return tech() / "ngspice" / ".spiceinit"


def xschemrc():
    return tech() / "xschem" / "xschemrc"


def klayout_path():
    return tech() / "klayout"


def layer_stack():
    return tech() / "parasitics" / "itf" / "sg13g2_typ.itf"


# layers as (layer, datatype); pins are datatype 2, labels (text) datatype 25
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "RES": (24, 0),
    "IND": (27, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "PWell": (46, 0),
    "PWellBlock": (46, 21),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "NoRCX": (148, 0),
}
PIN_DATATYPE = 2
LABEL_DATATYPE = 25

# TopMetal sheet resistance temperature coefficients (process specification, section 2.13)
TC_TM1 = 3700e-6
TC_TM2 = 3800e-6

# inductor2 PCell geometry (ihp/inductors_code.py), lengths in um; minimums below
SPIRAL_GRID = 0.005
SPIRAL_W_GRID = 0.01   # w and d are halved, snapped to SPIRAL_GRID and doubled
SPIRAL_TURN_STEP = 0.01   # added to the pitch of every turn
SPIRAL_LEAD = 30.0   # pins sit this far below the outer winding
SPIRAL_VIA_PITCH = 1.96   # TopVia2 arrays: round((w + 0.06) / 1.96 - 0.5) vias a side
SPIRAL_VIA_MARGIN = 0.06

# silicon below the spiral, from the SG13G2 stack of the kit's openEMS examples
# (IHP-Open-PDK, libs.tech/openems), which the installed kit leaves out
SUBSTRATE_CONDUCTIVITY = 2.0   # S/m, 50 ohm cm
SILICON_PERMITTIVITY = 11.9

# layout rules in um (um2 for areas), named as the KLayout DRC deck reports them
# (values from libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json)
RULES = {
    "grid": 0.005,
    "Act.a": 0.15, "Act.b": 0.21, "Act.c": 0.23,
    "Gat.a": 0.13, "Gat.b": 0.18, "Gat.c": 0.18, "Gat.d": 0.07,
    "pSD.a": 0.31, "pSD.b": 0.31, "pSD.c1": 0.03, "pSD.d": 0.18, "pSD.j": 0.30,
    "Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.b1": 0.20, "Cnt.c": 0.07, "Cnt.d": 0.07,
    "Cnt.e": 0.14, "Cnt.f": 0.11,
    "M1.a": 0.16, "M1.b": 0.18, "M1.c1": 0.05, "M1.d": 0.09,
    "V1.a": 0.19, "V1.b": 0.22, "V1.c": 0.01, "V1.c1": 0.05,
    "M2.a": 0.20, "M2.b": 0.21, "M2.c": 0.005, "M2.c1": 0.05, "M2.e": 0.24,
    "Sal.c": 0.20, "Sal.e": 0.20,
    "Rppd.a": 0.50, "Rppd.b": 0.18, "Rppd.c": 0.20, "Rppd.d": 0.18, "Rppd.e": 0.50,
    "MIM.a": 1.14, "MIM.c": 0.60, "MIM.d": 0.36, "MIM.f": 1.30, "MIM.g": 5625.0,
    "TV1.a": 0.42, "TV1.d": 0.42,
    "TM1.a": 1.64,
    "LU.b": 20.0, "LU.d1": 6.0,
}

# spacing of wide metal lines (kit rule document, sections 5.16 to 5.25): layer, the width that a line
# must exceed, the parallel run that must be exceeded, and the least space, in um; TM2.bR is not
# checked inside IND (the spirals)
WIDE_SPACE = {
    "M1.e": ("Metal1", 0.3, 1.0, 0.22),
    "M1.f": ("Metal1", 10.0, 10.0, 0.6),
    **{f"M{n}.e": (f"Metal{n}", 0.39, 1.0, RULES["M2.e"]) for n in range(2, 6)},
    **{f"M{n}.f": (f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)},
    "TM2.bR": ("TopMetal2", 5.0, 50.0, 5.0),
}
WIDE_SPACE_EXCLUDED = {"TM2.bR": "IND"}

# device ranges of the kit's PCells (sg13g2_tech.json)
NMOS_MAX_W = 10.0
NMOS_MAX_L = 10.0
NMOS_MAX_NG = 100
SPIRAL_MIN_W = 2.0
SPIRAL_MIN_S = 2.1
SPIRAL_MIN_D = 15.48

# cap_cmim per um2 and per um of edge (cornerCAP.lib cap_typ, capacitors_mod.lib cmim_core)
CMIM_AREA_CAP = 1.5e-15
CMIM_EDGE_CAP = 40e-18
# cap_cmim at the cap corners (cornerCAP.lib cap_carea and cap_cpara)
CMIM_CORNER_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
# Vmim spacing of the kit's cmim PCell; the deck does not check it
CMIM_VIA_SPACE = 0.84


def spiral_fix(value):
    """The PCell's GridFix, in um."""
    return math.floor(value / SPIRAL_GRID + 1e-3) * SPIRAL_GRID


def spiral_crossing(w, s):
    """Offset in um of the PCell's underpass crossing from the axis, before the via step."""
    return spiral_fix(w / math.sqrt(2) + s / 2) + spiral_fix(s * 0.4143)


def spiral_min_d(w, s, turns):
    """Least inner diameter in um that the inductor2 PCell draws; it raises a smaller d to this."""
    # inductor_minD as genLayout calls it, with a grid argument of 0.01
    root = math.sqrt(2)
    if turns == 1:
        return spiral_fix((s + 2 * w) * (1 + root) / 2 + 0.02) * 2
    cross = spiral_crossing(w, s)
    if turns == 2:
        return spiral_fix((cross + 0.02 + w) * 2 * (1 + root) + 0.01)
    return spiral_fix((cross * 2 + 2 * s + 4 * w) * (1 + root))
