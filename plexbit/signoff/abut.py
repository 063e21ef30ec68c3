"""An abutment array: slices beside and above themselves, mirrored both ways, beside
plx_fill and kit cells, on the rows the placer would give them.

Fourteen kit rows, bottom to top, in columns kit cells | plx_lblc | plx_lblc flipped in x |
DICE column | plx_fill_2 | plx_fill_1 | kit cells:
    rows  0-2   band A: plx_lblc pair, plx_fill, kit cells
    row   3     kit cells (over A's 1.2 V top row)
    rows  4-6   band B: as A (its 3.3 V bottom row over kit row 3)
    rows  7-9   band C: as A, mirrored (odd start row: the lv row comes first)
    rows 10-12  band D: as A (3.3 V row on C's 3.3 V row: ThickGateOx and VDDH wells meet)
    row  13     kit cells
The DICE column (plx_cfg_dice_hv beside itself flipped in x, two kit rows high) runs
through all fourteen rows beside the plx_lblc pair, plx_fill_2 and, on the kit rows, kit
tie and fill cells. Its rails are VSS, VDD, VSS, so it sits on even rows only (on an odd
row its VSS rails would land on VDD); it is mirrored in y (MX) in some slots so that DICE
meets DICE top to top, bottom to bottom and top to bottom both ways.
Kit cells sit in every row in the row's own orientation. The kit neighbours include the
fill and tie cells, whose Activ runs up to their edges: the placer puts fills beside
anything.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from plexbit import kit, tech
from plexbit.layout.geom import nm, write_gds

KIT_NEIGHBOURS = ("sg13g2_dfrbp_1", "sg13g2_inv_1", "sg13g2_buf_4", "sg13g2_tiehi", "sg13g2_tielo",
                  "sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_8")
TOP = "plx_abut"
PLX_BANDS = (0, 4, 7, 10)   # first row of each band of slices
KIT_ROWS = (3, 13)          # rows of kit cells alone
SLICE_ROWS = 3
DICE = "plx_cfg_dice_hv"
DICE_ROWS = 2
# (first row, mirrored in y): R0 under MX meets top to top, MX under R0 bottom to bottom,
# R0 under R0 and MX under MX top to bottom
DICE_SLOTS = ((0, False), (2, True), (4, False), (6, False), (8, True), (10, True), (12, False))
# the kit cells that touch the DICE column on the kit rows: (left, right)
KIT_ROW_EDGES = {3: ("sg13g2_tiehi", "sg13g2_fill_8"), 13: ("sg13g2_tielo", "sg13g2_fill_1")}


def _copy_cell(src_ly: db.Layout, name: str, dst: db.Layout) -> db.Cell:
    existing = dst.cell(name)
    if existing is not None:
        return existing
    src = src_ly.cell(name)
    if src is None:
        raise ValueError(f"no cell {name}")
    cell = dst.create_cell(name)
    cell.copy_tree(src)
    return cell


def _row_trans(row: int, x: float, width: float, height_rows: int = 1, flip_x: bool = False,
               mirror_y: bool | None = None) -> db.Trans:
    """Kit orientation for a cell starting at `row`: R0 on even rows, MX on odd rows (or as
    mirror_y says); flip_x mirrors it left to right as well (MY, R180), as the detailed
    placer may."""
    y = row * tech.ROW_H
    top = y + height_rows * tech.ROW_H
    if not (row % 2 == 1 if mirror_y is None else mirror_y):
        return db.Trans(db.Trans.M90, nm(x + width), nm(y)) if flip_x else db.Trans(db.Trans.R0, nm(x), nm(y))
    return db.Trans(db.Trans.R180, nm(x + width), nm(top)) if flip_x else db.Trans(db.Trans.M0, nm(x), nm(top))


def build(lib_gds: Path, out: Path) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    lib = db.Layout()
    lib.read(str(lib_gds))
    kit_ly = db.Layout()
    kit_ly.read(str(kit.stdcell("gds", "sg13g2_stdcell.gds")))
    top = ly.create_cell(TOP)
    lblc = _copy_cell(lib, "plx_lblc", ly)
    dice = _copy_cell(lib, DICE, ly)
    fills = [_copy_cell(lib, n, ly) for n in ("plx_fill_2", "plx_fill_1")]
    kits = [_copy_cell(kit_ly, n, ly) for n in KIT_NEIGHBOURS]

    def w(c: db.Cell) -> float:
        return c.bbox_per_layer(ly.layer(*tech.LAYERS["prBoundary"])).width() * ly.dbu

    def put(c: db.Cell, row: int, x: float, rows: int = 1, flip_x: bool = False, mirror_y=None) -> float:
        top.insert(db.CellInstArray(c.cell_index(), _row_trans(row, x, w(c), rows, flip_x, mirror_y)))
        return x + w(c)

    def put_run(row: int, x: float, order) -> float:
        for k in order:
            x = put(k, row, x)
        return x

    def fill_to(row: int, x: float, x1: float, tail=()) -> float:
        """Kit cells in turn while the next fits, kit fill_1 up to the tail, the tail ending at x1."""
        tail_w = sum(w(k) for k in tail)
        i = 0
        while x + w(kits[i % len(kits)]) + tail_w <= x1 + 1e-6:
            x = put(kits[i % len(kits)], row, x)
            i += 1
        while x + w(kit_cell["sg13g2_fill_1"]) + tail_w <= x1 + 1e-6:
            x = put(kit_cell["sg13g2_fill_1"], row, x)
        return put_run(row, x, tail)

    kit_cell = dict(zip(KIT_NEIGHBOURS, kits))
    kits_w = sum(w(k) for k in kits)
    x_dice = kits_w + 2 * w(lblc)
    x_fill = x_dice + 2 * w(dice)
    span = x_fill + sum(w(f) for f in fills) + kits_w
    for r0 in PLX_BANDS:
        for row in range(r0, r0 + SLICE_ROWS):      # kit cells on the left
            put_run(row, 0.0, kits)
        x = put(lblc, r0, kits_w, SLICE_ROWS)
        put(lblc, r0, x, SLICE_ROWS, flip_x=True)
        for row in range(r0, r0 + SLICE_ROWS):      # plx_fill columns, then kit cells
            put_run(row, put_run(row, x_fill, fills), reversed(kits))
    for i, (row, mirror_y) in enumerate(DICE_SLOTS):  # flipped one first in every other slot
        assert row % 2 == 0, f"{DICE} on odd row {row}: its VSS rails would land on VDD"
        x = put(dice, row, x_dice, DICE_ROWS, flip_x=i % 2 == 1, mirror_y=mirror_y)
        put(dice, row, x, DICE_ROWS, flip_x=i % 2 == 0, mirror_y=mirror_y)
    for row in KIT_ROWS:                            # kit cells only, but for the DICE column
        left, right = KIT_ROW_EDGES[row]
        fill_to(row, put_run(row, 0.0, kits), x_dice, tail=(kit_cell[left],))
        fill_to(row, put(kit_cell[right], row, x_fill), span)
    write_gds(ly, out)
    return out
