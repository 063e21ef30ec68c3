"""Command line of libtruth: PASS/FAIL per check group and per file, exit 0 / 1, 2 on bad input."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from plexbit import kit
from plexbit.signoff.libtruth import GROUPS, BadInput, BenchError, LibertyError, check_files
from plexbit.signoff.libtruth.structure import corner_of_file


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m plexbit.signoff.libtruth",
                                 description="Check Liberty files against an independent ngspice bench.")
    ap.add_argument("--netlist", required=True, type=Path, help="extracted netlist of the cell")
    ap.add_argument("--lib", required=True, action="append", type=Path, help="a Liberty file (repeatable)")
    ap.add_argument("--cell", default="plx_lblc")
    ap.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: CPUs)")
    ap.add_argument("--out", type=Path, default=Path("build/libtruth"), help="run folders and cache")
    args = ap.parse_args(argv)
    try:
        results = check_files(args.lib, args.netlist, args.cell, args.out, args.jobs)
    except (BadInput, LibertyError, kit.NoKit, BenchError) as e:
        print(f"libtruth: error: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2
    ok = True
    for path, findings in results.items():
        print(f"== {path}")
        skipped = not simulated(path, findings)
        for group in GROUPS:
            mine = [f for f in findings if f.check == group]
            state = "FAIL" if mine else ("SKIP (not simulated)" if skipped and group != "structure" else "PASS")
            print(f"{group}: {state}")
            for f in mine:
                print(f"  {f.line()}")
        ok = ok and not findings
    print(f"libtruth: {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


def simulated(path: Path, findings) -> bool:
    """Whether the file had a corner to simulate at and the cell to simulate."""
    return corner_of_file(path)[0] is not None and not any(f.what.startswith("cell ") for f in findings)


if __name__ == "__main__":
    sys.exit(main())
