"""The cell kinds: each supplies its function model, the scenarios that put a cell of
its kind in a state, and the shape of its Liberty group (see plexbit.views.char)."""
from __future__ import annotations

import importlib

KINDS = {"flop": "plexbit.views.char.kinds.flop", "latch": "plexbit.views.char.kinds.latch",
         "combinational": "plexbit.views.char.kinds.comb"}


def kind_of(name: str):
    """The kind's module (imported by name, so that jobs stay picklable)."""
    return importlib.import_module(KINDS[name])
