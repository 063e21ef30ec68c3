"""The measurements: what each run drives and what is read from its waveforms.

All values in SI units.  Every run starts from ngspice's own DC point with CLK high
and nothing forced on internal nodes; the first clock edges resolve whatever state
(even a metastable one) that point holds.  Clock history: CLK is high HIGH and low
`low` (the file's min_pulse_width_low: the worst history a legal clock can give), with
WARMUP edges before any measured one.
"""
from __future__ import annotations

import dataclasses

from plexbit.signoff.libtruth.measure import Wave
from plexbit.signoff.libtruth.runner import Runner
from plexbit.signoff.libtruth.stimulus import (
    DATA_RAMP, TMAX_PARKED, Clock, Ramp, Sim, Stimulus, Thresholds, data_ramps, pwl,
    supplies)

HIGH = 10e-9               # CLK high time of every train but the min_pulse_width_high search
WARMUP = 3                 # rising edges before the first measured one
# Timing runs: D per rising edge.  Q falls at edge 3, rises at 4 (measured), stays 1 at
# 5, falls at 7 (measured), stays 0 at 8.  Every window used for energy is followed by
# no D change, so a CLK low time under 3 ns (D then moves while CLK is still high) puts
# no D energy into a used CLK-rise window either.
TIMING_D = (1, 0, 1, 0, 1, 1, 1, 0, 0, 0)
Q_RISE_EDGE, Q_FALL_EDGE = 4, 7
Q_STAY_EDGES = (5, 8)
D_SAME_FALLS = (5, 8)      # CLK-fall windows after these edges: D = 1 and D = 0, no change
ENERGY_LEAD = 0.2e-9       # windows start this much plus half the CLK ramp before an edge
# Parked time of a leakage run.  The leakage-set nodes (the precharge bias) drift with
# time constants of ~15 us at 25 C and ~0.5 ms at -40 C (fA currents on fF nodes); 2 ms
# brings the last 10 % within 0.5 % of the asymptote (checked against 10 ms runs).
LEAK_PARK = 2e-3
LEAK_TAIL = 0.1            # leakage is the mean over this last fraction of the parked time
CAP_RAMP = 100e-12         # 0-100 % input ramp of the capacitance runs
CAP_SETTLE = 1e-9          # charge is counted this long after the ramp (internal nodes follow)
CAP_LOW = 20e-9            # the capacitance run's own CLK low time (room for two D ramps)


@dataclasses.dataclass(frozen=True)
class Arc:
    delay: float
    transition: float


@dataclasses.dataclass(frozen=True)
class TimingPoint:
    arcs: dict                 # (pin, "rise"|"fall") -> Arc
    rise_energy: dict          # edge -> (J drawn from the supplies in its CLK-rise window, s long)
    fall_energy: dict          # edge -> (J, s) of the CLK-fall window after it
    captures: bool             # every edge after the first: Q = D, QB = !Q when CLK falls
    q_inverts: bool            # ... or every edge gave Q = !D
    moves_after_fall: bool     # Q crossed 50 % while CLK was low


def measure_arc(w: Wave, col: str, rising: bool, t_in: float, t_end: float, th, v: float,
                slew_from: float = 0.0) -> Arc | None:
    """Delay of column `col` (its output-threshold crossing after t_in) and its transition
    between the slew thresholds, over the derate; the slew crossings are searched from
    slew_from (s) before t_in.  None when any crossing is missing."""
    tq = w.first_crossing(col, (th.out_rise if rising else th.out_fall) * v, rising, t_in, t_end)
    lo, hi = (th.slew_lo_rise, th.slew_hi_rise) if rising else (th.slew_lo_fall, th.slew_hi_fall)
    t_lo = w.first_crossing(col, lo * v, rising, t_in - slew_from, t_end)
    t_hi = w.first_crossing(col, hi * v, rising, t_in - slew_from, t_end)
    if tq is None or t_lo is None or t_hi is None:
        return None
    return Arc(tq - t_in, abs(t_hi - t_lo) / th.derate)


def supply_power(w: Wave, volts: dict[str, float]):
    """Power drawn from the supplies (W) per time point: supply pin -> V, currents in
    columns i_<pin> (a source delivering power has i < 0)."""
    total = 0.0
    for pin, v in volts.items():
        total = total - v * w[f"i_{pin}"]
    return total


class Bench:
    """One corner, one set of file thresholds, one clock history (CLK low time)."""

    def __init__(self, runner: Runner, sim: Sim, th: Thresholds, low: float):
        self.runner, self.sim, self.th, self.low = runner, sim, th, low
        sup = supplies(sim)
        self.vin = sup[sim.cell.supplies[sim.cell.data]]
        self.vout = sup[sim.cell.supplies[sim.cell.q]]
        self.ident = (sim, th)

    # --- helpers ---------------------------------------------------------------------
    def once(self, key: tuple, runs: int, compute):
        """A memoised measurement of `runs` ngspice runs (counted for the progress lines)."""
        def first():
            self.runner.expect(self.sim, runs)
            return compute()
        return self.runner.memo.get(key, first)

    def clock(self, slew: float, edges: int, low: float | None = None, high: float = HIGH,
               park_low: bool = False) -> Clock:
        return Clock(self.low if low is None else low, high, self.th.full_ramp(slew, True),
                     self.th.full_ramp(slew, False), edges, park_low)

    def clk_cross(self, w: Wave, clock: Clock, k: int) -> float:
        t = w.first_crossing("clk", self.th.in_rise * self.vin, True,
                             clock.rise_at(k) - clock.rise, clock.rise_at(k) + clock.rise)
        if t is None:
            raise RuntimeError(f"CLK edge {k} not found in {clock}")
        return t

    def _arc(self, w: Wave, pin: str, rising: bool, t_clk: float, t_end: float) -> Arc | None:
        return measure_arc(w, pin, rising, t_clk, t_end, self.th, self.vout)

    def _power(self, w: Wave):
        return supply_power(w, supplies(self.sim))


    # --- delays, transitions and window energies (checks 2 and 6) ------------------------
    def timing(self, slew: float, load: float) -> TimingPoint:
        return self.once(("timing", self.ident, self.low, slew, load), 1, lambda: self._timing(slew, load))

    def _timing(self, slew: float, load: float) -> TimingPoint:
        clock = self.clock(slew, len(TIMING_D), park_low=True)
        ramps = data_ramps(TIMING_D, clock, self.th)
        stim = Stimulus(f"timing slew {slew * 1e9:g}ns load {load * 1e15:g}fF low {self.low * 1e9:g}ns",
                        pwl(self.vin, True, clock.ramps(self.th)), pwl(self.vin, TIMING_D[0] == 1, ramps),
                        load, clock.fall_at(len(TIMING_D)) + 1e-9)
        w = self.runner.wave(self.sim, stim)
        c = self.sim.cell
        n = len(TIMING_D)
        t_clk = [self.clk_cross(w, clock, k) for k in range(n)]
        ends = [clock.fall_at(k + 1) for k in range(n)]            # end of each high phase
        arcs = {}
        for edge, q_rises in ((Q_RISE_EDGE, True), (Q_FALL_EDGE, False)):
            for pin, rising in ((c.q, q_rises), (c.qb, not q_rises)):
                arcs[(pin, "rise" if rising else "fall")] = self._arc(
                    w, "q" if pin == c.q else "qb", rising, t_clk[edge], ends[edge])
        p = self._power(w)
        lead = ENERGY_LEAD + clock.rise / 2
        t50r = [w.first_crossing("clk", self.vin / 2, True, clock.rise_at(k) - clock.rise) for k in range(n)]
        t50f = [w.first_crossing("clk", self.vin / 2, False, clock.fall_at(k) - clock.fall) for k in range(n + 1)]
        window = lambda a, b: (w.integral(p, a - lead, b - lead), b - a)  # noqa: E731
        rise_e = {k: window(t50r[k], t50f[k + 1]) for k in range(WARMUP, n)}
        fall_e = {k: window(t50f[k + 1], t50r[k + 1]) for k in range(WARMUP, n - 1)}
        half = self.vout / 2
        q_after = [w.at("q", e - 0.05e-9) > half for e in ends]
        qb_after = [w.at("qb", e - 0.05e-9) > half for e in ends]
        edges = range(1, n)
        captures = all(q_after[k] == bool(TIMING_D[k]) and qb_after[k] != q_after[k] for k in edges)
        q_inverts = all(q_after[k] != bool(TIMING_D[k]) and qb_after[k] != q_after[k] for k in edges)
        moves = any(w.crossings("q", half, r, ends[k], clock.rise_at(k + 1))
                    for k in range(1, n - 1) for r in (True, False))
        return TimingPoint(arcs, rise_e, fall_e, captures, q_inverts, moves)

    # --- internal energies (check 6) -----------------------------------------------------
    def energies(self, slew: float, load: float) -> dict[str, float] | None:
        """clk_rise, clk_fall, q_rise, q_fall in J by the energy convention (module
        docstring of plexbit.signoff.libtruth), or None without a leakage figure."""
        d = TIMING_D
        states = sorted({(1, d[k], d[k]) for k in Q_STAY_EDGES + (Q_RISE_EDGE, Q_FALL_EDGE)} |
                        {(0, d[k], d[k]) for k in D_SAME_FALLS})
        found = self.runner.parallel([lambda s=s: self.leakage(*s) for s in states] +
                                     [lambda: self.timing(slew, load)])
        tp = found.pop()
        if any(f is None for f in found):
            return None
        leak = {s: sum(f.values()) for s, f in zip(states, found)}
        net = lambda e, clk, k: e[0] - leak[(clk, d[k], d[k])] * e[1]  # noqa: E731
        clk_rise = sum(net(tp.rise_energy[k], 1, k) for k in Q_STAY_EDGES) / len(Q_STAY_EDGES)
        clk_fall = sum(net(tp.fall_energy[k], 0, k) for k in D_SAME_FALLS) / len(D_SAME_FALLS)
        # the output that rises (Q, or QB when Q falls) draws load * VDDH^2 from VDDH
        charge = load * self.vout ** 2
        return {"clk_rise": clk_rise, "clk_fall": clk_fall,
                "q_rise": net(tp.rise_energy[Q_RISE_EDGE], 1, Q_RISE_EDGE) - clk_rise - charge,
                "q_fall": net(tp.rise_energy[Q_FALL_EDGE], 1, Q_FALL_EDGE) - clk_rise - charge}

    # --- leakage (check 5) ---------------------------------------------------------------
    def leakage(self, clk: int, d: int, q: int) -> dict[str, float] | None:
        """W per power pin in a parked state, or None when the clocking did not reach it."""
        return self.once(("leak", self.ident, clk, d, q), 1, lambda: self._leakage(clk, d, q))

    def _leakage(self, clk: int, d: int, q: int) -> dict[str, float] | None:
        # three edges load q; D then moves to d while CLK is high (the latch is shut)
        clock = Clock(CAP_LOW, HIGH, DATA_RAMP, DATA_RAMP, WARMUP, park_low=(clk == 0))
        d_ramps = []
        if d != q:
            d_ramps.append(Ramp(clock.rise_at(WARMUP - 1) + 2e-9, d == 1, DATA_RAMP,
                                self.th.in_rise if d else self.th.in_fall))
        parked = clock.fall_at(WARMUP) + 1e-9
        stim = Stimulus(f"leakage CLK={clk} D={d} Q={q}", pwl(self.vin, True, clock.ramps(self.th)),
                        pwl(self.vin, q == 1, d_ramps), 0.0, parked + LEAK_PARK, TMAX_PARKED)
        w = self.runner.wave(self.sim, stim)
        end = stim.tstop
        start = end - LEAK_TAIL * LEAK_PARK
        if (w.at("q", end) > self.vout / 2) != bool(q) or (w.at("qb", end) > self.vout / 2) == bool(q):
            return None
        return {pin: -v * w.mean(w[f"i_{pin}"], start, end) for pin, v in supplies(self.sim).items()}

    # --- pin capacitance (check 4) ---------------------------------------------------------
    def capacitance(self) -> dict[tuple[str, str], float]:
        """(pin, "rise"|"fall") -> F: charge the driving source gives (takes back) over a
        ramp and CAP_SETTLE after it, less its DC current, over the pin's supply."""
        return self.once(("cap", self.ident), 1, self._capacitance)

    def _capacitance(self) -> dict[tuple[str, str], float]:
        # D = 0 is loaded (Q = 0); CLK falls (CLK fall, D = Q = 0); D rises and falls while
        # CLK is low (latch transparent); CLK rises with D = Q = 0.
        clock = Clock(CAP_LOW, HIGH, CAP_RAMP, CAP_RAMP, WARMUP + 1)
        t_fall = clock.fall_at(WARMUP)
        t_d_up, t_d_down = t_fall + 6e-9, t_fall + 13e-9
        t_rise = clock.rise_at(WARMUP)
        d = [Ramp(t_d_up, True, CAP_RAMP, 0.5), Ramp(t_d_down, False, CAP_RAMP, 0.5)]
        stim = Stimulus("capacitance", pwl(self.vin, True, clock.ramps(Thresholds(*[0.5] * 8, 1.0))),
                        pwl(self.vin, False, d), 0.0, t_rise + CAP_RAMP + CAP_SETTLE + 1e-9)
        w = self.runner.wave(self.sim, stim)
        c = self.sim.cell

        def charge(col: str, mid: float) -> float:
            a, b = mid - CAP_RAMP / 2, mid + CAP_RAMP / 2 + CAP_SETTLE
            base = w.mean(w[col], a - 1.5e-9, a - 0.5e-9)
            return -(w.integral(w[col], a, b) - base * (b - a))   # into the pin

        v = self.vin
        return {(c.data, "rise"): charge("i_d", t_d_up) / v, (c.data, "fall"): -charge("i_d", t_d_down) / v,
                (c.clock, "rise"): charge("i_clk", t_rise) / v, (c.clock, "fall"): -charge("i_clk", t_fall) / v}
