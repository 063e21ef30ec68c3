"""Minimum pulse widths (and the period they add up to) of a clock or enable pin.

The kind gives a train scenario (a clock of given high and low times, or an enable
pulse of a given width), its measurements and its result: the delays of the train's
last output moves, or None when it did not do what it should.  A width passes when
its result exists and every delay is within the kind's pushout of a reference width's
(the characterisation's own clock).  The search (search.smallest_passing over the
kind's window in its PULSE_STEPS) runs every trial of one limit in one ngspice session:
the train's sources are altered between transients; the kind's floor (a pulse is never
shorter than its own ramps) is the limit where it passes.
"""
from __future__ import annotations

import math

from plexbit.views.char import simulation
from plexbit.views.char.constraint import log_margin
from plexbit.views.char.search import smallest_passing
from plexbit.views.char.stimuli import CharError, Deck, Inst


class Trains:
    """Every train of one limit in one session: trains(*widths) -> result or None."""

    def __init__(self, job, kind, which: str, *args):
        self.job, self.kind, self.which, self.args = job, kind, which, args
        self.session = None

    def __call__(self, *widths: float):
        job, kind = self.job, self.kind
        scens = kind.train_scenarios(job, widths, *self.args)
        insts = [Inst(sc.waves, kind.TRAIN_LOAD, sc.holds) for sc in scens]
        if self.session is None:
            self.session = simulation.Session(Deck(job, insts, pwl=True), job.path(f"pulse_{self.which}"),
                                              kind.NUMERICS["train"])
        d = Deck(job, insts)
        for k, sc in enumerate(scens):
            kind.train_meas(d, k, sc, widths)
        waves = {d.source(k, p): w for k, inst in enumerate(insts) for p, w in inst.waves.items()}
        m = self.session.trial(waves, d.meas, max(sc.end for sc in scens))
        return kind.train_result(job, m, scens)

    def close(self):
        if self.session is not None:
            self.session.close()


def min_widths(job, kind, *args) -> dict:
    """{limit: the smallest passing width ns, rounded up to 10 ps} for every pulse limit the
    kind names.  The limits share one session and one reference train."""
    trains = Trains(job, kind, "widths", *args)
    out = {}
    try:
        refs = {}
        for which in kind.pulse_limits(job.cfg):
            what = f"{job.cell} {job.corner} pulse_{which}"
            widths = kind.pulse_widths(which, kind.PULSE_REF[which])
            if widths not in refs:
                refs[widths] = trains(*widths)
                if refs[widths] is None:
                    raise CharError(f"{what}: the reference train does not work (see {job.path('pulse_widths')})")
                kind.check_reference(job, which, refs[widths], trains)
            ref = refs[widths]

            def trial(w: float, which=which, ref=ref):
                got = trains(*kind.pulse_widths(which, w))
                if got is None:
                    return False, None
                worst = max(got[k] / ref[k] for k in ref)
                return worst <= kind.PULSE_PUSHOUT, log_margin(worst, kind.PULSE_PUSHOUT)

            lo, hi = kind.pulse_window(which)
            found = smallest_passing(trial, lo, hi, kind.PULSE_STEPS, what, guess=kind.pulse_guess(which, lo, hi),
                                     floor_passes_is_answer=True).value
            out[which] = math.ceil(found * 100 - 1e-6) / 100
    finally:
        trains.close()
    return out


def period_ok(job, kind, widths: tuple, *args) -> bool:
    """True when steady clocking at the limits (widths) does what it should (one train)."""
    trains = Trains(job, kind, "period", *args)
    try:
        return trains(*widths) is not None
    finally:
        trains.close()
