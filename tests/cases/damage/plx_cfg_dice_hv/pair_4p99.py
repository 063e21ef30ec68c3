"""Deliberate test bug: MP_X3's X3 diffusion drawn leftwards until it is 4.99 um from
MP_X1's X1 diffusion (found by tracing the good cell), under dice_pair_sep (5.00 um).
Our deck must report dice_pair_sep and measure X1-X3 at 4.99 um."""
from damages import extend_towards

SEPARATION = 4.99


def damage(cell, trace):
    extend_towards(cell, trace.diffusion("MP_X3", "X3"), trace.diffusion("MP_X1", "X1"), SEPARATION)
