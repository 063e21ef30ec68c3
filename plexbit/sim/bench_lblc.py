"""Functional bench of plx_lblc (schematic or extracted netlist, same port order).

Random D (seed 1) over N rising CLK edges; Q/QB are sampled just before each next
rising edge and compared with an ideal DFF.  Also checked on every run: no thin-oxide
device sees more than 1.2 V + 10 % between any two terminals.  At typ the bench also
prints CLK->Q delay, energy per cycle with / without an output transition (VDD and
VDDH) and static leakage.

    python -m plexbit.sim.bench_lblc [--netlist cells/plx_lblc/plx_lblc.cdl] [--extended]

Exit status: 0 all corners pass, 1 a mismatch or overstress, 2 bad input / no kit.
"""
from __future__ import annotations

import argparse
import bisect
import random
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from plexbit import kit
from plexbit.cells import declare
from plexbit.sim import spice

DECLARED = declare.cell("plx_lblc")      # cells/plx_lblc/cell.yaml
CELL = DECLARED.name
PORTS = list(DECLARED.ports)
REPO = Path(__file__).resolve().parents[2]
DEFAULT_NETLIST = DECLARED.schematic
SEED = 1
PERIOD_NS = 20.0        # 50 MHz: a slow I/O-side clock; the cell settles in a few ns
HIGH_NS = 5.0           # CLK high time: the low time (15 ns) is above the slow corner's
                        # min_pulse_width_low (13.8 ns: the leakage-biased precharge is slow there)
EDGE_NS = 0.1           # clock / data rise and fall time
LOAD_FF = 5.0           # load on Q and on QB
THIN_LIMIT = 1.32       # 1.2 V + 10 %: thin-oxide limit across any two terminals
THIN_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# Corners beyond typ/slow that the cell must also pass (nominal supplies).
EXTENDED = [("mos_ff", -40.0), ("mos_fs", 125.0), ("mos_fs", -40.0),
            ("mos_sf", 125.0), ("mos_sf", -40.0)]


def inner(net: str) -> str:
    """ngspice name of a declared internal net of the bench's instance X1: a net the
    declaration does not list (renamed in the schematic?) fails here, not as a hold that
    ngspice drops."""
    if net not in DECLARED.internal:
        raise KeyError(f"{CELL}: {net} is not a declared internal net ({' '.join(DECLARED.internal)})")
    return f"x1.{net.lower()}"


def data_bits(n_edges: int) -> list[int]:
    rng = random.Random(SEED)
    return [rng.randint(0, 1) for _ in range(n_edges)]


def thin_devices(netlist: str) -> list[tuple[str, list[str]]]:
    """(name, [d, g, s, b]) of every thin-oxide device in the converted netlist."""
    devs = []
    for line in netlist.splitlines():
        t = line.split()
        if len(t) >= 6 and t[0].upper().startswith("X") and t[5].lower() in THIN_MODELS:
            devs.append((t[0], [n.lower() for n in t[1:5]]))
    return devs


def initial_state(c: spice.Corner, d0: int, vbias: float | None) -> dict[str, float]:
    """Node values held while ngspice solves the DC point (CLK high, long idle).

    Only bistable or floating nets are given: the D latch and the SR latch (both holding
    D(0), as after an edge that took D(0)) and the VCTRL pair.  After a long idle with CLK high both VCTRL and VCTRLB sit
    at VBIAS (their only DC paths are the M9/M10 switches at Vgs~0); at cold they carry
    fA and the pair is too close to singular for Newton, so they are set to VBIAS of a
    first DC pass.  Everything else, VBIAS included, is the DC solution.  vbias=None leaves
    the pair to the DC solution too (typ and hot corners solve it; a cut bias path shows).
    """
    held = {inner("IN"): c.vdd * d0, inner("INB"): c.vdd * (1 - d0), "q": c.vddh * d0, "qb": c.vddh * (1 - d0)}
    if vbias is not None:
        held.update({inner("VCTRL"): vbias, inner("VCTRLB"): vbias})
    return held


def _ic(values: dict[str, float]) -> str:
    return ".ic " + " ".join(f"v({k})={v:.6f}" for k, v in values.items())


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.4g}n {v:.4g}" for t, v in points)


def clk_pulse(c: spice.Corner) -> str:
    """CLK starts high (the DC point then holds VCTRL at VBIAS, its CLK-high value), falls
    at HIGH_NS and rises at k*T for k = 1..n."""
    T = PERIOD_NS
    return f"PULSE({c.vdd} 0 {HIGH_NS}n {EDGE_NS}n {EDGE_NS}n {T - HIGH_NS - EDGE_NS}n {T}n)"


def deck_text(netlist: str, c: spice.Corner, bits: list[int], probe_nodes: list[str],
              vbias0: float) -> tuple[str, list[str]]:
    n = len(bits)
    T = PERIOD_NS
    clk = clk_pulse(c)
    # D changes a quarter period before each rising edge (CLK low: latch transparent).
    d_pts = [(0.0, c.vdd * bits[0])]
    for k, b in enumerate(bits, start=1):
        t0 = k * T - T / 4
        d_pts += [(t0, d_pts[-1][1]), (t0 + EDGE_NS, c.vdd * b)]
    tstop = (n + 1) * T
    pins = {"vdd", "vddh", "vss", "d", "clk", "q", "qb"}
    internal = [f"v(x1.{p})" for p in probe_nodes if p not in pins]
    external = [f"v({p})" for p in probe_nodes if p in pins and p not in ("vss",)]
    vecs = ["v(clk)", "v(d)", "v(q)", "v(qb)", "i(vvdd)", "i(vvddh)"]
    vecs += [f"v({inner(n)})" for n in ("VBIAS", "OUT", "OUTB", "VCTRL", "VCTRLB")]
    vecs += [v for v in external + internal if v not in vecs]
    return f"""* plx_lblc functional bench, corner {c.name}
{spice.header(c)}{netlist}
X1 d clk q qb vdd vddh 0 {CELL}
VVDD vdd 0 {c.vdd}
VVDDH vddh 0 {c.vddh}
{_ic(initial_state(c, bits[0], vbias0))}
VCLK clk 0 {clk}
VD d 0 PWL({_pwl(d_pts)})
CLQ q 0 {LOAD_FF}f
CLQB qb 0 {LOAD_FF}f
.control
tran 10p {tstop}n 0 20p
wrdata bench.dat {' '.join(vecs)}
print v(x1.vbias)[0]
.endc
.end
""", vecs


def _interp(ts: list[float], ys: list[float], t: float) -> float:
    i = bisect.bisect_left(ts, t)
    if i <= 0:
        return ys[0]
    if i >= len(ts):
        return ys[-1]
    t0, t1 = ts[i - 1], ts[i]
    return ys[i - 1] + (ys[i] - ys[i - 1]) * (t - t0) / (t1 - t0)


def _cross(ts: list[float], ys: list[float], level: float, t_from: float, t_to: float) -> float | None:
    i = bisect.bisect_left(ts, t_from)
    for j in range(max(i, 1), len(ts)):
        if ts[j] > t_to:
            break
        a, b = ys[j - 1] - level, ys[j] - level
        if a == 0 or (a < 0) != (b < 0):
            return ts[j - 1] + (ts[j] - ts[j - 1]) * (-a) / (b - a) if b != a else ts[j]
    return None


def _integral(ts: list[float], ys: list[float], t0: float, t1: float) -> float:
    i0 = bisect.bisect_left(ts, t0)
    i1 = bisect.bisect_right(ts, t1)
    pts = [(t0, _interp(ts, ys, t0))] + list(zip(ts[i0:i1], ys[i0:i1])) + [(t1, _interp(ts, ys, t1))]
    return sum((pts[k + 1][0] - pts[k][0]) * (pts[k + 1][1] + pts[k][1]) / 2 for k in range(len(pts) - 1))


def run_corner(args: tuple) -> dict:
    netlist, c, n_edges, build = args
    bits = data_bits(n_edges)
    thin = thin_devices(netlist)
    probe = sorted({n for _, nodes in thin for n in nodes})
    run_dir = Path(build) / c.name
    vbias0 = dc_vbias(netlist, c, run_dir, bits[0])
    text, vecs = deck_text(netlist, c, bits, probe, vbias0)
    deck = spice.write_deck(run_dir, "bench.sp", text)
    spice.run(deck)
    ts, rows = spice.read_wrdata(run_dir / "bench.dat")
    col = {v: [r[i] for r in rows] for i, v in enumerate(vecs)}
    T = PERIOD_NS * 1e-9
    res = {"corner": c.name, "fails": [], "delays": [], "e_tog": [], "e_idle": []}
    q, qb, clk = col["v(q)"], col["v(qb)"], col["v(clk)"]
    prev = None
    pre_min = c.vddh      # lowest of OUT / OUTB just before a rising edge (precharge done?)
    vgs_on = -c.vddh      # least negative VCTRL - VDDH late in the low phase (precharge drive)
    for k, b in enumerate(bits, start=1):
        t_edge = k * T
        t_pre = t_edge - 0.2e-9
        pre_min = min(pre_min, _interp(ts, col["v(x1.out)"], t_pre), _interp(ts, col["v(x1.outb)"], t_pre))
        vgs_on = max(vgs_on, _interp(ts, col["v(x1.vctrl)"], t_pre) - c.vddh)
        t_s = (k + 1) * T - 0.2e-9
        vq, vqb = _interp(ts, q, t_s), _interp(ts, qb, t_s)
        got_q = vq > c.vddh / 2
        got_qb = vqb > c.vddh / 2
        if got_q != bool(b) or got_qb == bool(b) or min(abs(vq - c.vddh / 2), abs(vqb - c.vddh / 2)) < 0.4 * c.vddh:
            res["fails"].append((k, b, round(vq, 3), round(vqb, 3)))
        tc = _cross(ts, clk, c.vdd / 2, t_edge - 2 * EDGE_NS * 1e-9, t_edge + 2 * EDGE_NS * 1e-9)
        # energy drawn in this cycle (edge to next edge); supply currents flow out of + node
        e_vdd = -c.vdd * _integral(ts, col["i(vvdd)"], t_edge, t_edge + T)
        e_vddh = -c.vddh * _integral(ts, col["i(vvddh)"], t_edge, t_edge + T)
        if prev is not None and prev != b:
            out = q if b else qb       # the output that rises on this edge
            tq = _cross(ts, out, c.vddh / 2, t_edge, t_edge + T / 2)
            if tc is not None and tq is not None:
                res["delays"].append(tq - tc)
            res["e_tog"].append((e_vdd, e_vddh))
        elif prev is not None:
            res["e_idle"].append((e_vdd, e_vddh))
        prev = b
    # thin-oxide stress over the whole run
    worst = (0.0, "")

    def node_wave(n: str) -> list[float]:
        if n == "vss":
            return [0.0] * len(ts)
        key = f"v({n})" if n in ("vdd", "vddh", "d", "clk", "q", "qb") else f"v(x1.{n})"
        return col[key]

    for name, nodes in thin:
        waves = [node_wave(n) for n in nodes]
        for i in range(4):
            for j in range(i + 1, 4):
                diff = max(abs(a - b) for a, b in zip(waves[i], waves[j]))
                if diff > worst[0]:
                    worst = (diff, f"{name} {nodes[i]}-{nodes[j]}")
    res["thin_max"] = worst[0]
    res["thin_where"] = worst[1]
    vb = col["v(x1.vbias)"]
    res["vbias_start"], res["vbias_end"] = vb[0], vb[-1]
    res["edges"] = n_edges
    res["pre_min"] = pre_min
    res["vgs_on"] = vgs_on
    return res


def _dc_deck(netlist: str, c: spice.Corner, clk: int, d: int, vbias: float, prints: str,
             tran: str = "tran 0.1n 1n") -> str:
    return f"""* plx_lblc DC point, corner {c.name}, CLK={clk} D={d}
{spice.header(c)}{netlist}
X1 d clk q qb vdd vddh 0 {CELL}
VVDD vdd 0 {c.vdd}
VVDDH vddh 0 {c.vddh}
VCLK clk 0 {clk * c.vdd}
VD d 0 {d * c.vdd}
{_ic(initial_state(c, d, vbias))}
.control
* .ic holds only apply to the transient's DC point: a transient gives it
{tran}
{prints}
.endc
.end
"""


def dc_vbias(netlist: str, c: spice.Corner, run_dir: Path, d0: int) -> float:
    """VBIAS of the CLK-high DC point (VCTRL pair held at a first guess)."""
    guess = c.vddh - 0.3
    deck = spice.write_deck(run_dir, "dc.sp", _dc_deck(netlist, c, 1, d0, guess, "print v(x1.vbias)[0]"))
    return spice.parse_values(spice.run(deck))["v(x1.vbias)[0]"]


# The DC point holds the latches and the VCTRL pair with sources (.ic); measured there, those
# sources would supply the thin-oxide gate leakage that VDD must (VDD read 11-32 % low).
# The holds are released at t = 0: the cell then sits still for LEAK_SETTLE_NS and the supply
# currents are averaged over the last LEAK_AVG_NS.
LEAK_SETTLE_NS = 2000.0
LEAK_AVG_NS = 200.0


def leakage(netlist: str, c: spice.Corner, build: Path) -> dict:
    """Static supply currents for CLK, D held at 0 / VDD (Q = D), holds released."""
    out = {"ivdd": [], "ivddh": [], "vbias": []}
    run_dir = build / f"leak_{c.name}"
    t0, t1 = LEAK_SETTLE_NS - LEAK_AVG_NS, LEAK_SETTLE_NS
    for clk in (0, 1):
        for d in (0, 1):
            vb = dc_vbias(netlist, c, run_dir, d)
            deck = spice.write_deck(run_dir, f"leak_{clk}{d}.sp", _dc_deck(
                netlist, c, clk, d, vb,
                f"meas tran ivdd avg i(vvdd) from={t0:g}n to={t1:g}n\n"
                f"meas tran ivddh avg i(vvddh) from={t0:g}n to={t1:g}n\n"
                f"meas tran vq find v(q) at={t1:g}n\nprint v(x1.vbias)[0]",
                tran=f"tran 1n {t1:g}n"))
            v = spice.parse_values(spice.run(deck))
            if (v["vq"] > c.vddh / 2) != bool(d):
                raise spice.SpiceError(f"leakage {c.name}: Q={v['vq']:.2f} V with D={d} held (state lost)")
            out["ivdd"].append(-v["ivdd"])
            out["ivddh"].append(-v["ivddh"])
            out["vbias"].append(v["v(x1.vbias)[0]"])
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", default=str(DEFAULT_NETLIST), help="CDL or extracted netlist with .SUBCKT plx_lblc")
    ap.add_argument("--edges", type=int, default=32, help="rising CLK edges (>= 32)")
    ap.add_argument("--extended", action="store_true", help="also ff/-40C and fs, sf at 125C / -40C (nominal supplies)")
    ap.add_argument("--build", default=str(REPO / "build" / "bench_lblc" / CELL))
    a = ap.parse_args(argv)
    try:
        netlist = spice.load_netlist(a.netlist, CELL, PORTS)
        kit.pdk_root()
    except (spice.SpiceError, kit.NoKit) as e:
        print(f"bench_lblc: {e}", file=sys.stderr)
        return 2
    if a.edges < 32:
        print("bench_lblc: --edges must be >= 32", file=sys.stderr)
        return 2
    corners = [spice.corner("typ"), spice.corner("slow")]
    if a.extended:
        corners += [spice.generic_corner(m, t) for m, t in EXTENDED]
    build = Path(a.build)
    jobs = [(netlist, c, a.edges, build) for c in corners]
    try:
        with ProcessPoolExecutor(spice.workers(len(jobs) + 1)) as pool:
            fut_leak = pool.submit(leakage, netlist, corners[0], build)
            results = list(pool.map(run_corner, jobs))
            leak = fut_leak.result()
    except (spice.SpiceError, kit.NoKit) as e:
        print(f"bench_lblc: {e}", file=sys.stderr)
        return 2
    ok = True
    for r in results:
        good = not r["fails"] and r["thin_max"] <= THIN_LIMIT
        ok &= good
        d = r["delays"]
        dtxt = f"CLK->Q {min(d) * 1e9:.3f}..{max(d) * 1e9:.3f} ns" if d else "CLK->Q n/a"
        print(f"{r['corner']:<24} {'PASS' if good else 'FAIL'}  {r['edges']} edges, "
              f"{len(r['fails'])} mismatches, {dtxt}, thin max {r['thin_max']:.3f} V ({r['thin_where']}), "
              f"VBIAS {r['vbias_start']:.3f}->{r['vbias_end']:.3f} V, "
              f"precharge min {r['pre_min']:.3f} V, VCTRL-VDDH (low phase) <= {r['vgs_on']:.3f} V")
        for f in r["fails"][:5]:
            print(f"    edge {f[0]}: D={f[1]} Q={f[2]} QB={f[3]}")
    typ = results[0]
    avg = lambda xs, i: sum(x[i] for x in xs) / len(xs) if xs else float("nan")
    print(f"typ: CLK->Q mean {sum(typ['delays']) / max(1, len(typ['delays'])) * 1e9:.3f} ns")
    print(f"typ: energy per cycle with output transition: VDD {avg(typ['e_tog'], 0) * 1e15:.1f} fJ, "
          f"VDDH {avg(typ['e_tog'], 1) * 1e15:.1f} fJ ({len(typ['e_tog'])} cycles)")
    print(f"typ: energy per cycle without transition:     VDD {avg(typ['e_idle'], 0) * 1e15:.1f} fJ, "
          f"VDDH {avg(typ['e_idle'], 1) * 1e15:.1f} fJ ({len(typ['e_idle'])} cycles)")
    print(f"typ: energy per output transition (difference): VDD "
          f"{(avg(typ['e_tog'], 0) - avg(typ['e_idle'], 0)) * 1e15:.1f} fJ, "
          f"VDDH {(avg(typ['e_tog'], 1) - avg(typ['e_idle'], 1)) * 1e15:.1f} fJ")
    print("typ: static leakage, DC after a long idle (CLK,D = 00 01 10 11): VDD "
          + " ".join(f"{i * 1e12:.1f}" for i in leak["ivdd"]) + " pA; VDDH "
          + " ".join(f"{i * 1e12:.1f}" for i in leak["ivddh"]) + " pA")
    print("RESULT", "PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
