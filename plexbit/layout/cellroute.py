"""The last steps every slice generator shares: the VDDH strap, the router's pins from the
placed devices, routing the cell, and its signal pins on the routed metal."""
from __future__ import annotations

from plexbit import tech
from plexbit.layout import devices as dv
from plexbit.layout.geom import Canvas, Rect
from plexbit.layout.router import Grid, Net, Router


def vddh_strap(cv: Canvas) -> Rect:
    """The VDDH strap on Metal3 across the slice (tech.SLICE), marked as the VDDH pin."""
    sy, sw = tech.slice_value("vddh_strap_y"), tech.slice_value("vddh_strap_width")
    strap = cv.rect("Metal3", 0, sy - sw / 2, cv.width, sy + sw / 2, "VDDH")
    cv.pin("VDDH", strap)
    return strap


def terminal_pins(bands) -> dict[str, list[list[Rect]]]:
    """net -> one pin (a list of shapes, any will do) per device terminal of the placed bands."""
    pins: dict[str, list[list[Rect]]] = {}
    for band in bands:
        for p in band:
            for net, shapes in p.pins.items():
                for s in shapes:
                    pins.setdefault(net, []).append([s])
    return pins


def route(cv: Canvas, pins: dict[str, list[list[Rect]]], supplies: tuple[str, ...],
          debug: bool = False) -> None:
    """Route every net on the cell's grid, supplies first, then the nets with fewest pins.
    debug: draw what was routed even when a net fails (to look at it), instead of raising."""
    fixed = [r for r in cv.rects if r.layer in ("Metal1", "Metal2", "Metal3")]
    grid = Grid(cols=int(round(cv.width / dv.COL)), rows=int(round(cv.height / dv.ROW)), fixed=fixed)
    order = sorted(pins, key=lambda n: (n not in supplies, len(pins[n])))
    router = Router(grid, [Net(n, pins[n]) for n in order])
    try:
        router.route()
    except Exception:
        if not debug:
            raise
    router.draw(cv)


def mark_signal_pins(cv: Canvas, nets) -> None:
    """A signal pin is its net's routed Metal2 (else Metal1): where a block router lands."""
    for net in nets:
        shapes = [r for r in cv.rects if r.net == net and r.layer == "Metal2"] or \
                 [r for r in cv.rects if r.net == net and r.layer == "Metal1"]
        if not shapes:
            raise ValueError(f"{cv.name}: pin {net} has no shape")
        for s in shapes:
            cv.pin(net, s)
