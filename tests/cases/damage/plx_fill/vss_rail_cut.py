"""Deliberate test bug: a 0.10 um gap cut across the bottom VSS rail (row boundary 0) in
the middle of the slice, drawing and pin shapes alike.  Our deck's rail check must report
the VSS rail broken."""
from damages import cut_rail


def damage(cell, trace):
    cut_rail(cell, 0, gap=0.10)
