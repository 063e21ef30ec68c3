"""The latch bench's measurements: enable trains (enable->Q arcs, window energies,
behaviour), data runs with the enable held (data->Q arcs and energies), parked states
(leakage) and single-pin ramps (capacitance).  All values in SI units.

Every run starts from ngspice's own DC point with the enable high (the latch
transparent, Q = data): a DICE-like static cell holds no history but its bit, which
that point sets.  Enable trains: low LOW, high HIGH (the README's pulse train); data
changes DATA_LEAD before the rise that writes it.
"""
from __future__ import annotations

import dataclasses

from plexbit.signoff.libtruth.bench import Arc, measure_arc, supply_power
from plexbit.signoff.libtruth.latch_stimulus import LatchStimulus, latch_supplies, signal_volts
from plexbit.signoff.libtruth.measure import Wave
from plexbit.signoff.libtruth.runner import Runner
from plexbit.signoff.libtruth.stimulus import (
    DATA_RAMP, FIRST_FALL, TMAX_PARKED, Clock, Ramp, Sim, Thresholds, data_ramps, pwl)

HIGH, LOW = 10e-9, 20e-9   # enable pulses: 10 ns high, 20 ns low
# data per enable pulse (TRAIN[0] is also the DC value): pulse 2 writes a 1 (Q rises),
# pulse 5 a 0 (Q falls); pulses 3 and 6 write nothing and no data change follows them
# before the next pulse, so both their windows are clean of data energy
TRAIN = (0, 0, 1, 1, 1, 0, 0, 0)
Q_RISE, Q_FALL = 2, 5
STAYS = (3, 6)
ENERGY_LEAD = 0.2e-9       # windows start this much plus half the ramp before a 50 % point
DATA_START = 10e-9         # data runs: the enable high from the DC point; data moves here,
DATA_GAP = 12e-9           # back this much later,
DATA_WINDOW = 10e-9        # and a data window ends this long after data's 50 % point
# Parked time of a leakage run: the storage nodes are all driven (no floating bias node),
# so the supply current settles within microseconds; the last 10 % of 20 us agree with
# 2 ms runs within 0.1 % in every state at every corner (checked when this was written).
LEAK_PARK = 20e-6
LEAK_TAIL = 0.1
CAP_RAMP = 100e-12         # 0-100 % ramp of the capacitance runs
CAP_SETTLE = 1e-9          # charge is counted this long after the ramp
CAP_STEP = 7e-9            # one pin event every CAP_STEP


@dataclasses.dataclass(frozen=True)
class EnablePoint:
    arcs: dict                 # (pin, "rise"|"fall") -> Arc, from the enable rise (input threshold)
    rise_energy: dict          # pulse -> (J from the supplies in its rise window, s long)
    fall_energy: dict          # pulse -> (J, s) of the fall window after it
    follows: bool              # after every pulse Q = data, QB = !Q (False: Q = !data)
    inverts: bool
    holds_low: bool            # Q never crossed 50 % while the enable was low


@dataclasses.dataclass(frozen=True)
class DataPoint:
    arcs: dict                 # (pin, "rise"|"fall") -> Arc, from data's input-threshold crossing
    senses: dict               # pin -> "positive_unate" | "negative_unate" | None
    energy: dict               # data rising (bool) -> (J, s) of its window


class LatchBench:
    """One corner and one set of file thresholds."""

    def __init__(self, runner: Runner, sim: Sim, th: Thresholds):
        self.runner, self.sim, self.th = runner, sim, th
        self.v = signal_volts(sim)
        self.ident = (sim, th)

    def once(self, key: tuple, runs: int, compute):
        def first():
            self.runner.expect(self.sim, runs)
            return compute()
        return self.runner.memo.get(key, first)

    def wave(self, label: str, enable, data, load: float, tstop: float, data_bar=None,
             tmax: float | None = None) -> Wave:
        extra = {} if tmax is None else {"tmax": tmax}
        stim = LatchStimulus(label, enable, data, data_bar, load, tstop, **extra)
        return self.runner.wave(self.sim, stim)

    def ramp(self, at: float, rising: bool, full: float) -> Ramp:
        return Ramp(at, rising, full, self.th.in_rise if rising else self.th.in_fall)

    def cross(self, w: Wave, col: str, at: float, rising: bool, full: float) -> float:
        """The input threshold crossing of a ramp placed at `at`."""
        level = (self.th.in_rise if rising else self.th.in_fall) * self.v
        t = w.first_crossing(col, level, rising, at - full, at + full)
        if t is None:
            raise RuntimeError(f"{col} ramp at {at * 1e9:.3f} ns not found")
        return t

    def arc(self, w: Wave, col: str, rising: bool, t_in: float, t_end: float) -> Arc | None:
        # a fast output may leave its low slew threshold before the input's 50 % point
        return measure_arc(w, col, rising, t_in, t_end, self.th, self.v, slew_from=1e-9)

    def power(self, w: Wave):
        return supply_power(w, latch_supplies(self.sim))

    # --- enable trains: enable->Q arcs, enable and Q energies, behaviour -------------------
    def enable_point(self, slew: float, load: float) -> EnablePoint:
        return self.once(("enable", self.ident, slew, load), 1, lambda: self._enable(slew, load))

    def _enable(self, slew: float, load: float) -> EnablePoint:
        th, n, c = self.th, len(TRAIN), self.sim.cell
        clock = Clock(LOW, HIGH, th.full_ramp(slew, True), th.full_ramp(slew, False), n, park_low=True)
        w = self.wave(f"enable slew {slew * 1e9:g}ns load {load * 1e15:g}fF",
                      pwl(self.v, True, clock.ramps(th)), pwl(self.v, TRAIN[0] == 1, data_ramps(TRAIN, clock, th)),
                      load, clock.fall_at(n) + 1e-9)
        t_rise = [self.cross(w, "enable", clock.rise_at(k), True, clock.rise) for k in range(n)]
        ends = [clock.fall_at(k + 1) for k in range(n)]       # end of each high phase
        arcs = {}
        for k, q_rises in ((Q_RISE, True), (Q_FALL, False)):
            for pin, col, rising in ((c.q, "q", q_rises), (c.qb, "qb", not q_rises)):
                arcs[(pin, "rise" if rising else "fall")] = self.arc(w, col, rising, t_rise[k], ends[k])
        p = self.power(w)
        lead = ENERGY_LEAD + clock.rise / 2
        r50 = [w.first_crossing("enable", self.v / 2, True, clock.rise_at(k) - clock.rise) for k in range(n)]
        f50 = [w.first_crossing("enable", self.v / 2, False, clock.fall_at(k) - clock.fall) for k in range(n + 1)]
        window = lambda a, b: (w.integral(p, a - lead, b - lead), b - a)  # noqa: E731
        rise_e = {k: window(r50[k], f50[k + 1]) for k in range(n)}
        fall_e = {k: window(f50[k + 1], r50[k + 1]) for k in range(n - 1)}
        half = self.v / 2
        q = [w.at("q", e - 0.05e-9) > half for e in ends]
        qb = [w.at("qb", e - 0.05e-9) > half for e in ends]
        pulses = range(1, n)
        follows = all(q[k] == bool(TRAIN[k]) and qb[k] != q[k] for k in pulses)
        inverts = all(q[k] != bool(TRAIN[k]) and qb[k] != q[k] for k in pulses)
        holds = not any(w.crossings(col, half, r, ends[k] + clock.fall, clock.rise_at(k + 1))
                        for k in range(n - 1) for col in ("q", "qb") for r in (True, False))
        return EnablePoint(arcs, rise_e, fall_e, follows, inverts, holds)

    # --- data runs (the enable held high): data->Q arcs and energies ------------------------
    def data_point(self, slew: float, load: float) -> DataPoint:
        return self.once(("data", self.ident, slew, load), 1, lambda: self._data(slew, load))

    def _data(self, slew: float, load: float) -> DataPoint:
        th, c = self.th, self.sim.cell
        up, down = th.full_ramp(slew, True), th.full_ramp(slew, False)
        t_up, t_down = DATA_START, DATA_START + DATA_GAP
        end = t_down + DATA_WINDOW + 0.5e-9
        w = self.wave(f"data slew {slew * 1e9:g}ns load {load * 1e15:g}fF", pwl(self.v, True, []),
                      pwl(self.v, False, [self.ramp(t_up, True, up), self.ramp(t_down, False, down)]), load, end)
        ins = ((self.cross(w, "data", t_up, True, up), t_down - down, True),
               (self.cross(w, "data", t_down, False, down), end, False))
        half, arcs, senses = self.v / 2, {}, {}
        for pin, col in ((c.q, "q"), (c.qb, "qb")):
            moves = []
            for t_in, t_end, data_rises in ins:
                ups = w.crossings(col, half, True, t_in - 1e-9, t_end)
                downs = w.crossings(col, half, False, t_in - 1e-9, t_end)
                if len(ups) + len(downs) != 1:
                    moves.append(None)      # no move, or a glitch: no arc
                    continue
                rising = bool(ups)
                arcs[(pin, "rise" if rising else "fall")] = self.arc(w, col, rising, t_in, t_end)
                moves.append(rising == data_rises)
            same = set(moves)
            senses[pin] = ("positive_unate" if same == {True} else
                           "negative_unate" if same == {False} else None)
        p = self.power(w)
        energy = {}
        for (t_in, _, rises), full in zip(ins, (up, down)):
            t50 = w.first_crossing("data", self.v / 2, rises, t_in - full)
            a, b = t50 - ENERGY_LEAD - full / 2, t50 + DATA_WINDOW
            energy[rises] = (w.integral(p, a, b), b - a)
        return DataPoint(arcs, senses, energy)

    # --- leakage ---------------------------------------------------------------------------
    def leakage(self, en: int, d: int, q: int) -> dict[str, float] | None:
        """W per power pin in a parked (enable, data, Q) state; None when it cannot be parked
        (enable high with data != Q) or the run did not reach it."""
        if en == 1 and d != q:
            return None
        return self.once(("leak", self.ident, en, d, q), 1, lambda: self._leakage(en, d, q))

    def _leakage(self, en: int, d: int, q: int) -> dict[str, float] | None:
        # the DC point writes q (enable high, data = q); the enable falls, then data moves
        enable = [] if en else [self.ramp(FIRST_FALL, False, DATA_RAMP)]
        data = [] if d == q else [self.ramp(FIRST_FALL + 3e-9, d == 1, DATA_RAMP)]
        parked = FIRST_FALL + 4e-9
        w = self.wave(f"leakage EN={en} D={d} Q={q}", pwl(self.v, True, enable), pwl(self.v, q == 1, data),
                      0.0, parked + LEAK_PARK, tmax=TMAX_PARKED)
        end = parked + LEAK_PARK
        start = end - LEAK_TAIL * LEAK_PARK
        if (w.at("q", end) > self.v / 2) != bool(q) or (w.at("qb", end) > self.v / 2) == bool(q):
            return None
        return {pin: -volts * w.mean(w[f"i_{pin}"], start, end) for pin, volts in latch_supplies(self.sim).items()}

    # --- pin capacitance -------------------------------------------------------------------
    def capacitance(self) -> dict[tuple[str, str], float]:
        """(pin, "rise"|"fall") -> F: the charge the driving source gives (takes back) over
        its ramp and CAP_SETTLE after, less its DC current, over the signal supply."""
        return self.once(("cap", self.ident), 1, self._capacitance)

    def _capacitance(self) -> dict[tuple[str, str], float]:
        # DC: enable high, data 0 (Q = 0); the enable falls; data rises and falls alone,
        # then data_bar falls and rises alone (the latch shut, Q = 0); the enable rises and
        # falls with data = Q = 0 (no write)
        c, half = self.sim.cell, 0.5
        t = [4e-9 + k * CAP_STEP for k in range(7)]
        r = lambda at, up: Ramp(at, up, CAP_RAMP, half)  # noqa: E731
        enable = [r(t[0], False), r(t[5], True), r(t[6], False)]
        data = [r(t[1], True), r(t[2], False)]
        bar = pwl(self.v, True, [r(t[3], False), r(t[4], True)]) if c.data_bar else None
        w = self.wave("capacitance", pwl(self.v, True, enable), pwl(self.v, False, data), 0.0,
                      t[6] + CAP_RAMP + CAP_SETTLE + 1e-9, data_bar=bar)

        def charge(col: str, mid: float) -> float:
            a, b = mid - CAP_RAMP / 2, mid + CAP_RAMP / 2 + CAP_SETTLE
            base = w.mean(w[col], a - 1.5e-9, a - 0.5e-9)
            return -(w.integral(w[col], a, b) - base * (b - a)) / self.v   # into the pin

        out = {(c.data, "rise"): charge("i_data", t[1]), (c.data, "fall"): -charge("i_data", t[2]),
               (c.enable, "rise"): charge("i_enable", t[5]), (c.enable, "fall"): -charge("i_enable", t[6])}
        if c.data_bar:
            out[(c.data_bar, "fall")] = -charge("i_data_bar", t[3])
            out[(c.data_bar, "rise")] = charge("i_data_bar", t[4])
        return out
