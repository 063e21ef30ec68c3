"""Where slices sit in a layout, for our deck: the top cell read with one clear error, and
every placed instance of the named cells with its transform and frame.  The rail check
and the DICE pair check both judge each placed slice in its own frame.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Iterable

import klayout.db as db

from plexbit import tech


def read_top(gds: Path, top: str) -> tuple[db.Layout, db.Cell]:
    """The layout and its cell top; a missing file or cell stops with one line."""
    gds = Path(gds)
    if not gds.is_file():
        raise SystemExit(f"error: no such file {gds}")
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise SystemExit(f"error: no cell {top} in {gds}")
    return ly, cell


@dataclass
class Placement:
    cell: str
    trans: db.ICplxTrans   # cell frame -> top
    frame: db.Box          # prBoundary in the cell's coordinates (dbu), else its bbox
    bounded: bool          # the cell has a prBoundary
    name: str              # "plx_lblc at (x, y) r0": lower-left of the frame in the top, orientation

    @property
    def box(self) -> db.Box:
        return self.frame.transformed(self.trans)


def placements(ly: db.Layout, top: db.Cell, names: Iterable[str]) -> list[Placement]:
    """The top itself when it is one of the named cells, else every instance of one below
    it, bottom to top, left to right.  A cell without a prBoundary is framed by its bbox."""
    wanted = {ly.cell(n).cell_index() for n in names if ly.cell(n) is not None}
    if top.cell_index() in wanted:
        hits = [(top, db.ICplxTrans())]
    else:
        it = db.RecursiveInstanceIterator(ly, top)
        it.targets = list(wanted)
        hits = []
        while not it.at_end():
            if it.inst_cell().cell_index() in wanted:
                hits.append((it.inst_cell(), it.trans() * it.inst_trans()))
            it.next()
    bound = ly.layer(*tech.LAYERS["prBoundary"])
    out = []
    for cell, t in hits:
        frame = cell.bbox_per_layer(bound)
        bounded = not frame.empty()
        frame = frame if bounded else cell.bbox()
        placed = frame.transformed(t)
        orient = t.s_trans().to_s().split(" ")[0]
        out.append(Placement(cell.name, t, frame, bounded, f"{cell.name} at ({placed.left * ly.dbu:.3f}, "
                                                           f"{placed.bottom * ly.dbu:.3f}) {orient}"))
    return sorted(out, key=lambda p: (p.box.bottom, p.box.left))
