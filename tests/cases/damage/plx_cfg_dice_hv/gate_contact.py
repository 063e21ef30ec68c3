"""Deliberate test bug: the only contact on MN_X1's gate poly removed (found by tracing
the good cell): X2 no longer reaches X1's pull-down.  LVS must fail it."""
from damages import remove_only_gate_contact


def damage(cell, trace):
    remove_only_gate_contact(cell, trace, "MN_X1")
