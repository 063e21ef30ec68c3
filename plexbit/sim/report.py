"""README comparison: plx_lblc (extracted) beside kit cells doing the same job, in one bench.

    python -m plexbit.sim.report [--out reports/lblc_compare.md]

At every corner of tech.CORNERS (typ, slow, fast) the same transient bench (clock,
fixed-seed D sequence and Q load of plexbit.sim.bench_lblc) runs on
  * plx_lblc: the kpex 2.5D extracted netlist of build/cells/gds/plx_lblc.gds;
  * sg13g2_dlhq_1 + sg13g2_LevelUp: the kit's 1.2 V high-transparent latch (GATE = CLK)
    feeding the kit's 1.2 -> 3.3 V level shifter (io library; vdd, iovdd, vss, i, o).
    D only changes while CLK is low, so in this bench the pair takes D on the rising
    edge like a flop; it is not edge-triggered in general;
  * sg13g2_dfrbpq_1 + sg13g2_LevelUp: a real edge-triggered equivalent (kit flop,
    RESET_B tied to VDD, feeding the same level shifter).
sg13g2_LevelUp is a DCVS level shifter: the DCVS reference the LBLC paper measures
itself against.
Kit cells are their schematic netlists (libs.ref/*/spice): no wiring parasitics.
Measured: area (plx_lblc and stdcells: LEF SIZE; LevelUp has no LEF macro: GDS
bounding box of the io library cell), CLK->Q (CLK at VDD/2 to Q at VDDH/2) for Q
rising and falling, energy per clock cycle with a Q transition (VDD, VDDH, total) and
without one (total), static leakage of VDD and VDDH with Q = D for (CLK, D) = 00 01 10 11
(mean), and the edges after which Q is wrong.  Writes reports/lblc_compare.md atomically.
"""
from __future__ import annotations

import argparse
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from plexbit import kit, tech
from plexbit.files import replace_block, write_atomic
from plexbit.sim import bench_lblc, spice

REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "report"
OUT = REPO / "reports" / "lblc_compare.md"
LEAK_HOLD_NS = 30.0     # kit cells: static time before the leakage is averaged (CMOS settles in ns)
LEAK_AVG_NS = 2.0
KIT_CELLS = {
    # name: (kit stdcell, DUT instances; l = the 1.2 V latch/flop output into LevelUp)
    "sg13g2_dlhq_1 + sg13g2_LevelUp": ("sg13g2_dlhq_1", "X1 l d clk vdd 0 sg13g2_dlhq_1\n"
                                        "X2 vdd vddh 0 l q sg13g2_LevelUp\n"),
    "sg13g2_dfrbpq_1 + sg13g2_LevelUp": ("sg13g2_dfrbpq_1", "X1 l clk d vdd vdd 0 sg13g2_dfrbpq_1\n"
                                          "X2 vdd vddh 0 l q sg13g2_LevelUp\n"),
}


class ReportError(RuntimeError):
    """Missing input (cell not built, kit file) or a run that gave no number."""


# --- kit netlists and areas ---------------------------------------------------------------
def subckt_text(path: Path, name: str) -> str:
    m = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", path.read_text())
    if not m:
        raise ReportError(f"no .subckt {name} in {path}")
    return m.group(0) + "\n"


def levelup_spice() -> Path:
    return kit.kit_path("libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")


def lef_size(lef: Path, macro: str) -> tuple[float, float]:
    m = re.search(rf"MACRO {re.escape(macro)}\s*\n.*?SIZE ([0-9.]+) BY ([0-9.]+)", lef.read_text(), re.S)
    if not m:
        raise ReportError(f"no MACRO {macro} with SIZE in {lef}")
    return float(m.group(1)), float(m.group(2))


def gds_bbox_area(gds: Path, cell: str) -> float:
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise ReportError(f"no cell {cell} in {gds}")
    b = c.dbbox()
    return b.width() * b.height()


def plx_lef() -> Path:
    for p in (REPO / "build" / "libs.ref" / "plx" / "lef" / "plx.lef", REPO / "libs.ref" / "plx" / "lef" / "plx.lef"):
        if p.is_file():
            return p
    raise ReportError("no plx.lef (run python -m plexbit.build)")


def areas() -> dict[str, float]:
    w, h = lef_size(plx_lef(), "plx_lblc")
    lu = gds_bbox_area(kit.kit_path("libs.ref", "sg13g2_io", "gds", "sg13g2_io.gds"), "sg13g2_LevelUp")
    std = kit.stdcell("lef", "sg13g2_stdcell.lef")
    out = {"plx_lblc": w * h}
    for name, (cell, _) in KIT_CELLS.items():
        cw, ch = lef_size(std, cell)
        out[name] = cw * ch + lu
    return out


# --- the bench ------------------------------------------------------------------------------
def stimulus(c: spice.Corner, bits: list[int]) -> tuple[str, float]:
    """CLK and D sources exactly as plexbit.sim.bench_lblc drives them; returns (lines, tstop ns)."""
    T = bench_lblc.PERIOD_NS
    clk = bench_lblc.clk_pulse(c)
    d_pts = [(0.0, c.vdd * bits[0])]
    for k, b in enumerate(bits, start=1):
        t0 = k * T - T / 4
        d_pts += [(t0, d_pts[-1][1]), (t0 + bench_lblc.EDGE_NS, c.vdd * b)]
    return f"VCLK clk 0 {clk}\nVD d 0 PWL({bench_lblc._pwl(d_pts)})\n", (len(bits) + 1) * T


def deck(c: spice.Corner, models: str, dut: str, init: str, bits: list[int]) -> str:
    src, tstop = stimulus(c, bits)
    return f"""* lblc comparison bench, corner {c.name}
{spice.header(c)}{models}
{dut}VVDD vdd 0 {c.vdd}
VVDDH vddh 0 {c.vddh}
{init}{src}CLQ q 0 {bench_lblc.LOAD_FF}f
.control
tran 10p {tstop}n 0 20p
wrdata bench.dat v(clk) v(q) i(vvdd) i(vvddh)
.endc
.end
"""


def measure(run_dir: Path, c: spice.Corner, bits: list[int]) -> dict:
    ts, rows = spice.read_wrdata(run_dir / "bench.dat")
    clk, q, ivdd, ivddh = ([r[i] for r in rows] for i in range(4))
    T = bench_lblc.PERIOD_NS * 1e-9
    res = {"rise": [], "fall": [], "e_tog": [], "e_idle": [], "fails": 0}
    prev = None
    for k, b in enumerate(bits, start=1):
        t = k * T
        got = bench_lblc._interp(ts, q, (k + 1) * T - 0.2e-9) > c.vddh / 2
        res["fails"] += got != bool(b)
        e = (-c.vdd * bench_lblc._integral(ts, ivdd, t, t + T), -c.vddh * bench_lblc._integral(ts, ivddh, t, t + T))
        if prev is not None and prev != b:
            tc = bench_lblc._cross(ts, clk, c.vdd / 2, t - T / 4, t + 2 * bench_lblc.EDGE_NS * 1e-9)
            tq = bench_lblc._cross(ts, q, c.vddh / 2, t, t + T / 2)
            if tc is not None and tq is not None:
                res["rise" if b else "fall"].append(tq - tc)
            res["e_tog"].append(e)
        elif prev is not None:
            res["e_idle"].append(e)
        prev = b
    return res


def run_plx(netlist_path: Path, c: spice.Corner, bits: list[int]) -> dict:
    netlist = spice.load_netlist(netlist_path, bench_lblc.CELL, bench_lblc.PORTS)
    run_dir = BUILD / c.name / "plx_lblc"
    vb = bench_lblc.dc_vbias(netlist, c, run_dir, bits[0])
    init = bench_lblc._ic(bench_lblc.initial_state(c, bits[0], vb)) + "\n"
    d = spice.write_deck(run_dir, "bench.sp", deck(c, netlist, "X1 d clk q qb vdd vddh 0 plx_lblc\n", init, bits))
    spice.run(d)
    res = measure(run_dir, c, bits)
    leak = bench_lblc.leakage(netlist, c, run_dir)   # DC points: VBIAS / VCTRL are leakage-set
    res["leak"] = (sum(leak["ivdd"]) / 4, sum(leak["ivddh"]) / 4)
    return res


def kit_models(cell: str) -> str:
    return subckt_text(kit.stdcell("spice", "sg13g2_stdcell.spice"), cell) + subckt_text(levelup_spice(), "sg13g2_LevelUp")


def run_kit(name: str, c: spice.Corner, bits: list[int]) -> dict:
    cell, dut = KIT_CELLS[name]
    run_dir = BUILD / c.name / cell
    models = kit_models(cell)
    d = spice.write_deck(run_dir, "bench.sp", deck(c, models, dut, "", bits))
    spice.run(d)
    res = measure(run_dir, c, bits)
    res["leak"] = kit_leakage(models, dut, c, run_dir)
    return res


def kit_leakage(models: str, dut: str, c: spice.Corner, run_dir: Path) -> tuple[float, float]:
    """Mean static VDD / VDDH current with Q = D for (CLK, D) = 00 01 10 11 (plain CMOS: a hold settles)."""
    iv, ih = [], []
    H, E = LEAK_HOLD_NS, bench_lblc.EDGE_NS
    for clk in (0, 1):
        for dv in (0, 1):
            # load D on a rising edge at H/2, then park CLK at `clk` and hold
            clk_pts = f"0 0 {H / 2}n 0 {H / 2 + E}n {c.vdd} {H}n {c.vdd} {H + E}n {clk * c.vdd}"
            tstop = 2 * H + E
            text = f"""* static leakage, CLK={clk} D={dv}
{spice.header(c)}{models}
{dut}VVDD vdd 0 {c.vdd}
VVDDH vddh 0 {c.vddh}
VCLK clk 0 PWL({clk_pts})
VD d 0 {dv * c.vdd}
CLQ q 0 {bench_lblc.LOAD_FF}f
.control
tran 10p {tstop}n 0 20p
meas tran ivdd avg i(vvdd) from={tstop - LEAK_AVG_NS}n to={tstop}n
meas tran ivddh avg i(vvddh) from={tstop - LEAK_AVG_NS}n to={tstop}n
meas tran vq find v(q) at={tstop}n
.endc
.end
"""
            v = spice.parse_values(spice.run(spice.write_deck(run_dir, f"leak_{clk}{dv}.sp", text)))
            if (v["vq"] > c.vddh / 2) != bool(dv):
                raise ReportError(f"{run_dir.name}: Q={v['vq']:.2f} V after loading D={dv}")
            iv.append(-v["ivdd"])
            ih.append(-v["ivddh"])
    return sum(iv) / 4, sum(ih) / 4


# --- the report ------------------------------------------------------------------------------
def _job(args):
    kind, arg, c, bits = args
    return run_plx(arg, c, bits) if kind == "plx" else run_kit(arg, c, bits)


def extract_plx() -> Path:
    from plexbit.signoff import pex
    gds = REPO / "build" / "cells" / "gds" / "plx_lblc.gds"
    if not gds.is_file():
        raise ReportError(f"no {gds.relative_to(REPO)} (run python -m plexbit.build)")
    return pex.extract(gds, bench_lblc.DECLARED.schematic, "plx_lblc", BUILD / "pex")


def collect(netlist: Path | None = None) -> dict:
    """Every row of the report at every corner of tech.CORNERS (one pool of benches)."""
    bits = bench_lblc.data_bits(32)
    corners = [spice.corner(n) for n in tech.CORNERS]
    jobs = [(c, ("kit", n, c, bits)) for c in corners for n in KIT_CELLS]
    with ProcessPoolExecutor(spice.workers(len(jobs) + len(corners))) as pool:
        futs = [(c, j[1], pool.submit(_job, j)) for c, j in jobs]
        netlist = netlist or extract_plx()   # kpex runs here while the kit benches run
        futs += [(c, "plx_lblc", pool.submit(_job, ("plx", netlist, c, bits))) for c in corners]
        res = {(c.name, name): f.result() for c, name, f in futs}
    if any(res[(c.name, "plx_lblc")]["fails"] for c in corners):
        raise ReportError("plx_lblc: wrong Q in the comparison bench (see build/report/)")
    return {"corners": corners, "bits": bits, "results": res, "areas": areas()}


def markdown(data: dict) -> str:
    res, ar, bits = data["results"], data["areas"], data["bits"]
    mean = lambda xs: sum(xs) / len(xs) if xs else float("nan")  # noqa: E731
    rows = ["| corner | cell | area (um^2) | CLK->Q rise / fall (ps) | E per Q transition VDD / VDDH / total (fJ) "
            "| E per idle cycle (fJ) | leakage VDD / VDDH (pA) | wrong Q |", "|---|---|---|---|---|---|---|---|"]
    for c in data["corners"]:
        for name in ["plx_lblc", *KIT_CELLS]:
            r = res[(c.name, name)]
            ev = mean([e[0] for e in r["e_tog"]]) * 1e15
            eh = mean([e[1] for e in r["e_tog"]]) * 1e15
            ei = mean([e[0] + e[1] for e in r["e_idle"]]) * 1e15
            label = "plx_lblc (kpex 2.5D extracted)" if name == "plx_lblc" else name
            rows.append(f"| {c.name} | {label} | {ar[name]:.1f} | {mean(r['rise']) * 1e12:.0f} / "
                        f"{mean(r['fall']) * 1e12:.0f} | {ev:.1f} / {eh:.1f} / {ev + eh:.1f} | {ei:.1f} "
                        f"| {r['leak'][0] * 1e12:.1f} / {r['leak'][1] * 1e12:.1f} | {r['fails']} of {len(bits)} |")
    n_tog = len(res[(data["corners"][0].name, "plx_lblc")]["e_tog"])
    where = "; ".join(f"{c.name} {c.mos}, VDD {c.vdd:.2f} V, VDDH {c.vddh:.2f} V, {c.temp:g} C" for c in data["corners"])
    return f"""# plx_lblc beside the kit's latch + level shifter

Generated by `python -m plexbit.sim.report`; do not edit by hand.

{chr(10).join(rows)}

Bench, the same at each corner ({where}): CLK {1e3 / bench_lblc.PERIOD_NS:.0f} MHz ({bench_lblc.HIGH_NS:g} ns high), {bench_lblc.EDGE_NS * 1e3:.0f} ps edges; D random (seed {bench_lblc.SEED}) over {len(bits)} rising edges ({n_tog} with a Q transition), changing while CLK is low; {bench_lblc.LOAD_FF:g} fF on Q (plx_lblc QB unloaded). Wrong Q: edges after which Q is not D.
sg13g2_LevelUp is the kit's DCVS level shifter (hv nMOS inputs, cross-coupled hv pMOS): the DCVS reference beside the leakage-biased converter.
Energy: supply energy over the clock cycle that starts at the edge (clock and data work included). Leakage: mean over (CLK, D) = 00 01 10 11 with Q = D.
Area: LEF SIZE; sg13g2_LevelUp (io library, no LEF macro) adds its GDS bounding box. Kit cells are schematic netlists (no wiring parasitics); plx_lblc is extracted.
sg13g2_dlhq_1 is a latch (GATE = CLK): flop-like here only because D is steady while CLK is high.
"""


README_BLOCK = re.compile(r"(<!-- lblc-compare -->)(.*?)(<!-- /lblc-compare -->)", re.S)


def table_of(report: str) -> str:
    """The comparison table of a report (what the README quotes)."""
    return "\n".join(ln for ln in report.splitlines() if ln.startswith("|"))


def readme_with(readme: str, report: str) -> str:
    """README text with its lblc-compare block replaced by the report's table."""
    try:
        return replace_block(readme, "lblc-compare", table_of(report))
    except ValueError as e:
        raise ReportError(f"README has {e}") from None


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m plexbit.sim.report", description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--netlist", type=Path, help="use this extracted plx_lblc netlist instead of extracting")
    a = ap.parse_args(argv)
    try:
        kit.pdk_root()
        if a.netlist is not None and not a.netlist.is_file():
            raise ReportError(f"no such netlist: {a.netlist}")
        data = collect(a.netlist)
    except (ReportError, spice.SpiceError, kit.NoKit, RuntimeError) as e:
        print(f"report: {e}", file=sys.stderr)
        return 2
    text = markdown(data)
    write_atomic(a.out, text)
    print(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
