"""Stimuli and ngspice decks of the latch bench (plexbit.cells.declare.Latch).

The latch has an enable, a data pin and, where declared, data_bar: the data pin's
complement, always driven with the same ramp mirrored (a bit-line pair), except where a
run moves one of them alone (pin capacitance).  Every signal pin swings to one supply
(the signal pins' supply, at the corner's VDDH); any other power pin of the declaration
sits at the corner's VDD.  Times in seconds; ramps are stimulus.Ramp, placed at the
file's input threshold like the flop's.
"""
from __future__ import annotations

import dataclasses

from plexbit.cells.declare import Latch
from plexbit.signoff.libtruth.stimulus import OPTIONS, OPTIONS_ACCURATE, TMAX, TSTEP, Sim, _pwl_text

Points = tuple[tuple[float, float], ...]


def latch_supplies(sim: Sim) -> dict[str, float]:
    """Power pin -> volts: the signal pins' one supply at VDDH, any other at VDD."""
    c: Latch = sim.cell
    used = {c.supplies[p] for p in c.signals}
    if len(used) != 1 or not used <= set(c.powers):
        raise ValueError(f"{c.name}: the latch bench knows signal pins on one supply only")
    return {p: (sim.vddh if p in used else sim.vdd) for p in c.powers}


def signal_volts(sim: Sim) -> float:
    c: Latch = sim.cell
    return latch_supplies(sim)[c.supplies[c.data]]


def mirrored(points: Points, v: float) -> Points:
    """The complement of a waveform swinging 0..v (same times)."""
    return tuple((t, v - x) for t, x in points)


@dataclasses.dataclass(frozen=True)
class LatchStimulus:
    """Everything one latch run drives; its deck text is a function of this alone."""
    label: str
    enable: Points
    data: Points
    data_bar: Points | None        # None: data's complement
    load: float                    # F on each output
    tstop: float
    tmax: float = TMAX

    def deck(self, sim: Sim, netlist: str, models: str) -> str:
        c: Latch = sim.cell
        v = signal_volts(sim)
        lines = [f"* libtruth {c.name} {sim.corner}: {self.label}", models.rstrip(),
                 f".include {netlist}", f".temp {sim.temp:g}",
                 f".option {OPTIONS} {OPTIONS_ACCURATE}"]
        for p, volts in latch_supplies(sim).items():
            lines.append(f"V{p} {p} 0 {volts:g}")
        lines.append(f"V{c.ground} {c.ground} 0 0")
        lines.append(f"V{c.enable} {c.enable} 0 {_pwl_text(self.enable)}")
        lines.append(f"V{c.data} {c.data} 0 {_pwl_text(self.data)}")
        if c.data_bar:
            bar = mirrored(self.data, v) if self.data_bar is None else self.data_bar
            lines.append(f"V{c.data_bar} {c.data_bar} 0 {_pwl_text(bar)}")
        for o in c.outputs:
            lines.append(f"C{o} {o} 0 {self.load:.6e}")
        lines.append(f"X1 {' '.join(c.ports)} {c.name}")
        nodes = [c.enable, c.data, c.q, c.qb] + ([c.data_bar] if c.data_bar else [])
        sources = list(c.powers) + [c.enable, c.data] + ([c.data_bar] if c.data_bar else [])
        probes = [f"v({n})" for n in nodes] + [f"i(V{s})" for s in sources]
        lines += [".control", f"tran {TSTEP:.3e} {self.tstop:.6e} 0 {self.tmax:.3e}",
                  f"wrdata wave.tmp {' '.join(probes)}", ".endc", ".end", ""]
        return "\n".join(lines)

    def columns(self, sim: Sim) -> tuple[str, ...]:
        """The wave file's columns after time, in the deck's probe order."""
        c: Latch = sim.cell
        bar = ("data_bar",) if c.data_bar else ()
        return (("enable", "data", "q", "qb") + bar + tuple(f"i_{p}" for p in c.powers) +
                ("i_enable", "i_data") + tuple(f"i_{b}" for b in bar))
