"""What a cell kind hands to a measurement: a scenario in absolute time (ns).

A scenario is one copy's inputs from a DC point (`holds`: what that point holds), the
output moves to measure (`Event`: the related input's 50 % time and direction, the
output and its direction) and the energy windows (`Window`).  `quiet` lists times at
which the copy sits still between the events (inputs settled, nothing moving): a
measurement may restart a copy there from a snapshot of a longer run, and then only
simulates the stretch it measures.  `end` is the last time anything is measured.
"""
from __future__ import annotations

import dataclasses

from plexbit.views.char.stimuli import Wave, ramp


@dataclasses.dataclass(frozen=True)
class Event:
    tag: str              # name of the delay / transition pair (d_<tag>, s_<tag>)
    rel: str              # related input pin
    rel_rise: bool
    out: str              # output pin
    out_rise: bool
    t: float              # the related pin's 50 % time
    slew: float           # the related pin's transition (the measurement counts from its ramp's start)

    @property
    def after(self) -> float:
        return self.t - ramp(self.slew)


@dataclasses.dataclass(frozen=True)
class Window:
    tag: str
    t1: float
    t2: float

    @property
    def length(self) -> float:
        return self.t2 - self.t1


@dataclasses.dataclass(frozen=True)
class Scenario:
    waves: dict                      # input pin -> Wave
    holds: dict                      # DC point holds (internal node or PIN -> V)
    events: tuple = ()
    windows: tuple = ()
    quiet: tuple = ()                # restart points (see module doc)
    end: float = 0.0

    def __post_init__(self):
        assert all(isinstance(w, Wave) for w in self.waves.values())
