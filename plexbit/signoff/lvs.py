"""Kit LVS (libs.tech/klayout/tech/lvs/run_lvs.py) with a verdict read from its outputs.

run_lvs.py exits 0 on a mismatch, so the verdict is ours: the log must say
"Netlists match", every entry of the .lvsdb cross-reference (circuits,
subcircuits, nets, pins, devices) must carry the comparer's status match,
and no circuit pair may carry an error message.
"""
from __future__ import annotations

import argparse
import functools
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from plexbit import kit


@dataclass
class Verdict:
    match: bool
    reasons: list[str] = field(default_factory=list)
    pins: int = 0
    devices: int = 0

    def line(self, top: str) -> str:
        if self.match:
            return f"{top}: LVS match ({self.devices} devices, {self.pins} pins)"
        return f"{top}: LVS MISMATCH: " + "; ".join(self.reasons[:5])


# one cross-reference entry: N(et), P(in), D(evice), X (a circuit pair, whose entries follow
# in a Z(...) block, or a subcircuit pair inside one): "X(a b 1)", "N(4 () 0)", "X(top TOP 1".
# The third field is the comparer's status: 1 is a match. A circuit pair may also carry
# messages, M(E B('...')) for an error (a port mismatch shows only there).
_ENTRY = re.compile(r"^([NPDX])\((.*?)\)?$")
_ERROR = re.compile(r"^M\(E B\('(.*)'\)\)$")
_WHAT = {"N": "net", "P": "pin", "D": "device", "X": "circuit"}


def _layout_pins(lines: list[str]) -> dict[str, list[str]]:
    """Circuit -> its pin names in order, from the layout section J(...) of a .lvsdb. The
    cross-reference counts pins from 0 in this order."""
    pins: dict[str, list[str]] = {}
    cur = None
    for ln in lines:
        if ln.startswith(("H(", "Z(")):
            break
        c = re.match(r"^ X\((\S+)$", ln)
        if c:
            cur = pins.setdefault(c.group(1), [])
            continue
        p = re.match(r"^  P\(\d+(?: I\((.*?)\))?", ln)
        if p and cur is not None:
            cur.append(p.group(1) or "")
    return pins


def read_xref(lvsdb: Path) -> Verdict:
    """Parse the Z(...) cross-reference section of a KLayout .lvsdb (short format): every
    entry must have the comparer's status 1 (match), and no pair may carry an error.

    KLayout gives status 1 to a pin it could not pair, too. A layout pin without a
    schematic partner is a mismatch here (a label the schematic has no port for), with no
    exception: internal nets are named on a layer that makes no pin (tech.NOTE_LAYER). A
    schematic pin without a layout partner stays KLayout's call: a kit cell whose output
    drives nothing in a block has no layout pin there, and the block's nets still match; a
    missing top-level port is flag_missing_ports' to catch."""
    v = Verdict(match=True)
    lines = lvsdb.read_text().splitlines()
    try:
        start = next(i for i, ln in enumerate(lines) if ln.startswith("Z("))
    except StopIteration:
        return Verdict(False, ["no cross-reference in the lvsdb"])
    layout_pins = _layout_pins(lines)
    circuit = None
    for ln in lines[start + 1:]:
        err = _ERROR.match(ln.strip())
        if err:
            v.match = False
            v.reasons.append(err.group(1).replace("\\'", "'"))
            continue
        opener = re.match(r"^ X\((\S+) (\S+) (\S+)$", ln)
        if opener:
            circuit = opener.group(1)
        m = _ENTRY.match(ln.strip())
        if not m:
            continue
        kind, args = m.group(1), m.group(2).split()
        if len(args) < 3 or args[2] != "1":
            v.match = False
            v.reasons.append(f"{_WHAT[kind]} {' '.join(args)} unpaired or mismatched")
        elif kind == "P" and args[1] == "()":
            names = layout_pins.get(circuit or "", [])
            name = names[int(args[0])] if args[0] != "()" and int(args[0]) < len(names) else None
            v.match = False
            v.reasons.append(f"pin {name or ' '.join(args)} of {circuit} unpaired")
        elif kind == "P":
            v.pins += 1
        elif kind == "D":
            v.devices += 1
    return v


def device_differences(lvsdb: Path) -> list[str]:
    """Each paired device whose parameters differ (the comparer's MatchWithWarning: the
    kit's deck sets no W/L tolerance on MOS devices, so any difference is one), with the
    layout's and the schematic's value of every compared parameter that differs."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref, out = lvs.xref(), []
    for cp in xref.each_circuit_pair():
        for dp in xref.each_device_pair(cp):
            a, b = dp.first(), dp.second()
            if dp.status() == db.NetlistCrossReference.Match or a is None or b is None:
                continue
            diffs = [f"{p.name} {a.parameter(p.name):.6g} (layout) / {b.parameter(p.name):.6g} (schematic)"
                     for p in a.device_class().parameter_definitions()
                     if p.name in ("W", "L", "NF", "M")
                     and abs(a.parameter(p.name) - b.parameter(p.name)) > 1e-9 * max(1.0, abs(b.parameter(p.name)))]
            if diffs:
                out.append(f"device {b.expanded_name()} parameters differ: " + ", ".join(diffs))
    return out


def run(gds: Path, netlist: Path, top: str, run_dir: Path, mode: str = "flat") -> Verdict:
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit.kit_python(), str(kit.lvs_script()), f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={top}", f"--run_dir={run_dir}", f"--run_mode={mode}"]
    with open(run_dir / "lvs.out", "w") as log:
        subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, check=False)
    logs = "".join(p.read_text(errors="replace") for p in run_dir.glob("*.log"))
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        return Verdict(False, ["run_lvs.py wrote no .lvsdb (see lvs.out)"])
    v = read_xref(dbs[0])
    if not v.match:
        v.reasons[:0] = device_differences(dbs[0])
    if "Netlists match" not in logs:
        v.match = False
        v.reasons.insert(0, "log does not say 'Netlists match'")
    return v


def run_cell(gds: Path, netlist: Path, cell: str, run_dir: Path) -> Verdict:
    """One declared cell, compared through its port-order wrapper (portwrap) in deep mode:
    the wrapper instantiates the cell by position in its declared port order."""
    from plexbit.signoff import portwrap
    return portwrap.run_cell(functools.partial(run, mode="deep"), gds, netlist, cell, run_dir, "klayout")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="kit LVS of one cell against its schematic netlist")
    ap.add_argument("gds", type=Path)
    ap.add_argument("netlist", type=Path)
    ap.add_argument("top")
    ap.add_argument("--run-dir", type=Path)
    ap.add_argument("--mode", default="flat", choices=["flat", "deep"])
    ap.add_argument("--ports", action="store_true",
                    help="top is a declared cell: compare it through its port-order wrapper (deep)")
    a = ap.parse_args(argv)
    for f in (a.gds, a.netlist):
        if not f.is_file():
            print(f"error: no such file {f}", file=sys.stderr)
            return 2
    where = a.run_dir or Path("build/lvs") / a.top
    v = run_cell(a.gds, a.netlist, a.top, where) if a.ports else run(a.gds, a.netlist, a.top, where, a.mode)
    print(v.line(a.top))
    return 0 if v.match else 1


if __name__ == "__main__":
    sys.exit(main())
