"""`make bench-char`: what the Liberty characteriser costs per cell and corner.

Each (cell, corner) is characterised alone by `python -m plexbit.views.liberty` in a
child process, from the kpex extraction of the freshly built cell (build/pex/<cell>/).
Its CPU seconds are the child's and all its descendants' (pool workers, every ngspice
run: resource.RUSAGE_CHILDREN after it exits); the ngspice runs are counted by a shim
placed first on PATH that logs a line per start and hands over to the real ngspice.
Wall time is printed for information only; nothing is judged by it.

    python scripts/bench_char.py [--cells plx_lblc,plx_cfg_dice_hv] [--corners typ,slow,fast]
        [--out build/bench_char]

Prints one row per cell-corner and writes the table to <out>/bench_char.md, with the
transients the characteriser reports running (its closing line per cell-corner; "-"
where it writes none).  A benchmark, not a test: it is not part of the ladder.
"""
from __future__ import annotations

import argparse
import os
import re
import resource
import shutil
import stat
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from plexbit import kit, tech  # noqa: E402
from plexbit.cells import declare  # noqa: E402
from plexbit.files import write_atomic  # noqa: E402


def shim(folder: Path, count_file: Path) -> Path:
    """A folder holding an `ngspice` that logs each start to count_file, then runs the real one."""
    real = kit.tool("ngspice")
    folder.mkdir(parents=True, exist_ok=True)
    exe = folder / "ngspice"
    exe.write_text(f"#!/bin/sh\necho run >> '{count_file}'\nexec '{real}' \"$@\"\n")
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return folder


def extracted(cell: str) -> Path:
    """The cell's kpex netlist, built and extracted here if it is not in build/ yet."""
    path = ROOT / "build" / "pex" / cell / f"{cell}_pex.spice"
    if not path.is_file():
        from plexbit.build import build
        from plexbit.signoff import pex
        build(ROOT / "build")
        pex.extract(ROOT / "build" / "cells" / "gds" / f"{cell}.gds", declare.cell(cell).schematic,
                    cell, ROOT / "build" / "pex" / cell)
    return path


def measure(cell: str, corner: str, out: Path) -> dict:
    """CPU seconds, ngspice runs and wall seconds of one cell-corner characterisation."""
    run = out / f"{cell}_{corner}"
    shutil.rmtree(run, ignore_errors=True)
    count = run / "ngspice_runs.txt"
    bindir = shim(run / "bin", count)
    env = dict(os.environ, PATH=f"{bindir}:{os.environ['PATH']}")
    cmd = [sys.executable, "-m", "plexbit.views.liberty", "--netlist", f"{cell}={extracted(cell)}",
           "--corner", corner, "--out", f"{run}/"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    proc = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True)
    wall = time.monotonic() - t0
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (run / "liberty.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise SystemExit(f"error: {cell} {corner}: characterisation failed (see {run / 'liberty.log'})")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    runs = len(count.read_text().splitlines()) if count.is_file() else 0
    if runs == 0:
        raise SystemExit(f"error: {cell} {corner}: no ngspice run was counted")
    said = re.search(r"ngspice processes, (\d+) transients", proc.stdout)
    return {"cell": cell, "corner": corner, "cpu": cpu, "runs": runs, "wall": wall,
            "transients": said.group(1) if said else "-"}


def table(rows: list[dict], head: str) -> str:
    lines = [head, "", f"nproc {kit.cores()}", "",
             "| cell | corner | CPU s | CPU min | ngspice runs | transients | wall s |",
             "|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r['cell']} | {r['corner']} | {r['cpu']:.0f} | {r['cpu'] / 60:.2f} | {r['runs']} "
                     f"| {r['transients']} | {r['wall']:.0f} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", default=",".join(declare.sequential()))
    ap.add_argument("--corners", default=",".join(tech.CORNERS))
    ap.add_argument("--out", default=str(ROOT / "build" / "bench_char"))
    a = ap.parse_args(argv)
    cells, corners = a.cells.split(","), a.corners.split(",")
    for c in cells:
        if c not in declare.CELLS:
            print(f"error: unknown cell '{c}'", file=sys.stderr)
            return 2
    for c in corners:
        if c not in tech.CORNERS:
            print(f"error: unknown corner '{c}'", file=sys.stderr)
            return 2
    out = Path(a.out).resolve()
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                         text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "plexbit"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    rows = []
    pairs = [(cell, corner) for cell in cells for corner in corners]
    for i, (cell, corner) in enumerate(pairs, 1):
        print(f"[bench-char {i}/{len(pairs)}] {cell} {corner} ...", flush=True)
        r = measure(cell, corner, out)
        print(f"[bench-char {i}/{len(pairs)}] {cell} {corner}: {r['cpu']:.0f} CPU s "
              f"({r['cpu'] / 60:.2f} min), {r['runs']} ngspice runs, {r['wall']:.0f} s wall", flush=True)
        rows.append(r)
    head = f"# bench-char at {rev}{' (with uncommitted changes to plexbit/)' if dirty else ''}"
    text = table(rows, head)
    write_atomic(out / "bench_char.md", text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
