"""The latch bench's bisections: setup and hold to the enable's closing (falling) edge,
and the enable's min_pulse_width_high.  Every trial is a run of its own from the DC
point (the enable high, Q = data).  Definitions: docs of plexbit.signoff.libtruth."""
from __future__ import annotations

import math

from plexbit.signoff.libtruth.latch_bench import HIGH, LOW, LatchBench
from plexbit.signoff.libtruth.search import (
    CONSTRAINT_STEPS, CONSTRAINT_WINDOW, PULSE_STEPS, PUSHOUT, Search, bisect)
from plexbit.signoff.libtruth.stimulus import DATA_LEAD, Clock, pwl

CLOSE = 8e-9               # the enable's falling 50 % point in a constraint trial
HOLD_LEAD = 5e-9           # hold trials: data takes the captured value this long before it
SETTLE = 10e-9             # Q must hold the captured value this long after the event
HOLD_HI, HOLD_LO = 0.9, 0.1   # ... beyond these fractions of the supply


def _holds(b: LatchBench, w, t: float, high: bool) -> bool:
    q = w.at("q", t)
    return q >= HOLD_HI * b.v if high else q <= HOLD_LO * b.v


# --- setup_falling and hold_falling --------------------------------------------------------
def _setup_trial(b: LatchBench, rise: bool, t: float, d_slew: float, en_slew: float,
                 load: float) -> tuple[float | None, bool]:
    """Data moves to the new value (rises if `rise`) t before the enable's falling 50 %
    point -> (data-to-Q delay of Q's move to it, or None; Q holds it SETTLE after)."""
    th = b.th
    d_full, en_full = th.full_ramp(d_slew, rise), th.full_ramp(en_slew, False)
    end = CLOSE + SETTLE
    w = b.wave(f"setup {'rise' if rise else 'fall'} D {d_slew * 1e9:g}ns EN {en_slew * 1e9:g}ns "
               f"t {t * 1e12:.1f}ps", pwl(b.v, True, [b.ramp(CLOSE, False, en_full)]),
               pwl(b.v, not rise, [b.ramp(CLOSE - t, rise, d_full)]), load, end + 0.2e-9)
    t_d = b.cross(w, "data", CLOSE - t, rise, d_full)
    start = CLOSE - t - d_full
    was_old = (w.at("q", start) > b.v / 2) != rise
    tq = w.first_crossing("q", (th.out_rise if rise else th.out_fall) * b.v, rise, start, end)
    return (tq - t_d if tq is not None and was_old else None), _holds(b, w, end, rise)


def _hold_passes(b: LatchBench, rise: bool, t: float, d_slew: float, en_slew: float, load: float) -> bool:
    """Data takes the captured value HOLD_LEAD before the enable's falling 50 % point and
    returns (rises if `rise`) t after it: Q must not cross 50 % after the enable's fall
    and must hold the captured value SETTLE after the return."""
    th = b.th
    captured_high = not rise
    back, away = th.full_ramp(d_slew, rise), th.full_ramp(d_slew, not rise)
    en_full = th.full_ramp(en_slew, False)
    end = CLOSE + t + SETTLE
    w = b.wave(f"hold {'rise' if rise else 'fall'} D {d_slew * 1e9:g}ns EN {en_slew * 1e9:g}ns "
               f"t {t * 1e12:.1f}ps", pwl(b.v, True, [b.ramp(CLOSE, False, en_full)]),
               pwl(b.v, rise, [b.ramp(CLOSE - HOLD_LEAD, not rise, away), b.ramp(CLOSE + t, rise, back)]),
               load, end + 0.2e-9)
    t_close = b.cross(w, "enable", CLOSE, False, en_full)
    moved = w.crossings("q", b.v / 2, True, t_close, end) + w.crossings("q", b.v / 2, False, t_close, end)
    return not moved and _holds(b, w, end, captured_high)


def setup_reference(b: LatchBench, rise: bool, d_slew: float, en_slew: float, load: float) -> float:
    """The data-to-Q delay with data changing DATA_LEAD before the enable falls."""
    def compute():
        delay, holds = _setup_trial(b, rise, DATA_LEAD, d_slew, en_slew, load)
        if delay is None or not holds:
            raise RuntimeError(f"{b.sim.corner}: data {DATA_LEAD * 1e9:g} ns before the "
                               "enable's fall was not written")
        return delay
    return b.once(("lsetup_ref", b.ident, rise, d_slew, en_slew, load), 1, compute)


def constraint(b: LatchBench, kind: str, rise: bool, d_slew: float, en_slew: float, load: float) -> Search:
    """The smallest passing offset (setup: data before the enable's fall; hold: after)."""
    def compute():
        if kind == "setup":
            ref = setup_reference(b, rise, d_slew, en_slew, load)

            def passes(t):
                delay, holds = _setup_trial(b, rise, t, d_slew, en_slew, load)
                return delay is not None and delay <= PUSHOUT * ref and holds
        else:
            passes = lambda t: _hold_passes(b, rise, t, d_slew, en_slew, load)  # noqa: E731
        return bisect(passes, *CONSTRAINT_WINDOW, CONSTRAINT_STEPS)
    return b.once(("lconstraint", b.ident, kind, rise, d_slew, en_slew, load), CONSTRAINT_STEPS + 2, compute)


# --- min_pulse_width_high ------------------------------------------------------------------
def _pulses(b: LatchBench, high: float, slew: float, load: float) -> tuple[bool, float | None, float | None]:
    """Two enable pulses `high` long (50 % to 50 %), the first writing a 1 and the second a
    0 (data set DATA_LEAD before each rise) -> (both written: Q beyond HOLD_HI / HOLD_LO
    SETTLE after the pulse, enable-rise-to-Q delay of the 1, of the 0)."""
    th = b.th
    clock = Clock(LOW, high, th.full_ramp(slew, True), th.full_ramp(slew, False), 2, park_low=True)
    data = [b.ramp(clock.rise_at(k) - DATA_LEAD, k == 0, 100e-12) for k in range(2)]
    end = clock.fall_at(2) + SETTLE
    w = b.wave(f"pulse high {high * 1e9:.4g}ns EN {slew * 1e9:g}ns", pwl(b.v, True, clock.ramps(th)),
               pwl(b.v, False, data), load, end + 0.2e-9)
    delays, ok = [], True
    for k, up in ((0, True), (1, False)):
        t_en = b.cross(w, "enable", clock.rise_at(k), True, clock.rise)
        check = clock.fall_at(k + 1) + SETTLE
        tq = w.first_crossing("q", (th.out_rise if up else th.out_fall) * b.v, up, t_en, check)
        delays.append(None if tq is None else tq - t_en)
        ok = ok and tq is not None and _holds(b, w, check, up)
    return ok, delays[0], delays[1]


def min_pulse_high(b: LatchBench, slew: float, load: float) -> Search:
    """Smallest enable high time whose two pulses write, each within PUSHOUT x the delay of
    a HIGH pulse, by geometric bisection from the pulse's own ramps (a floor: where it
    passes, it is the limit) to HIGH."""
    def compute():
        _, ref_up, ref_down = _pulses(b, HIGH, slew, load)
        if ref_up is None or ref_down is None:
            return Search(None, f"a {HIGH * 1e9:g} ns pulse does not write")

        def passes(u: float) -> bool:
            ok, up, down = _pulses(b, math.exp(u), slew, load)
            return ok and up <= PUSHOUT * ref_up and down <= PUSHOUT * ref_down
        th = b.th
        floor = (1 - th.in_rise) * th.full_ramp(slew, True) + (1 - th.in_fall) * th.full_ramp(slew, False)
        found = bisect(passes, math.log(floor + 1e-12), math.log(HIGH), PULSE_STEPS,
                       lambda u: f"{math.exp(u) * 1e9:.4g} ns", floor_ok=True)
        return Search(None if found.value is None else math.exp(found.value), found.why)
    return b.once(("lpulse", b.ident, slew, load), PULSE_STEPS + 3, compute)
