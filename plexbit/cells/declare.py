"""Each cell declared once, in cells/<cell>/cell.yaml beside its schematic: its generator,
its ports in .SUBCKT order, every pin's direction, use and supply, what it does (flop,
latch, fill, combinational) and the internal nets that benches and tests address by name.  Build,
views, benches, libtruth and the tests read the declaration through this module; none
repeats it.

    python -m plexbit.cells.declare [--cells DIR]     # load and list; exit 2 on a bad file

Only folders with a cell.yaml are cells of the library.  Library order (LEF, CDL, GDS):
cells by name, fillers last, a filler's variants as declared.

reference(path, schematic) reads a declaration from outside the library: a kit cell the
characteriser is tried on, with no generator and its schematic in the kit.
"""
from __future__ import annotations

import argparse
import dataclasses
import functools
import importlib
import sys
from pathlib import Path
from typing import ClassVar

from plexbit.cells import logic
from plexbit.cells.cellyaml import DECLARATION, ROOT, Pin, read, rel

CELLS_DIR = ROOT / "cells"
__all__ = ["Cell", "Flop", "Latch", "Fill", "Comb", "Pin", "CELLS", "DECLARATION", "cell", "discover", "load",
           "reference", "sequential"]


@dataclasses.dataclass(frozen=True, kw_only=True)
class Cell:
    """What every declared cell has; Flop, Latch and Fill add what the cell does."""
    name: str
    ports: tuple[str, ...]          # .SUBCKT port order of the schematic and the extraction
    pins: dict[str, Pin]
    internal: tuple[str, ...] = ()  # schematic nets addressed by name (benches, tests)
    generator: str = ""             # "module:function"
    args: tuple = ()                # positional arguments of the generator (a filler's width)
    schematic: Path | None = None
    kind: ClassVar[str] = "cell"

    def _where(self, *, use: str | None = None, direction: str | None = None) -> tuple[str, ...]:
        return tuple(p for p in self.ports if (use is None or self.pins[p].use == use)
                     and (direction is None or self.pins[p].direction == direction))

    @property
    def signals(self) -> tuple[str, ...]:
        return self._where(use="signal")

    @property
    def inputs(self) -> tuple[str, ...]:
        """Signal inputs, in port order."""
        return self._where(use="signal", direction="input")

    @property
    def outputs(self) -> tuple[str, ...]:
        """Signal outputs, in port order."""
        return self._where(use="signal", direction="output")

    @property
    def powers(self) -> tuple[str, ...]:
        """Power pins, in port order."""
        return self._where(use="power")

    @property
    def ground(self) -> str:
        return self._where(use="ground")[0]

    @property
    def supplies(self) -> dict[str, str]:
        """Signal pin -> the supply pin it swings to."""
        return {p: self.pins[p].supply for p in self.signals}

    def _module(self):
        module = self.generator.split(":")[0]
        try:
            return importlib.import_module(module)
        except ModuleNotFoundError as e:
            if e.name != module:     # the generator is there but imports something missing
                raise
            raise ValueError(f"{self.name}: generator module {module} not found") from None

    def generator_function(self):
        func = self.generator.split(":")[1]
        fn = getattr(self._module(), func, None)
        if not callable(fn):
            raise ValueError(f"{self.name}: generator {self.generator} is not a function")
        return fn

    def make(self, **kw):
        """The cell's layout canvas from its generator (kw: the generator's own arguments)."""
        return self.generator_function()(*self.args, **kw)


@dataclasses.dataclass(frozen=True, kw_only=True)
class Flop(Cell):
    """An edge-triggered D flop: Q takes D on the `edge` of `clock`; QB is its complement."""
    data: str
    clock: str
    q: str
    qb: str
    edge: str = "rising"
    kind: ClassVar[str] = "flop"


@dataclasses.dataclass(frozen=True, kw_only=True)
class Latch(Cell):
    """A D latch: Q follows D while `enable` is at `level` and holds otherwise; QB = !Q.
    `data_bar`, where declared, is an input always driven with the complement of `data`
    (a bit-line pair): benches move the two together."""
    enable: str
    level: str
    data: str
    q: str
    qb: str
    data_bar: str | None = None
    kind: ClassVar[str] = "latch"


@dataclasses.dataclass(frozen=True, kw_only=True)
class Fill(Cell):
    """One width of a filler: `family`_`width`, `width` CoreSite steps wide."""
    family: str
    width: int
    kind: ClassVar[str] = "fill"


@dataclasses.dataclass(frozen=True, kw_only=True)
class Comb(Cell):
    """A combinational cell: each output's Boolean function of the inputs (Liberty
    syntax, plexbit.cells.logic).  `complements` maps an input to the input it is always
    driven as the complement of (a select pair S0B = !S0): benches keep such a pair
    consistent and move it together."""
    function: dict[str, str]
    complements: dict[str, str] = dataclasses.field(default_factory=dict)
    kind: ClassVar[str] = "combinational"

    def expression(self, output: str) -> logic.Expr:
        return logic.parse(self.function[output])

    @property
    def free_inputs(self) -> tuple[str, ...]:
        """The inputs a bench sets on its own (the others follow as complements), port order."""
        return tuple(p for p in self.inputs if p not in self.complements)

    def drive(self, state: dict[str, int]) -> dict[str, int]:
        """Every input's bit from the free inputs' bits (a complement opposite its pin)."""
        return {p: (1 - state[self.complements[p]]) if p in self.complements else state[p] for p in self.inputs}


KINDS = {c.kind: c for c in (Flop, Latch, Fill, Comb)}


def load(path: Path) -> list[Cell]:
    """The cells one cell.yaml declares (a filler: one per variant).  ValueError on bad input."""
    return [KINDS[kind](**fields) for kind, fields in read(path)]


def reference(path: Path, schematic: Path) -> Cell:
    """A declaration from outside the library (a kit cell the benches are tried on): the
    yaml has neither generator nor schematic; `schematic` (e.g. the kit's CDL) must hold
    its .SUBCKT with the declared ports in order.  ValueError on bad input."""
    cells = [KINDS[kind](**fields) for kind, fields in read(path, reference_schematic=Path(schematic))]
    if len(cells) != 1:
        raise ValueError(f"{rel(path)}: a reference declaration declares one cell, not {len(cells)}")
    return cells[0]


def discover(cells_dir: Path = CELLS_DIR) -> dict[str, Cell]:
    """Every cell declared under cells_dir/<cell>/cell.yaml, in library order."""
    decls = []
    for path in sorted(Path(cells_dir).glob(f"*/{DECLARATION}")):
        cells = load(path)
        family = cells[0].family if isinstance(cells[0], Fill) else cells[0].name
        if family != path.parent.name:
            raise ValueError(f"{rel(path)}: name {family} is not its folder's name {path.parent.name}")
        decls.append((isinstance(cells[0], Fill), family, path, cells))
    out: dict[str, Cell] = {}
    where: dict[str, Path] = {}
    for _, _, path, cells in sorted(decls, key=lambda d: d[:2]):
        for c in cells:
            if c.name in out:     # e.g. a filler's variant named like another cell
                raise ValueError(f"{rel(path)}: cell {c.name} is declared in {rel(where[c.name])} too")
            out[c.name], where[c.name] = c, path
    return out


@functools.cache
def _library() -> dict[str, Cell]:
    return discover()


def __getattr__(name: str):
    # CELLS is read on first use, so that a bad cell.yaml is an error where it is used
    # (a command's one-line message), not at import
    if name == "CELLS":
        return _library()
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


def sequential() -> dict[str, Cell]:
    """The declared flops and latches by name, in library order: the cells with Liberty,
    a Verilog model and timing checks in a block."""
    return {n: c for n, c in _library().items() if isinstance(c, (Flop, Latch))}


def cell(name: str) -> Cell:
    cells = _library()
    if name not in cells:
        raise KeyError(f"unknown cell '{name}' (known: {', '.join(cells)})")
    return cells[name]


def flop(name: str) -> "Flop":
    """The declaration of a flop; any other kind (or an unknown name) is a one-line error."""
    found = cell(name)
    if not isinstance(found, Flop):
        raise KeyError(f"{name} is declared a {found.kind}, not a flop")
    return found


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m plexbit.cells.declare", description=__doc__.splitlines()[0])
    ap.add_argument("--cells", type=Path, default=CELLS_DIR, help="folder of <cell>/cell.yaml (default cells/)")
    a = ap.parse_args(argv)
    try:
        cells = discover(a.cells)
    except ValueError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for c in cells.values():
        print(f"{c.name}: {c.kind}, ports {' '.join(c.ports)}, generator {c.generator}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
