"""plx_lblc: leakage-biased synchronous level-converting flip-flop, three kit rows high.

Floor plan (unflipped; rails in the kit order VSS, VDD, VSS, VDD from y=0):

    row 2  (7.56-11.34)  1.2 V: latch, clock inverter, thin input pair, tail,
                         leakage reference. lv pMOS under the top VDD rail in
                         the kit-shaped NWell, lv nMOS above the guard strip.
    ---- 7.56  VSS rail over the P+ guard strip (GUARD_W) ----
    row 1  (3.78-7.56)   3.3 V pMOS band in the VDDH NWell (above the VDD rail)
    row 0  (0-3.78)      3.3 V nMOS band: cascodes, MOS capacitors, SR latch
                         nMOS; VDDH strap on Metal3 across the slice.

Device sizes come from the hand-written schematic (cells/plx_lblc/plx_lblc.cdl),
pins from the declaration (cells/plx_lblc/cell.yaml); this module only says where each
device goes.
"""
from __future__ import annotations

import copy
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
from plexbit.layout.slice import frame

DECLARED = declare.cell("plx_lblc")
SCHEMATIC = DECLARED.schematic
ROWS = 3
LV_ROWS = {2}
SIGNAL_PINS = DECLARED.signals

# Bands: first contact row, gate side, widest channel that fits, device order.
# The order puts devices that share a source/drain net next to each other.
BANDS = {
    "hvn": dict(j0=2, gate_up=True, wmax=2.0, lift=0.015,
                order=["MN_K1", "MN_K2", "MN_RC", "MN_C1", "MN_C2", "MN_SA1", "MN_SA2", "MN_SB2", "MN_SB1"]),
    "hvp0": dict(j0=3, gate_up=True, wmax=1.45,
                 order=["MP_SA2", "MP_SA1", "MP_SB1", "MP_SB2"]),
    "hvp1": dict(j0=11, gate_up=True, wmax=1.45,
                 order=["MP_R1", "MP_R2", "MP_B", "MP_DEC", "MP_X1", "MP_P1", "MP_P2", "MP_X2"]),
    "lvn": dict(j0=20, gate_up=True, wmax=0.74,
                order=["MN_REF", "MN_TAIL", "MN_I1", "MN_I2", "MN_TCAP", "MN_CKB", "MN_INB", "MN_IN", "MN_TGF", "MN_TGI"]),
    "lvp": dict(j0=24, gate_up=False, wmax=0.96,
                order=["MP_CKB", "MP_INB", "MP_IN", "MP_TGF", "MP_TGI"]),
}
NP_GAP_COLS = 6          # hv nMOS contact to the row-0 pMOS: NWell edge (2 x 0.62) plus a tap column
HV_MARGIN_COLS = 2       # first hv nMOS contact column: keeps ThickGateOx 0.5 um inside the slice
WELL_MARGIN = 2.04       # hv NWell to slice edge: kit NWell side reach 0.24 + NW.b1 1.80
TGO_EDGE = 0.5
# ThickGateOx must stay TGO.e / 2 (0.43) from the bottom edge, so that two slices placed hv
# row to hv row (one mirrored) keep 0.86 between their ThickGateOx; it must also enclose the
# hv nMOS Activ by TGO.a (0.27). Row-0 hv nMOS on the grid would start at 0.69: they are
# lifted by 15 nm (ThickGateOx then starts at 0.435).
TGO_FROM_BOTTOM = tech.RULES["TGO.e"] / 2


def _fingers(m: dv.Mos, wmax: float) -> list[dv.Mos]:
    n = max(1, math.ceil(m.w / wmax - 1e-9))
    if n == 1:
        return [m]
    out = []
    for f in range(n):
        c = copy.copy(m)
        c.name, c.w = f"{m.name}_f{f}", round(m.w / n, 3)
        out.append(c)
    return out


def _bands(devs: list[dv.Mos]) -> dict[str, list[dv.Mos]]:
    by_name = {d.name: d for d in devs}
    placed = [n for b in BANDS.values() for n in b["order"]]
    missing = sorted(set(by_name) - set(placed))
    if missing:
        raise ValueError(f"plx_lblc: schematic devices without a place: {', '.join(missing)}")
    out = {}
    for band, spec in BANDS.items():
        out[band] = [f for n in spec["order"] if n in by_name for f in _fingers(by_name[n], spec["wmax"])]
    return out


def _gate_cols(devs: list[dv.Mos], k0: int) -> dict[int, str]:
    """Gate column -> gate net of a band placed from column k0 (a dry run of place_band)."""
    from plexbit.layout.place import CHAIN_GAP, plan
    out, k, first = {}, k0, True
    for m, _, joins in plan(devs):
        if not first and not joins:
            k += CHAIN_GAP
        out[k + m.span() // 2] = m.g
        k += m.span()
        first = False
    return out


def _lvp_offset(bands, starts) -> int:
    """The lv nMOS and pMOS gate heads sit on neighbouring rows (0.42 apart): a column may
    hold two heads only when they are the same net (they are then joined). Shift the pMOS
    band until that holds."""
    n_cols = _gate_cols(bands["lvn"], starts["lvn"])
    for off in range(0, 8):
        p_cols = _gate_cols(bands["lvp"], starts["lvp"] + off)
        if all(n_cols.get(k, net) == net for k, net in p_cols.items()):
            return starts["lvp"] + off
    raise ValueError("plx_lblc: no clash-free place for the lv pMOS band")


def _join_lv_heads(cv: Canvas, placed) -> None:
    """Join an lv nMOS and pMOS gate head on the same column (same net) in poly and Metal1."""
    heads = {}
    for band in ("lvn", "lvp"):
        for p in placed[band]:
            heads.setdefault(p.gate_node[0], []).append((p.gate_node[1], p.mos.g))
    for k, hs in heads.items():
        if len(hs) == 2:
            js = [j for j, _ in hs]
            net = hs[0][1]
            x = dv.col(k)
            y0, y1 = dv.row(min(js)), dv.row(max(js))
            cv.rect("GatPoly", x - dv.POLY_HEAD / 2, y0, x + dv.POLY_HEAD / 2, y1)
            cv.rect("Metal1", x - 0.13, y0, x + 0.13, y1, net)


def _tap_column(cv: Canvas, k: int, acts) -> Rect:
    """An N+ tap column on VDDH beside a pMOS band, as tall as the band's Activ."""
    x = dv.col(k)
    y0, y1 = min(a.y0 for a in acts), max(a.y1 for a in acts)
    cv.rect("Activ", x - 0.15, y0, x + 0.15, y1)
    ys = [y0 + 0.15 + i * dv.ROW for i in range(int((y1 - y0 - 0.3) / dv.ROW + 1e-9) + 1)]
    for y in ys:
        cv.centred("Cont", x, y, 0.16, 0.16)
    return cv.rect("Metal1", x - 0.08, ys[0] - 0.13, x + 0.08, ys[-1] + 0.13, "VDDH")


def _hv_well(cv: Canvas, placed, starts) -> list:
    """One VDDH NWell over both hv pMOS bands (row 1, and row 0 right of the nMOS), each
    band with its own tap column on the left (LU.a: a tie within 20 um of every P+)."""
    enc = tech.RULES["NW.c1"]
    taps, boxes = [], {}
    for band in ("hvp1", "hvp0"):
        acts = [p.activ for p in placed[band]]
        if not acts:
            continue
        taps.append(_tap_column(cv, starts[band] - 2, acts))
        boxes[band] = [taps[-1].x0 - 0.07 - enc, min(a.y0 for a in acts) - enc,
                       max(a.x1 for a in acts) + enc, max(a.y1 for a in acts) + enc]
    up = boxes["hvp1"]
    lo = boxes.get("hvp0")
    if lo:
        up[0], up[2] = min(up[0], lo[0]), max(up[2], lo[2])
        cv.rect("NWell", lo[0], lo[1], lo[2], up[1], "VDDH")
    if up[0] < WELL_MARGIN - 1e-6 or up[2] > cv.width - WELL_MARGIN + 1e-6:
        raise ValueError("plx_lblc: hv NWell breaks the slice edge margin")
    cv.rect("NWell", *up, "VDDH")
    return taps


def plx_lblc(schematic: Path = SCHEMATIC, name: str = "plx_lblc", route: bool = True) -> Canvas:
    ports, devs = read_subckt(schematic, "plx_lblc")
    bands = _bands(devs)
    # columns: hv nMOS start at HV_MARGIN_COLS, hv pMOS leave room for well margin + tap column
    well_cols = math.ceil((WELL_MARGIN + tech.RULES["NW.c1"] + 0.15 - dv.X0) / dv.COL)
    starts = {"hvn": HV_MARGIN_COLS, "hvp1": well_cols + 2, "lvn": 1, "lvp": 1}
    starts["hvp0"] = max(starts["hvn"] + band_width(bands["hvn"]) + NP_GAP_COLS, well_cols)
    ends = {b: starts[b] + band_width(bands[b]) for b in bands}
    right_margin = {"hvn": HV_MARGIN_COLS, "hvp0": well_cols, "hvp1": well_cols, "lvn": 1, "lvp": 1}
    n_cols = max(ends[b] + right_margin[b] for b in bands) + 1
    cv = Canvas(name, width=n_cols * tech.STEP_W)
    frame(cv, rows=ROWS, lv_rows=LV_ROWS)

    starts["lvp"] = _lvp_offset(bands, starts)
    placed = {}
    for band in BANDS:
        spec = BANDS[band]
        placed[band], _ = place_band(cv, bands[band], starts[band], spec["j0"], spec["gate_up"],
                                     spec.get("lift", 0.0))
    _join_lv_heads(cv, placed)

    taps = _hv_well(cv, placed, starts)
    hv_act = [p.activ for band in ("hvn", "hvp0", "hvp1") for p in placed[band]]
    tgo_y0 = min(a.y0 for a in hv_act) - tech.RULES["TGO.a"]
    if tgo_y0 < TGO_FROM_BOTTOM - 1e-9:
        raise ValueError(f"plx_lblc: ThickGateOx at y={tgo_y0:.3f}, below {TGO_FROM_BOTTOM} (TGO.e to a mirrored neighbour)")
    cv.rect("ThickGateOx", TGO_EDGE, tgo_y0, cv.width - TGO_EDGE, max(a.y1 for a in hv_act) + tech.RULES["TGO.a"] + 0.4)

    strap = vddh_strap(cv)

    # route: every device terminal, the rails of each supply and the strap
    pins = terminal_pins(placed.values())
    pins.setdefault("VDDH", []).extend([[t] for t in taps] + [[strap]])
    for net in ("VSS", "VDD"):
        pins.setdefault(net, []).extend([[r] for r in cv.pins[net]])
    if not route:
        return cv
    cellroute.route(cv, pins, ("VSS", "VDD", "VDDH"), debug=route == "debug")
    mark_signal_pins(cv, SIGNAL_PINS)
    return cv
