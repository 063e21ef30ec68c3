"""Route the plx_demo block with OpenROAD-flow-scripts and sign it off.

    python -m plexbit.block.run_block [--keep]

Flow: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/plx_demo/config.mk in build/block/plx_demo/.
Sign-off, each step must pass or the run exits non-zero with a one-line reason:
  placement  every plx slice on rails of its own nets, its VDDH strap on the VDDH grid, no VDD/VSS
             grid via stack on it; plx_fill in the gaps (6_final.odb)
  sta        OpenSTA on the kit Liberty + ours: CLK->Q/QB arcs and a D setup check on every plx
             instance, check_setup clean, no negative slack, no pulse width / period
             below a cell's min_pulse_width / min_period
  drc        the kit's run_drc.py --no_density on 6_final.gds: zero items in the .lyrdb
  lvs        the kit's run_lvs.py --run_mode=deep against OpenROAD's write_cdl -include_fillers
             (kit stdcell CDL + plx CDL as masters): the match message in the log and every
             pair of the .lvsdb cross-reference matched (run_lvs.py exits 0 on a mismatch)
The plx views are the library's own: LEF, CDL and Liberty from libs.ref/plx, GDS from
build/cells/gds (`make install` builds it).
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from plexbit import kit, tech
from plexbit.signoff import drc, lvs

REPO = Path(__file__).resolve().parents[2]
DESIGN = REPO / "block" / "plx_demo"
WORK = REPO / "build" / "block" / "plx_demo"
TOP = "plx_demo"
PLX_CELL = "plx_lblc"
FLOW_STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
SIGNOFF_STEPS = ("placement", "sta", "drc", "lvs")
REAL_VIEWS = {
    "lef": REPO / "libs.ref" / "plx" / "lef" / "plx.lef",
    "gds": REPO / "build" / "cells" / "gds" / "plx.gds",
    "cdl": REPO / "libs.ref" / "plx" / "cdl" / "plx.cdl",
    "lib": REPO / "libs.ref" / "plx" / "lib" / f"plx_{tech.corner_tag('typ')}.lib",
}


class SignoffError(RuntimeError):
    """One-line reason the block failed."""


def _run(cmd: list[str], log: Path, cwd: Path = WORK, env: dict | None = None) -> str:
    with open(log, "w") as fh:
        rc = subprocess.run(cmd, cwd=cwd, env=env, stdout=fh, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if rc:
        last = [l for l in text.splitlines() if re.search(r"error|fail", l, re.I)][-1:] or ["exit %d" % rc]
        raise SignoffError(f"{cmd[0]} failed ({log.relative_to(REPO)}): {last[0].strip()[:200]}")
    return text


def views() -> dict:
    """The plx views the block is built from; all must exist."""
    missing = [str(p.relative_to(REPO)) for p in REAL_VIEWS.values() if not p.exists()]
    if missing:
        raise SignoffError(f"missing plx views: {', '.join(missing)} (run `make install`)")
    return dict(REAL_VIEWS)


def flow_env(v: dict) -> dict:
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root().parent), PLX_LEF=str(v["lef"]), PLX_GDS=str(v["gds"]),
               PLX_LIB=str(v["lib"]), NUM_CORES=str(kit.cores()))
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    return env


def results() -> Path:
    return WORK / "results" / "ihp-sg13g2" / TOP / "base"


def run_flow_step(step: str, env: dict):
    make = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
            f"WORK_HOME={WORK}", step]
    _run(make, WORK / f"make_{step}.log", env=env)


def check_placement(env: dict) -> str:
    script = WORK / "final_checks.tcl"
    script.write_text(f"read_db {results() / '6_final.odb'}\nsource {DESIGN / 'plx_hooks.tcl'}\n")
    text = _run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(script)], WORK / "final_checks.log", env=env)
    slices = re.search(r"^plx: ([1-9]\d*) instances.*$", text, re.M)
    if not slices:
        raise SignoffError("placement: no plx slice found in 6_final.odb")
    fills = re.search(r"^plx: ([1-9]\d*) plx_fill instances$", text, re.M)
    if not fills:
        raise SignoffError("placement: no plx_fill in 6_final.odb (FILL_CELLS)")
    return f"{slices.group(0)}; {fills.group(1)} plx_fill"


def check_sta(v: dict, env: dict) -> str:
    r = results()
    script = WORK / "sta.tcl"
    script.write_text(f"""read_liberty {kit.stdcell('lib', 'sg13g2_stdcell_typ_1p20V_25C.lib')}
read_liberty {v['lib']}
read_verilog {r / '6_final.v'}
link_design {TOP}
read_sdc {r / '6_final.sdc'}
read_spef {r / '6_final.spef'}
set_propagated_clock [all_clocks]
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "CHECK_SETUP_BEGIN"
check_setup -verbose
puts "CHECK_SETUP_END"
puts "PULSE_BEGIN"
report_check_types -min_pulse_width -min_period -violators
puts "PULSE_END"
foreach inst [get_cells -filter "ref_name == {PLX_CELL}" *] {{
  set n [get_full_name $inst]
  report_checks -through [get_pins $n/Q] -digits 3
  foreach {{from to}} {{CLK Q CLK QB CLK D}} {{
    puts "PLXARC $n $from $to [llength [get_timing_edges -from [get_pins $n/$from] -to [get_pins $n/$to]]]"
  }}
}}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
""")
    text = _run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], WORK / "sta.log", env=env)
    setup = text.split("CHECK_SETUP_BEGIN")[-1].split("CHECK_SETUP_END")[0].strip()
    if setup:
        raise SignoffError(f"sta: check_setup: {setup.splitlines()[0]}")
    pulse = text.split("PULSE_BEGIN")[-1].split("PULSE_END")[0]
    if "VIOLATED" in pulse:
        raise SignoffError(f"sta: clock pulse width or period below a cell's minimum: "
                           f"{[l for l in pulse.splitlines() if 'VIOLATED' in l][0].strip()}")
    arcs = re.findall(r"^PLXARC (\S+) (\S+) (\S+) (\d+)$", text, re.M)
    if not arcs:
        raise SignoffError(f"sta: no {PLX_CELL} instance in 6_final.v")
    for inst, a, b, n in arcs:
        if int(n) == 0:
            raise SignoffError(f"sta: {inst} has no timing arc {a}->{b} in the plx Liberty")
    worst = dict(re.findall(r"^worst slack (max|min) (\S+)$", text, re.M))
    if set(worst) != {"max", "min"}:
        raise SignoffError("sta: no worst slack reported (unconstrained design?)")
    setup_ns, hold_ns = float(worst["max"]), float(worst["min"])
    if setup_ns < 0 or hold_ns < 0:
        raise SignoffError(f"sta: negative slack (setup {setup_ns:.3f} ns, hold {hold_ns:.3f} ns)")
    return f"{len(arcs) // 3} plx instances with arcs; worst slack setup {setup_ns:.3f} ns, hold {hold_ns:.3f} ns"


def check_drc() -> str:
    counts = drc.run(results() / "6_final.gds", TOP, WORK / "drc", kit.cores())
    if counts:
        top = ", ".join(f"{k} x{n}" for k, n in counts.most_common(5))
        raise SignoffError(f"drc: {sum(counts.values())} violations in 6_final.gds: {top}")
    return "0 violations"


def check_lvs(v: dict, env: dict) -> str:
    r = results()
    top_cdl, netlist = WORK / f"{TOP}.cdl", WORK / f"{TOP}_lvs.cdl"
    masters = f"{kit.stdcell('cdl', 'sg13g2_stdcell.cdl')} {v['cdl']}"
    script = WORK / "write_cdl.tcl"
    script.write_text(f"read_db {r / '6_final.odb'}\nwrite_cdl -include_fillers -masters {{{masters}}} {top_cdl}\n")
    _run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(script)], WORK / "write_cdl.log", env=env)
    # write_cdl only names the masters; the LVS netlist needs their subcircuits too
    netlist.write_text("".join(Path(p).read_text() + "\n" for p in [top_cdl, *masters.split()]))
    verdict = lvs.run(r / "6_final.gds", netlist, TOP, WORK / "lvs", mode="deep")
    if not verdict.match:
        raise SignoffError(f"lvs: {verdict.line(TOP)}")
    return f"netlists match, {verdict.devices} devices, {verdict.pins} pins paired"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--keep", action="store_true", help="reuse an earlier run in build/block/plx_demo (make is incremental)")
    args = ap.parse_args(argv)
    steps = ("views",) + FLOW_STEPS + SIGNOFF_STEPS
    t_all = time.monotonic()

    def progress(i: int, name: str, t0: float, note: str = ""):
        print(f"[{i}/{len(steps)}] {name:<10} {time.monotonic() - t0:6.1f} s  {note}".rstrip(), flush=True)

    try:
        kit.pdk_root()
        for t in ("make", "openroad", "sta"):
            kit.tool(t)
        if not args.keep:
            shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True, exist_ok=True)
        t0 = time.monotonic()
        v = views()
        env = flow_env(v)
        if not (Path(env["FLOW_HOME"]) / "Makefile").exists():
            raise kit.NoKit(f"nokit: no OpenROAD-flow-scripts Makefile under FLOW_HOME={env['FLOW_HOME']}")
        progress(1, "views", t0, ", ".join(p.name for p in v.values()))
        for i, step in enumerate(FLOW_STEPS, start=2):
            t0 = time.monotonic()
            run_flow_step(step, env)
            progress(i, step, t0)
        checks = {"placement": lambda: check_placement(env), "sta": lambda: check_sta(v, env),
                  "drc": check_drc, "lvs": lambda: check_lvs(v, env)}
        for i, step in enumerate(SIGNOFF_STEPS, start=2 + len(FLOW_STEPS)):
            t0 = time.monotonic()
            progress(i, step, t0, checks[step]())
    except (SignoffError, kit.NoKit) as e:
        print(f"run_block: FAIL: {e}", file=sys.stderr)
        return 1
    print(f"run_block: PASS in {time.monotonic() - t_all:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
