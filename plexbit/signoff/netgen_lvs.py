"""Second LVS engine: Magic extracts the layout, netgen compares it with the schematic, each
under the kit's own files (libs.tech/magic/ihp-sg13g2.magicrc, libs.tech/netgen/ihp-sg13g2_setup.tcl).

netgen exits 0 on a mismatch, and its final line still says "Circuits match uniquely." when a
cell had property errors (W, L outside the setup's tolerance), so the verdict is ours, read
from the whole report: a match needs the final result "Circuits match uniquely.", the top
compared, and none of: a netlist mismatch, port or pin errors, property errors.  Anything
else (no report, a crash, a timeout, a report we cannot read) is a mismatch with a reason.

    python -m plexbit.signoff.netgen_lvs GDS NETLIST TOP [--run-dir DIR]
    python -m plexbit.signoff.netgen_lvs GDS NETLIST CELL --ports   # through the port wrapper
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

from plexbit import kit
from plexbit.files import write_atomic
from plexbit.signoff.lvs import Verdict

# Neither tool has a count limit that bounds a run, so a wall-clock limit it is; a cell
# takes about a second, a limit reached is a failure.
TIMEOUT_S = 600
_DONE = "plexbit: extraction done"

# Report lines that make a comparison fail whatever the final result says.
_BAD = (
    ("netlists do not match", "netgen: netlists do not match"),
    ("with port errors", "netgen: port errors"),
    ("failed pin matching", "netgen: pin matching failed"),
    ("**mismatch**", "netgen: pin mismatch"),
    ("(no matching pin)", "netgen: a pin without a partner"),
    ("property error", "netgen: property errors"),
)
# one property mismatch: " w circuit1: 3e-07   circuit2: 3.05e-07   (delta=1.65%, cutoff=1%)"
_PROPERTY = re.compile(r"^\s*(\S+)\s+circuit1:\s*(\S+)\s+circuit2:\s*(\S+)\s*(\(.*\))?")
# a row of a pin table that netgen could not pair: "CLK     |D **Mismatch**"
_PIN_MISMATCH = re.compile(r"^(\S+)\s*\|(\S+) \*\*Mismatch\*\*")
_PAIR = re.compile(r"^(\S+) vs\. (\S+):$")
_FINAL = re.compile(r"Final result:\s*(\S[^\n]*)")
_SUMMARY = re.compile(r"^Subcircuit summary:\nCircuit 1: (\S+)\s*\|Circuit 2: (\S+)", re.M)


def magicrc() -> Path:
    return kit.kit_path("libs.tech", "magic", "ihp-sg13g2.magicrc")


def netgen_setup() -> Path:
    return kit.kit_path("libs.tech", "netgen", "ihp-sg13g2_setup.tcl")


def subcircuit_mosfets(text: str) -> str:
    """The netlist with every MOSFET card (M...) written as a subcircuit call (XM...).

    The kit's Magic style extracts MOSFETs as subcircuit calls, whose pins netgen names
    1..4, while an M card gets pins drain/gate/source/bulk: the two never pair.  The setup
    permutes pins 1 and 3 of the kit's MOS classes, which is the subcircuit form."""
    return re.sub(r"^[Mm]", "XM", text, flags=re.M)


def _run(cmd: list[str], cwd: Path, log: Path) -> str | None:
    """Run a tool with its output in log; None when it finished, else why it did not.
    Both tools are shell scripts around a Tcl shell, so a timeout ends the whole group."""
    try:
        with open(log, "w") as out:
            proc = subprocess.Popen(cmd, cwd=cwd, stdin=subprocess.DEVNULL, stdout=out,
                                    stderr=subprocess.STDOUT, start_new_session=True)
            try:
                proc.wait(timeout=TIMEOUT_S)
            except subprocess.TimeoutExpired:
                os.killpg(proc.pid, signal.SIGKILL)
                proc.wait()
                return f"{Path(cmd[0]).name} timed out after {TIMEOUT_S} s"
    except OSError as e:
        return f"cannot run {cmd[0]}: {e}"
    return None


def extract(gds: Path, top: str, run_dir: Path) -> tuple[Path | None, str | None]:
    """Magic's hierarchical LVS netlist of top: (layout.spice, None) or (None, why not)."""
    out = run_dir / "layout.spice"
    # ext2spice lvs: hierarchy on, no parasitics, no renumbering; the top written as a
    # subcircuit even without ports, so that a wrapper whose pins Magic missed fails on pins.
    # extract unique: Magic joins nets that carry the same label (every rail of a slice is
    # labelled), which would hide an open between two pieces of VSS; unique keeps them
    # apart (the wrapper's own copied-up ports excepted)
    script = "\n".join([
        f"gds read {{{gds.resolve()}}}",
        f"if {{[cellname list exists {{{top}}}] == 0}} {{puts \"plexbit: no cell {top}\"; quit -noprompt}}",
        f"load {{{top}}}",
        f"extract path {{{run_dir.resolve()}}}",
        "extract unique notopports",
        "extract all",
        "ext2spice lvs",
        "ext2spice subcircuit top on",
        f"ext2spice -o {{{out.resolve()}}}",
        f"puts \"{_DONE}\"",
        "quit -noprompt", ""])
    write_atomic(run_dir / "extract.tcl", script)
    log = run_dir / "magic.log"
    failed = _run([kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), "extract.tcl"],
                  run_dir, log)
    if failed:
        return None, failed
    said = log.read_text(errors="replace")
    if f"plexbit: no cell {top}" in said:
        return None, f"no cell {top} in {gds}"
    if _DONE not in said or not out.is_file():
        return None, "Magic did not finish the extraction (see magic.log)"
    if not re.search(rf"^\.subckt {re.escape(top)}\b", out.read_text(), re.M | re.I):
        return None, f"Magic wrote no subcircuit {top} (see layout.spice)"
    return out, None


def _device_count(report: str) -> int:
    """Devices of the compared circuits (schematic side), subcircuit instances left out:
    each summary lists its classes as "class (n)" or, merged, "class (n->m)"."""
    compared = {m.group(2) for m in _SUMMARY.finditer(report)}
    total = 0
    for block in report.split("Subcircuit summary:")[1:]:
        for row in block.splitlines()[3:]:
            if row.startswith(("Number of", "---")):
                break
            cls = re.match(r".*\|(\S+) \((\d+)\)", row)
            if cls and cls.group(1) not in compared:
                total += int(cls.group(2))
    return total


def _top_pins(report: str, top: str) -> int:
    """Pins paired in top's pin table (the last table of the report is the top's)."""
    tables = report.split("Subcircuit pins:")
    if len(tables) < 2 or not re.search(rf"Circuit 1: {re.escape(top)}\s*\|", tables[-1]):
        return 0
    rows = tables[-1].splitlines()[3:]
    return sum(1 for r in rows[:next((i for i, r in enumerate(rows) if r.startswith("---")), len(rows))]
               if re.match(r"^\S+\s*\|\S+\s*$", r))


def read_report(report: str, top: str, log: str = "") -> Verdict:
    """The verdict of one netgen report (and its console log, which repeats the ending)."""
    if not report.strip():
        return Verdict(False, ["netgen report is empty"])
    v = Verdict(True)
    text = (report + "\n" + log).lower()
    for marker, reason in _BAD:
        if marker in text:
            v.match = False
            v.reasons.append(reason)
    pair = ""
    for ln in report.splitlines():
        p = _PAIR.match(ln.strip())
        if p:
            pair = f"{p.group(1)} vs {p.group(2)}"
        pin = _PIN_MISMATCH.match(ln)
        if pin:
            v.match = False
            v.reasons.append(f"pin {pin.group(1)} (layout) paired with {pin.group(2)} (schematic)")
        prop = _PROPERTY.match(ln)
        if prop:
            v.match = False
            v.reasons.append(f"property {prop.group(1)} of {pair or '?'}: layout {prop.group(2)}, "
                             f"schematic {prop.group(3)} {prop.group(4) or ''}".rstrip())
    final = _FINAL.search(report)
    if not final:
        v.match = False
        v.reasons.append("netgen report has no final result (truncated or crashed?)")
    elif final.group(1).strip() != "Circuits match uniquely.":
        v.match = False
        v.reasons.append(f"netgen final result: {final.group(1).strip()}")
    if not any(m.group(1) == top for m in _SUMMARY.finditer(report)):
        v.match = False
        v.reasons.append(f"netgen report has no comparison of {top}")
    if v.match:
        v.devices, v.pins = _device_count(report), _top_pins(report, top)
    return v


def verdict_of(report: Path, top: str, log: Path | None = None) -> Verdict:
    """read_report on netgen's report file; no report is a mismatch."""
    if not report.is_file():
        return Verdict(False, [f"netgen wrote no report {report.name}"])
    said = log.read_text(errors="replace") if log is not None and log.is_file() else ""
    return read_report(report.read_text(errors="replace"), top, said)


def _require_kit() -> None:
    """A missing tool or kit file raises kit.NoKit before any work is done."""
    kit.tool("magic")
    kit.tool("netgen")
    magicrc()
    netgen_setup()


def run(gds: Path, netlist: Path, top: str, run_dir: Path) -> Verdict:
    """Extract gds with Magic and compare top with netgen against netlist, in run_dir.
    A missing kit or tool raises kit.NoKit; every other failure is a mismatch."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    _require_kit()
    spice, failed = extract(Path(gds), top, run_dir)
    if failed:
        v = Verdict(False, [f"magic: {failed}"])
    else:
        write_atomic(run_dir / "schematic.spice", subcircuit_mosfets(Path(netlist).read_text()))
        report = run_dir / "netgen.report"
        cmd = [kit.tool("netgen"), "-batch", "lvs", f"{spice.name} {top}", f"schematic.spice {top}",
               str(netgen_setup()), report.name]
        failed = _run(cmd, run_dir, run_dir / "netgen.log")
        v = Verdict(False, [f"netgen: {failed}"]) if failed else verdict_of(report, top, run_dir / "netgen.log")
    write_atomic(run_dir / "verdict.txt", v.line(top) + "\n" + "".join(f"  {r}\n" for r in v.reasons))
    return v


def run_cell(gds: Path, netlist: Path, cell: str, run_dir: Path) -> Verdict:
    """A declared cell compared through its port-order wrapper (see portwrap), so that a
    schematic with two ports swapped fails."""
    from plexbit.signoff import portwrap
    v = portwrap.run_cell(run, gds, netlist, cell, run_dir, "netgen")
    # the verdict file says what the caller is told, pin labels included
    write_atomic(run_dir / "netgen" / "verdict.txt", v.line(portwrap.top_name(cell)) + "\n" + "".join(f"  {r}\n" for r in v.reasons))
    return v


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="LVS by Magic extraction and netgen, verdict from netgen's report")
    ap.add_argument("gds", type=Path)
    ap.add_argument("netlist", type=Path)
    ap.add_argument("top", help="top cell; with --ports, the declared cell to wrap")
    ap.add_argument("--run-dir", type=Path)
    ap.add_argument("--ports", action="store_true", help="compare the cell through its port-order wrapper")
    a = ap.parse_args(argv)
    for f in (a.gds, a.netlist):
        if not f.is_file():
            print(f"netgen_lvs: error: no such file {f}", file=sys.stderr)
            return 2
    run_dir = a.run_dir or Path("build/netgen_lvs") / a.top
    try:
        v = (run_cell(a.gds, a.netlist, a.top, run_dir) if a.ports
             else run(a.gds, a.netlist, a.top, run_dir))
    except (kit.NoKit, KeyError, ValueError, OSError) as e:
        print(f"netgen_lvs: error: {e.args[0] if e.args else e}", file=sys.stderr)
        return 2
    print(v.line(a.top))
    return 0 if v.match else 1


if __name__ == "__main__":
    sys.exit(main())
