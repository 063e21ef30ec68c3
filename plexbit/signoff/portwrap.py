"""A cell's LVS through one positional instance, so that LVS sees the port order.

Both LVS engines pair a cell's pins by the nets they sit on: a schematic whose .SUBCKT
line lists two ports in the wrong order still matches its layout.  Every positional
instance of the cell (a SPICE bench, the block's CDL, a user's netlist written from the
documented order) depends on that order, so a cell is compared as a wrapper:

  layout   <cell>_ports: one instance of the cell at the origin, with the cell's pin
           shapes and pin labels copied up (the wrapper's ports);
  netlist  .SUBCKT <cell>_ports <declared ports> / X0 <declared ports> <cell> / .ENDS
           beside the cell's own .SUBCKT.

A schematic with two ports swapped then wires the wrapper's D to the cell's CLK net,
and the wrapper's nets no longer match.

In the wrapper only the copied-up labels make pins, so the cell's own pin labels are
checked here, for both engines (pin_errors): every label on a metal's pin text layer
names a declared port, and every port has one.  Internal nets are named on
tech.NOTE_LAYER, which makes no pin.

    python -m plexbit.signoff.portwrap GDS NETLIST CELL OUT_DIR   # writes the two files
"""
from __future__ import annotations

import argparse
import shutil
import sys
from pathlib import Path
from typing import Sequence

import klayout.db as db

from plexbit import tech
from plexbit.files import write_atomic
from plexbit.layout.geom import write_gds


def top_name(cell: str) -> str:
    return f"{cell}_ports"


def wrap_layout(gds: Path, cell: str, ports: Sequence[str], out: Path) -> Path:
    ly = db.Layout()
    ly.read(str(gds))
    inner = ly.cell(cell)
    if inner is None:
        raise ValueError(f"no cell {cell} in {gds}")
    top = ly.create_cell(top_name(cell))
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    wanted = set(ports)
    for li in ly.layer_indexes():
        dt = ly.get_info(li).datatype
        if dt == tech.TEXT_DATATYPE:
            for s in inner.shapes(li).each():
                if s.is_text() and s.text_string in wanted:
                    top.shapes(li).insert(s.text)
        elif dt == tech.PIN_DATATYPE:
            top.shapes(li).insert(inner.shapes(li))
    write_gds(ly, out)
    return out


def pin_errors(gds: Path, cell: str, ports: Sequence[str]) -> list[str]:
    """Labels on a pin text layer that name no declared port, and ports without a label."""
    ly = db.Layout()
    ly.read(str(gds))
    inner = ly.cell(cell)
    if inner is None:
        return [f"no cell {cell} in {gds}"]
    labels = {s.text_string for li in ly.layer_indexes() if ly.get_info(li).datatype == tech.TEXT_DATATYPE
              for s in inner.shapes(li).each() if s.is_text()}
    return ([f"layout pin {n} of {cell} has no schematic port" for n in sorted(labels - set(ports))]
            + [f"port {n} of {cell} has no layout pin label" for n in ports if n not in labels])


def wrap_netlist(netlist: Path, cell: str, ports: Sequence[str], out: Path) -> Path:
    text = netlist.read_text()
    conns = " ".join(ports)
    wrapper = f"\n.SUBCKT {top_name(cell)} {conns}\nX0 {conns} {cell}\n.ENDS {top_name(cell)}\n"
    return write_atomic(out, text.rstrip("\n") + "\n" + wrapper)


def wrap(gds: Path, netlist: Path, cell: str, ports: Sequence[str], out_dir: Path) -> tuple[Path, Path, str]:
    """(wrapped GDS, wrapped netlist, wrapper's top cell name)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    return (wrap_layout(gds, cell, ports, out_dir / f"{top_name(cell)}.gds"),
            wrap_netlist(netlist, cell, ports, out_dir / f"{top_name(cell)}.cdl"), top_name(cell))


def run_cell(compare, gds: Path, netlist: Path, cell: str, run_dir: Path, engine: str):
    """One declared cell through its wrapper on one engine: compare(gds, netlist, top,
    run_dir) -> Verdict runs the engine in run_dir/<engine>; the cell's own pin labels are
    judged here (pin_errors), whatever the engine says."""
    from plexbit.cells import declare
    if run_dir.exists():
        shutil.rmtree(run_dir)
    ports = declare.cell(cell).ports
    g, n, top = wrap(Path(gds), Path(netlist), cell, ports, run_dir / "wrap")
    v = compare(g, n, top, run_dir / engine)
    pins = pin_errors(Path(gds), cell, ports)
    if pins:
        v.match = False
        v.reasons[:0] = pins
    return v


def main(argv=None) -> int:
    from plexbit.cells import declare
    ap = argparse.ArgumentParser(description="a cell's wrapper for LVS by port order")
    ap.add_argument("gds", type=Path)
    ap.add_argument("netlist", type=Path)
    ap.add_argument("cell")
    ap.add_argument("out_dir", type=Path)
    a = ap.parse_args(argv)
    try:
        ports = declare.cell(a.cell).ports
        g, n, top = wrap(a.gds, a.netlist, a.cell, ports, a.out_dir)
    except (KeyError, ValueError, OSError) as e:
        print(f"portwrap: error: {e}", file=sys.stderr)
        return 2
    print(f"{top}: {g} {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
