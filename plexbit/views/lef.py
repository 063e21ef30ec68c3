"""LEF abstracts of the slices: pins on their drawn shapes, every other metal as OBS.

Written from the generator's canvas (which knows the nets) and the cell's declaration
(cells/<cell>/cell.yaml: each pin's direction and use); checked against the GDS by
plexbit.views.lefcheck, which knows nothing of the canvas.
"""
from __future__ import annotations

import klayout.db as db

from plexbit import tech
from plexbit.cells.declare import Cell
from plexbit.layout.geom import Canvas
from plexbit.layout.slice import rail_net

ROUTING = ("Metal1", "Metal2", "Metal3")
# cut layers go into OBS too: the router drops its own vias on a pin or a rail, and one
# beside a cell's via must keep Via1/Via2 spacing
OBS_LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
# the kit-row Metal1 rails (plexbit.layout.slice.frame): the pins a neighbour abuts
RAILS = (rail_net(0), rail_net(1))


def _f(v: float) -> str:
    s = f"{v:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _rects(region: db.Region) -> list[db.Box]:
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids():
            out.append(t.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def _region(rects) -> db.Region:
    r = db.Region()
    for x in rects:
        r.insert(x.box())
    return r


def macro(cv: Canvas, cell: Cell, antenna: dict[str, tuple[str, float]] | None = None) -> str:
    """One MACRO block. antenna: pin -> ("GATE" | "DIFF", area um2)."""
    antenna = antenna or {}
    undeclared = sorted(set(cv.pins) - set(cell.pins))
    if undeclared:
        raise ValueError(f"{cv.name}: pin {undeclared[0]} drawn but not declared in its cell.yaml")
    out = [f"MACRO {cv.name}",
           "  CLASS CORE ;",
           "  ORIGIN 0 0 ;",
           f"  FOREIGN {cv.name} 0 0 ;",
           f"  SIZE {_f(cv.width)} BY {_f(cv.height)} ;",
           "  SYMMETRY X Y ;",
           f"  SITE {tech.SITE} ;"]
    pin_regions: dict[str, db.Region] = {}
    # signal pins first, then supplies; by name within each
    for net in sorted(cv.pins, key=lambda n: (cell.pins[n].use != "signal", n)):
        shapes = cv.pins[net]
        pin = cell.pins[net]
        out += [f"  PIN {net}", f"    DIRECTION {pin.direction.upper()} ;", f"    USE {pin.use.upper()} ;"]
        if net in RAILS:
            out.append("    SHAPE ABUTMENT ;")
        if net in antenna:
            kind, area = antenna[net]
            if kind == "GATE":
                out += ["    ANTENNAMODEL OXIDE1 ;", f"    ANTENNAGATEAREA {area:.4f} ;"]
            else:
                out.append(f"    ANTENNADIFFAREA {area:.4f} ;")
        out.append("    PORT")
        for layer in ROUTING:
            rs = [r for r in shapes if r.layer == layer]
            if not rs:
                continue
            reg = _region(rs)
            pin_regions.setdefault(layer, db.Region()).insert(reg)
            out.append(f"      LAYER {layer} ;")
            for b in _rects(reg):
                out.append(f"        RECT {_f(b.left * 0.001)} {_f(b.bottom * 0.001)} {_f(b.right * 0.001)} {_f(b.top * 0.001)} ;")
        out += ["    END", f"  END {net}"]
    out.append("  OBS")
    for layer in OBS_LAYERS:
        reg = _region([r for r in cv.rects if r.layer == layer]) - pin_regions.get(layer, db.Region())
        if reg.is_empty():
            continue
        out.append(f"    LAYER {layer} ;")
        for b in _rects(reg):
            out.append(f"      RECT {_f(b.left * 0.001)} {_f(b.bottom * 0.001)} {_f(b.right * 0.001)} {_f(b.top * 0.001)} ;")
    out += ["  END", f"END {cv.name}", ""]
    return "\n".join(out)


def library(cells: list[tuple[Canvas, Cell, dict]]) -> str:
    """The library LEF: one MACRO per (canvas, declaration, antenna table)."""
    head = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    return "\n".join(head) + "\n".join(macro(cv, c, ant) for cv, c, ant in cells) + "END LIBRARY\n"
