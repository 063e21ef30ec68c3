"""MOS transistors drawn on the slice's routing grid.

Geometry of one device (gate vertical, channel width W along y):

    S contact column  -- gate column --  D contact column
         x = col(k)       x = col(k+m/2)      x = col(k+m)

Source and drain contacts sit on grid columns (STEP_W apart) so that the
router can land on them; the poly contact head sits on a grid node above or
below the Activ. The thick-oxide layer and the wells are drawn per region by
the cell, not per device, because ThickGateOx and NWell need 0.86 / 0.62 um
widths and spaces that single devices cannot meet.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from plexbit import tech
from plexbit.layout.geom import Canvas, Rect

COL = tech.STEP_W          # router column pitch
ROW = tech.TRACK           # router row pitch
X0 = COL / 2               # columns sit on site centres
R = tech.RULES
CNT = R["Cnt.a"]
CNT_ENC = R["Cnt.c"]
CNT_GATE = R["Cnt.f"]
POLY_HEAD = CNT + 2 * R["Cnt.d"]           # 0.30 poly pad under a contact
HEAD_FROM_ACTIV = R["Cnt.e"] + CNT / 2     # contact centre on poly to Activ edge
M1_END = R["M1.c1"]
STRAP_MIN_LEN = 0.58  # 0.16 x 0.58 um >= M1.d 0.09 um2
GATE_PAD_H = 0.36    # 0.26 x 0.36 um: the Metal1 minimum area (M1.d, 0.09 um2) on its own
PSD_ENC_X = 0.18     # pSD past the Activ ends
PSD_ENC_Y = {False: 0.30, True: R["pSD.i1"]}  # past the gate's Activ edge: lv / hv


def col(k: int) -> float:
    return round(X0 + k * COL, 3)


def row(j: int) -> float:
    return round(j * ROW, 3)


KINDS = {
    # kind: (thick oxide, p-type, minimum L)
    "sg13_lv_nmos": (False, False, 0.13),
    "sg13_lv_pmos": (False, True, 0.13),
    "sg13_hv_nmos": (True, False, R["Gat.a3"]),
    "sg13_hv_pmos": (True, True, R["Gat.a4"]),
}


@dataclass
class Mos:
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float

    @property
    def hv(self) -> bool:
        return KINDS[self.kind][0]

    @property
    def ptype(self) -> bool:
        return KINDS[self.kind][1]

    def span(self) -> int:
        """Columns between source and drain contacts (even, so the gate sits on a column)."""
        m = math.ceil((self.l + 2 * (CNT_GATE + CNT / 2)) / COL - 1e-9)
        return m + (m % 2)


@dataclass
class SdColumn:
    """One drawn source/drain contact column: its contact rows and the Metal1 strap over
    them (shared by two devices of a diffusion chain)."""
    x: float
    net: str
    ys: list[float]
    strap: Rect


@dataclass
class Placed:
    """A drawn device: its pin shapes on Metal1 by net, its outline and its two contact
    columns (a diffusion chain shares one with the next device).

    A source/drain pin is the strap over the device's own contact rows, where the router
    lands on this terminal; the drawn strap of a shared column covers both devices'."""
    mos: Mos
    pins: dict[str, list[Rect]]
    activ: Rect
    gate_node: tuple[int, int]
    left: SdColumn
    right: SdColumn


def draw_mos(cv: Canvas, m: Mos, k: int, j0: int, gate_up: bool = True, flip_sd: bool = False,
             lift: float = 0.0, shared: SdColumn | None = None) -> Placed:
    """Draw device m with its left contact column at col(k); its lowest contact on row(j0).

    The Activ bottom is 0.15 below row(j0) (contact half width plus enclosure)
    so the contacts fall on grid rows; contacts are added on every grid row the
    Activ holds. Narrow devices (W < 0.30) get a dogbone: a contact pad of
    Activ at each end of the channel. `lift` moves Activ and contacts up off the
    grid by a few nm (the Metal1 straps still cover the grid nodes).

    `shared` is the previous device's right column when m abuts it on a common net (a
    diffusion chain): that column is already drawn, so m adds only the contact rows it
    lacks and stretches the strap over m's own rows; each contact is drawn once.
    """
    if m.kind not in KINDS:
        raise ValueError(f"unknown device kind {m.kind}")
    span = m.span()
    xs, xd = col(k), col(k + span)
    xg = col(k + span // 2)
    left_net, right_net = (m.d, m.s) if flip_sd else (m.s, m.d)
    pad = CNT / 2 + CNT_ENC  # 0.15
    yc0 = row(j0) + lift
    if m.w >= 2 * pad - 1e-9:
        ya0, ya1 = yc0 - pad, yc0 - pad + m.w
    else:  # dogbone: channel centred on the contact row
        ya0, ya1 = yc0 - m.w / 2, yc0 + m.w / 2
    activ = cv.rect("Activ", xs - pad, ya0, xd + pad, ya1)
    if ya1 - ya0 < 2 * pad - 1e-9:
        # a shared column already has its pad (or the previous device's wider Activ)
        for x in (xs, xd)[shared is not None:]:
            cv.rect("Activ", x - pad, yc0 - pad, x + pad, yc0 + pad)
    # contact rows
    n_rows = max(1, int(math.floor((ya1 - pad - yc0) / ROW + 1e-9)) + 1)
    ys = [yc0 + i * ROW for i in range(n_rows)]
    if shared is not None and (abs(shared.x - xs) > 1e-9 or shared.net != left_net
                               or abs(shared.ys[0] - ys[0]) > 1e-9):
        raise ValueError(f"{m.name}: shares no column with the previous device "
                         f"({shared.net} at ({shared.x}, {shared.ys[0]}), wants {left_net} at ({xs}, {ys[0]}))")
    pins: dict[str, list[Rect]] = {}
    columns = []
    for x, net, prior in ((xs, left_net, shared), (xd, right_net, None)):
        y0, y1 = ys[0] - CNT / 2 - M1_END, ys[-1] + CNT / 2 + M1_END
        grow = max(0.0, (STRAP_MIN_LEN - (y1 - y0)) / 2)   # M1.d: 0.09 um2 on its own
        # this terminal's pin: its own rows (a rect of its own, so that stretching a shared
        # strap never moves where the router lands on the other device)
        own = Rect("Metal1", x - CNT / 2, y0 - grow, x + CNT / 2, y1 + grow, net)
        if prior is None:
            for y in ys:
                cv.centred("Cont", x, y, CNT, CNT)
            column = SdColumn(x, net, ys, cv.rect(own.layer, own.x0, own.y0, own.x1, own.y1, net))
        else:
            # rows start on one grid row in a band: a longer device only adds rows above
            for y in ys[len(prior.ys):]:
                cv.centred("Cont", x, y, CNT, CNT)
            prior.strap.y0, prior.strap.y1 = min(prior.strap.y0, own.y0), max(prior.strap.y1, own.y1)
            prior.ys = max(prior.ys, ys, key=len)
            column = prior
        columns.append(column)
        pins.setdefault(net, []).append(own)
    # gate and its contact head on the grid row beyond the Activ edge
    if gate_up:
        jg = int(math.ceil((ya1 + HEAD_FROM_ACTIV) / ROW - 1e-9))
    else:
        jg = int(math.floor((ya0 - HEAD_FROM_ACTIV) / ROW + 1e-9))
    yg = row(jg)
    end = R["Gat.c"]
    # the head is never wider than a contact pad: the gate itself (L wide) runs up to the
    # head's centre, and a head as wide as a long gate stood 0.12 um from the next column's
    # head (Gat.b)
    head_w = POLY_HEAD
    if gate_up:
        cv.rect("GatPoly", xg - m.l / 2, ya0 - end, xg + m.l / 2, yg)
    else:
        cv.rect("GatPoly", xg - m.l / 2, yg, xg + m.l / 2, ya1 + end)
    cv.centred("GatPoly", xg, yg, head_w, POLY_HEAD)
    cv.centred("Cont", xg, yg, CNT, CNT)
    gpad = cv.centred("Metal1", xg, yg, CNT + 2 * M1_END, GATE_PAD_H, m.g)
    pins.setdefault(m.g, []).append(gpad)
    return Placed(m, pins, activ, (k + span // 2, jg), *columns)


def width_cols(m: Mos) -> int:
    """Columns a device occupies including the gap to the next device's Activ."""
    return m.span() + 2
