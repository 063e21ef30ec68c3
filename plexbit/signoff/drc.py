"""Kit DRC (libs.tech/klayout/tech/drc/run_drc.py --no_density), counted from the .lyrdb.

The log's last line is not trusted: every <item> of every report database
under the run folder is counted, by rule.
"""
from __future__ import annotations

import argparse
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from plexbit import kit


def count_items(run_dir: Path) -> Counter:
    counts: Counter = Counter()
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"DRC wrote no .lyrdb in {run_dir}")
    for db in dbs:
        root = ET.parse(db).getroot()
        for item in root.iter("item"):
            cat = item.findtext("category", "?").strip("'")
            counts[cat] += 1
    return counts


def run(gds: Path, top: str, run_dir: Path, mp: int | None = None, extra: list[str] | None = None) -> Counter:
    script = kit.drc_script()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    mp = mp or min(kit.cores(), 8)
    cmd = [kit.kit_python(), str(script), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
           "--no_density", f"--mp={mp}"] + (extra or [])
    with open(run_dir / "drc.out", "w") as log:
        subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, check=False)
    return count_items(run_dir)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="kit DRC on one cell; prints item counts by rule")
    ap.add_argument("gds", type=Path)
    ap.add_argument("top")
    ap.add_argument("--run-dir", type=Path)
    ap.add_argument("--mp", type=int)
    a = ap.parse_args(argv)
    if not a.gds.is_file():
        print(f"error: no GDS file {a.gds}", file=sys.stderr)
        return 2
    rd = a.run_dir or Path("build/drc") / a.top
    counts = run(a.gds, a.top, rd, a.mp)
    for rule, n in sorted(counts.items()):
        print(f"{rule}: {n}")
    print(f"{a.top}: {sum(counts.values())} DRC items")
    return 1 if counts else 0


if __name__ == "__main__":
    sys.exit(main())
