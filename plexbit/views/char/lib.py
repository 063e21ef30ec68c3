"""The Liberty text of one cell: what the measurements found, in the shape a kind gives.

A kind builds a CellView (its pins, each pin's attributes, timing and internal_power
groups, the cell's leakage states and its ff / latch group); this module writes it, in
the same order for every kind: area, leakage, pg_pins, the state group, then the pins
in the order given.  Limits a tool can check are written on every signal pin:
max_transition (the largest input transition of the tables) and, on outputs,
max_capacitance (the largest load).
"""
from __future__ import annotations

import dataclasses

from plexbit.views.liberty_io import num, pg_pins, tbl


@dataclasses.dataclass
class Table:
    name: str               # cell_rise, rise_constraint, rise_power, ...
    template: str
    index_1: tuple
    index_2: tuple | None
    rows: list


@dataclasses.dataclass
class Group:
    """A timing or internal_power group: its keyed attributes (related_pin, timing_type,
    timing_sense, when, ...) in order, then its tables."""
    kind: str               # "timing" | "internal_power"
    attrs: list             # [(name, text)] -- quoted where Liberty quotes
    tables: list


@dataclasses.dataclass
class PinView:
    name: str
    attrs: list             # [(name, text)] in file order
    groups: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class CellView:
    name: str
    area: float
    leakage: list           # [(when, related_pg_pin, pW)]
    powers: tuple
    ground: str
    state_group: str        # the ff / latch group text (indented), or ""
    pins: list


def write(cv: CellView) -> str:
    i4, i6 = "    ", "      "
    per_state = {}
    for when, _, value in cv.leakage:
        per_state.setdefault(when, 0.0)
        per_state[when] += value
    out = [f"  cell ({cv.name}) {{\n{i4}area : {num(cv.area)};\n"]
    if cv.leakage:
        out.append(f"{i4}cell_leakage_power : {num(sum(per_state.values()) / len(per_state))};\n")
    for when, pg, value in cv.leakage:
        out.append(f"{i4}leakage_power () {{\n{i6}value : {num(value)};\n"
                   f'{i6}when : "{when}";\n{i6}related_pg_pin : {pg};\n{i4}}}\n')
    out.append(pg_pins(cv.powers, cv.ground))
    out.append(cv.state_group)
    for pin in cv.pins:
        out.append(f"{i4}pin ({pin.name}) {{\n")
        out += [f"{i6}{k} : {v};\n" for k, v in pin.attrs]
        for g in pin.groups:
            out.append(f"{i6}{g.kind} () {{\n")
            out += [f"{i6}  {k} : {v};\n" for k, v in g.attrs]
            for t in g.tables:
                out.append(tbl(t.name, t.template, t.index_1, t.index_2, t.rows, i6 + "  "))
            out.append(f"{i6}}}\n")
        out.append(f"{i4}}}\n")
    out.append("  }\n")
    return "".join(out)


def when(bits: list[tuple[str, int]]) -> str:
    """A state as Liberty's `when`: "A&!B&..."."""
    return "&".join(("" if b else "!") + p for p, b in bits)


def quoted(s: str) -> str:
    return f'"{s}"'
