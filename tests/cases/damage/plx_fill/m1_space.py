"""Deliberate test bug: a 0.30 um Metal1 square 0.10 um above the top rail's edge, under
the kit's M1.b (0.18 um).  The kit DRC must report M1.b."""
from damages import metal1_above_top_rail


def damage(cell, trace):
    metal1_above_top_rail(cell, gap=0.10)
