"""Deliberate test bug: a 0.10 um gap cut across the bottom VSS rail (row boundary 0) in
the middle of the slice, drawing and pin shapes alike.  Our deck's rail check must report
the VSS rail broken."""
import klayout.db as db

from damages import cut, rail_box, um


def damage(cell, trace):
    r = rail_box(cell, 0)
    x = (r.left + r.right) // 2
    cut(cell, "Metal1", db.Box(x - um(0.05), r.bottom, x + um(0.05), r.top), datatypes=(0, 2))
