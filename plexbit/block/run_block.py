"""Route the plx_demo block with OpenROAD-flow-scripts and sign it off.

    python -m plexbit.block.run_block [--keep]

Flow: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/plx_demo/config.mk in build/block/plx_demo/.
Sign-off, each step must pass or the run exits non-zero with a one-line reason:
  spec       the flow's SDC (6_final.sdc) and the STA's corners are the block's spec.yaml
             (plexbit.block.sdc_spec)
  placement  every plx slice (plx_lblc, plx_cfg_dice_hv) on rails of its own nets, its VDDH
             strap on the VDDH grid, no VDD/VSS grid via stack on it; plx_fill in the gaps
  sta        OpenSTA on the kit Liberty + ours (the corner of spec.yaml). Every flop of the
             plx library (pins from its declaration): clock->Q/QB arcs and a D setup check.
             Every latch (plx_cfg_dice_hv): its arcs; a timed path from its enable (WL) through
             Q and through QB; the setup of D and D-bar (BL, BLB) to the enable's closing
             edge (WL falling) and their hold, each present and met; the enable's pulse width
             check present and met. check_setup clean, no max capacitance / slew violation,
             no negative slack, no pulse width / period below a cell's minimum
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
import textwrap
import time
from pathlib import Path

from plexbit import files, kit, tech
from plexbit.block import sdc_spec
from plexbit.cells import declare
from plexbit.signoff import drc, lvs

REPO = Path(__file__).resolve().parents[2]
DESIGN = REPO / "block" / "plx_demo"
WORK = REPO / "build" / "block" / "plx_demo"
TOP = "plx_demo"
SPEC = DESIGN / "spec.yaml"
FLOW_STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
SIGNOFF_STEPS = ("spec", "placement", "sta", "drc", "lvs")
# the STA's one corner: the Liberty files of both libraries at it (spec.yaml names it)
STA_CORNER = "typ"
KIT_LIB = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib"}
REAL_VIEWS = {
    "lef": REPO / "libs.ref" / "plx" / "lef" / "plx.lef",
    "gds": REPO / "build" / "cells" / "gds" / "plx.gds",
    "cdl": REPO / "libs.ref" / "plx" / "cdl" / "plx.cdl",
    "lib": REPO / "libs.ref" / "plx" / "lib" / f"plx_{tech.corner_tag(STA_CORNER)}.lib",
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
    lib = REAL_VIEWS["lib"].read_text(errors="replace")
    absent = [n for n in declare.sequential() if not re.search(rf"^\s*cell \({n}\)", lib, re.M)]
    if absent:
        raise SignoffError(f"{REAL_VIEWS['lib'].relative_to(REPO)} holds no {', '.join(absent)} (the block instantiates it)")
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


def check_spec(v: dict) -> str:
    """The flow's SDC and the STA's corner against spec.yaml."""
    spec = sdc_spec.load(SPEC)
    rc = re.findall(r"Reading extraction model file (\S+)", (WORK / "logs" / "ihp-sg13g2" / TOP / "base" /
                                                              "6_report.log").read_text(errors="replace"))
    if not rc:
        raise SignoffError("spec: 6_report.log names no extraction rules (no SPEF corner)")
    if tech.corner_tag(STA_CORNER) not in v["lib"].name:
        raise SignoffError(f"spec: the plx Liberty {v['lib'].name} is not the STA corner {STA_CORNER}")
    wrong = sdc_spec.sdc_mismatches((results() / "6_final.sdc").read_text(), spec) + \
        sdc_spec.corner_mismatches([(STA_CORNER, Path(rc[-1]).name)], spec)
    if wrong:
        raise SignoffError(f"spec: {len(wrong)} difference(s) from {SPEC.relative_to(REPO)}: {wrong[0]}")
    clocks = ", ".join(f"{n} {c['period']:g} ns" for n, c in spec["clocks"].items())
    return (f"SDC as {SPEC.relative_to(REPO)}: {clocks}, {len(spec['generated_clocks'])} generated, "
            f"{len(spec['derates'])} derates, {len(spec['limits'])} limits; corner {STA_CORNER} / {Path(rc[-1]).name}")


def check_placement(env: dict) -> str:
    script = files.write_atomic(WORK / "final_checks.tcl",
                                f"read_db {results() / '6_final.odb'}\nsource {DESIGN / 'plx_hooks.tcl'}\n")
    text = _run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(script)], WORK / "final_checks.log", env=env)
    slices = re.search(r"^plx: ([1-9]\d*) instances \((.*?)\).*$", text, re.M)
    if not slices:
        raise SignoffError("placement: no plx slice found in 6_final.odb")
    per_cell = {c: int(n) for n, c in re.findall(r"(\d+) (\w+)", slices.group(2))}
    missing = [c for c in declare.sequential() if not per_cell.get(c)]
    if missing:
        raise SignoffError(f"placement: no {', '.join(missing)} instance in 6_final.odb")
    fills = re.search(r"^plx: ([1-9]\d*) plx_fill instances$", text, re.M)
    if not fills:
        raise SignoffError("placement: no plx_fill in 6_final.odb (FILL_CELLS)")
    return f"{slices.group(0)}; {fills.group(1)} plx_fill"


def _arcs(c: declare.Cell) -> list[tuple[str, str]]:
    """The timing edges every instance of a sequential cell must have (from pin, to pin);
    the last, enable/clock to data, is the setup and hold check."""
    if isinstance(c, declare.Flop):
        return [(c.clock, c.q), (c.clock, c.qb), (c.clock, c.data)]
    data = [c.data] + ([c.data_bar] if c.data_bar else [])
    return [(c.enable, c.q), (c.enable, c.qb), (c.data, c.q), (c.data, c.qb)] + [(c.enable, d) for d in data]


def sta_script(v: dict) -> str:
    """OpenSTA on the routed block; every section a check reads is framed by PLXBEGIN/PLXEND."""
    r = results()
    def section(tag: str, body: str) -> str:
        return f'puts "PLXBEGIN {tag}"\n{body}\nputs "PLXEND"\n'
    per_cell = ""
    for c in declare.sequential().values():
        arcs = " ".join(f"{a} {b}" for a, b in _arcs(c))
        body = f"""  puts "PLXINST {c.name} $n"
  foreach {{from to}} {{{arcs}}} {{
    puts "PLXARC $n $from $to [llength [get_timing_edges -from [get_pins $n/$from] -to [get_pins $n/$to]]]"
  }}
"""
        if isinstance(c, declare.Latch):
            en = c.enable
            for out in (c.q, c.qb):
                body += section(f"$n path {out}", f"report_checks -from [get_pins $n/{en}] -through [get_pins $n/{out}] -digits 3")
            for d in [c.data] + ([c.data_bar] if c.data_bar else []):
                body += section(f"$n setup {d}", f"report_checks -to [get_pins $n/{d}] -path_delay max -digits 3")
                body += section(f"$n hold {d}", f"report_checks -to [get_pins $n/{d}] -path_delay min -digits 3")
            body += section(f"$n pulse {en}", "report_check_types -min_pulse_width -verbose -digits 3 -max_count 1000 "
                                              f"-net [get_nets -of_objects [get_pins $n/{en}]]")
        body = textwrap.indent(body, "  ", lambda line: not line.startswith("  "))
        per_cell += f'foreach inst [get_cells -filter "ref_name == {c.name}" *] {{\n  set n [get_full_name $inst]\n{body}}}\n'
    return f"""read_liberty {kit.stdcell('lib', KIT_LIB[STA_CORNER])}
read_liberty {v['lib']}
read_verilog {r / '6_final.v'}
link_design {TOP}
read_sdc {r / '6_final.sdc'}
read_spef {r / '6_final.spef'}
set_propagated_clock [all_clocks]
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
{section("check_setup", "check_setup -verbose")}{section("pulse", "report_check_types -min_pulse_width -min_period -violators")}\
{section("limits", "report_check_types -max_capacitance -max_slew -violators -digits 4")}{per_cell}\
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
"""


def _sections(text: str) -> dict[str, str]:
    return {m.group(1): m.group(2) for m in re.finditer(r"^PLXBEGIN (.+?)\n(.*?)^PLXEND$", text, re.M | re.S)}


def _slack(report: str) -> float | None:
    m = re.search(r"^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", report, re.M)
    return float(m.group(1)) if m else None


def latch_checks(inst: str, c: declare.Latch, sec: dict[str, str]) -> str:
    """One latch instance's paths and checks from its STA sections; its line of the report."""
    parts = []
    for out in (c.q, c.qb):
        rep = sec.get(f"{inst} path {out}", "")
        arc = re.search(rf"^\s*([\d.]+)\s+[\d.]+ [v^] {re.escape(inst)}/{out} \({c.name}\)$", rep, re.M)
        end = re.search(r"^Endpoint: (\S+)", rep, re.M)
        slack = _slack(rep)
        start = re.search(rf"^Startpoint: {re.escape(inst)} \(.*latch clocked by", rep, re.M)
        if not start or not arc or not end or slack is None:
            raise SignoffError(f"sta: {inst}: no timed path from {c.enable} through {out} (no paths, or unconstrained)")
        if slack < 0:
            raise SignoffError(f"sta: {inst}: {c.enable}->{out} path to {end.group(1)} has slack {slack:.3f} ns")
        parts.append(f"{c.enable}->{out} {float(arc.group(1)):.3f} ns to {end.group(1)} slack {slack:.3f}")
    for d in [c.data] + ([c.data_bar] if c.data_bar else []):
        setup, hold = sec.get(f"{inst} setup {d}", ""), sec.get(f"{inst} hold {d}", "")
        s_slack, h_slack = _slack(setup), _slack(hold)
        # the setup time: a path's line (delay, time, what) or the borrowing table's (what, value)
        lib_setup = re.search(r"^\s*(-?[\d.]+)\s+-?[\d.]+\s+library setup time$|^library setup time\s+(-?[\d.]+)$",
                              setup, re.M)
        if s_slack is None or not lib_setup:
            raise SignoffError(f"sta: {inst}: no setup check of {d} against {c.enable}")
        borrow = re.search(r"max time borrow\s+(-?[\d.]+).*?actual time borrow\s+(-?[\d.]+)", setup, re.S)
        # a latch that takes D while open borrows: the setup to the closing edge is met while
        # the borrow stays within its maximum (slack 0), and its margin is what is left
        margin = float(borrow.group(1)) - float(borrow.group(2)) if borrow else s_slack
        if s_slack < 0 or margin < 0:
            raise SignoffError(f"sta: {inst}: {d} setup to {c.enable} closing violated (slack {s_slack:.3f}, margin {margin:.3f} ns)")
        closing = re.search(r"clock (\S+) \(fall edge\)", hold)
        if h_slack is None or "library hold time" not in hold or not closing:
            raise SignoffError(f"sta: {inst}: no hold check of {d} against {c.enable} falling")
        if h_slack < 0:
            raise SignoffError(f"sta: {inst}: {d} hold to {c.enable} falling violated (slack {h_slack:.3f} ns)")
        parts.append(f"{d} setup to {c.enable} fall margin {margin:.3f} (library {float(lib_setup.group(1) or lib_setup.group(2)):.3f}), "
                     f"hold slack {h_slack:.3f}")
    pulse = sec.get(f"{inst} pulse {c.enable}", "")
    block = re.search(rf"^Pin: {re.escape(inst)}/{c.enable}\n(.*?)(?=^Pin: |\Z)", pulse, re.M | re.S)
    need = re.search(r"^\s*([\d.]+)\s+required pulse width \((high|low)\)", block.group(1), re.M) if block else None
    p_slack = _slack(block.group(1)) if block else None
    if not need or p_slack is None:
        raise SignoffError(f"sta: {inst}: no pulse width check on {c.enable}")
    if p_slack < 0:
        raise SignoffError(f"sta: {inst}: {c.enable} pulse width below {need.group(1)} ns (slack {p_slack:.3f})")
    parts.append(f"{c.enable} pulse {need.group(2)} >= {float(need.group(1)):.3f} slack {p_slack:.3f}")
    return f"{inst}: " + "; ".join(parts)


def read_sta(text: str) -> str:
    """The sta step's verdict from OpenSTA's output (sta_script): its summary line, then one
    line for each latch instance. SignoffError on the first failed check."""
    sec = _sections(text)
    setup = sec.get("check_setup", "").strip()
    if setup:
        raise SignoffError(f"sta: check_setup: {setup.splitlines()[0]}")
    for name, what in (("pulse", "clock pulse width or period below a cell's minimum"),
                       ("limits", "max capacitance or slew violated")):
        bad = [l.strip() for l in sec.get(name, "").splitlines() if "VIOLATED" in l]
        if bad:
            raise SignoffError(f"sta: {what}: {bad[0]}")
    cells = declare.sequential()
    insts = re.findall(r"^PLXINST (\S+) (\S+)$", text, re.M)
    for name in cells:
        if name not in {c for c, _ in insts}:
            raise SignoffError(f"sta: no {name} instance in 6_final.v")
    for inst, a, b, n in re.findall(r"^PLXARC (\S+) (\S+) (\S+) (\d+)$", text, re.M):
        if int(n) == 0:
            raise SignoffError(f"sta: {inst} has no timing arc {a}->{b} in the plx Liberty")
    lines = [latch_checks(inst, cells[c], sec) for c, inst in insts if isinstance(cells[c], declare.Latch)]
    worst = dict(re.findall(r"^worst slack (max|min) (\S+)$", text, re.M))
    if set(worst) != {"max", "min"}:
        raise SignoffError("sta: no worst slack reported (unconstrained design?)")
    setup_ns, hold_ns = float(worst["max"]), float(worst["min"])
    if setup_ns < 0 or hold_ns < 0:
        raise SignoffError(f"sta: negative slack (setup {setup_ns:.3f} ns, hold {hold_ns:.3f} ns)")
    count = ", ".join(f"{sum(c == n for c, _ in insts)} {n}" for n in cells)
    return "\n".join([f"{count} with arcs and checks; worst slack setup {setup_ns:.3f} ns, hold {hold_ns:.3f} ns", *lines])


def check_sta(v: dict, env: dict) -> str:
    script = files.write_atomic(WORK / "sta.tcl", sta_script(v))
    return read_sta(_run([kit.tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], WORK / "sta.log", env=env))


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
    files.write_atomic(script, f"read_db {r / '6_final.odb'}\nwrite_cdl -include_fillers -masters {{{masters}}} {top_cdl}\n")
    _run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(script)], WORK / "write_cdl.log", env=env)
    # write_cdl only names the masters; the LVS netlist needs their subcircuits too
    files.write_atomic(netlist, "".join(Path(p).read_text() + "\n" for p in [top_cdl, *masters.split()]))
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
        checks = {"spec": lambda: check_spec(v), "placement": lambda: check_placement(env),
                  "sta": lambda: check_sta(v, env), "drc": check_drc, "lvs": lambda: check_lvs(v, env)}
        for i, step in enumerate(SIGNOFF_STEPS, start=2 + len(FLOW_STEPS)):
            t0 = time.monotonic()
            first, *details = checks[step]().split("\n")
            progress(i, step, t0, first)
            for line in details:
                print(f"    {line}", flush=True)
    except (SignoffError, sdc_spec.SpecError, kit.NoKit) as e:
        print(f"run_block: FAIL: {e}", file=sys.stderr)
        return 1
    print(f"run_block: PASS in {time.monotonic() - t_all:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
