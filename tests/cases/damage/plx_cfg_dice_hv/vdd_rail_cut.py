"""Deliberate test bug: a 0.10 um gap cut across the VDD rail (row boundary 1), which
only passes through the DICE (no device uses it, so LVS drops it on both sides).  Our
deck's rail check must report the VDD rail broken."""
import klayout.db as db

from damages import cut, rail_box, um


def damage(cell, trace):
    r = rail_box(cell, 1)
    x = (r.left + r.right) // 2
    cut(cell, "Metal1", db.Box(x - um(0.05), r.bottom, x + um(0.05), r.top), datatypes=(0, 2))
