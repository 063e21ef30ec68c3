"""Internal power from measured window energies (the file header's convention).

A window's energy is what the supplies deliver in it less the DC leakage of the state
it ends in times its length.  An input pin's own internal power is the energy of its
pulse that moves no output.  An output's internal power for an event is the event's
window energy less the related pin's own power for that edge, less load x V^2 of the
output that rises (a tool adds 1/2 C V^2 per output toggle itself), so that every
joule is counted once.
"""
from __future__ import annotations


def leak_total(leakage: list, state: dict) -> float:
    """pW of all supplies in the listed state that matches `state` (pin -> bit) on every
    pin both name."""
    for st, pw in leakage:
        if all(st[p] == b for p, b in state.items() if p in st):
            return sum(pw.values())
    raise KeyError(f"no leakage state matches {state}")


def net(energy: float, window: float, leak_pw: float) -> float:
    """Window energy (pJ) less leakage (pW) over the window (ns): pW x ns = 1e-9 pJ."""
    return energy - leak_pw * window * 1e-9


def window_net(res: dict, tag: str, leakage: list, state: dict) -> float:
    """A measured window (e_<tag> pJ, w_<tag> ns) less the leakage of `state`."""
    return net(res[f"e_{tag}"], res[f"w_{tag}"], leak_total(leakage, state))


def output_event(res: dict, tag: str, leakage: list, state: dict, own: float, load: float, v_out: float) -> float:
    """An output's internal energy for one event: the window net of leakage, less the
    related pin's own energy for that edge, less load x V^2 of the output that rises."""
    return window_net(res, tag, leakage, state) - own - load * v_out ** 2
