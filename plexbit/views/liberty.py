"""Liberty characterisation with ngspice: one library per corner holding the declared
cells that have timing, in library order.

    python -m plexbit.views.liberty --netlist plx_cfg_dice_hv=build/pex/plx_cfg_dice_hv/plx_cfg_dice_hv_pex.spice \
        --netlist plx_lblc=build/pex/plx_lblc/plx_lblc_pex.spice --corner all --out build/charlib/

The characteriser (plexbit/views/char/) is cut by measurement: delay and transition
tables (delay), setup and hold (constraint), pulse widths and the period (pulse), pin
capacitance (capacitance), leakage per state (leakage), the energy of an input's own
pulse (energy) and internal power from them (power); the Liberty text is written once
(lib, tables).  A cell's declared kind (cells/<cell>/cell.yaml) supplies only what is
its own (char/kinds/: flop, latch, combinational): its function model, the scenarios
that put it in a state and its cell group's shape.

Each cell and corner is a list of tasks (one per arc group, constraint table, pulse
limit, capacitance, leakage, pin energy); the tasks of every cell and corner go to one
pool of kit.cores() workers, a task waiting only for the results it needs (a flop's
pulse trains for its setup tables).  Each ngspice run or session is one process with one
thread in build/charlib/<cell>/<corner>/<task>/.  Nothing depends on wall time.

The reader (read_liberty, parse_liberty, table, Group) lives in liberty_io and is
re-exported here for libcheck, verilog and the tests.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import dataclasses
import itertools
import sys
import time
from pathlib import Path

from plexbit import kit, tech
from plexbit.cells import declare
from plexbit.files import write_atomic
from plexbit.sim import spice
from plexbit.views.char import capacitance, constraint, delay, energy, leakage, lib, pulse, simulation
from plexbit.views.char.kinds import KINDS, kind_of
from plexbit.views.char.stimuli import CharError
from plexbit.views.liberty_io import (CONSTRAINT_SLEWS, LOADS, SLEWS, Group, header, lib_name,  # noqa: F401
                                      parse_liberty, read_liberty, table)

BUILD = simulation.BUILD
__all__ = ["CharError", "Group", "parse_liberty", "read_liberty", "table", "lib_name", "write_atomic",
           "prepare", "sequential_cells", "characterise_all", "library_text", "liberty_text",
           "pulse_limits_markdown", "SLEWS", "LOADS", "CONSTRAINT_SLEWS"]


def sequential_cells() -> list[str]:
    """What a library file holds: the declared flops and latches, in library order."""
    return list(declare.sequential())


def prepare(netlist: str | Path, cell: str, corner: str, root: Path | None = None,
            cfg: declare.Cell | None = None):
    """Check the netlist against the cell's declaration (cfg: a declaration from outside
    the library, such as a kit cell's) and make its run folder: the job that
    characterise_all runs."""
    if cfg is None:
        try:
            cfg = declare.cell(cell)
        except KeyError as e:
            raise CharError(e.args[0]) from None
        except ValueError as e:       # a bad cell.yaml
            raise CharError(str(e)) from None
    if cfg.kind not in KINDS:
        raise CharError(f"{cell} is declared a {cfg.kind}: only {', '.join(KINDS)} cells have Liberty benches")
    kind = kind_of(cfg.kind)
    kind.check(cfg)
    job = simulation.load(netlist, cfg, corner, root or BUILD / cell / corner)
    return dataclasses.replace(job, extra=tuple(kind.prepare(job).items()))


# --- the tasks of one cell at one corner --------------------------------------------------
def _arcs(job, group):
    return delay.measure(job, kind_of(job.kind), group, SLEWS, LOADS)


def _chain(job, ctype, d_rise):
    return constraint.run_chain(job, kind_of(job.kind), ctype, d_rise, CONSTRAINT_SLEWS)


def _pulses(job, *args):
    return pulse.min_widths(job, kind_of(job.kind), *args)


def _period(job, widths, *args):
    return pulse.period_ok(job, kind_of(job.kind), widths, *args)


def _cap(job):
    return capacitance.measure(job, kind_of(job.kind))


def _leak(job):
    return leakage.measure(job, kind_of(job.kind))


def _pin_energy(job):
    return energy.measure(job, kind_of(job.kind), SLEWS)


# task key -> priority: the long searches first (the pulse trains as soon as they may)
PRIORITY = {"pulse": 0, "period": 0, "con": 1, "arcs": 2}


def tasks(job) -> dict[tuple, tuple]:
    """key -> (function, args, keys it waits for) of one cell at one corner."""
    kind = kind_of(job.kind)
    cfg = job.cfg
    out = {("arcs", g): (_arcs, (g,), []) for g in kind.arc_groups(cfg)}
    if kind.constraint_kinds(cfg):
        out |= {("con", t, r): (_chain, (t, r), []) for t, r in constraint.CHAINS}
    if kind.pulse_limits(cfg):
        out[("pulse",)] = (_pulses, (), kind.pulse_needs(cfg))
    if kind.HAS_PERIOD:
        out[("period",)] = (_period, (), [("pulse",)])
    out[("cap",)] = (_cap, (), [])
    out[("leak",)] = (_leak, (), [])
    if kind.HAS_PIN_ENERGY:
        out[("pin_energy",)] = (_pin_energy, (), [])
    return out


def _args(job, key, args, res):
    """A waiting task's arguments once what it needs is in: a pulse search's from the kind."""
    kind = kind_of(job.kind)
    if key[0] == "pulse":
        return args + kind.pulse_args(res)
    if key[0] == "period":
        return (kind.period_widths(res),) + kind.pulse_args(res)
    return args


def _cpu() -> float:
    import resource
    return sum(getattr(resource.getrusage(w), f) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for f in ("ru_utime", "ru_stime"))


def _run_task(fn, job, args):
    simulation.COUNTS.clear()
    cpu = _cpu()
    value = fn(job, *args)
    return value, dict(simulation.COUNTS, cpu_s=_cpu() - cpu)


def _store(res: dict, key, value) -> None:
    """A task's value in the results: each pulse limit, each arc group's table, the pin
    measurements by their own names, the rest under the task's key."""
    if key[0] == "pulse":
        for which, w in value.items():
            res[("pulse", which)] = w
    elif key[0] in ("cap", "leak", "pin_energy"):
        res[key[0]] = value
    elif key[0] == "arcs":
        res.setdefault("arcs", {})[key[1]] = value
    else:
        res[key] = value


def characterise_all(jobs: list, log=print) -> dict[tuple[str, str], dict]:
    """Characterise several cells and corners in one pool of kit.cores() workers;
    (cell, corner) -> results (each with its "counts": ngspice processes and transients)."""
    key_of = lambda j: (j.cell, j.corner)  # noqa: E731
    if len({key_of(j) for j in jobs}) != len(jobs):
        raise CharError("the same cell and corner twice in one characterisation")
    res = {key_of(j): {"counts": {"processes": 0, "transients": 0, "cpu_s": 0.0}} for j in jobs}
    plan = {key_of(j): tasks(j) for j in jobs}
    done: dict = {key_of(j): set() for j in jobs}
    order = itertools.count()
    waiting = [(PRIORITY.get(k[0], 3), next(order), j, k) for j in jobs for k in plan[key_of(j)]]
    t0 = time.monotonic()
    workers = kit.cores()
    with cf.ProcessPoolExecutor(max_workers=workers) as pool:
        running: dict = {}
        while waiting or running:
            waiting.sort(key=lambda q: q[:2])
            for item in list(waiting):
                if len(running) >= workers:
                    break
                _, _, j, k = item
                fn, args, needs = plan[key_of(j)][k]
                if not all(n in done[key_of(j)] for n in needs):
                    continue
                waiting.remove(item)
                running[pool.submit(_run_task, fn, j, _args(j, k, args, res[key_of(j)]))] = (j, k)
            if not running:
                raise CharError("tasks wait for results no task gives")
            finished, _ = cf.wait(running, return_when=cf.FIRST_COMPLETED)
            for f in finished:
                j, k = running.pop(f)
                try:
                    value, counts = f.result()
                except CharError:
                    for g in running:
                        g.cancel()
                    raise
                r = res[key_of(j)]
                _store(r, k, value)
                for c, n in counts.items():
                    r["counts"][c] += n
                done[key_of(j)].add(k)
                kind_of(j.kind).after(j, r, k)
                log(f"{j.cell} {j.corner}: task {len(done[key_of(j)])} of {len(plan[key_of(j)])} done "
                    f"({' '.join(map(str, k))}: {counts.get('transients', 0)} transients, "
                    f"{counts['cpu_s']:.1f} CPU s) [{time.monotonic() - t0:.0f} s]", flush=True)
    for j in jobs:
        r = res[key_of(j)]
        log(f"{j.cell} {j.corner}: {kind_of(j.kind).summary(j, r)}; {r['counts']['processes']} ngspice "
            f"processes, {r['counts']['transients']} transients, {r['counts']['cpu_s']:.0f} CPU s", flush=True)
    return res


def characterise(job, log=print) -> dict:
    return characterise_all([job], log)[(job.cell, job.corner)]


COMMENT = [
    "   Delays: 50 % of the input's supply to 50 % of the output's; transitions 20-80 %.",
    "   Loads: every output carries the table's load (index_2).",
    "   Energy: a window's energy is what the supplies deliver in it less the DC leakage of",
    "   the state it ends in times its length; what the input sources deliver is their pin",
    "   capacitance, not internal power.  For flops and latches, windows tile a clock's (an",
    "   enable's) pulses: a rise window runs from 0.2 ns + half the ramp before the rise's 50 %",
    "   point to as long before the fall, a fall window from there to as long before the next rise.",
    "   Limits: every signal pin's max_transition is the largest input transition of the",
    "   tables, every output's max_capacitance their largest load."]


def library_text(corner: str, cells: list[tuple[object, dict, float]], order: list[str] | None = None) -> str:
    """The corner's library: the header (with every cell's conventions), then each cell's
    group in library order (or `order`); cells = [(job, results, area um^2), ...]."""
    rank = {name: i for i, name in enumerate(order or declare.CELLS)}
    cells = sorted(cells, key=lambda e: rank[e[0].cell])
    if any(job.corner != corner for job, _, _ in cells):
        raise CharError(f"library {lib_name(corner)}: a cell characterised at another corner")
    names = ", ".join(Path(job.netlist).name for job, _, _ in cells)
    comment = "\n".join(
        [f"   Cells: {', '.join(job.cell for job, _, _ in cells)}.", f"   Generated by plexbit.views.liberty "
         f"from {names}; do not edit."] + COMMENT + [kind_of(job.kind).notes(job) for job, _, _ in cells])
    body = "".join(lib.write(kind_of(job.kind).cell_view(job, res, area)) for job, res, area in cells)
    return header(corner, comment) + body + "}\n"


def liberty_text(job, res: dict, area: float) -> str:
    """A library of one cell (library_text for several)."""
    return library_text(job.corner, [(job, res, area)], [job.cell])


def pulse_limits_markdown(files: dict[str, Path], cell: str = "plx_lblc") -> str:
    """The README's table of CLK pulse limits, read from Liberty files (corner -> path)."""
    rows = ["| corner | min_pulse_width_high (ns) | min_pulse_width_low (ns) | min_period (ns) |",
            "|---|---|---|---|"]
    clock = declare.flop(cell).clock
    for corner, path in files.items():
        cells = read_liberty(path).find("cell", cell)
        clk = cells[0].find("pin", clock) if cells else []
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
