"""Input pin capacitance: the charge an input's source gives over its ramp and a while
after it, less the source's DC current over that time, over the pin's swing.

The kind's scenario moves each input in turn (pin, new bit, 50 % time) with the others
parked; one deck, one copy.  Rise and fall capacitance per pin (pF); the file's
capacitance is their mean.
"""
from __future__ import annotations

from plexbit.views.char import simulation
from plexbit.views.char.stimuli import Deck, Inst, ramp

AFTER = 1.0          # ns: the charge is integrated this long past the ramp's end
DC_BEFORE = 0.05     # ns before the ramp: where the source's DC current is read


def measure(job, kind) -> dict[str, tuple[float, float]]:
    """pin -> (rise pF, fall pF)."""
    sc, moves, slew = kind.cap_scenario(job)
    deck = Deck(job, [Inst(sc.waves, kind.PIN_LOAD, sc.holds)])
    r = ramp(slew)
    for i, (pin, _, t) in enumerate(moves):
        a, b = t - r / 2, t + r / 2 + AFTER
        deck.charge(f"c{i}", deck.source(0, pin), a, b)
        deck.find(f"i{i}", f"i({deck.source(0, pin)})", a - DC_BEFORE)
    m = simulation.run(deck, job.path("pincap"), "deck.sp", kind.NUMERICS["cap"], sc.end)
    simulation.need(m, [f"{x}{i}" for i in range(len(moves)) for x in ("q_c", "i")], "pin capacitance")
    out: dict[str, dict[int, float]] = {}
    for i, (pin, bit, _) in enumerate(moves):
        q = m[f"q_c{i}"] - (m[f"i{i}"] * (r + AFTER) * 1e-9 if kind.CAP_LESS_DC else 0.0)
        out.setdefault(pin, {})[bit] = abs(q) / job.swing(pin) * 1e12
    return {p: (v[1], v[0]) for p, v in out.items()}
