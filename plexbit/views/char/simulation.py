"""Running ngspice for the characteriser: the job (a cell's netlist at a corner, ready
for decks), one batch run of a deck, and a session that keeps one ngspice loaded with
a deck while a search alters its sources between transients.

Every ngspice run or session is one process with one thread in its own folder under
the job's root (build/charlib/<cell>/<corner>/<run>/).  Nothing depends on wall time.
"""
from __future__ import annotations

import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

from plexbit import kit, tech
from plexbit.cells import declare
from plexbit.files import write_atomic
from plexbit.sim import spice
from plexbit.views.char.stimuli import CharError, Deck, Numerics, circuit_nodes, need  # noqa: F401

BUILD = Path("build") / "charlib"
# ngspice sometimes stops with "timestep too small" exactly at tstop (a ~1e-23 s leftover
# step, the circuit quiet): the run is repeated with tstop nudged by these fractions of
# the print step, so the outcome stays deterministic.
END_RETRIES = (0.0, 0.37, 0.73)
GMIN = spice.GMIN       # ngspice's 1e-12 S is a pA leak at every junction (see spice.GMIN)
# what this process has run since the pool's task began (the benchmark's counts)
COUNTS: dict[str, int] = {}


def _count(what: str) -> None:
    COUNTS[what] = COUNTS.get(what, 0) + 1


@dataclasses.dataclass(frozen=True)
class Job:
    """A cell at a corner, ready for decks (picklable: it goes to the pool's workers)."""
    cell: str
    corner: str
    cfg: declare.Cell     # the declaration
    netlist: str          # the ngspice-ready cell netlist in the job's root
    order: tuple          # its .SUBCKT port order (upper case)
    nodes: tuple          # its internal nets (what a snapshot records)
    models: str           # the kit's model lines for the devices it uses
    root: str             # build/charlib/<cell>/<corner>
    gmin: float = GMIN
    extra: tuple = ()     # the kind's own facts, as (name, value) pairs (see Job.get)

    @property
    def kind(self) -> str:
        return self.cfg.kind

    @property
    def c(self) -> spice.Corner:
        return spice.corner(self.corner)

    @property
    def volts(self) -> dict[str, float]:
        """Every power pin's voltage at this corner (VDD, VDDH by name; ground 0)."""
        c = self.c
        known = {"VDD": c.vdd, "VDDH": c.vddh}
        out = {}
        for p in self.cfg.powers:
            if p not in known:
                raise CharError(f"{self.cell}: power pin {p} has no voltage at a corner (known: VDD, VDDH)")
            out[p] = known[p]
        return out

    def swing(self, pin: str) -> float:
        """A signal pin's high level: its declared supply's voltage."""
        return self.volts[self.cfg.supplies[pin]]

    def get(self, name: str):
        return dict(self.extra)[name]

    def path(self, run: str) -> Path:
        return Path(self.root) / run


def model_lines(c: spice.Corner, text: str) -> str:
    """The kit's model libraries the netlist needs (loading an unused one costs each run
    a third of a second): a cornerMOS<lv|hv>.lib line only if sg13_<lv|hv>_ devices occur."""
    keep = []
    for line in spice.model_lines(c).splitlines():
        fam = re.search(r"cornerMOS(\w+)\.lib", line)
        if fam is None or f"sg13_{fam.group(1).lower()}_" in text.lower():
            keep.append(line)
    if not keep:
        raise CharError("the netlist uses none of the kit's MOS models")
    return "\n".join(keep) + "\n"


def load(netlist: str | Path, cfg: declare.Cell, corner: str, root: Path) -> Job:
    """Check and convert the cell's netlist (CDL or extracted; ports matched by name),
    write it into a fresh run root and return the job (without the kind's facts)."""
    cell = cfg.name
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
    if sorted(x.upper() for x in order) != sorted(cfg.ports):
        raise CharError(f"{p}: {cell} ports {order} are not {list(cfg.ports)}")
    kit.pdk_root()  # nokit early, not inside a worker
    kit.tool("ngspice")
    root = Path(root).resolve()
    shutil.rmtree(root, ignore_errors=True)   # no stale decks from an earlier netlist
    root.mkdir(parents=True)
    cell_sp = write_atomic(root / f"{cell}.sp", f"* {cell} from {p}\n" + converted)
    return Job(cell, corner, cfg, str(cell_sp), tuple(x.upper() for x in order),
               circuit_nodes(converted, cell, cfg.ports), model_lines(spice.corner(corner), converted), str(root))


def _env() -> dict:
    root = kit.pdk_root()
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")


_MEAS_FAIL = re.compile(r"(?im)^\s*error: measure.*$|^.*\.?meas.* failed!\s*$")
_END_STEP = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.I)
_BAD = re.compile(r"(?im)^\s*(error[: ].*|.*simulation\(s\) aborted.*|.*timestep too small.*)$")


def _ended_at_stop(log: str, t_end: float) -> bool:
    end = _END_STEP.search(log)
    return bool(end) and float(end.group(1)) >= t_end * 1e-9 * (1 - 1e-9)


def _measured(attempt, tstop: float, tstep: float, t0: float, where: str) -> dict[str, float]:
    """The measurements of attempt(t_end) -> (ngspice output, return code), run to scenario
    time tstop; a run that stops with "timestep too small" exactly at its end (a ~1e-23 s
    leftover step, the circuit quiet) is repeated with tstop nudged by END_RETRIES x tstep,
    so the outcome stays deterministic.  A failed .meas is simply absent."""
    for nudge in END_RETRIES:
        t_end = tstop + nudge * tstep
        log, rc = attempt(t_end)
        if _ended_at_stop(log, t_end - t0):
            continue
        bad = _BAD.search(_MEAS_FAIL.sub("", log))
        if rc != 0 or bad:
            raise CharError(f"ngspice failed {where}: {bad.group(1).strip() if bad else f'rc={rc}'}")
        return spice.parse_values(log)
    raise CharError(f"ngspice failed {where}: timestep too small at the end of the run, {len(END_RETRIES)} times")


def run(deck: Deck, run_dir: Path, name: str, numerics: Numerics, tstop: float) -> dict[str, float]:
    """One batch ngspice run of the deck to scenario time tstop; its measurements."""
    env = _env()

    def attempt(t_end: float) -> tuple[str, int]:
        path = spice.write_deck(run_dir, name, deck.text(numerics, t_end))
        _count("processes")
        _count("transients")
        proc = subprocess.run([kit.tool("ngspice"), "-b", path.name], cwd=path.parent, env=env,
                              capture_output=True, text=True)
        log = proc.stdout + proc.stderr
        (path.parent / (path.stem + ".log")).write_text(log)
        return log, proc.returncode

    return _measured(attempt, tstop, numerics.tstep, deck.t0, f"on {Path(run_dir) / name}")


class Session:
    """One ngspice process (pipe mode) holding a deck's circuit: each trial alters some
    sources, runs a transient and its measurements; the deck's start state (.ic) is the
    same for every trial.  A search costs one model load, not one per trial.

    with Session(deck, run_dir, numerics) as s:
        m = s.trial({"VD_0": wave}, measurement lines, tstop)
    """
    MARK = "@@plexbit-done@@"

    def __init__(self, deck: Deck, run_dir: Path, numerics: Numerics):
        self.deck, self.numerics = deck, numerics
        self.dir = spice.prepare_run_dir(run_dir)
        self.path = write_atomic(self.dir / "session.sp", deck.body(numerics) + ".end\n")
        self.log = open(self.dir / "session.log", "w")
        self.n = 0
        _count("processes")
        self.proc = subprocess.Popen([kit.tool("ngspice"), "-p", self.path.name], cwd=self.dir, env=_env(),
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                     text=True, bufsize=1)
        out = self._send(["set nomoremode", "set noaskquit"])
        bad = _BAD.search(out)
        if bad:
            self.close()
            raise CharError(f"ngspice failed to load {self.path}: {bad.group(1).strip()}")

    def _send(self, commands: list[str]) -> str:
        self.proc.stdin.write("\n".join(commands) + f"\necho {self.MARK}\n")
        self.proc.stdin.flush()
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.log.write("".join(out))
                raise CharError(f"ngspice session {self.path} ended unexpectedly (see {self.dir / 'session.log'})")
            if line.strip() == self.MARK:
                break
            out.append(line)
        text = "".join(out)
        self.log.write(text)
        return text

    def trial(self, waves: dict, meas: list[str], tstop: float, values: dict | None = None,
              numerics: Numerics | None = None) -> dict[str, float]:
        """Alter the named sources to their waves (scenario time) and the named elements
        to their values (a load, in F), run to tstop at the session's numerics (or these),
        measure."""
        self.n += 1
        num = numerics or self.numerics
        alters = [f"alter @{src}[pwl] = {w.vector(self.deck.t0)}" for src, w in waves.items()]
        alters += [f"alter {elem} = {value:.6g}" for elem, value in (values or {}).items()]
        alters += [f"option {o}" for o in num.options(self.deck.job.gmin, defaults=True).split()]

        def attempt(t_end: float) -> tuple[str, int]:
            _count("transients")
            return self._send(["destroy all"] + alters + [num.tran(t_end - self.deck.t0)] + meas), 0

        return _measured(attempt, tstop, num.tstep, self.deck.t0, f"in session {self.path}, trial {self.n}")

    def close(self) -> None:
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except BrokenPipeError:
                self.proc.kill()
            self.proc.stdout.read()
            self.proc.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
