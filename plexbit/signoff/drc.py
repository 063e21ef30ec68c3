"""Kit DRC (libs.tech/klayout/tech/drc/run_drc.py --no_density), counted from the .lyrdb.

The log's last line is not trusted: every <item> of every report database
under the run folder is counted, by rule.
"""
from __future__ import annotations

import argparse
import re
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


_NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE]-?\d+)?")


def item_boxes(run_dir: Path) -> list[tuple[str, str, tuple[float, float, float, float]]]:
    """(rule, cell, bounding box in um in that cell) of every item, from its geometry values
    ("edge-pair: (x,y;x,y)/(x,y;x,y)", "polygon: (x,y;...)", "box: ...", "edge: ..."); the
    deck reports an item in the cell that holds it.  An item whose geometry cannot be read
    is an error, not a skip."""
    out = []
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"DRC wrote no .lyrdb in {run_dir}")
    for path in dbs:
        for item in ET.parse(path).getroot().iter("item"):
            rule = item.findtext("category", "?").strip("'")
            nums = [float(v) for value in item.iter("value") for v in _NUMBER.findall((value.text or "").split(":", 1)[-1])]
            if len(nums) < 2 or len(nums) % 2:
                raise RuntimeError(f"{path.name}: item of {rule} without readable geometry")
            xs, ys = nums[0::2], nums[1::2]
            cell = (item.findtext("cell") or "").split(":")[0]
            out.append((rule, cell, (min(xs), min(ys), max(xs), max(ys))))
    return out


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
