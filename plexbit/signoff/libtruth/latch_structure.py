"""Check 1 for a latch: what its cell group must say given the declaration and what the
functional simulation showed.  Pure functions (the behaviour is handed in, so tests can
give any)."""
from __future__ import annotations

import dataclasses

from plexbit.cells.declare import Latch
from plexbit.signoff.libtruth.gates import Finding, exact
from plexbit.signoff.libtruth.libreader import Group
from plexbit.signoff.libtruth.structure import Corner, _fix, _miss, clean, function_findings, pins, supply_findings

OPENS = {"high": "rising", "low": "falling"}     # enable level -> the edge that opens the latch
CLOSES = {"high": "falling", "low": "rising"}


@dataclasses.dataclass(frozen=True)
class LatchBehaviour:
    """What the functional simulation saw."""
    level: str | None           # "high": Q follows data while the enable is high and holds
                                # while it is low ("low": the other way); None: neither
    q_is_d: bool = True         # Q = data while transparent (else Q = !data)
    both_ways: bool = True      # Q rises on some and falls on other opening edges: non_unate
    senses: dict = dataclasses.field(default_factory=dict)  # output -> its data arc's sense


def supply_volts(latch: Latch, corner: Corner) -> dict[str, float]:
    """Power pin -> V: the signal pins' supply at the corner's VDDH, any other at its VDD."""
    used = {latch.supplies[s] for s in latch.signals}
    return {p: corner.vddh if p in used else corner.vdd for p in latch.powers}


def data_pins(latch: Latch) -> tuple[str, ...]:
    return (latch.data,) + ((latch.data_bar,) if latch.data_bar else ())


def related(pin: Group, name: str) -> list[Group]:
    return [g for g in pin.sub("timing") if clean(g.attr("related_pin")) == name]


def cell_findings(cell: Group, latch: Latch, b: LatchBehaviour) -> list[Finding]:
    out = supply_findings(cell, latch)
    p = pins(cell)
    used = {latch.supplies[s] for s in latch.signals}
    for e in cell.sub("leakage_power"):
        pg = e.attr("related_pg_pin")
        if pg not in used:
            out += _miss(f"leakage_power[{clean(e.attr('when'))},{pg}]", "present", "none",
                         f"no signal pin of the declaration uses {pg}")
    if latch.enable in p:
        out += _fix(exact(f"pin {latch.enable} clock", p[latch.enable].attr("clock"), "true",
                          "the enable is the latch's clock"))
    if b.level is None:
        return out + _miss("functional simulation", f"{latch.q} does not follow {latch.data}",
                           f"{latch.q} = {latch.data} while {latch.enable} is at one level",
                           "no enable level made the latch transparent")
    out += _latch_group(cell, p, latch, b)
    opens, closes = OPENS[b.level], CLOSES[b.level]
    for name in latch.outputs:
        if name not in p:
            continue
        for g in p[name].sub("timing"):
            rel = clean(g.attr("related_pin"))
            sense = g.attr("timing_sense")
            if rel == latch.enable:
                out += _fix(exact(f"pin {name} timing_type ({rel})", g.attr("timing_type"), f"{opens}_edge",
                                  f"simulation: {name} changes as the {opens} {rel} opens the latch"))
                if b.both_ways and sense not in (None, "non_unate"):
                    out += _miss(f"pin {name} timing_sense ({rel})", sense, "non_unate",
                                 "simulation: the output both rises and falls on the same edge")
            elif rel == latch.data:
                out += _fix(exact(f"pin {name} timing_type ({rel})", g.attr("timing_type"), "combinational",
                                  f"simulation: {name} follows {rel} while the latch is open"))
                out += _fix(exact(f"pin {name} timing_sense ({rel})", sense, b.senses.get(name) or "none",
                                  f"simulation: how {name} moves when {rel} rises"))
            else:
                out += _miss(f"pin {name} timing related_pin", rel or "absent",
                             f"{latch.enable} or {latch.data}", "the latch's arcs")
        for rel in (latch.enable, latch.data):
            if not related(p[name], rel):
                out += _miss(f"pin {name} timing ({rel})", "absent", f"related_pin {rel}", "an arc of the latch")
    for name in data_pins(latch):
        if name not in p:
            continue
        kinds = {(clean(g.attr("related_pin")), g.attr("timing_type")) for g in p[name].sub("timing")}
        for kind in (f"setup_{closes}", f"hold_{closes}"):
            if (latch.enable, kind) not in kinds:
                out += _miss(f"pin {name} {kind}", "absent", f"related_pin {latch.enable}",
                             "the data pins' constraint arcs to the closing edge")
    return out


def _latch_group(cell: Group, p: dict[str, Group], latch: Latch, b: LatchBehaviour) -> list[Finding]:
    groups = cell.sub("latch")
    if len(groups) != 1 or len(groups[0].args) != 2:
        return _miss("latch", f"{len(groups)} latch groups", "one latch (IQ, IQN)", "a latch has one state")
    g = groups[0]
    iq, iqn = (a.strip() for a in g.args)
    enable = latch.enable if b.level == "high" else f"!{latch.enable}"
    out = _fix(exact("latch enable", clean(g.attr("enable")), enable, "simulation: the transparent level"))
    out += _fix(exact("latch data_in", clean(g.attr("data_in")), latch.data, "the data pin"))
    return out + function_findings(p, latch, iq, iqn, b.q_is_d,
                                   f"simulation: {latch.q} = {latch.data} while the latch is open")
