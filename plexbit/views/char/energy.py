"""Energy windows of scenarios without a table: a clock's or an enable's own pulse that
moves no output (the pin's internal power), per input slew.

The kind gives one or more copies per slew (a latch's enable pulse over a stored 0 and
over a stored 1); the copies that start from the same DC point share one ngspice
session, a transient per slew.  Energies (pJ) per window, leakage not yet out:
power.py assembles internal power.
"""
from __future__ import annotations

from plexbit.views.char import simulation
from plexbit.views.char.stimuli import Deck, Inst


def measure(job, kind, slews) -> dict:
    """slew -> [{e_<window> pJ, w_<window> ns} per copy of the kind's scenario list]."""
    scens = {s: kind.pin_energy_scenarios(job, s) for s in slews}
    copies = len(scens[slews[0]])
    out = {s: [None] * copies for s in slews}
    for i in range(copies):
        first = scens[slews[0]][i]
        deck = Deck(job, [Inst(first.waves, kind.PIN_LOAD, first.holds)], pwl=True)
        with simulation.Session(deck, job.path(f"pin_energy/copy{i}"), kind.NUMERICS["energy"]) as session:
            for s in slews:
                sc = scens[s][i]
                d = Deck(job, [Inst(sc.waves, kind.PIN_LOAD, sc.holds)])
                d.window_meas(0, sc.windows)
                m = session.trial({d.source(0, p): w for p, w in sc.waves.items()}, d.meas, sc.end)
                out[s][i] = d.window_energies(m, 0, sc.windows, f"pin energy slew={s:g}")
    return out
