"""Deliberate test bug: a 0.30 um Metal1 square 0.10 um above the top rail's edge, under
the kit's M1.b (0.18 um).  The kit DRC must report M1.b."""
from plexbit import tech

from damages import add_box, boundary


def damage(cell, trace):
    b = boundary(cell).to_dtype(0.001)
    x = (b.left + b.right) / 2
    y = b.top + tech.RAIL_W / 2 + 0.10
    add_box(cell, "Metal1", x, y, x + 0.30, y + 0.30)
