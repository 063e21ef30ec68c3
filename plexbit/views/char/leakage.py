"""Leakage per static state: the power each supply delivers with the cell parked.

One copy per state of the kind's list, all in one deck; each starts from the DC point
that holds its state and stands still for the kind's LEAK_WINDOW: the supply currents
are averaged over that window (pW = V x A x 1e12).  Only the supplies the cell's devices
use are listed (a power pin no signal swings to only passes through the cell).
"""
from __future__ import annotations

from plexbit.views.char import simulation
from plexbit.views.char.stimuli import CharError, Deck, Inst


def supplies(cfg) -> tuple[str, ...]:
    """The power pins the cell's devices use: those its signal pins swing to."""
    used = set(cfg.supplies.values())
    return tuple(p for p in cfg.powers if p in used)


def measure(job, kind) -> list[tuple[dict, dict[str, float]]]:
    """[(state: pin -> bit, {supply: pW}), ...] in the kind's order of states."""
    states = kind.leak_states(job.cfg)
    scens = [kind.leak_scenario(job, st) for st in states]
    deck = Deck(job, [Inst(sc.waves, kind.PIN_LOAD, sc.holds) for sc in scens])
    sup = supplies(job.cfg)
    t1, t2 = kind.LEAK_WINDOW
    for k in range(len(scens)):
        for p in sup:
            deck.average(f"{p.lower()}_{k}", deck.supply(k, p), t1, t2)
        for q in job.cfg.outputs:
            deck.find(f"v{q.lower()}_{k}", f"v({q.lower()}_{k})", t2)
    m = simulation.run(deck, job.path("leakage"), "deck.sp", kind.NUMERICS["leak"], max(sc.end for sc in scens))
    simulation.need(m, [f"i_{p.lower()}_{k}" for k in range(len(scens)) for p in sup], "leakage")
    out = []
    for k, (st, sc) in enumerate(zip(states, scens)):
        for q in job.cfg.outputs:       # the state held: every output at its stated level
            v = m.get(f"v{q.lower()}_{k}")
            if q in st and (v is None or (v > job.swing(q) / 2) != bool(st[q])):
                raise CharError(f"{job.cell} {job.corner} leakage: {q}={v} V in state {st} (state lost)")
        pw = {p: -m[f"i_{p.lower()}_{k}"] * job.volts[p] * 1e12 for p in sup}
        if min(pw.values()) < 0:
            raise CharError(f"{job.cell} {job.corner} leakage: negative supply current in state {st}: {pw} pW")
        out.append((st, pw))
    return out
