"""Deliberate test bug: a 0.10 um gap cut across the VDD rail (row boundary 1), which
only passes through the DICE (no device uses it, so LVS drops it on both sides).  Our
deck's rail check must report the VDD rail broken."""
from damages import cut_rail


def damage(cell, trace):
    cut_rail(cell, 1, gap=0.10)
