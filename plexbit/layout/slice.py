"""The slice frame: rails, taps, guard strip and 1.2 V wells, drawn to tech.SLICE.

A slice of n rows has row boundaries at y = k * ROW_H, k = 0..n. Boundary k
carries VSS when k is even and VDD (1.2 V) when k is odd: the kit's order,
so the slice abuts kit cells and, mirrored, fits rows of the other parity.
"""
from __future__ import annotations

from plexbit import tech
from plexbit.layout.geom import Canvas

ROW_H = tech.ROW_H
RAIL_W = tech.RAIL_W
TAP_H = 0.30           # Activ strip under an ordinary rail: inside the 0.44 rail (the kit's)
PSD_OVER_TAP = 0.03    # pSD.c1; the kit's rail tap pSD is 0.18 either side of the rail
KIT_PSD_PAST_EDGE = 0.07   # kit rail-tap pSD runs this far past a cell's left/right edge
EDGE_ZONE = tech.STEP_W    # a taller strip keeps to the kit rail-tap profile this near an edge
KIT_NWELL_FROM_VSS = 1.75   # kit 1.2 V NWell starts this far from the VSS rail centre
NWELL_PAST_VDD = tech.slice_value("kit_nwell_reach")
NWELL_SIDE = tech.slice_value("kit_nwell_side")
TAP_PITCH = 0.48       # contacts along tap strips, one per site


def rail_net(k: int) -> str:
    return "VSS" if k % 2 == 0 else "VDD"


def _tap_strip(cv: Canvas, y: float, h: float, net: str, ptype: bool) -> None:
    """Activ with contacts along a rail, h tall (pSD over it when P+).

    Kit cells draw Activ right up to their left and right edges (sg13g2_tiehi at
    x = 0, the fills 0.16-0.20 from it), trusting that a neighbour has nothing there
    but the kit's own rail tap (Activ 0.15 and pSD 0.18 either side of the rail, pSD
    0.07 past the edge). So a strip taller than that keeps to the kit profile within
    EDGE_ZONE of both edges and is full height only in between.
    """
    w = cv.width
    if ptype and (w + 2 * KIT_PSD_PAST_EDGE) * (TAP_H + 2 * PSD_OVER_TAP) < tech.RULES["pSD.k"]:
        # one step wide, the kit profile's pSD is below the minimum area (pSD.k): no P+ tap
        # here; the neighbours' taps tie the substrate (LU.b asks for one within 20 um)
        return
    cv.rect("Activ", 0, y - TAP_H / 2, w, y + TAP_H / 2)
    if ptype:
        cv.rect("pSD", -KIT_PSD_PAST_EDGE, y - TAP_H / 2 - PSD_OVER_TAP, w + KIT_PSD_PAST_EDGE,
                y + TAP_H / 2 + PSD_OVER_TAP)
    if h > TAP_H and w > 2 * EDGE_ZONE:
        cv.rect("Activ", EDGE_ZONE, y - h / 2, w - EDGE_ZONE, y + h / 2)
        if ptype:
            cv.rect("pSD", EDGE_ZONE - PSD_OVER_TAP, y - h / 2 - PSD_OVER_TAP,
                    w - EDGE_ZONE + PSD_OVER_TAP, y + h / 2 + PSD_OVER_TAP)
    n = int(round(w / TAP_PITCH))
    for i in range(n):
        cv.centred("Cont", TAP_PITCH / 2 + i * TAP_PITCH, y, 0.16, 0.16)


def frame(cv: Canvas, rows: int, lv_rows: set[int], guard: bool = True) -> None:
    """Rails on every boundary; taps under rails that touch a 1.2 V row; the guard strip
    (GUARD_W tall P+ under the VSS rail) on a VSS boundary between an lv and an hv row;
    and the kit-shaped 1.2 V NWell of each lv row."""
    cv.height = rows * ROW_H
    for k in range(rows + 1):
        y = k * ROW_H
        net = rail_net(k)
        r = cv.rect("Metal1", 0, y - RAIL_W / 2, cv.width, y + RAIL_W / 2, net)
        cv.pin(net, r, labelled=True)   # every rail its label: our deck checks each one
        below, above = k - 1, k
        touches_lv = (below in lv_rows) or (above in lv_rows)
        is_edge = k in (0, rows)
        between = (below in lv_rows) != (above in lv_rows) and not is_edge
        if net == "VSS":
            if between and guard:
                _tap_strip(cv, y, tech.GUARD_W, "VSS", ptype=True)
            elif touches_lv or is_edge:
                _tap_strip(cv, y, TAP_H, "VSS", ptype=True)
        elif touches_lv:
            _tap_strip(cv, y, TAP_H, "VDD", ptype=False)
    for i in sorted(lv_rows):
        lo, hi = i * ROW_H, (i + 1) * ROW_H
        if rail_net(i + 1) == "VDD":   # VDD on top of this row
            y0, y1 = lo + KIT_NWELL_FROM_VSS, hi + NWELL_PAST_VDD
        else:                           # VDD at the bottom (mirrored row)
            y0, y1 = lo - NWELL_PAST_VDD, hi - KIT_NWELL_FROM_VSS
        cv.rect("NWell", -NWELL_SIDE, y0, cv.width + NWELL_SIDE, y1, "VDD")
