"""plexbit's own deck, part three: every supply rail and the VDDH strap run unbroken.

A rail cut in two inside a slice passes the kit's DRC, and LVS too whenever each half
still reaches a device (or, like the DICE's pass-through VDD rail, when no device hangs
on it and LVS drops the net). So each placed declared slice is checked against its frame:

  * a Metal1 rail on every row boundary y = k * row_height (k = 0..rows, rows from the
    prBoundary height), VSS for even k and VDD for odd k, tech.RAIL_W wide;
  * in a cell that declares a VDDH pin, the Metal3 strap at vddh_strap_y,
    vddh_strap_width wide;

each across the full frame width. The box [left, right] x [y - w/2, y + w/2] must be
covered by one merged polygon of its layer (the layout flattened, so neighbours and
routing in the top count), and that polygon must carry the net's label (<layer>/25)
inside this slice's frame: a neighbour's label does not name our rail. A label of
another net on the polygon is a short. Items give the instance, the rail and what is
wrong, in the slice's own frame (x from its left edge before any mirroring).

    python -m plexbit.signoff.rails GDS TOP
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from plexbit import tech
from plexbit.cells import declare
from plexbit.signoff import placed
from plexbit.signoff.placed import Placement


@dataclass
class Rail:
    net: str
    layer: str
    y: float       # centre, slice frame
    width: float

    def box(self, frame: db.Box, dbu: float) -> db.Box:
        half = self.width / 2
        return db.Box(frame.left, frame.bottom + round((self.y - half) / dbu),
                      frame.right, frame.bottom + round((self.y + half) / dbu))


def expected_rails(cell: str, height: float) -> list[Rail]:
    """The rails and strap a declared cell of this height must carry."""
    rows = round(height / tech.ROW_H)
    # the kit order, written out here rather than taken from the generator it checks
    rails = [Rail("VSS" if k % 2 == 0 else "VDD", "Metal1", k * tech.ROW_H, tech.RAIL_W) for k in range(rows + 1)]
    if "VDDH" in declare.cell(cell).pins:
        rails.append(Rail("VDDH", tech.slice_value("vddh_layer"), tech.slice_value("vddh_strap_y"),
                          tech.slice_value("vddh_strap_width")))
    return rails


def placements(ly: db.Layout, top: db.Cell) -> list[Placement]:
    """The top itself when it is a declared cell, else every instance of one below it."""
    return placed.placements(ly, top, declare.CELLS)


def _gaps(p: Placement, box: db.Box, gap: db.Region, layer: str, dbu: float) -> list[str]:
    """One item per uncovered piece of the rail box, located in the slice frame."""
    back = p.trans.inverted()
    out = []
    for piece in gap.each_merged():
        b = piece.bbox().transformed(back)
        x0, x1 = (b.left - p.frame.left) * dbu, (b.right - p.frame.left) * dbu
        y0, y1 = (b.bottom - p.frame.bottom) * dbu, (b.top - p.frame.bottom) * dbu
        full_x, full_y = b.left <= box.left and b.right >= box.right, b.bottom <= box.bottom and b.top >= box.top
        if full_x and full_y:
            what = f"{layer} missing"
        elif full_y and (b.left <= box.left or b.right >= box.right):
            edge = "left" if b.left <= box.left else "right"
            what = f"{layer} stops short of the {edge} edge (missing at x {x0:.3f}..{x1:.3f})"
        elif full_y:
            what = f"{layer} broken at x {x0:.3f}..{x1:.3f}"
        elif full_x:
            what = f"{layer} narrowed or shifted: y {y0:.3f}..{y1:.3f} uncovered along the whole rail"
        else:
            what = f"{layer} notched at x {x0:.3f}..{x1:.3f}, y {y0:.3f}..{y1:.3f}"
        out.append(what)
    return out


def _judge(p: Placement, rail: Rail, metal: db.Region, texts: db.Texts, dbu: float) -> list[str]:
    box = rail.box(p.frame, dbu)
    where = db.Region(box.transformed(p.trans))
    head = f"{p.name}: rail {rail.net} y={rail.y:.3f}"
    near = metal.interacting(where)     # the few polygons that matter, before any boolean
    gap = where - near
    if not gap.is_empty():
        return [f"{head}: {w}" for w in _gaps(p, box, gap, rail.layer, dbu)]
    cover = [poly for poly in near.each() if (where - db.Region(poly)).is_empty()]
    if not cover:
        return [f"{head}: {rail.layer} covered only by several polygons, not one"]
    inside = p.frame.transformed(p.trans)
    on = [(t.string, t.trans.disp.to_p()) for t in texts.interacting(db.Region(cover[0])).each()]
    items = [f"{head}: {rail.layer} also carries label {s} at ({pt.x * dbu:.3f}, {pt.y * dbu:.3f})"
             for s, pt in on if s != rail.net]
    if not any(s == rail.net and inside.contains(pt) for s, pt in on):
        items.append(f"{head}: no label {rail.net} on its {rail.layer} in this slice "
                     f"({rail.layer}/{tech.TEXT_DATATYPE})")
    return items


def check(gds: Path, top: str) -> list[str]:
    """Items for every broken, narrowed, shifted, missing or wrongly labelled rail or strap
    of every declared slice placed in top (top itself if it is one)."""
    ly, topc = placed.read_top(gds, top)
    places = placements(ly, topc)
    if not places:
        return [f"{top}: no declared slice placed: no rails checked"]
    metal, texts, items = {}, {}, []
    for p in places:
        if not p.bounded:
            items.append(f"{p.name}: no prBoundary ({'/'.join(map(str, tech.LAYERS['prBoundary']))}): frame unknown")
            continue
        height = p.frame.height() * ly.dbu
        if abs(height - round(height / tech.ROW_H) * tech.ROW_H) > ly.dbu:
            items.append(f"{p.name}: height {height:.3f} is not a whole number of {tech.ROW_H:.2f} um rows")
            continue
        for rail in expected_rails(p.cell, height):
            if rail.layer not in metal:   # flattened once per layer: neighbours and routing count
                num, dt = tech.LAYERS[rail.layer]
                metal[rail.layer] = db.Region(topc.begin_shapes_rec(ly.layer(num, dt))).merged()
                texts[rail.layer] = db.Texts(topc.begin_shapes_rec(ly.layer(num, tech.TEXT_DATATYPE)))
            items += _judge(p, rail, metal[rail.layer], texts[rail.layer], ly.dbu)
    return items


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="rails and VDDH strap unbroken and labelled, per placed slice")
    ap.add_argument("gds", type=Path)
    ap.add_argument("top")
    a = ap.parse_args(argv)
    try:
        items = check(a.gds, a.top)
    except SystemExit as e:     # a missing file or cell: one line
        print(e, file=sys.stderr)
        return 2
    for m in items:
        print(m)
    print(f"{a.top}: rails {len(items)} items")
    return 1 if items else 0


if __name__ == "__main__":
    sys.exit(main())
