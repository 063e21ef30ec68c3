"""The command line shared by the post-layout studies (margins, qcrit): one extracted
netlist in, one Markdown report out; exit 0 when the study's target is met, 1 when
not, 2 on bad input or a run that gave no number."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path
from typing import Callable

from plexbit import kit
from plexbit.files import write_atomic
from plexbit.sim import spice


def smallest_passing(passes: Callable[[float], bool], hi: float, steps: int) -> float:
    """The smallest x in (0, hi] for which passes(x) holds, to hi / 2**steps, for a caller
    that knows passes(hi); assumes a larger x passes whatever a smaller one does."""
    lo = 0.0
    for _ in range(steps):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if passes(mid) else (mid, hi)
    return hi


def cli(prog: str, doc: str, study: Callable[[Path], tuple[str, bool]], report: Path,
        argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog=f"python -m {prog}", description=doc.splitlines()[0])
    ap.add_argument("--netlist", required=True, type=Path, help="extracted netlist with .SUBCKT plx_lblc")
    ap.add_argument("--report", type=Path, default=report)
    a = ap.parse_args(argv)
    try:
        text, ok = study(a.netlist)
    except (spice.SpiceError, kit.NoKit, RuntimeError) as e:   # the studies' errors are RuntimeErrors
        print(f"{prog.rsplit('.', 1)[-1]}: {e}", file=sys.stderr)
        return 2
    write_atomic(a.report, text)
    print(text)
    return 0 if ok else 1
