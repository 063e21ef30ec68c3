"""Liberty characterisation of plexbit's sequential cells with ngspice: one library per
corner holding every sequential cell, in library order.

    python -m plexbit.views.liberty --netlist plx_cfg_dice_hv=build/pex/plx_cfg_dice_hv/plx_cfg_dice_hv_pex.spice \
        --netlist plx_lblc=build/pex/plx_lblc/plx_lblc_pex.spice --corner all --out build/charlib/

Each cell's declaration (cells/<cell>/cell.yaml) says what it is and names its pins; its
kind picks the benches: liberty_flop (rising-edge flops: plx_lblc) or liberty_latch
(latches: plx_cfg_dice_hv).  Every figure comes from a transient run of the given
netlist (schematic CDL or extracted; ports matched by name) at one corner of
plexbit/tech.py CORNERS.  The runs of every cell and corner go to one pool of
kit.cores() workers, each run one ngspice process with one thread in
build/charlib/<cell>/<corner>/<run>/.  Nothing depends on wall time, so the same
netlists give the same numbers.

Thresholds: delays 50 % of each pin's own supply, transitions 20-80 % (the kit's).
Energy: a window's energy is what VDD and VDDH deliver in it less the DC leakage of the
state it ends in times its length; what the input sources deliver is pin capacitance.
Each cell's conventions are in its module and in the file's header.

The reader (read_liberty, parse_liberty, table, Group) lives in liberty_io and is
re-exported here for libcheck, verilog and the tests.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import itertools
import sys
import time
from pathlib import Path

from plexbit import kit, tech
from plexbit.cells import declare
from plexbit.files import write_atomic
from plexbit.sim import spice
from plexbit.views import liberty_flop, liberty_latch
from plexbit.views.liberty_io import (CONSTRAINT_SLEWS, LOADS, SLEWS, CharError, Group, header,  # noqa: F401
                                      lib_name, parse_liberty, read_liberty, table)
from plexbit.views.liberty_flop import flop
from plexbit.views.liberty_run import BUILD

__all__ = ["CharError", "Group", "parse_liberty", "read_liberty", "table", "lib_name", "write_atomic",
           "prepare", "sequential_cells", "characterise_all", "library_text", "liberty_text",
           "pulse_limits_markdown", "flop", "SLEWS", "LOADS", "CONSTRAINT_SLEWS"]

KINDS = {"flop": liberty_flop, "latch": liberty_latch}     # declared kind -> its benches


def _bench(kind: str):
    return KINDS[kind]


def sequential_cells() -> list[str]:
    """What a library file holds: the declared flops and latches, in library order."""
    return list(declare.sequential())


def prepare(netlist: str | Path, cell: str, corner: str, root: Path | None = None):
    """Check the netlist against the cell's declaration and make its run folder; the job
    that characterise_all runs."""
    try:
        kind = declare.cell(cell).kind
    except KeyError as e:
        raise CharError(e.args[0]) from None
    except ValueError as e:       # a bad cell.yaml
        raise CharError(str(e)) from None
    if kind not in KINDS:
        raise CharError(f"{cell} is declared a {kind}: only {' and '.join(KINDS)} cells have Liberty benches")
    return _bench(kind).prepare(netlist, cell, corner, root)


def _task(args):
    fn, job, params = args
    return fn(job, *params)


def characterise_all(jobs: list, log=print) -> dict[tuple[str, str], dict]:
    """Characterise several cells and corners in one pool of kit.cores() workers (the long
    serial searches of one overlap the others' runs); (cell, corner) -> results."""
    key_of = lambda j: (j.cell, j.corner)  # noqa: E731
    if len({key_of(j) for j in jobs}) != len(jobs):
        raise CharError("the same cell and corner twice in one characterisation")
    res = {key_of(j): {} for j in jobs}
    n = {key_of(j): len(_bench(j.kind).tasks(j)) + _bench(j.kind).LATER for j in jobs}
    done = {key_of(j): 0 for j in jobs}
    order = itertools.count()
    # (priority, order, job, key, task): each kind's long chains first, then the rest
    queue = [(_bench(j.kind).PRIORITY.get(k[0], 2), next(order), j, k, t)
             for j in jobs for k, t in _bench(j.kind).tasks(j).items()]
    t0 = time.monotonic()
    workers = kit.cores()
    with cf.ProcessPoolExecutor(max_workers=workers) as pool:
        running: dict = {}
        while queue or running:
            queue.sort(key=lambda q: q[:2])
            while queue and len(running) < workers:
                _, _, j, k, t = queue.pop(0)
                running[pool.submit(_task, t)] = (j, k)
            finished, _ = cf.wait(running, return_when=cf.FIRST_COMPLETED)
            for f in finished:
                j, k = running.pop(f)
                bench = _bench(j.kind)
                try:
                    res[key_of(j)][k] = f.result()
                    later = bench.followups(j, res[key_of(j)], k)
                except CharError:
                    for g in running:
                        g.cancel()
                    raise
                queue += [(bench.PRIORITY[k2[0]], next(order), j, k2, t2) for k2, t2 in later]
                done[key_of(j)] += 1
                log(f"{j.cell} {j.corner}: arc {done[key_of(j)]} of {n[key_of(j)]} done "
                    f"({' '.join(map(str, k))}) [{time.monotonic() - t0:.0f} s]", flush=True)
    for j in jobs:
        log(f"{j.cell} {j.corner}: {_bench(j.kind).summary(j, res[key_of(j)])}", flush=True)
    return res


def characterise(job, log=print) -> dict:
    return characterise_all([job], log)[(job.cell, job.corner)]


def library_text(corner: str, cells: list[tuple[object, dict, float]]) -> str:
    """The corner's library: the header (with every cell's conventions), then each cell's
    group in library order; cells = [(job, results, area um^2), ...]."""
    rank = {name: i for i, name in enumerate(declare.CELLS)}
    cells = sorted(cells, key=lambda e: rank[e[0].cell])
    if any(job.corner != corner for job, _, _ in cells):
        raise CharError(f"library {lib_name(corner)}: a cell characterised at another corner")
    names = ", ".join(Path(job.netlist).name for job, _, _ in cells)
    comment = "\n".join(
        [f"   Cells: {', '.join(job.cell for job, _, _ in cells)}.", f"   Generated by plexbit.views.liberty "
         f"from {names}; do not edit.",
         "   Delays: 50 % of the input's supply to 50 % of the output's; transitions 20-80 %.",
         "   Loads: both outputs carry the table's load (index_2).",
         "   Energy: a window's energy is what VDD and VDDH deliver in it less the DC leakage of",
         "   the state it ends in times its length; what the input sources deliver is their pin",
         "   capacitance, not internal power.  Windows tile a clock's (an enable's) pulses: a rise",
         "   window runs from 0.2 ns + half the ramp before the rise's 50 % point to as long before",
         "   the fall, a fall window from there to as long before the next rise."]
        + [_bench(job.kind).notes(job) for job, _, _ in cells])
    body = "".join(_bench(job.kind).cell_text(job, res, area) for job, res, area in cells)
    return header(corner, comment) + body + "}\n"


def liberty_text(job, res: dict, area: float) -> str:
    """A library of one cell (library_text for several)."""
    return library_text(job.corner, [(job, res, area)])


def pulse_limits_markdown(files: dict[str, Path], cell: str = "plx_lblc") -> str:
    """The README's table of CLK pulse limits, read from Liberty files (corner -> path)."""
    rows = ["| corner | min_pulse_width_high (ns) | min_pulse_width_low (ns) | min_period (ns) |",
            "|---|---|---|---|"]
    for corner, path in files.items():
        cells = read_liberty(path).find("cell", cell)
        clk = cells[0].find("pin", flop(cell).clock) if cells else []
        if not clk:
            raise CharError(f"{path}: no {cell} clock pin")
        vals = [clk[0].attr(a) for a in ("min_pulse_width_high", "min_pulse_width_low", "min_period")]
        if None in vals:
            raise CharError(f"{path}: {cell} has no pulse limits")
        rows.append(f"| {corner} | " + " | ".join(vals) + " |")
    return "\n".join(rows)


def out_path(out: str | None, corner: str) -> Path:
    fname = f"{lib_name(corner)}.lib"
    if out is None:
        return BUILD / fname
    p = Path(out)
    return p / fname if (p.is_dir() or out.endswith("/")) else p


def drawn_area(cell: str) -> float:
    """um^2 of the cell's drawn boundary (its declared generator's canvas), as build.py writes it."""
    cv = declare.cell(cell).make()
    return round(cv.width * cv.height, 4)


def _pairs(items: list[str], what: str, default_cell: str) -> dict[str, str]:
    """CELL=VALUE arguments (a bare VALUE belongs to default_cell); each cell once."""
    out: dict[str, str] = {}
    for item in items:
        cell, sep, value = item.partition("=")
        if not sep:
            cell, value = default_cell, item
        if not cell or not value:
            raise CharError(f"--{what} '{item}': expected CELL=VALUE")
        if cell in out:
            raise CharError(f"--{what}: {cell} given twice")
        out[cell] = value
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m plexbit.views.liberty", description=__doc__.split("\n")[0])
    ap.add_argument("--netlist", action="append", required=True, metavar="CELL=PATH",
                    help="CDL or extracted netlist of a cell (repeat for each cell of the library; "
                         "a bare PATH is --cell's)")
    ap.add_argument("--cell", default="plx_lblc", help="the cell of a bare --netlist PATH")
    ap.add_argument("--corner", default="typ", help=f"one of {', '.join(tech.CORNERS)}, or 'all'")
    ap.add_argument("--out", help="Liberty file, or a folder for the kit-style file name "
                                  "(default build/charlib/)")
    ap.add_argument("--area", action="append", default=[], metavar="CELL=UM2",
                    help="cell area, um^2 (default: the drawn cell's boundary)")
    a = ap.parse_args(argv)
    corners = list(tech.CORNERS) if a.corner == "all" else [a.corner]
    if a.out and len(corners) > 1 and not (Path(a.out).is_dir() or a.out.endswith("/")):
        print("error: --corner all needs --out to be a folder", file=sys.stderr)
        return 2
    try:
        netlists = _pairs(a.netlist, "netlist", a.cell)
        given = _pairs(a.area, "area", a.cell)
        unknown = sorted(set(given) - set(netlists))
        if unknown:
            raise CharError(f"--area for {unknown[0]}, which has no --netlist")
        t0 = time.monotonic()
        jobs = [prepare(path, cell, corner) for corner in corners for cell, path in netlists.items()]
        area = {}
        for cell in netlists:
            try:
                area[cell] = float(given[cell]) if cell in given else drawn_area(cell)
            except ValueError:
                raise CharError(f"--area {cell}={given[cell]}: not a number") from None
        res = characterise_all(jobs)
        for corner in corners:
            path = out_path(a.out, corner)
            mine = [(j, res[(j.cell, j.corner)], area[j.cell]) for j in jobs if j.corner == corner]
            write_atomic(path, library_text(corner, mine))
            print(f"{', '.join(netlists)} {corner}: wrote {path} ({time.monotonic() - t0:.0f} s)", flush=True)
    except (CharError, kit.NoKit, spice.SpiceError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
