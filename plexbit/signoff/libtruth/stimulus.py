"""Stimuli and ngspice decks of the bench: clock trains, D events, loads.

Every time here is in seconds.  A ramp is placed so that it crosses the file's input
threshold at the time asked for (the reference point of delays, constraints and
pulse widths), whatever the threshold percentage is.
"""
from __future__ import annotations

import dataclasses
import hashlib

from plexbit.cells.declare import Flop, Latch

FIRST_FALL = 2e-9        # CLK starts high (the DC point) and first falls here
DATA_LEAD = 3e-9         # D changes this long before the rising edge that captures it
DATA_RAMP = 100e-12      # D's 0-100 % ramp where D's slew is not what is measured
TSTEP = 10e-12           # print step; the solver's own steps are set by TMAX and tolerances
# Solver: time steps follow the local truncation error and may grow to TMAX where
# nothing moves, which makes long clock histories affordable.  Every run uses tight
# tolerances (transitions within 1 %, delays within 2 ps of a 10 ps fixed-step run):
# with ngspice's default reltol and trtol the steps in a long train grew to ~0.75 ns
# and a slow-corner CLK->Q read 9 % short, enough to move a pulse-width limit by 40 %.
# gmin: ngspice's default 1e-12 S would be a pA leak at every junction, above the
# leakage that sets this cell's bias nodes.  itl1: the DC point at -40 C needs more than
# the default 100 Newton iterations (else ngspice falls back to a transient "op").
TMAX = 1e-9
TMAX_PARKED = 2e-6      # leakage runs: milliseconds of nothing moving
OPTIONS = "gmin=1e-15 method=gear itl1=1000"
OPTIONS_ACCURATE = "reltol=1e-4 trtol=1"


@dataclasses.dataclass(frozen=True)
class Thresholds:
    """The file's thresholds (fractions of the pin's supply) and its slew derate."""
    in_rise: float
    in_fall: float
    out_rise: float
    out_fall: float
    slew_lo_rise: float
    slew_hi_rise: float
    slew_lo_fall: float
    slew_hi_fall: float
    derate: float

    def full_ramp(self, slew: float, rising: bool) -> float:
        """0-100 % time of a linear ramp whose library transition is `slew`."""
        span = (self.slew_hi_rise - self.slew_lo_rise) if rising else (self.slew_hi_fall - self.slew_lo_fall)
        return slew * self.derate / span


@dataclasses.dataclass(frozen=True)
class Ramp:
    """A pin's transition: crosses `threshold` (fraction) at time `at`, lasting `full` 0-100 %."""
    at: float
    rising: bool
    full: float
    threshold: float

    def points(self, v: float) -> tuple[tuple[float, float], tuple[float, float]]:
        frac = self.threshold if self.rising else 1.0 - self.threshold
        start = self.at - frac * self.full
        lo, hi = (0.0, v) if self.rising else (v, 0.0)
        return (start, lo), (start + self.full, hi)


def pwl(v: float, start_high: bool, ramps: list[Ramp]) -> tuple[tuple[float, float], ...]:
    pts = [(0.0, v if start_high else 0.0)]
    for r in sorted(ramps, key=lambda r: r.at):
        a, b = r.points(v)
        if a[0] <= pts[-1][0]:
            raise ValueError(f"overlapping ramps near {r.at * 1e9:.3f} ns")
        pts += [a, b]
    return tuple(pts)


@dataclasses.dataclass(frozen=True)
class Clock:
    """CLK starts high, falls at FIRST_FALL, then low `low`, high `high`, `edges` rises."""
    low: float
    high: float
    rise: float          # 0-100 % ramps
    fall: float
    edges: int
    park_low: bool = False   # after the last rise: fall once more and stay low

    @property
    def period(self) -> float:
        return self.low + self.high

    def rise_at(self, k: int) -> float:
        return FIRST_FALL + self.low + k * self.period

    def fall_at(self, k: int) -> float:
        """k = 0 is the first fall; fall k + 1 ends the high phase of rise k."""
        return FIRST_FALL + k * self.period

    def ramps(self, th: Thresholds) -> list[Ramp]:
        out = []
        for k in range(self.edges):
            out.append(Ramp(self.fall_at(k), False, self.fall, th.in_fall))
            out.append(Ramp(self.rise_at(k), True, self.rise, th.in_rise))
        if self.park_low:
            out.append(Ramp(self.fall_at(self.edges), False, self.fall, th.in_fall))
        return out


def data_ramps(values: tuple[int, ...], clock: Clock, th: Thresholds, rise: float = DATA_RAMP,
               fall: float = DATA_RAMP) -> list[Ramp]:
    """D takes values[k] DATA_LEAD before rising edge k (values[0] is its DC value)."""
    out = []
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            r = values[k] == 1
            out.append(Ramp(clock.rise_at(k) - DATA_LEAD, r, rise if r else fall,
                            th.in_rise if r else th.in_fall))
    return out


@dataclasses.dataclass(frozen=True)
class Stimulus:
    """Everything one transient run drives; its deck text is a function of this alone."""
    label: str                                  # e.g. "timing s0.02 l0.001"
    clk: tuple[tuple[float, float], ...]
    d: tuple[tuple[float, float], ...]
    load: float                                 # F on each output
    tstop: float
    tmax: float = TMAX

    # what the runner asks of every stimulus (the latch's has its own: .latch_stimulus)
    def deck(self, sim: "Sim", netlist: str, models: str) -> str:
        return deck_text(sim, self, netlist, models)

    def columns(self, sim: "Sim") -> tuple[str, ...]:
        return columns(sim)


@dataclasses.dataclass(frozen=True)
class Sim:
    """Where a stimulus runs: the cell, the corner and the netlist (hashed by name and
    content: the declaration holds a dict)."""
    cell: Flop | Latch = dataclasses.field(compare=False)
    corner: str
    mos: str
    vdd: float
    vddh: float
    temp: float
    netlist_hash: str
    cell_name: str = ""

    def __post_init__(self):
        object.__setattr__(self, "cell_name", self.cell.name)


def _pwl_text(points) -> str:
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def deck_text(sim: Sim, stim: Stimulus, netlist: str, models: str) -> str:
    """The ngspice deck; `netlist` is the include path, `models` the kit's .lib lines."""
    c = sim.cell
    supply_v = supplies(sim)
    lines = [f"* libtruth {c.name} {sim.corner}: {stim.label}", models.rstrip(),
             f".include {netlist}", f".temp {sim.temp:g}",
             f".option {OPTIONS} {OPTIONS_ACCURATE}"]
    for p, v in supply_v.items():
        lines.append(f"V{p} {p} 0 {v:g}")
    lines.append(f"V{c.ground} {c.ground} 0 0")
    lines.append(f"V{c.clock} {c.clock} 0 {_pwl_text(stim.clk)}")
    lines.append(f"V{c.data} {c.data} 0 {_pwl_text(stim.d)}")
    for o in c.outputs:
        lines.append(f"C{o} {o} 0 {stim.load:.6e}")
    lines.append(f"X1 {' '.join(c.ports)} {c.name}")
    probes = [f"v({n})" for n in (c.clock, c.data, c.q, c.qb)]
    probes += [f"i(V{p})" for p in c.powers] + [f"i(V{c.clock})", f"i(V{c.data})"]
    lines += [".control", f"tran {TSTEP:.3e} {stim.tstop:.6e} 0 {stim.tmax:.3e}",
              f"wrdata wave.tmp {' '.join(probes)}", ".endc", ".end", ""]
    return "\n".join(lines)


def supplies(sim: Sim) -> dict[str, float]:
    """Power pin -> volts: the inputs' supply is the corner's VDD, the outputs' its VDDH."""
    c = sim.cell
    low, high = c.supplies[c.data], c.supplies[c.q]
    if {c.supplies[p] for p in c.inputs} != {low} or {c.supplies[p] for p in c.outputs} != {high} \
            or low == high or set(c.powers) != {low, high}:
        raise ValueError(f"{c.name}: the bench knows an input supply and an output supply only")
    return {low: sim.vdd, high: sim.vddh}


def columns(sim: Sim) -> tuple[str, ...]:
    """Names of the wave file's columns after time, in deck_text's probe order."""
    c = sim.cell
    return ("clk", "d", "q", "qb") + tuple(f"i_{p}" for p in c.powers) + ("i_clk", "i_d")


def run_key(sim: Sim, stim) -> str:
    """What was simulated: corner, netlist content and stimulus (not where the netlist is)."""
    text = stim.deck(sim, "NETLIST", f"* mos {sim.mos}")
    return hashlib.sha256(f"{sim.netlist_hash}\n{text}".encode()).hexdigest()[:16]
