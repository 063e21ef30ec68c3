"""Parasitic extraction with klayout-pex (kpex, 2.5D engine, coupling capacitances).

The extracted netlist is made usable by the same benches as the schematic:
  * internal nets get their schematic names (IN, INB, VBIAS, OUT, ...) from
    kpex's own LVS cross-reference, so tests address them by name;
  * the substrate node VSUBS is tied to VSS (every P+ tap is on VSS);
  * the ports follow the schematic's order.

    python -m plexbit.signoff.pex GDS CDL CELL [--out build/pex/CELL]
"""
from __future__ import annotations

import argparse
import gzip
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from plexbit import kit
from plexbit.files import write_atomic
from plexbit.layout.netlist import read_subckt

ROOT = Path(__file__).resolve().parents[2]


def kpex_exe() -> str:
    for cand in (ROOT / ".venv" / "bin" / "kpex", Path(sys.executable).parent / "kpex"):
        if cand.is_file():
            return str(cand)
    return kit.tool("kpex")


def net_names(lvsdb: Path) -> dict[str, str]:
    """layout net name -> schematic net name, from an LVS database (plain or .gz)."""
    path = lvsdb
    if lvsdb.suffix == ".gz":
        path = lvsdb.with_suffix("")
        with gzip.open(lvsdb, "rb") as src, open(path, "wb") as dst:
            shutil.copyfileobj(src, dst)
    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    # Only unlabelled layout nets ($n) are renamed: on a mismatching layout the matcher may
    # pair a labelled net with another schematic net (a Q/QB swap pairs Q with QB), and
    # renaming it would undo the very fault the extraction is meant to show.  A name
    # that a labelled net already has, or that two nets would get, is not given either.
    pairs, labelled = [], set()
    xref = lvs.xref()
    for cp in xref.each_circuit_pair():
        for np_ in xref.each_net_pair(cp):
            a, b = np_.first(), np_.second()
            if a is None:
                continue
            if not (a.name or "$").startswith("$"):
                labelled.add(a.name)
            elif b is not None and b.name:
                pairs.append((a.expanded_name(), b.name))
    targets = [b for _, b in pairs]
    return {a: b for a, b in pairs if b not in labelled and targets.count(b) == 1}


def rewrite(spice: str, cell: str, ports: list[str], names: dict[str, str]) -> str:
    """kpex's netlist with schematic net names, the ports in schematic order, and its
    elements in one canonical order.

    kpex lists the same devices and capacitances in a different order from run to run
    (and a capacitance's two nets either way round). ngspice's results depend on the
    order of the matrix a little, and at a corner where a node is nearly floating (VCTRL
    at -40 C) a lot: so devices and capacitances are sorted and renumbered, and equal
    layouts give equal netlists.
    """
    def rename(tok: str) -> str:
        raw = tok.replace("\\", "")
        if raw == "VSUBS":
            return "VSS"
        return names.get(raw, tok)

    def is_value(tok: str) -> bool:
        return "=" in tok or re.fullmatch(r"[-+0-9.eE]+[a-zA-Z]*", tok) is not None

    lines: list[str] = []
    for ln in spice.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    comments, elements = [], {"X": [], "C": [], "R": []}
    for ln in lines:
        t = ln.split()
        if not t or t[0].upper().startswith((".SUBCKT", ".ENDS")):
            continue
        if t[0].startswith("*"):
            if "Date:" not in ln:     # the run's date would make equal netlists differ
                comments.append(ln)
            continue
        kind = t[0][0].upper()
        if kind not in elements:
            raise RuntimeError(f"kpex netlist: unexpected element {t[0]}")
        body = [tok if is_value(tok) else rename(tok) for tok in t[1:]]
        if kind in "CR":              # two-terminal: either way round
            body[:2] = sorted(body[:2])
        elements[kind].append(body)
    out = comments + ["", " ".join([".SUBCKT", cell] + ports)]
    for kind, bodies in elements.items():
        out += [f"{kind}{i} " + " ".join(b) for i, b in enumerate(sorted(bodies), 1)]
    out.append(f".ENDS {cell}")
    return "\n".join(out) + "\n"


def extract(gds: Path, cdl: Path, cell: str, out: Path) -> Path:
    """Run kpex 2.5D (CC) and return the cleaned netlist path."""
    out = out.resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root().parent), PDK="ihp-sg13g2")
    raw = out / f"{cell}_kpex.spice"
    cmd = [kpex_exe(), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds.resolve()),
           "--schematic", str(cdl.resolve()), "--cell", cell, "--2.5D", "--mode", "CC",
           "--threads", "1", "--out-dir", str(out / "kpex"), "-o", str(raw)]
    with open(out / "kpex.out", "w") as log:
        subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, cwd=out, env=env, check=False)
    if not raw.is_file():
        raise RuntimeError(f"kpex wrote no netlist for {cell} (see {out / 'kpex.out'})")
    lvsdb = next((out / "kpex").rglob(f"{cell}.lvsdb*"))
    ports, _ = read_subckt(cdl, cell)
    text = rewrite(raw.read_text(), cell, ports, net_names(lvsdb))
    return write_atomic(out / f"{cell}_pex.spice", text)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="kpex 2.5D extraction of one cell")
    ap.add_argument("gds", type=Path)
    ap.add_argument("cdl", type=Path)
    ap.add_argument("cell")
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    for f in (a.gds, a.cdl):
        if not f.is_file():
            print(f"error: no such file {f}", file=sys.stderr)
            return 2
    p = extract(a.gds, a.cdl, a.cell, a.out or ROOT / "build" / "pex" / a.cell)
    n_c = sum(1 for ln in p.read_text().splitlines() if ln[:1] in "Cc")
    print(f"{a.cell}: extracted netlist {p} ({n_c} capacitors)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
