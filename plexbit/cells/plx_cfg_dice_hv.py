"""plx_cfg_dice_hv: a 3.3 V DICE configuration bit, two kit rows high, all devices sg13_hv.

Floor plan (unflipped; rails VSS, VDD, VSS from y=0; VDD only passes through):

    row 1  (3.78-7.56)  N+ tap strip on VDDH just above the VDD rail, then the hv pMOS
                        band in one VDDH NWell: X1 X2 pull-ups | Q QB buffers | X3 X4
                        pull-ups; VDDH strap on Metal3 across the slice.
    row 0  (0-3.78)     hv nMOS band: BL-X1-VSS-X2-BLB | Q-VSS-QB | BL-X3-VSS-X4-BLB

The two halves that store the bit twice (X1/X2 on the left, X3/X4 on the right) sit
on either side of the output buffers, which keeps every diffusion of X1 at least
dice_pair_sep (tech.py) from every diffusion of X3, and X2 from X4: one particle
track does not reach both nodes of a pair. The NWell keeps 0.24 + lv_hv_well_gap from
the left and right edges (a kit neighbour's VDD NWell reaches 0.24 past its edge) and
more than NW.b1 / 2 from the top edge, so that two cells may meet top to top.

Device sizes come from the hand-written schematic (cells/plx_cfg_dice_hv/); this module
only says where each device goes.
"""
from __future__ import annotations

import math
from pathlib import Path

from plexbit import tech
from plexbit.cells import declare
from plexbit.layout import devices as dv
from plexbit.layout.geom import Canvas, Rect
from plexbit.layout.netlist import read_subckt
from plexbit.layout.place import band_width, place_band
from plexbit.layout import cellroute
from plexbit.layout.cellroute import mark_signal_pins, terminal_pins, vddh_strap
from plexbit.layout.router import WIRE
from plexbit.layout.slice import frame

CELL = "plx_cfg_dice_hv"
DECLARED = declare.cell(CELL)
SCHEMATIC = DECLARED.schematic
ROWS = 2
SIGNAL_PINS = DECLARED.signals
STORAGE = DECLARED.internal        # X1..X4, labelled in the layout

# Bands: first contact row, device order (neighbours that share a net share diffusion).
BANDS = {
    "hvn": dict(j0=2, lift=0.015, order=["MA_X1", "MN_X1", "MN_X2", "MA_X2", "MN_Q", "MN_QB",
                                         "MA_X3", "MN_X3", "MN_X4", "MA_X4"]),
    "hvp": dict(j0=12, lift=0.0, order=["MP_X1", "MP_X2", "MP_Q", "MP_QB", "MP_X3", "MP_X4"]),
}
HV_MARGIN_COLS = 2        # first nMOS contact column: ThickGateOx stays 0.5 um inside the slice
TGO_EDGE = 0.5
TGO_FROM_BOTTOM = tech.RULES["TGO.e"] / 2   # two cells may meet bottom to bottom
# hv NWell to the left/right slice edge: a kit neighbour's VDD NWell reaches kit_nwell_side
# past its edge, and our deck wants lv_hv_well_gap from it (more than the kit's NW.b1)
WELL_MARGIN = tech.slice_value("kit_nwell_side") + tech.LV_HV_WELL_GAP
# hv NWell to the top edge: a cell mirrored above meets us top to top; their VDDH wells
# (separate straps until the block's grid joins them) keep NW.b1 between them
WELL_TOP_MARGIN = tech.RULES["NW.b1"] / 2
WELL_ENC = tech.RULES["NW.c1"]    # NWell over thick-oxide Activ (P+ devices and the N+ tap)
TAP_Y = 4.30              # N+ tap strip centre: its Metal1 keeps M1.e (0.22, wide rail) from the VDD rail
TAP_H = 0.30
TGO_OVER_HEADS = 0.27     # ThickGateOx past the pMOS gate heads

def _band(devs: list[dv.Mos], order: list[str]) -> list[dv.Mos]:
    by = {d.name: d for d in devs}
    missing = sorted(set(by) - {n for o in BANDS.values() for n in o["order"]})
    if missing:
        raise ValueError(f"{CELL}: schematic devices without a place: {', '.join(missing)}")
    return [by[n] for n in order]


def _pmos_cols() -> int:
    """First pMOS contact column: the NWell (WELL_ENC past the Activ, 0.15 past the
    contact column) keeps WELL_MARGIN from the left edge; the caller checks the right."""
    return math.ceil((WELL_MARGIN + WELL_ENC + 0.15 - dv.X0) / dv.COL - 1e-9)


def _tap_strip(cv: Canvas, placed) -> list[Rect]:
    """An N+ Activ strip on VDDH under the pMOS band, joined to the pMOS source straps
    (VDDH) by Metal1 fingers: the well tie costs no columns."""
    acts = [p.activ for p in placed]
    x0, x1 = min(a.x0 for a in acts), max(a.x1 for a in acts)
    cv.rect("Activ", x0, TAP_Y - TAP_H / 2, x1, TAP_Y + TAP_H / 2)
    # a contact on every grid column that the strip holds with its enclosure (0.15: the
    # contact's half width plus Cnt.c)
    pad = dv.CNT / 2 + tech.RULES["Cnt.c"]
    first, last = math.ceil((x0 + pad - dv.X0) / dv.COL - 1e-6), math.floor((x1 - pad - dv.X0) / dv.COL + 1e-6)
    xs = [dv.col(k) for k in range(first, last + 1)]
    for x in xs:
        cv.centred("Cont", x, TAP_Y, dv.CNT, dv.CNT)
    strip = cv.rect("Metal1", xs[0] - dv.CNT / 2 - dv.M1_END, TAP_Y - dv.CNT / 2,
                    xs[-1] + dv.CNT / 2 + dv.M1_END, TAP_Y + dv.CNT / 2, "VDDH")
    # one finger per VDDH source column; two devices of a chain share one column
    columns = {id(c): c for p in placed for c in (p.left, p.right) if c.net == "VDDH"}
    fingers = []
    for s in (c.strap for c in columns.values()):
        # as wide as a routed wire: a via pad on the finger then leaves no notch
        xc = (s.x0 + s.x1) / 2
        fingers.append(cv.rect("Metal1", xc - WIRE / 2, TAP_Y, xc + WIRE / 2, s.y0 + 0.01, "VDDH"))
    return [strip] + fingers


def _well_and_oxide(cv: Canvas, nmos, pmos) -> None:
    acts = [p.activ for p in pmos]
    y_top = max(a.y1 for a in acts) + WELL_ENC
    well = [min(a.x0 for a in acts) - WELL_ENC, TAP_Y - TAP_H / 2 - WELL_ENC,
            max(a.x1 for a in acts) + WELL_ENC, y_top]
    if well[0] < WELL_MARGIN - 1e-6 or well[2] > cv.width - WELL_MARGIN + 1e-6:
        raise ValueError(f"{CELL}: hv NWell breaks the slice edge margin")
    if well[3] > cv.height - WELL_TOP_MARGIN + 1e-6:
        raise ValueError(f"{CELL}: hv NWell {cv.height - well[3]:.3f} um from the top edge")
    cv.rect("NWell", *well, "VDDH")
    hv = [p.activ for p in nmos + pmos]
    y0 = min(a.y0 for a in hv) - tech.RULES["TGO.a"]
    if y0 < TGO_FROM_BOTTOM - 1e-9:
        raise ValueError(f"{CELL}: ThickGateOx at y={y0:.3f}, below {TGO_FROM_BOTTOM}")
    heads = max(dv.row(p.gate_node[1]) for p in pmos) + dv.POLY_HEAD / 2
    cv.rect("ThickGateOx", TGO_EDGE, y0, cv.width - TGO_EDGE, heads + TGO_OVER_HEADS)


def _label_storage(cv: Canvas, placed) -> None:
    """Name X1..X4 in the layout for our deck and the benches: on the kit's TEXT layer
    over a Metal1 shape of the node, where neither LVS makes a pin of them. The shape is
    the node's lowest device terminal (its own contact rows, or its gate pad), so that a
    strap stretched over a neighbour's rows in a diffusion chain does not move the label."""
    for net in STORAGE:
        m1 = [r for band in placed.values() for p in band for r in p.pins.get(net, [])]
        if not m1:
            raise ValueError(f"{CELL}: storage node {net} has no device terminal")
        r = min(m1, key=lambda r: (r.y0, r.x0))
        cv.note(net, (r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2)


def plx_cfg_dice_hv(schematic: Path = SCHEMATIC, route: bool = True) -> Canvas:
    _, devs = read_subckt(schematic, CELL)
    bands = {b: _band(devs, s["order"]) for b, s in BANDS.items()}
    starts = {"hvn": HV_MARGIN_COLS}
    starts["hvp"] = _pmos_cols()
    ends = {b: starts[b] + band_width(bands[b]) for b in bands}
    right = {"hvn": HV_MARGIN_COLS, "hvp": starts["hvp"]}
    n_cols = max(ends[b] + right[b] for b in bands) + 1
    cv = Canvas(CELL, width=n_cols * tech.STEP_W)
    frame(cv, rows=ROWS, lv_rows=set())

    placed = {}
    for b, spec in BANDS.items():
        placed[b], _ = place_band(cv, bands[b], starts[b], spec["j0"], True, spec["lift"])
    tap = _tap_strip(cv, placed["hvp"])
    _well_and_oxide(cv, placed["hvn"], placed["hvp"])

    strap = vddh_strap(cv)
    pins = terminal_pins(placed.values())
    # the pMOS sources are joined to the tap in Metal1 already: one pin for all of them
    pins["VDDH"] = [[strap], tap]
    pins.setdefault("VSS", []).extend([[r] for r in cv.pins["VSS"]])
    if not route:
        return cv
    cellroute.route(cv, pins, ("VSS", "VDDH"))
    mark_signal_pins(cv, SIGNAL_PINS)
    _label_storage(cv, placed)
    return cv
