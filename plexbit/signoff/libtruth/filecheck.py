"""One cell of one Liberty file at the corner its name carries: what the file tabulates,
the bench at its corner and clock history, and check 1 (structure)."""
from __future__ import annotations

from pathlib import Path

from plexbit.cells.declare import Flop
from plexbit.signoff.libtruth import structure
from plexbit.signoff.libtruth.bench import Bench
from plexbit.signoff.libtruth.gates import Finding
from plexbit.signoff.libtruth.libreader import Group
from plexbit.signoff.libtruth.library import Library, Table, number
from plexbit.signoff.libtruth.runner import Runner
from plexbit.signoff.libtruth.stimulus import Sim, Thresholds
from plexbit.signoff.libtruth.structure import Behaviour, Corner, clean, clock_timing, pins

DEFAULT_LOW = 20e-9       # CLK low time when the file gives no min_pulse_width_low
ENERGY_LOW_FACTOR = 2.0   # internal power is checked with CLK low this many times that
DEFAULT_SLEW = 20e-12     # lightest CLK slew / load when the file tabulates none
DEFAULT_LOAD = 1e-15
SLEW_VAR, LOAD_VAR = "input_net_transition", "total_output_net_capacitance"
D_VAR, CLK_VAR = "constrained_pin_transition", "related_pin_transition"
POWER_SLEW_VAR = "input_transition_time"
# table: (gate kind, output direction, counterpart table)
TIMING_TABLES = {"cell_rise": ("delay", "rise", "cell_fall"), "cell_fall": ("delay", "fall", "cell_rise"),
                 "rise_transition": ("transition", "rise", "fall_transition"),
                 "fall_transition": ("transition", "fall", "rise_transition")}


def g(v: float) -> str:
    return f"{v:g}"


def corner_points(n: int, m: int) -> list[tuple[int, int]]:
    """Both ends of each index, the two mixed corners and the middle (n // 2, m // 2)."""
    out = []
    for p in ((0, 0), (n - 1, m - 1), (0, m - 1), (n - 1, 0), (n // 2, m // 2)):
        if p not in out:
            out.append(p)
    return out


def at(t: Table, axis_a: int, a: int, b: int) -> float:
    """Value at position a on axis axis_a and b on the other axis."""
    return t.values[a][b] if axis_a == 0 else t.values[b][a]


def miss(what, file, measured, why, check) -> Finding:
    return Finding("MISS", what, file, measured, why, check)


def file_thresholds(lib: Library) -> Thresholds:
    return Thresholds(*(lib.threshold(k) for k in (
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library")))


class FileCheck:
    """One cell of one Liberty file at the corner its name carries."""

    def __init__(self, path: Path, lib: Library, cell: Group, flop: Flop, corner: Corner,
                 runner: Runner, netlist_hash: str):
        if flop.edge != "rising":
            raise ValueError(f"{flop.name}: the bench drives rising-edge flops only")
        self.path, self.lib, self.cell, self.flop, self.corner = path, lib, cell, flop, corner
        self.runner = runner
        self.pins = pins(cell)
        th = file_thresholds(lib)
        sim = Sim(flop, corner.name, corner.mos, corner.vdd, corner.vddh, corner.temp, netlist_hash)
        self.slew0, self.load0 = self._lightest()
        # the worst legal clock history: CLK low for the file's min_pulse_width_low, never
        # shorter than the slowest tabulated CLK ramps (half of each lies in the low time)
        low = self.clk_attr("min_pulse_width_low")
        self.max_slew = self._max_clk_slew()
        ramps = (th.full_ramp(self.max_slew, True) + th.full_ramp(self.max_slew, False)) / 2
        low = DEFAULT_LOW if low is None else max(low, ramps + 50e-12)
        self.bench = Bench(runner, sim, th, low)
        # Energy depends on the clock: at the minimum low time part of the precharge runs
        # on into the next rise window.  The energy convention is that of a clock whose
        # precharge completes; ENERGY_LOW_FACTOR times the minimum low time is such a clock.
        self.power_bench = Bench(runner, sim, th, ENERGY_LOW_FACTOR * low)

    # --- what the file tabulates ----------------------------------------------------------
    def clk_attr(self, name: str) -> float | None:
        pin = self.pins.get(self.flop.clock)
        v = None if pin is None else pin.attr(name)
        return None if v is None else number(v, f"{self.lib.path}: {name}") * self.lib.time

    def arc_group(self, pin: str) -> Group | None:
        if pin not in self.pins:
            return None
        groups = clock_timing(self.pins[pin], self.flop.clock)
        return groups[0] if groups else None

    def arc_tables(self, pin: str) -> dict[str, Table]:
        g = self.arc_group(pin)
        return {} if g is None else {n: self.lib.table(g.sub(n)[0]) for n in TIMING_TABLES if g.sub(n)}

    def largest_setup(self) -> float:
        """The largest value of the data pin's setup_rising tables (s; 0 if there are none)."""
        d = self.pins.get(self.flop.data)
        vals = [0.0]
        for t in ([] if d is None else d.sub("timing")):
            if clean(t.attr("related_pin")) == self.flop.clock and t.attr("timing_type") == "setup_rising":
                for name in ("rise_constraint", "fall_constraint"):
                    for g in t.sub(name):
                        vals += [v * self.lib.time for row in self.lib.table(g).values for v in row]
        return max(vals)

    def _lightest(self) -> tuple[float, float]:
        """The lightest CLK slew and load of Q's cell_rise table."""
        t = self.arc_tables(self.flop.q).get("cell_rise")
        if t is None or t.axis(SLEW_VAR) is None or t.axis(LOAD_VAR) is None:
            return DEFAULT_SLEW, DEFAULT_LOAD
        return t.indices[t.axis(SLEW_VAR)][0] * self.lib.time, t.indices[t.axis(LOAD_VAR)][0] * self.lib.cap

    def _max_clk_slew(self) -> float:
        """The slowest CLK transition any table of the cell indexes."""
        slews, todo = [self.slew0], [self.cell]
        while todo:
            g = todo.pop()
            todo += g.groups
            if g.complex_one("values") is not None:
                t = self.lib.table(g)
                for var in (SLEW_VAR, CLK_VAR, POWER_SLEW_VAR):
                    if t.axis(var) is not None:
                        slews += [s * self.lib.time for s in t.indices[t.axis(var)]]
        return max(slews)

    # --- check 1 ----------------------------------------------------------------------------
    def behaviour(self) -> Behaviour:
        tp = self.bench.timing(self.slew0, self.load0)
        both = all(tp.arcs.get((self.flop.q, d)) is not None for d in ("rise", "fall"))
        if (tp.captures or tp.q_inverts) and not tp.moves_after_fall:
            return Behaviour("rising", tp.captures, both)
        return Behaviour(None)

    def structure(self) -> list[Finding]:
        return structure.library_findings(self.lib, self.corner, self.flop) + \
            structure.cell_findings(self.cell, self.flop, self.behaviour())
