"""The smallest passing value on a grid, for constraints and pulse limits.

A window [lo, hi] split into 2**steps equal steps: the answer is the smallest grid
point that passes, given that passing is monotone (fail below the answer, pass from it
on).  That is what a bisection of `steps` steps returns; the search here finds the
same grid point in fewer trials:

  * a trial may return a margin (negative or zero: passes, by how much; positive:
    fails, by how much); where both ends of the bracket have one, the next trial is
    where the straight line through them crosses zero (regula falsi, Illinois
    variant), rounded to the grid and kept inside the bracket; otherwise, and
    whenever that did not halve the bracket twice in a row, the middle;
  * a guess (a neighbouring table point's answer) opens the search there; with a
    slope (margin per ns, from the neighbour's search) the second trial is where that
    slope puts zero, and the bracket widens by doubling until it holds the answer.

The window's ends are tried only when the search comes to them: a passing lo or a
failing hi is an error (the window must be widened), never an answer, unless lo is a
floor that may pass.  Trials are counted, never timed.
"""
from __future__ import annotations

import dataclasses
from typing import Callable

from plexbit.views.char.stimuli import CharError

# trial(x) -> (passes, margin or None)
Trial = Callable[[float], tuple[bool, float | None]]
NEAR_STEPS = 4           # the first step away from a guess whose margin says the answer is near
FAR_STEPS = 16           # ... and from a guess that is far from it (or failed without a margin)
JUMP_STEPS = 64          # a slope's jump goes at most this many grid steps


@dataclasses.dataclass
class Found:
    value: float                 # the smallest passing grid point
    trials: int
    slope: float | None          # margin per ns across the final bracket (None: no margins there)


def smallest_passing(trial: Trial, lo: float, hi: float, steps: int, what: str,
                     guess: float | None = None, slope: float | None = None, far: float | None = None,
                     floor_passes_is_answer: bool = False) -> Found:
    """The smallest passing grid point of [lo, hi] in 2**steps steps.

    far: a passing margin at or below this says the guess is far from the answer (the
    trial's margin levels off there), and so does a failure without a margin.
    floor_passes_is_answer: lo is a physical floor (a pulse no shorter than its ramps):
    tried first, and where it passes it is the answer, not an error."""
    n = 2 ** steps
    h = (hi - lo) / n
    tried: dict[int, tuple[bool, float | None]] = {}

    def at(k: int) -> tuple[bool, float | None]:
        if k not in tried:
            tried[k] = trial(lo + k * h)
        return tried[k]

    def found(b: int) -> Found:
        a = b - 1
        ma, mb = (tried.get(a) or (None, None))[1], (tried.get(b) or (None, None))[1]
        s = (mb - ma) / h if ma is not None and mb is not None else None
        return Found(lo + b * h, len(tried), s)

    if floor_passes_is_answer and at(0)[0]:
        return Found(lo, len(tried), None)
    a, b = 0, n               # a fails, b passes (the ends: until tried, by assumption)
    if guess is not None and lo < guess < hi:
        g = min(n - 1, max(1, round((guess - lo) / h)))
        ok, m = at(g)
        if ok:
            b = g
        else:
            a = g
        if m is None or (far is not None and m <= far):
            step = FAR_STEPS
        elif slope and slope < 0:
            step = _steps_to_zero(m, slope * h)
        else:
            step = NEAR_STEPS
        last = (g, m)
        while True:                # walk away from the guess until the answer is bracketed
            k = max(0, b - step) if ok else min(n, a + step)
            if k in (0, n):
                break
            ok_k, m_k = at(k)
            if ok_k != ok:
                a, b = (k, b) if ok else (a, k)
                break
            if ok:
                b = k
            else:
                a = k
            # the line through the last two margins says how far zero is; without two
            # margins (or with a line that points back) the step doubles
            k0, m0 = last
            per_step = (m_k - m0) / (k - k0) if m_k is not None and m0 is not None and m_k != m0 else None
            if per_step is not None and per_step < 0 and (ok == (m_k < 0)):
                step = _steps_to_zero(m_k, per_step)
            else:
                step *= 2
            last = (k, m_k)
    ma = tried[a][1] if a in tried else None
    mb = tried[b][1] if b in tried else None
    last, slow = None, 0
    while b - a > 1:
        k = None
        if slow < 2 and ma is not None and mb is not None and ma > 0 >= mb:
            x = a + (b - a) * ma / (ma - mb)
            k = min(b - 1, max(a + 1, int(round(x))))
        if k is None:
            k, slow = (a + b) // 2, 0
        width = b - a
        ok, m = at(k)
        if ok:
            b, mb = k, m
            if last == "b" and ma is not None:
                ma /= 2           # Illinois: the end that stayed weighs half
            last = "b"
        else:
            a, ma = k, m
            if last == "a" and mb is not None:
                mb /= 2
            last = "a"
        slow = slow + 1 if (b - a) * 2 > width else 0
    if a == 0 and not floor_passes_is_answer and at(0)[0]:
        raise CharError(f"{what}: passes at {lo:g} ns, widen the search window")
    if b == n and not at(n)[0]:
        raise CharError(f"{what}: fails at {hi:g} ns, widen the search window")
    return found(b)


def _steps_to_zero(m: float, per_step: float) -> int:
    """Grid steps from a margin m to where a line of slope per_step (margin per grid step,
    negative) reaches zero, one step past it so that the next trial brackets the answer."""
    return min(JUMP_STEPS, max(1, abs(round(m / per_step)) + 1))
