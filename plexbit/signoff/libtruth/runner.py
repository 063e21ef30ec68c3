"""Running ngspice for the bench: one process and one thread per run, cached by what ran.

A run's folder is <out>/<cell>/<corner>/<run>/ with the deck, the kit's .spiceinit
(plus `set num_threads=1`), the log and the waveforms.  The key of a run is a hash of
the corner, the netlist's content and the stimulus, so checking several Liberty files
of one corner (or a second session over the same out folder) simulates nothing twice.
At most `jobs` ngspice processes run at once.
"""
from __future__ import annotations

import concurrent.futures as cf
import hashlib
import os
import re
import subprocess
import threading
from pathlib import Path

from plexbit import kit
from plexbit.files import write_atomic
from plexbit.sim.spice import model_lines
from plexbit.signoff.libtruth.measure import Wave
from plexbit.signoff.libtruth.stimulus import Sim, Stimulus, run_key

THREADS_LINE = "set num_threads=1"
_WAVES: dict[str, Wave] = {}          # run key -> waves, shared by every check in this process
_WAVES_LOCK = threading.Lock()


class BenchError(RuntimeError):
    """ngspice failed on a run (the message names the run folder)."""


class _Mos:
    """The one attribute model_lines reads."""

    def __init__(self, mos: str):
        self.mos = mos


def netlist_hash(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def needed_models(models: str, netlist_text: str) -> str:
    """The kit's model lines less the `.lib cornerMOS<family>.lib` ones whose sg13_<family>_
    devices the netlist never uses: reading a model library is most of a short run's
    time (a cell of 3.3 V devices alone starts in half the time without the 1.2 V one)."""
    used = set(re.findall(r"\bsg13_([a-z]+)_", netlist_text, re.I))
    keep = []
    for line in models.splitlines():
        fam = re.match(r"\s*\.lib\s+\S*cornerMOS([a-z]+)\.lib\b", line, re.I)
        if fam is None or fam.group(1).lower() in {u.lower() for u in used}:
            keep.append(line)
    return "\n".join(keep) + "\n"


class Memo:
    """Compute each key once, even when several threads ask for it at the same time."""

    def __init__(self):
        self._done: dict = {}
        self._lock = threading.Lock()

    def get(self, key, compute):
        with self._lock:
            fut = self._done.get(key)
            mine = fut is None
            if mine:
                fut = self._done[key] = cf.Future()
        if mine:
            try:
                fut.set_result(compute())
            except BaseException as e:   # noqa: BLE001 - handed to every waiter
                fut.set_exception(e)
        return fut.result()


class Runner:
    def __init__(self, netlist: Path, out: Path, jobs: int, say=print):
        self.netlist = Path(netlist).resolve()
        self.out = Path(out)
        self.slots = threading.BoundedSemaphore(max(1, jobs))
        self.say = say
        self.memo = Memo()
        self._count: dict[tuple[str, str], list[int]] = {}
        self._lock = threading.Lock()
        self.simulated = 0
        self._netlist_text: str | None = None

    def expect(self, sim: Sim, runs: int) -> None:
        """Add planned runs to a corner's progress total (a measurement does, as it starts)."""
        with self._lock:
            self._count.setdefault((sim.cell.name, sim.corner), [0, 0])[1] += runs

    @staticmethod
    def parallel(calls: list) -> list:
        """Call each function in its own thread; their results in order.  ngspice itself
        is bounded by the job slots, so waiting threads cost nothing."""
        if len(calls) <= 1:
            return [c() for c in calls]
        with cf.ThreadPoolExecutor(len(calls)) as ex:
            return [f.result() for f in [ex.submit(c) for c in calls]]

    def _tick(self, sim: Sim, label: str, simulated: bool) -> None:
        """Count a run as done; print a progress line for one that was simulated."""
        with self._lock:
            c = self._count.setdefault((sim.cell.name, sim.corner), [0, 0])
            c[0] += 1
            if simulated:    # under the lock: lines of parallel runs never interleave
                self.say(f"libtruth {sim.cell.name} {sim.corner}: run {c[0]} of {max(c)} ({label})",
                         flush=True)

    def wave(self, sim: Sim, stim: Stimulus) -> Wave:
        """The waveforms of one run, from memory, the out folder or ngspice (a run asked
        for by several checks at once is simulated once)."""
        key = run_key(sim, stim)
        with _WAVES_LOCK:
            if key in _WAVES:         # already read in this process: not a run of this check
                return _WAVES[key]
        return self.memo.get(("wave", key), lambda: self._load_or_run(sim, stim, key))

    def _load_or_run(self, sim: Sim, stim: Stimulus, key: str) -> Wave:
        folder = self.out / sim.cell.name / sim.corner / f"{_slug(stim.label)}-{key}"
        wave_file = folder / "wave.txt"
        simulate = not wave_file.is_file()
        if simulate:
            with self.slots:
                self._simulate(sim, stim, folder)
        self._tick(sim, stim.label, simulate)
        w = Wave.read(wave_file, stim.columns(sim))
        with _WAVES_LOCK:
            _WAVES[key] = w
        return w

    def _simulate(self, sim: Sim, stim: Stimulus, folder: Path) -> None:
        folder.mkdir(parents=True, exist_ok=True)
        init = kit.spiceinit().read_text()
        write_atomic(folder / ".spiceinit", f"{init}\n* libtruth: one thread per run\n{THREADS_LINE}\n")
        why = self._ngspice(sim, stim, folder, "deck")
        if why:
            raise BenchError(f"ngspice failed in {folder}: {why}")
        os.replace(folder / "wave.tmp", folder / "wave.txt")
        with self._lock:
            self.simulated += 1

    def _models(self, mos: str) -> str:
        if self._netlist_text is None:
            self._netlist_text = self.netlist.read_text(errors="replace")
        return needed_models(model_lines(_Mos(mos)), self._netlist_text)

    def _ngspice(self, sim: Sim, stim: Stimulus, folder: Path, name: str) -> str | None:
        """Run one deck; None when it went through, else why not (one line)."""
        (folder / "wave.tmp").unlink(missing_ok=True)
        deck = write_atomic(folder / f"{name}.sp",
                            stim.deck(sim, str(self.netlist), self._models(sim.mos)))
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root().parent),
                   OMP_NUM_THREADS="1")
        proc = subprocess.run([kit.tool("ngspice"), "-b", deck.name], cwd=folder, env=env,
                              capture_output=True, text=True)
        log = proc.stdout + proc.stderr
        write_atomic(folder / f"{name}.log", log)
        bad = re.search(r"(?im)^\s*(error[: ].*|.*simulation\(s\) aborted.*|.*timestep too small.*)$", log)
        if proc.returncode != 0 or bad or not (folder / "wave.tmp").is_file():
            return bad.group(1).strip() if bad else f"exit code {proc.returncode}"
        if "Transient op started" in log:
            # the DC point every run starts from was not found: its state is the ramp's
            return "no DC operating point (ngspice fell back to a transient op)"
        return None


def _slug(label: str) -> str:
    return re.sub(r"[^A-Za-z0-9.+-]+", "_", label).strip("_")
