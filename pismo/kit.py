import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def kit_root(name=KIT):
    if name != KIT:
        raise KitError(f"kit: pismo draws for {KIT} only, not {name!r}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("kit: PDK_ROOT is not set")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"kit: {name} is not installed under PDK_ROOT ({path})")
    return path


def primitive_gds(name=KIT):
    path = kit_root(name) / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"
    if not path.is_file():
        raise KitError(f"kit: the primitive library {path} is missing")
    return path


def model_folder(name=KIT):
    return kit_root(name) / "libs.tech" / "ngspice" / "models"


def model_text(path):
    if not path.is_file():
        raise KitError(f"kit: the model file {path} is missing")
    return path.read_text(errors="replace")


def model_parameter(text, name, where):
    found = re.search(rf"(?im)^[+.\w \t]*?\b{name}\s*=\s*(\S+)", text)
    try:
        return float(found[1])
    except (TypeError, ValueError):
        raise KitError(f"kit: {where} gives no number for {name}") from None


def layer_properties(name=KIT):
    return kit_root(name) / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


# LAYERS
# Layer and datatype pairs from the kit's KLayout layer map.

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
BOUNDARY = (189, 4)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]

PIN_DATATYPE = 2
TEXT_DATATYPE = 25


def pin_layer(metal):
    return (metal[0], PIN_DATATYPE)


def text_layer(metal):
    return (metal[0], TEXT_DATATYPE)


# RULES
# Values in um from the kit's layout rules document, named by their rule.

RULES = {
    "Act.a": 0.15,    # Activ width
    "Act.b": 0.21,    # Activ space
    "Cnt.a": 0.16,    # Cont width, min and max
    "Cnt.b": 0.18,    # Cont space
    "Cnt.c": 0.07,    # Activ enclosure of Cont
    "pSD.c1": 0.03,   # pSD enclosure of P+Activ in PWell
    "pSD.b": 0.31,    # pSD space
    "NW.a": 0.62,     # NWell width
    "NW.e": 0.24,     # NWell enclosure of NWell tie
    "NW.f": 0.24,     # NWell space to substrate tie
    "M1.a": 0.16,     # Metal1 width
    "M1.b": 0.18,     # Metal1 space
    "M1.c1": 0.05,    # Metal1 endcap enclosure of Cont
    "M1.d": 0.09,     # Metal1 area, um2
    "M1.e": 0.22,     # Metal1 space beside a line wider than 0.3 um, run over 1 um
    "Mn.a": 0.20,     # Metal2 to Metal5 width
    "Mn.b": 0.21,     # Metal2 to Metal5 space
    "Mn.c1": 0.05,    # Metal(n) endcap enclosure of Via(n-1)
    "Mn.d": 0.144,    # Metal2 to Metal5 area, um2
    "Mn.e": 0.24,     # Metal2 to Metal5 space beside a line wider than 0.39 um, run over 1 um
    "V1.a": 0.19,     # Via1 width, min and max
    "V1.b": 0.22,     # Via1 space
    "V1.c1": 0.05,    # Metal1 endcap enclosure of Via1
    "Vn.a": 0.19,     # Via2 to Via4 width, min and max
    "Vn.b": 0.22,     # Via2 to Via4 space
    "Vn.c1": 0.05,    # Metal(n) endcap enclosure of Via(n)
    "npnG2.d": 1.21,  # unrelated N+Activ and NWell space to TRANS
    "LU.b": 20.0,     # N+Activ in PWell to a substrate tie, max
}

# npn13G2 CELL
# Positions inside the kit's npn13G2 cell, in um from its origin.

NPN_CELL = "npn13G2"
NPN_EXTENT = (-3.35, -3.33, 3.35, 3.78)
NPN_COLLECTOR_M1 = (-0.975, 1.02, 0.975, 1.26)
NPN_BASE_M1 = (-0.925, -1.25, 0.925, -1.01)
NPN_EMITTER_M1 = (-0.35, -0.77, 0.35, 0.785)
NPN_EMITTER_M2 = (-0.925, -0.77, 0.925, 0.785)
