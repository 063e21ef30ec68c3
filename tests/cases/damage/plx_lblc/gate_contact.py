"""Deliberate test bug: the only contact on MP_B's gate poly removed (found by tracing
the good cell): the leakage reference's gate (VBIAS) floats.  LVS must fail it."""
from damages import remove_only_gate_contact


def damage(cell, trace):
    remove_only_gate_contact(cell, trace, "MP_B")
