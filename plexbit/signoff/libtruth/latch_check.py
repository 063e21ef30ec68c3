"""One latch cell of one Liberty file at the corner its name carries: what the file
tabulates, the latch bench at that corner, and check 1 (structure)."""
from __future__ import annotations

from pathlib import Path

from plexbit.cells.declare import Latch
from plexbit.signoff.libtruth import latch_structure, structure
from plexbit.signoff.libtruth.filecheck import (
    DEFAULT_LOAD, DEFAULT_SLEW, LOAD_VAR, SLEW_VAR, TIMING_TABLES, file_thresholds)
from plexbit.signoff.libtruth.gates import Finding
from plexbit.signoff.libtruth.latch_bench import LatchBench
from plexbit.signoff.libtruth.latch_structure import LatchBehaviour, related
from plexbit.signoff.libtruth.libreader import Group
from plexbit.signoff.libtruth.library import Library, Table, number
from plexbit.signoff.libtruth.runner import Runner
from plexbit.signoff.libtruth.stimulus import Sim
from plexbit.signoff.libtruth.structure import Corner, pins


class LatchCheck:
    """One latch of one Liberty file at the corner its name carries."""

    def __init__(self, path: Path, lib: Library, cell: Group, latch: Latch, corner: Corner,
                 runner: Runner, netlist_hash: str):
        if latch.level != "high":
            raise ValueError(f"{latch.name}: the bench drives latches transparent while the enable is high only")
        self.path, self.lib, self.cell, self.latch, self.corner = path, lib, cell, latch, corner
        self.runner = runner
        self.pins = pins(cell)
        sim = Sim(latch, corner.name, corner.mos, corner.vdd, corner.vddh, corner.temp, netlist_hash)
        self.bench = LatchBench(runner, sim, file_thresholds(lib))
        self.slew0, self.load0 = self._lightest()

    # --- what the file tabulates ----------------------------------------------------------
    def attr(self, pin: str, name: str) -> float | None:
        """A pin's time attribute in seconds (None if absent)."""
        p = self.pins.get(pin)
        v = None if p is None else p.attr(name)
        return None if v is None else number(v, f"{self.lib.path}: {name}") * self.lib.time

    def arc_group(self, pin: str, rel: str) -> Group | None:
        if pin not in self.pins:
            return None
        groups = related(self.pins[pin], rel)
        return groups[0] if groups else None

    def arc_tables(self, pin: str, rel: str) -> dict[str, Table]:
        g = self.arc_group(pin, rel)
        return {} if g is None else {n: self.lib.table(g.sub(n)[0]) for n in TIMING_TABLES if g.sub(n)}

    def _slews_loads(self) -> tuple[list[float], list[float]]:
        """The enable transitions and loads of Q's enable arc (cell_rise)."""
        t = self.arc_tables(self.latch.q, self.latch.enable).get("cell_rise")
        if t is None or t.axis(SLEW_VAR) is None or t.axis(LOAD_VAR) is None:
            return [DEFAULT_SLEW], [DEFAULT_LOAD]
        return ([s * self.lib.time for s in t.indices[t.axis(SLEW_VAR)]],
                [c * self.lib.cap for c in t.indices[t.axis(LOAD_VAR)]])

    def _lightest(self) -> tuple[float, float]:
        slews, loads = self._slews_loads()
        return min(slews), min(loads)

    def slowest_enable(self) -> float:
        """The slowest tabulated enable transition (of Q's enable arc)."""
        return max(self._slews_loads()[0])

    # --- check 1 ----------------------------------------------------------------------------
    def behaviour(self) -> LatchBehaviour:
        ep, dp = self.runner.parallel([lambda: self.bench.enable_point(self.slew0, self.load0),
                                       lambda: self.bench.data_point(self.slew0, self.load0)])
        c = self.latch
        both = all(ep.arcs.get((c.q, d)) is not None for d in ("rise", "fall"))
        follows_high = all(dp.senses.get(o) for o in c.outputs)
        if (ep.follows or ep.inverts) and ep.holds_low and follows_high:
            return LatchBehaviour("high", ep.follows, both, dict(dp.senses))
        return LatchBehaviour(None)

    def structure(self) -> list[Finding]:
        volts = latch_structure.supply_volts(self.latch, self.corner)
        return structure.library_findings(self.lib, self.corner, self.latch, volts) + \
            latch_structure.cell_findings(self.cell, self.latch, self.behaviour())
