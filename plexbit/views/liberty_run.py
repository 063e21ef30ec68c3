"""What every Liberty bench shares: the cell's netlist made ready for ngspice, linear
ramps, one ngspice run (one thread, its own folder), bisection by step count.

Nothing here depends on wall time: the same netlist gives the same numbers.
"""
from __future__ import annotations

import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path
from typing import Callable

from plexbit import kit, tech
from plexbit.files import write_atomic
from plexbit.sim import spice
from plexbit.views.liberty_io import CharError

BUILD = Path("build") / "charlib"
SLEW_FRAC = 0.6                             # 20-80 % of a linear ramp
BISECT_STEPS = 11                           # constraint window / 2**11 = 2 ps
CONSTRAINT_WINDOW = (-1.5, 2.5)             # ns, searched data-to-clock offset
PUSHOUT = 1.10                              # a pass may be at most 10 % slower than nominal
END_RETRIES = (0.0, 0.37, 0.73)             # tstop nudges (x tstep) for ngspice's last-step trap


def load(netlist: str | Path, cell: str, ports: tuple[str, ...], corner: str,
         root: Path) -> tuple[tuple[str, ...], str, Path, Path]:
    """Check and convert the cell's netlist (CDL or extracted; ports matched by name) and
    write it into a fresh run root: (port order, ngspice text, root, netlist path there)."""
    if corner not in tech.CORNERS:
        raise CharError(f"unknown corner '{corner}' (known: {', '.join(tech.CORNERS)})")
    p = Path(netlist)
    if not p.is_file():
        raise CharError(f"netlist not found: {p}")
    try:
        text = p.read_text()
    except UnicodeDecodeError:
        raise CharError(f"{p} is not a text netlist") from None
    try:
        order = spice.subckt_ports(text, cell)
        converted = spice.cdl_to_spice(text)
    except spice.SpiceError as e:
        raise CharError(f"{p}: {e}") from None
    if sorted(x.upper() for x in order) != sorted(ports):
        raise CharError(f"{p}: {cell} ports {order} are not {list(ports)}")
    kit.pdk_root()  # nokit early, not inside a worker
    kit.tool("ngspice")
    root = root.resolve()
    shutil.rmtree(root, ignore_errors=True)   # no stale decks from an earlier netlist
    root.mkdir(parents=True)
    cell_sp = write_atomic(root / f"{cell}.sp", f"* {cell} from {p}\n" + converted)
    return tuple(x.upper() for x in order), converted, root, cell_sp


def ramp(slew: float) -> float:
    """Length of the linear ramp whose 20-80 % transition is `slew`."""
    return slew / SLEW_FRAC


def pwl(v0: float, steps: list[tuple[float, float, float]]) -> str:
    """PWL source text; steps = (50 % time ns, new value, 20-80 % slew ns), in time order."""
    pts = [(0.0, v0)]
    v = v0
    for t50, vn, slew in steps:
        r = ramp(slew)
        pts.append((t50 - r / 2, v))
        pts.append((t50 + r / 2, vn))
        v = vn
    return "PWL(" + " ".join(f"{t:.6g}n {x:.6g}" for t, x in pts) + ")"


_MEAS_FAIL = re.compile(r"(?im)^\s*error: measure.*$|^.*\.meas.* failed!\s*$")
_END_STEP = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.I)


def run(run_dir: Path, name: str, deck: Callable[[float], str], tstop: float,
        tstep: float) -> dict[str, float]:
    """One ngspice run of deck(t_end) in run_dir; its measurements (a failed .meas is
    simply absent).

    ngspice sometimes aborts with "timestep too small" exactly at tstop (a ~1e-23 s
    leftover step, with the circuit quiet); the run is then repeated with tstop nudged
    by a fixed fraction of tstep, so the outcome stays deterministic.
    """
    root = kit.pdk_root()
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")
    for nudge in END_RETRIES:
        t_end = tstop + nudge * tstep
        path = spice.write_deck(run_dir, name, deck(t_end))
        proc = subprocess.run([kit.tool("ngspice"), "-b", path.name], cwd=path.parent, env=env,
                              capture_output=True, text=True)
        log = proc.stdout + proc.stderr
        (path.parent / (path.stem + ".log")).write_text(log)
        end = _END_STEP.search(log)
        if end and float(end.group(1)) >= t_end * 1e-9 * (1 - 1e-9):
            continue
        rest = _MEAS_FAIL.sub("", log)
        bad = re.search(r"(?im)^\s*(error[: ].*|.*simulation\(s\) aborted.*|.*timestep too small.*)$", rest)
        if proc.returncode != 0 or bad:
            why = bad.group(1).strip() if bad else f"rc={proc.returncode}"
            raise CharError(f"ngspice failed on {path}: {why}")
        return spice.parse_values(log)
    raise CharError(f"ngspice failed on {path}: timestep too small at the end of the run, "
                    f"{len(END_RETRIES)} times")


@dataclasses.dataclass(frozen=True)
class Job:
    """What every kind's worker needs to build and run decks (picklable); each kind's
    module adds its own fields and its `kind`."""
    cell: str
    corner: str
    netlist: str          # path of the ngspice-ready cell netlist (written once)
    order: tuple          # subckt port order of the netlist
    root: str             # build/charlib/<cell>/<corner>


def need(m: dict, keys: list[str], what: str) -> None:
    miss = [k for k in keys if k not in m]
    if miss:
        raise CharError(f"{what}: measurement(s) {', '.join(miss)} failed (no output transition?)")


def bisect(ok, lo: float, hi: float, steps: int) -> float:
    """Smallest passing value to (hi - lo) / 2**steps, lo failing and hi passing;
    ok(x, deck name) runs one trial."""
    for i in range(steps):
        mid = (lo + hi) / 2
        if ok(mid, f"step{i:02d}.sp"):
            hi = mid
        else:
            lo = mid
    return hi

