"""Place devices in a band: left to right, sharing diffusion where neighbours share a net.

A band is one horizontal strip of same-type devices whose lowest contacts sit
on one grid row. Consecutive devices that share a source/drain net abut on one
contact column (a diffusion chain); otherwise the next device starts two
columns further on, which leaves 0.66 um of field between the Activ shapes.
"""
from __future__ import annotations

from plexbit.layout.devices import PSD_ENC_X, PSD_ENC_Y, Mos, Placed, draw_mos
from plexbit.layout.geom import Canvas

CHAIN_GAP = 2  # columns from one chain's last contact to the next chain's first


def _sd(m: Mos) -> tuple[str, str]:
    return m.s, m.d


def plan(devs: list[Mos]) -> list[tuple[Mos, bool, bool]]:
    """(device, flip_sd, joins previous) for each device, in the given order."""
    out: list[tuple[Mos, bool, bool]] = []
    right_net = None
    for idx, m in enumerate(devs):
        nxt = devs[idx + 1] if idx + 1 < len(devs) else None
        left_ok = [n for n in _sd(m) if n == right_net]
        if right_net is not None and left_ok:
            flip = m.s != right_net          # put the shared net on the left
            joins = True
        else:
            joins = False
            # orient so the right-hand net can be shared with the next device
            flip = bool(nxt) and (m.s in _sd(nxt)) and (m.d not in _sd(nxt))
        out.append((m, flip, joins))
        right_net = m.s if flip else m.d
    return out


def band_width(devs: list[Mos]) -> int:
    cols = 0
    for m, _, joins in plan(devs):
        cols += m.span() + (0 if joins or cols == 0 else CHAIN_GAP)
    return cols


def place_band(cv: Canvas, devs: list[Mos], k0: int, j0: int, gate_up: bool,
               lift: float = 0.0) -> tuple[list[Placed], int]:
    """Draw devs from column k0 (Activ lifted by `lift`, see draw_mos); return the placed
    devices and the last contact column."""
    placed = []
    k = k0
    first = True
    for m, flip, joins in plan(devs):
        if not first and not joins:
            k += CHAIN_GAP
        # a joining device shares the previous one's right contact column: drawn once
        shared = placed[-1].right if joins else None
        placed.append(draw_mos(cv, m, k, j0, gate_up=gate_up, flip_sd=flip, lift=lift, shared=shared))
        k += m.span()
        first = False
    if placed and placed[0].mos.ptype:
        # one pSD over the whole band: separate ones would stand closer than pSD.b
        acts = [p.activ for p in placed]
        enc_y = PSD_ENC_Y[placed[0].mos.hv]
        cv.rect("pSD", min(a.x0 for a in acts) - PSD_ENC_X, min(a.y0 for a in acts) - enc_y,
                max(a.x1 for a in acts) + PSD_ENC_X, max(a.y1 for a in acts) + enc_y)
    return placed, k
