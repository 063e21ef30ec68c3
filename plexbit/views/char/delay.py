"""Delay and transition tables of a cell's arcs, and the energy of each arc's events.

One arc group (a related input and the outputs it moves) at every (input slew, output
load) point of the tables: one copy of the cell per point, all in the same decks.  The
kind's scenario says what the inputs do, which output moves to measure and which
energy windows to integrate.

  * A scenario without quiet points: every (slew, load) point is one transient of one
    copy from the DC point, at the kind's "timing" numerics, all in one ngspice session
    (the inputs' waves and the loads altered between transients): delays, transitions
    and energies together.
  * A scenario with quiet points (a long history before the measured edges, such as a
    precharge) runs once per slew, up to its last quiet point, at the "history"
    numerics (error-controlled steps), snapshotting the copy at each quiet point (the
    state there does not depend on the load: the outputs sit still).  Then, per slew
    and stretch (a quiet point and its edges), one session restarted from the
    snapshot runs each load twice: its energy windows at the "energy" numerics (error
    control), which also find when each output crossed 80 %; then its edges at the
    "timing" numerics (the step limit delays and transitions need), ending
    SETTLE_MARGIN after that crossing.

Delays: 50 % of the related pin's supply to 50 % of the output's, counted from the
start of the related pin's ramp; transitions 20-80 % of the output's supply.
Energies (pJ): what the copy's supplies deliver in each window (leakage not taken out:
power.py does that with the state's leakage), with the window's length.
"""
from __future__ import annotations

from plexbit.views.char import simulation
from plexbit.views.char.scenario import Scenario
from plexbit.views.char.stimuli import CharError, Deck, Inst, node

SETTLE_MARGIN = 0.1     # ns past a stretch's latest 80 % crossing: where its timing run ends
CROSS_WITHIN = 10.0     # ns after a stretch's last edge: its outputs must have crossed by then


def _timing_meas(deck: Deck, k: int, events) -> None:
    job = deck.job
    for ev in events:
        a, b = node(ev.rel, k), node(ev.out, k)
        deck.delay(f"{ev.tag}_{k}", a, ev.rel_rise, job.swing(ev.rel), b, ev.out_rise, job.swing(ev.out), ev.after)
        deck.slew(f"{ev.tag}_{k}", b, ev.out_rise, job.swing(ev.out), ev.after)


def _timings(m: dict, k: int, events, what: str) -> dict:
    keys = [f"{x}_{ev.tag}_{k}" for ev in events for x in ("d", "s")]
    simulation.need(m, keys, what)
    return {f"{x}_{ev.tag}": m[f"{x}_{ev.tag}_{k}"] * 1e9 for ev in events for x in ("d", "s")}


def measure(job, kind, group: str, slews, loads) -> dict:
    """(slew, load) -> {d_<tag>, s_<tag> (ns), e_<window> (pJ), w_<window> (ns)} of one arc group."""
    scen = {s: kind.arc_scenario(job, group, s) for s in slews}
    points = [(s, c) for s in slews for c in loads]
    run_dir = job.path(f"arcs_{group.lower()}")
    out = {p: {} for p in points}
    if not any(sc.quiet for sc in scen.values()):
        return _from_dc(job, kind, group, scen, points, run_dir, out)
    return _in_stretches(job, kind, group, scen, slews, loads, run_dir, out)


def _from_dc(job, kind, group, scen, points, run_dir, out) -> dict:
    """Every (slew, load) point a transient of one copy from the DC point, in one session
    (the inputs' waves and the loads altered between transients)."""
    holds = {repr(sorted(sc.holds.items())) for sc in scen.values()}
    if len(holds) != 1:
        raise CharError(f"{job.cell}: the {group} scenarios start from different DC points")
    first = scen[points[0][0]]
    deck = Deck(job, [Inst(first.waves, points[0][1], first.holds)], pwl=True)
    with simulation.Session(deck, run_dir, kind.NUMERICS["timing"]) as session:
        for s, c in points:
            sc = scen[s]
            d = Deck(job, [Inst(sc.waves, c, sc.holds)])
            _timing_meas(d, 0, sc.events)
            d.window_meas(0, sc.windows)
            loads = {f"C{p}_0": c * 1e-12 for p in job.cfg.outputs}
            m = session.trial({d.source(0, p): w for p, w in sc.waves.items()}, d.meas, sc.end, loads)
            what = f"{group} arcs slew={s:g} load={c:g}"
            out[(s, c)] |= _timings(m, 0, sc.events, what) | d.window_energies(m, 0, sc.windows, what)
    return out


def _stretches(sc: Scenario) -> list[tuple[float, float, list, list]]:
    """(start, next start, events, windows) of each stretch: from a quiet point to the next."""
    bounds = list(sc.quiet) + [sc.end]
    out = []
    for i, t0 in enumerate(sc.quiet):
        evs = [e for e in sc.events if t0 <= e.t < bounds[i + 1]]
        wins = [w for w in sc.windows if t0 <= w.t1 < bounds[i + 1]]
        if not evs:
            raise CharError(f"a stretch from {t0:g} ns measures no edge")
        if any(w.t2 > bounds[i + 1] for w in wins):
            raise CharError(f"an energy window runs past the next quiet point ({bounds[i + 1]:g} ns)")
        out.append((t0, bounds[i + 1], evs, wins))
    return out


def _in_stretches(job, kind, group, scen, slews, loads, run_dir, out) -> dict:
    parts = {s: _stretches(scen[s]) for s in slews}
    # 1. the whole scenario once per slew: a snapshot at each quiet point
    hist = Deck(job, [Inst(scen[s].waves, loads[-1], scen[s].holds) for s in slews])
    for k, s in enumerate(slews):
        for t0, *_ in parts[s]:
            hist.snapshot(k, t0)
    m = simulation.run(hist, run_dir, "history.sp", kind.NUMERICS["history"],
                       max(t0 for s in slews for t0, *_ in parts[s]) + 0.1)
    timing, energy = kind.NUMERICS["timing"], kind.NUMERICS["energy"]
    for k, s in enumerate(slews):
        for i, (t0, t_next, evs, wins) in enumerate(parts[s]):
            snap = hist.snapshot_from(m, k, t0)
            deck = Deck(job, [Inst(scen[s].waves, loads[0], snap)], t0=t0, pwl=True)
            with simulation.Session(deck, run_dir / f"s{s:g}_stretch{i}", timing) as session:
                for c in loads:
                    # 2. from the snapshot, per load: the stretch at the energy numerics
                    # (error control): the energy windows and when each output crossed 80 %
                    loaded = {f"C{p}_0": c * 1e-12 for p in job.cfg.outputs}
                    what = f"{group} arcs slew={s:g} load={c:g}"
                    d = Deck(job, [Inst(scen[s].waves, c, snap)], t0=t0)
                    d.window_meas(0, wins)
                    for ev in evs:
                        d.when(f"x_{ev.tag}", node(ev.out, 0), job.swing(ev.out) * (0.8 if ev.out_rise else 0.2),
                               ev.after)
                    end = max([w.t2 for w in wins] + [max(e.t for e in evs) + CROSS_WITHIN]) + 0.05
                    m2 = session.trial({d.source(0, p): w for p, w in scen[s].waves.items()}, d.meas, end, loaded,
                                       numerics=energy)
                    simulation.need(m2, [f"x_{ev.tag}" for ev in evs], what)
                    out[(s, c)] |= d.window_energies(m2, 0, wins, what)
                    # 3. the edges again at the timing numerics (the step limit delays and
                    # transitions need), until every output has crossed (WHEN reads deck time)
                    settle = t0 + max(m2[f"x_{ev.tag}"] for ev in evs) * 1e9 + SETTLE_MARGIN
                    d = Deck(job, [Inst(scen[s].waves, c, snap)], t0=t0)
                    _timing_meas(d, 0, evs)
                    m3 = session.trial({d.source(0, p): w for p, w in scen[s].waves.items()}, d.meas, settle, loaded)
                    out[(s, c)] |= _timings(m3, 0, evs, what)
    return out
