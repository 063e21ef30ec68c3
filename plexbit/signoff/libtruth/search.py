"""Checks 3 and 7 of the bench: setup and hold by bisection, and the clock pulse-width
limits by geometric bisection over clock trains.  Every trial is a run of its own from
the DC point, with the bench's clock history before the tested edge."""
from __future__ import annotations

import dataclasses
import math

from plexbit.signoff.libtruth.bench import HIGH, WARMUP, Bench
from plexbit.signoff.libtruth.measure import Wave
from plexbit.signoff.libtruth.stimulus import DATA_LEAD, DATA_RAMP, Ramp, Stimulus, data_ramps, pwl

CONSTRAINT_WINDOW = (-3e-9, 5e-9)   # searched D-to-CLK offset
CONSTRAINT_STEPS = 12               # 8 ns / 2**12 = 1.95 ps resolution
PUSHOUT = 1.10             # a passing trial's CLK->Q delay is at most this x the settled one
PULSE_EDGES = 8            # rising edges in a pulse-width train (the search asks for >= 6)
PULSE_REF_LOW = 40e-9      # the relaxed clock the pulse-width trains are compared with
PULSE_MAX = 40e-9          # pulse-width search window top
PULSE_MIN = 50e-12         # ... bottom (plus the CLK ramps, so a pulse is a pulse)
PULSE_STEPS = 10           # geometric bisection: (window ratio) ** (1 / 2**10), < 1 %
PULSE_DELAY_TOL = 0.05     # last Q delays within 5 % of the relaxed clock's
PULSE_LEAD_MIN = 0.1e-9    # D changes the file's largest setup time (at least this) before
                           # each edge of a pulse train: a late D change disturbs a precharge
                           # still under way, so a legal low time must leave room for it


@dataclasses.dataclass(frozen=True)
class Search:
    """A bisection's answer: the smallest passing value, or why there is none."""
    value: float | None
    why: str = ""


# --- setup and hold (check 3) ----------------------------------------
def _trial(b: Bench, kind: str, rise: bool, t: float, d_slew: float, clk_slew: float,
           load: float) -> tuple[float | None, bool]:
    """One constraint trial at the WARMUP-th edge -> (CLK->Q delay toward the value that
    must be captured, or None; whether Q still holds it at the end).

    setup: D moves (rises if `rise`) `t` before the edge and must be captured.
    hold:  D moves to the opposite value well before the edge, then back (rises if
           `rise`) `t` after it; the opposite value must be captured."""
    captured = int(rise) if kind == "setup" else int(not rise)
    before = 1 - captured
    clock = b.clock(clk_slew, WARMUP + 1)
    edge = clock.rise_at(WARMUP)
    th = b.th
    d_rise, d_fall = th.full_ramp(d_slew, True), th.full_ramp(d_slew, False)
    ramp = lambda at, up: Ramp(at, up, d_rise if up else d_fall, th.in_rise if up else th.in_fall)  # noqa: E731
    warm = (before, 1 - before, before)
    d = data_ramps(warm, clock, th, d_rise, d_fall)
    if kind == "setup":
        d.append(ramp(edge - t, rise))
    else:
        d.append(ramp(edge + min(-DATA_LEAD, t - 2e-9), not rise))
        d.append(ramp(edge + t, rise))
    end = edge + HIGH - 0.5e-9
    stim = Stimulus(f"constraint {kind} {'rise' if rise else 'fall'} D {d_slew * 1e9:g}ns "
                    f"CLK {clk_slew * 1e9:g}ns t {t * 1e12:.1f}ps low {b.low * 1e9:g}ns",
                    pwl(b.vin, True, clock.ramps(th)), pwl(b.vin, warm[0] == 1, d), load, end)
    w = b.runner.wave(b.sim, stim)
    t_clk = b.clk_cross(w, clock, WARMUP)
    up = captured == 1
    was_before = (w.at("q", t_clk) > b.vout / 2) == bool(before)
    level = (th.out_rise if up else th.out_fall) * b.vout
    tq = w.first_crossing("q", level, up, t_clk, end)
    q_end = w.at("q", end)
    holds = q_end >= th.slew_hi_rise * b.vout if up else q_end <= th.slew_lo_fall * b.vout
    return (tq - t_clk if (tq is not None and was_before) else None), holds


def settled_delays(b: Bench, d_slew: float, clk_slew: float, load: float) -> tuple[float, float]:
    """(Q rise, Q fall) CLK->Q delays with D settled DATA_LEAD before the edge."""
    def compute():
        out = []
        for rise in (True, False):
            delay, holds = _trial(b, "setup", rise, DATA_LEAD, d_slew, clk_slew, load)
            if delay is None or not holds:
                raise RuntimeError(f"{b.sim.corner}: D settled {DATA_LEAD * 1e9:g} ns before "
                                   "the edge was not captured")
            out.append(delay)
        return tuple(out)
    return b.once(("settled", b.ident, b.low, d_slew, clk_slew, load), 2, compute)


def constraint(b: Bench, kind: str, rise: bool, d_slew: float, clk_slew: float, load: float) -> Search:
    """The smallest passing offset (setup: D before the edge; hold: after it)."""
    key = ("constraint", b.ident, b.low, kind, rise, d_slew, clk_slew, load)
    return b.once(key, CONSTRAINT_STEPS + 2, lambda: _constraint(b, kind, rise, d_slew, clk_slew, load))


def _constraint(b: Bench, kind, rise, d_slew, clk_slew, load) -> Search:
    q_rise, q_fall = settled_delays(b, d_slew, clk_slew, load)
    captured_rises = rise if kind == "setup" else not rise
    ref = q_rise if captured_rises else q_fall

    def passes(t: float) -> bool:
        delay, holds = _trial(b, kind, rise, t, d_slew, clk_slew, load)
        return delay is not None and delay <= PUSHOUT * ref and holds

    return bisect(passes, *CONSTRAINT_WINDOW, CONSTRAINT_STEPS)


# --- clock pulse widths (check 7) ----------------------------------------
def _train(b: Bench, low: float, high: float, slew: float, load: float, lead: float):
    """A train of PULSE_EDGES edges with D alternating, D changing `lead` before each
    edge -> (every edge captured, last Q-rise delay, last Q-fall delay)."""
    clock = b.clock(slew, PULSE_EDGES, low, high, park_low=True)
    values = tuple((k + 1) % 2 for k in range(PULSE_EDGES))      # 1, 0, 1, ...
    d = [Ramp(clock.rise_at(k) - lead, values[k] == 1, DATA_RAMP,
              b.th.in_rise if values[k] else b.th.in_fall)
         for k in range(1, PULSE_EDGES)]
    end = clock.fall_at(PULSE_EDGES) + 6e-9
    stim = Stimulus(f"pulse train low {low * 1e9:.4g}ns high {high * 1e9:.4g}ns CLK {slew * 1e9:g}ns",
                    pwl(b.vin, True, clock.ramps(b.th)), pwl(b.vin, True, d), load, end)
    w = b.runner.wave(b.sim, stim)
    t_clk = [b.clk_cross(w, clock, k) for k in range(PULSE_EDGES)]
    q = _responses(b, w, "q", values, t_clk, end)
    qb = _responses(b, w, "qb", tuple(1 - v for v in values), t_clk, end)
    if q is None or qb is None:
        return False, None, None
    last = {values[k] == 1: q[k] for k in range(1, PULSE_EDGES)}   # the last of each way
    return True, last[True], last[False]


def _responses(b: Bench, w: Wave, pin: str, values: tuple[int, ...], t_clk: list[float],
               end: float) -> list[float] | None:
    """Per edge, the delay of the pin's one 50 % crossing toward values[k] (a short
    period may put it after the next edge, so crossings are matched in order), or
    None if the pin did anything else: a missed edge, a glitch, a wrong end value."""
    half = b.vout / 2
    events = sorted([(t, True) for t in w.crossings(pin, half, True, t_clk[0], end)] +
                    [(t, False) for t in w.crossings(pin, half, False, t_clk[0], end)])
    first = 0 if (w.at(pin, t_clk[0]) > half) != bool(values[0]) else 1   # edge 0 may not move it
    want = [values[k] == 1 for k in range(first, len(values))]
    if [up for _, up in events] != want or (w.at(pin, end) > half) != bool(values[-1]):
        return None
    delays = [None] * first + [t - t_clk[k] for (t, _), k in zip(events, range(first, len(values)))]
    return None if any(d is not None and d <= 0 for d in delays) else delays


def _train_passes(b: Bench, low: float, high: float, slew: float, load: float, lead: float) -> bool:
    ok, rise, fall = _train(b, low, high, slew, load, lead)
    _, ref_rise, ref_fall = _train(b, PULSE_REF_LOW, HIGH, slew, load, lead)
    return ok and None not in (rise, fall, ref_rise, ref_fall) and \
        abs(rise - ref_rise) <= PULSE_DELAY_TOL * ref_rise and \
        abs(fall - ref_fall) <= PULSE_DELAY_TOL * ref_fall


def min_pulse(b: Bench, which: str, slew: float, load: float, lead: float) -> Search:
    """Smallest CLK low (which="low", high HIGH) or high (which="high", low
    PULSE_REF_LOW) time whose trains pass, by geometric bisection; D changes `lead`
    before each edge."""
    def compute():
        ramp = ramp_span(b, slew)
        if which == "low":
            passes = lambda x: _train_passes(b, x, HIGH, slew, load, lead)  # noqa: E731
        else:
            passes = lambda x: _train_passes(b, PULSE_REF_LOW, x, slew, load, lead)  # noqa: E731
        found = bisect(lambda u: passes(math.exp(u)), math.log(PULSE_MIN + ramp),
                       math.log(PULSE_MAX), PULSE_STEPS, lambda u: f"{math.exp(u) * 1e9:.4g} ns",
                       floor_ok=True)
        return Search(None if found.value is None else math.exp(found.value), found.why)
    return b.once(("pulse", b.ident, which, slew, load, lead), PULSE_STEPS + 3, compute)


def ramp_span(b: Bench, slew: float) -> float:
    """The part of a CLK pulse (measured at the input thresholds) that its two ramps
    take: below it, the ramps of a pulse overlap (the larger of a low and a high pulse)."""
    th, rise, fall = b.th, b.th.full_ramp(slew, True), b.th.full_ramp(slew, False)
    return max(fall * th.in_fall + rise * th.in_rise, rise * (1 - th.in_rise) + fall * (1 - th.in_fall))


def train_captures(b: Bench, low: float, high: float, slew: float, load: float, lead: float) -> bool:
    """Whether a train at this low and high time captures every edge (min_period)."""
    return b.once(("train", b.ident, low, high, slew, load, lead), 1,
                  lambda: _train(b, low, high, slew, load, lead)[0])


def bisect(passes, lo: float, hi: float, steps: int, show=lambda x: f"{x * 1e9:.4g} ns",
           floor_ok: bool = False) -> Search:
    """Smallest passing x in [lo, hi] to (hi - lo) / 2**steps, for a pass that holds from
    some x on.  Both window ends are tried first: a window that does not bracket the
    answer gives no value (an error, never a pass) -- unless lo is a true floor
    (floor_ok: nothing below it can be drawn), which is then the answer."""
    if not passes(hi):
        return Search(None, f"fails even at the window's top ({show(hi)}): no bracket")
    if passes(lo):
        if floor_ok:
            return Search(lo)
        return Search(None, f"passes already at the window's bottom ({show(lo)}): no bracket")
    for _ in range(steps):
        mid = (lo + hi) / 2
        if passes(mid):
            hi = mid
        else:
            lo = mid
    return Search(hi)
