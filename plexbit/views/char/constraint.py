"""Setup and hold constraints: the smallest offset of the constrained pin's edge from
the related pin's edge at which the cell still does what it should, per (constrained
transition, related transition) point of the table.

The kind gives the trial (its scenario at an offset, or the nominal one with the
constrained pin far from the edge), the measurements and the judge: pass when the
output takes its new value no later than PUSHOUT x the nominal delay and keeps it
(margin: how much earlier or later), or the kind's own pass rule (margin None).

One search per table point (search.smallest_passing: the grid of a bisection of the
kind's CONSTRAINT_STEPS over its CONSTRAINT_WINDOW, found in fewer trials).  The points
of one (type, constrained edge) are searched in a chain, each opening with its
neighbour's answer as the guess.  Every trial of one (type, edge, related transition)
runs in one ngspice session on one copy of the cell: a kind whose trials share a quiet
start point restarts the copy from a snapshot there (one history run per chain), so
a trial simulates only the stretch around the edges.
"""
from __future__ import annotations

import math

from plexbit.views.char import simulation
from plexbit.views.char.search import smallest_passing
from plexbit.views.char.stimuli import CharError, Deck, Inst

PUSHOUT = 1.10       # a pass may be at most 10 % slower than nominal
FAR = 0.5            # a pass with less than half the pushout used is far from the answer


def log_margin(ratio: float, limit: float) -> float:
    """The margin of a delay ratio (delay / its reference) against a pushout limit, as the
    search steps on it: log((ratio - 1) / (limit - 1)), zero at the limit, negative inside.
    Near the edge a delay grows about exponentially as the input comes later, so in this
    measure the margin runs about straight and a line through two trials lands near the
    answer (a ratio at or under 1 counts as a pushout of 1e-4 of the limit's)."""
    return math.log(max(ratio - 1, 1e-4 * (limit - 1)) / (limit - 1))


def pushout_verdict(delay_s: float | None, nominal: float | None, pushout: float = PUSHOUT):
    """(passes, margin, delay ns) of a trial whose output took its new value after
    delay_s seconds (None: it did not): pass when no later than pushout x nominal (ns);
    the nominal trial itself (nominal None) passes with no margin."""
    if delay_s is None:
        return False, None, None
    d = delay_s * 1e9
    if nominal is None:
        return True, None, d
    return d <= pushout * nominal, log_margin(d / nominal, pushout), d


# (type, constrained pin edge rising?) of every table: one chain each
CHAINS = [(ctype, d_rise) for ctype in ("setup", "hold") for d_rise in (True, False)]


def _order(slews) -> list[tuple[float, float]]:
    """(constrained slew, related slew) in a snake order: neighbours one step apart."""
    out = []
    for i, ds in enumerate(slews):
        row = list(slews) if i % 2 == 0 else list(reversed(slews))
        out += [(ds, cs) for cs in row]
    return out


def run_chain(job, kind, ctype: str, d_rise: bool, slews) -> dict:
    """{(constrained slew, related slew): constraint ns} of one table."""
    pairs = _order(slews)
    edge = "rise" if d_rise else "fall"
    run = f"{ctype}_{edge}"
    root = job.path(run)
    num = kind.NUMERICS["constraint"]
    # where each related slew's trials restart: a snapshot of one history run
    starts = {}
    probe = {cs: kind.constraint_scenario(job, ctype, d_rise, slews[0], cs, None) for cs in slews}
    if all(sc.quiet for sc in probe.values()):
        hist = Deck(job, [Inst(probe[cs].waves, kind.PIN_LOAD, probe[cs].holds) for cs in slews])
        for k, cs in enumerate(slews):
            hist.snapshot(k, probe[cs].quiet[0])
        m = simulation.run(hist, root, "history.sp", kind.NUMERICS["history"],
                           max(sc.quiet[0] for sc in probe.values()) + 0.1)
        starts = {cs: hist.snapshot_from(m, k, probe[cs].quiet[0]) for k, cs in enumerate(slews)}
    out = {}
    sessions: dict = {}
    try:
        nominal, slope = {}, None
        for ds, cs in pairs:
            skey = cs if starts else None       # one start state per session
            if skey not in sessions:
                sc = probe[cs]
                holds = starts.get(cs, sc.holds)
                t0 = sc.quiet[0] if starts else 0.0
                deck = Deck(job, [Inst(sc.waves, kind.PIN_LOAD, holds)], t0=t0, pwl=True)
                sessions[skey] = (simulation.Session(deck, root / (f"c{cs:g}" if starts else "trials"), num),
                                  holds, t0)
            session, holds, t0 = sessions[skey]

            def trial(offset, ds=ds, cs=cs):
                sc = kind.constraint_scenario(job, ctype, d_rise, ds, cs, offset)
                d = Deck(job, [Inst(sc.waves, kind.PIN_LOAD, holds)], t0=t0)
                kind.constraint_meas(d, 0, sc)
                m = session.trial({d.source(0, p): w for p, w in sc.waves.items()}, d.meas, sc.end)
                nom = nominal.get(kind.nominal_point(ds, cs, slews)[0])
                return kind.constraint_judge(job, ctype, sc, m, 0, nom, PUSHOUT)

            key, (nds, ncs) = kind.nominal_point(ds, cs, slews)
            if kind.HAS_NOMINAL[ctype] and key not in nominal:
                ok, _, dly = trial(None, nds, ncs)
                if not ok or dly is None:
                    raise CharError(f"{job.cell} {job.corner} {run} d{nds:g} c{ncs:g}: the output does not take "
                                    f"its new value even with the input far from the edge (see {root})")
                nominal[key] = dly
            lo, hi = kind.CONSTRAINT_WINDOW
            f = smallest_passing(lambda x: trial(x)[:2], lo, hi, kind.CONSTRAINT_STEPS,
                                 f"{job.cell} {job.corner} {run} d{ds:g} c{cs:g}",
                                 guess=_guess(out, ds, cs, slews) if out else kind.CONSTRAINT_GUESS[ctype],
                                 slope=slope, far=math.log(FAR))
            out[(ds, cs)] = f.value
            slope = f.slope or slope
    finally:
        for s, _, _ in sessions.values():
            s.close()
    return out


def _guess(known: dict, ds: float, cs: float, slews) -> float:
    """The answer at (ds, cs) from the answers found so far (at least one): the
    parallelogram of three known neighbours where there is one, else the line through
    the two nearest known points of the same row or column, else the nearest known point."""
    for a in slews:
        for b in slews:
            if a != ds and b != cs and {(a, cs), (ds, b), (a, b)} <= known.keys():
                return known[(a, cs)] + known[(ds, b)] - known[(a, b)]
    i, j = slews.index(ds), slews.index(cs)
    line = sorted(((abs(slews.index(a) - i), a, v) for (a, b), v in known.items() if b == cs), key=lambda t: t[0])
    line2 = sorted(((abs(slews.index(b) - j), b, v) for (a, b), v in known.items() if a == ds), key=lambda t: t[0])
    for pts, x in ((line, ds), (line2, cs)):
        if len(pts) >= 2:
            (_, x1, v1), (_, x2, v2) = pts[:2]
            return v1 + (v2 - v1) * (x - x1) / (x2 - x1)
    near = sorted((abs(slews.index(a) - i) + abs(slews.index(b) - j), v) for (a, b), v in known.items())
    return near[0][1]
