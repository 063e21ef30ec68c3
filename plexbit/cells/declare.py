"""Each cell declared once: its ports in netlist order, the supply of every signal pin,
and what it does. Benches, views and checks read this; none repeats it.

A new sequential slice adds one entry here (beside its generator and its schematic).
"""
from __future__ import annotations

import dataclasses


@dataclasses.dataclass(frozen=True)
class Flop:
    """An edge-triggered D flop: Q takes D on the `edge` of `clock`; QB is its complement."""
    name: str
    ports: tuple[str, ...]          # .SUBCKT port order of the schematic and the extraction
    supplies: dict[str, str]        # signal pin -> the supply pin it swings to (related_power_pin)
    ground: str
    data: str
    clock: str
    q: str
    qb: str
    edge: str = "rising"

    @property
    def inputs(self) -> tuple[str, ...]:
        return (self.data, self.clock)

    @property
    def outputs(self) -> tuple[str, ...]:
        return (self.q, self.qb)

    @property
    def powers(self) -> tuple[str, ...]:
        """Power pins, in port order."""
        return tuple(p for p in self.ports if p in set(self.supplies.values()))


CELLS: dict[str, Flop] = {
    "plx_lblc": Flop(
        name="plx_lblc",
        ports=("D", "CLK", "Q", "QB", "VDD", "VDDH", "VSS"),
        supplies={"D": "VDD", "CLK": "VDD", "Q": "VDDH", "QB": "VDDH"},
        ground="VSS", data="D", clock="CLK", q="Q", qb="QB",
    ),
}


def cell(name: str) -> Flop:
    if name not in CELLS:
        raise KeyError(f"unknown cell '{name}' (known: {', '.join(CELLS)})")
    return CELLS[name]
