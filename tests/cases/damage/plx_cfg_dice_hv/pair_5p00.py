"""Deliberate test case (not a bug): MP_X3's X3 diffusion drawn leftwards until it is
exactly 5.00 um from MP_X1's X1 diffusion, at dice_pair_sep: just inside the limit, our
deck must pass it and measure X1-X3 at 5.00 um."""
from damages import extend_towards

SEPARATION = 5.00


def damage(cell, trace):
    extend_towards(cell, trace.diffusion("MP_X3", "X3"), trace.diffusion("MP_X1", "X1"), SEPARATION)
