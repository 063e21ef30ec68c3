"""The one place for plexbit's numbers: kit layers, kit rules we draw to, and the slice.

Everything is in microns. The README quotes the SLICE table from here
(`python -m plexbit.tech --markdown` prints it), so change a number here and
rebuild; never copy one of these numbers into another module.
"""
from __future__ import annotations

import sys

# --- kit layers (IHP SG13G2 GDS numbers, kit names) -------------------------
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TEXT": (63, 0),
    "prBoundary": (189, 4),
}
PIN_DATATYPE = 2     # <layer>/2: pin shapes
TEXT_DATATYPE = 25   # <layer>/25: pin labels, read by the kit's LVS deck
# the kit's TEXT layer names internal nets (the DICE's X1..X4): neither the kit's KLayout
# LVS nor Magic makes a pin of a text there, and our deck and benches read it
NOTE_LAYER = "TEXT"

# --- kit rules the generators draw to (libs.tech/klayout/tech/drc) ----------
GRID = 0.005
RULES = {
    "Act.a": 0.15, "Act.b": 0.21,
    "Gat.a": 0.13, "Gat.a3": 0.45, "Gat.a4": 0.40, "Gat.b": 0.18,
    "Gat.c": 0.18,   # GatPoly extension over Activ (end cap)
    "Gat.d": 0.07,
    "Act.c": 0.23,   # Activ extension beyond GatPoly (source/drain)
    "Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.c": 0.07, "Cnt.d": 0.07,
    "Cnt.e": 0.14, "Cnt.f": 0.11,  # Cont on Activ to GatPoly
    "M1.a": 0.16, "M1.b": 0.18, "M1.c1": 0.05,
    "M2.a": 0.20, "M2.b": 0.21,
    "V1.a": 0.19, "V1.b": 0.22, "V1.c": 0.01, "V1.c1": 0.05,
    "NW.b1": 1.80,   # NWell to NWell, different nets
    "NW.c1": 0.62, "NW.e1": 0.62, "NW.f1": 0.62,  # thick-oxide Activ to NWell
    "TGO.a": 0.27, "TGO.b": 0.27, "TGO.c": 0.34, "TGO.d": 0.34, "TGO.e": 0.86, "TGO.f": 0.86,
    "pSD.i1": 0.40, "pSD.j1": 0.40, "pSD.k": 0.25,
    "LU.a": 20.0, "LU.b": 20.0,
}

# --- the slice ---------------------------------------------------------------
TRACK = 0.42                  # Metal1 routing pitch of the kit
ROW_TRACKS = 9
ROW_H = TRACK * ROW_TRACKS    # 3.78: one kit row (CoreSite height)
STEP_W = 0.48                 # CoreSite width: every slice is a whole number of steps
SITE = "CoreSite"

SLICE = {
    # name: (value, unit, why)
    "row_height": (ROW_H, "um", "9 tracks of 0.42 um; the kit's CoreSite height"),
    "width_step": (STEP_W, "um", "CoreSite width; slice widths are multiples"),
    "rail_width": (0.44, "um", "Metal1 VSS / VDD(1.2 V) rail, centred on every row boundary, kit order (VSS at y=0)"),
    "vddh_layer": ("Metal3", "", "3.3 V VDDH strap; never on the shared Metal1 rails"),
    "vddh_strap_y": (6.72, "um", "centre of the VDDH Metal3 strap above the cell origin (unflipped); clear of the rail via stacks"),
    "vddh_strap_width": (0.42, "um", "VDDH Metal3 strap width, across the full slice width"),
    "lv_hv_well_gap": (2.00, "um", "NWell(VDD) to NWell(VDDH) spacing; kit NW.b1 (1.80) is the floor; own deck"),
    "guard_width": (0.48, "um", "P+ Activ guard strip with contacts on VSS between lv and hv regions; the kit's 0.30 rail tap within one width step of the slice edges"),
    "kit_nwell_reach": (0.39, "um", "kit cells draw NWell this far past their VDD rail edge into a neighbour"),
    "kit_nwell_side": (0.24, "um", "kit cells draw NWell this far past their left/right edge"),
    "dice_pair_sep": (5.00, "um", "DICE storage pairs: every drain/source diffusion of X1 to every one of X3, and of X2 to X4, by net, Euclidean, in each placed instance; own deck"),
}


def slice_value(name: str) -> float:
    return SLICE[name][0]


RAIL_W = slice_value("rail_width")
LV_HV_WELL_GAP = slice_value("lv_hv_well_gap")
GUARD_W = slice_value("guard_width")

# Supplies and corners: the names the Liberty files and benches use.
CORNERS = {
    # name: (mos corner, VDD, VDDH, temperature)
    "typ": ("mos_tt", 1.20, 3.30, 25.0),
    "slow": ("mos_ss", 1.08, 3.00, 125.0),
    "fast": ("mos_ff", 1.32, 3.60, -40.0),
}


def corner_tag(name: str) -> str:
    """Liberty-style corner name, as the kit spells its files: typ_1p20V_3p30V_25C,
    fast_1p32V_3p60V_m40C."""
    _, vdd, vddh, temp = CORNERS[name]
    f = lambda v: f"{v:.2f}".replace(".", "p") + "V"
    t = f"{'m' if temp < 0 else ''}{abs(int(temp))}C"
    return f"{name}_{f(vdd)}_{f(vddh)}_{t}"


def markdown_table() -> str:
    rows = ["| slice number | value | why |", "|---|---|---|"]
    for k, (v, unit, why) in SLICE.items():
        val = f"{v:.2f} {unit}" if isinstance(v, float) else str(v)
        rows.append(f"| {k} | {val.strip()} | {why} |")
    return "\n".join(rows)


if __name__ == "__main__":
    if "--markdown" in sys.argv:
        print(markdown_table())
