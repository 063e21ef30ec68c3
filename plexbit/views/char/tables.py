"""Liberty groups from measured results, shared by every kind: a pin's attributes with
its limits, a timing group of delay tables, a constraint group, internal power groups.
"""
from __future__ import annotations

from plexbit.views.char.lib import Group, Table, quoted
from plexbit.views.liberty_io import (CONSTRAINT, CONSTRAINT_SLEWS, DELAY, LOADS, POWER, POWER_1D, SLEWS,
                                      num)

MAX_TRANSITION = max(max(SLEWS), max(CONSTRAINT_SLEWS))   # the largest input transition any table holds
MAX_CAPACITANCE = max(LOADS)                              # the largest load the tables hold


def input_attrs(job, pin: str, cap: tuple[float, float], clock: bool = False, extra=()) -> list:
    """direction, (clock), supplies, (extra), capacitances and max_transition of an input."""
    rise, fall = cap
    cfg = job.cfg
    return ([("direction", "input")] + ([("clock", "true")] if clock else [])
            + [("related_power_pin", cfg.supplies[pin]), ("related_ground_pin", cfg.ground)] + list(extra)
            + [("capacitance", num((rise + fall) / 2)), ("rise_capacitance", num(rise)),
               ("fall_capacitance", num(fall)), ("max_transition", num(MAX_TRANSITION))])


def output_attrs(job, pin: str, function: str) -> list:
    cfg = job.cfg
    return [("direction", "output"), ("function", quoted(function)), ("related_power_pin", cfg.supplies[pin]),
            ("related_ground_pin", cfg.ground), ("max_capacitance", num(MAX_CAPACITANCE)),
            ("max_transition", num(MAX_TRANSITION))]


def grid(res: dict, key: str) -> list[list[float]]:
    """A SLEWS x LOADS table of one measured quantity (res: (slew, load) -> values)."""
    return [[res[(s, c)][key] for c in LOADS] for s in SLEWS]


def delay_group(res: dict, related: str, ttype: str, sense: str, rise_tag: str, fall_tag: str,
                when: str | None = None) -> Group:
    attrs = [("related_pin", quoted(related)), ("timing_type", ttype), ("timing_sense", sense)]
    if when:
        attrs.append(("when", quoted(when)))
    tabs = [Table(name, DELAY, SLEWS, LOADS, grid(res, key))
            for name, key in (("cell_rise", f"d_{rise_tag}"), ("rise_transition", f"s_{rise_tag}"),
                              ("cell_fall", f"d_{fall_tag}"), ("fall_transition", f"s_{fall_tag}"))]
    return Group("timing", attrs, tabs)


def constraint_group(related: str, ttype: str, rise: dict, fall: dict) -> Group:
    """rise / fall: (constrained slew, related slew) -> ns."""
    def rows(v):
        return [[v[(ds, cs)] for cs in CONSTRAINT_SLEWS] for ds in CONSTRAINT_SLEWS]
    return Group("timing", [("related_pin", quoted(related)), ("timing_type", ttype)],
                 [Table("rise_constraint", CONSTRAINT, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, rows(rise)),
                  Table("fall_constraint", CONSTRAINT, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, rows(fall))])


def pin_power(rise: list[float], fall: list[float]) -> Group:
    """An input's own internal power over its transition (POWER_1D)."""
    return Group("internal_power", [], [Table("rise_power", POWER_1D, SLEWS, None, [rise]),
                                        Table("fall_power", POWER_1D, SLEWS, None, [fall])])


def power_group(related: str, rise: list, fall: list, when: str | None = None) -> Group:
    attrs = [("related_pin", quoted(related))] + ([("when", quoted(when))] if when else [])
    return Group("internal_power", attrs, [Table("rise_power", POWER, SLEWS, LOADS, rise),
                                           Table("fall_power", POWER, SLEWS, LOADS, fall)])
