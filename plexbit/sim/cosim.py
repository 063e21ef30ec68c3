"""Co-simulation of plx_lblc: ngspice on a (extracted) netlist against Icarus on the Verilog model.

One stimulus (fixed seed) drives both sides: the same D values and the same CLK edges
(ngspice gets PWL sources, Icarus a testbench whose events sit at the 50 % points of
the PWL ramps).  Q and QB are read at the same instants, just before each next rising
edge: ngspice with the threshold VDDH/2, Icarus as printed by $display.  The run passes
when both Q sequences are equal, QB = !Q on the analog side and every analog sample is
a clean level (within 10 % of a rail, as plexbit.sim.bench_lblc requires).

    python -m plexbit.sim.cosim --netlist build/pex/plx_lblc/plx_lblc_pex.spice [--corner typ,slow]

Generated files go to build/cosim/<tag>/<corner>/ (tag: the netlist's stem unless given).
Exit status: 0 all corners agree, 1 a disagreement, 2 bad input / no kit / no model.
plexbit.sim.cosim_latch (plx_cfg_dice_hv) shares the model writer, the Icarus run and the
comparison (verilog_model, run_icarus, compare, Result).
"""
from __future__ import annotations

import argparse
import dataclasses
import random
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from plexbit import kit, tech
from plexbit.cells import declare
from plexbit.files import write_atomic
from plexbit.sim import bench_lblc, spice

DECLARED = declare.cell("plx_lblc")     # cells/plx_lblc/cell.yaml
CELL = DECLARED.name
PORTS = list(DECLARED.ports)
REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "cosim"
SEED = 2024             # stimulus seed (fixed); bench_lblc keeps its own seed 1
EDGES = 32              # rising CLK edges (the issue asks for at least 32)
PERIOD_NS = bench_lblc.PERIOD_NS
EDGE_NS = bench_lblc.EDGE_NS
LOAD_FF = bench_lblc.LOAD_FF
SAMPLE_BEFORE_NS = 0.2  # Q/QB are read this long before the next rising edge
CLEAN = 0.1             # a clean level is within this fraction of VDDH of a rail


class CosimError(RuntimeError):
    """Bad input, a missing model/Liberty or a tool that failed (one-line message)."""


# --- stimulus ---------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Stimulus:
    """CLK starts high, falls at HIGH_NS and rises at k*T (k = 1..n), as plexbit.sim.bench_lblc
    drives it; D takes bits[k-1] at k*T - T/4."""
    bits: tuple[int, ...]
    period: float = PERIOD_NS
    edge: float = EDGE_NS

    @classmethod
    def make(cls, seed: int = SEED, edges: int = EDGES) -> "Stimulus":
        rng = random.Random(seed)
        bits = [rng.randint(0, 1) for _ in range(edges)]
        if len(set(bits)) < 2:   # a constant D could not show that Q follows it
            bits[-1] ^= 1
        return cls(tuple(bits))

    @property
    def tstop(self) -> float:
        return (len(self.bits) + 1) * self.period

    def clk_ramps(self) -> list[tuple[float, int]]:
        """(start of ramp in ns, new level) for every CLK change."""
        T, out = self.period, []
        for k in range(len(self.bits) + 1):
            if k:
                out.append((k * T, 1))
            out.append((k * T + bench_lblc.HIGH_NS, 0))
        return out

    def d_ramps(self) -> list[tuple[float, int]]:
        out, level = [], self.bits[0]
        for k, b in enumerate(self.bits, start=1):
            if b != level:
                out.append((k * self.period - self.period / 4, b))
                level = b
        return out

    def samples(self) -> list[float]:
        """Instants (ns) at which Q is read: just before the rising edge after edge k."""
        return [(k + 1) * self.period - SAMPLE_BEFORE_NS for k in range(1, len(self.bits) + 1)]

    def expected(self) -> list[int]:
        return list(self.bits)

    # the two writers -----------------------------------------------------------------
    def pwl(self, ramps: list[tuple[float, int]], v0: int, vhigh: float) -> str:
        pts, level = [(0.0, v0 * vhigh)], v0 * vhigh
        for t, b in ramps:
            pts += [(t, level), (t + self.edge, b * vhigh)]
            level = b * vhigh
        return "PWL(" + " ".join(f"{t:.4f}n {v:.4g}" for t, v in pts) + ")"

    def verilog_tb(self, tb: str = "tb") -> str:
        """Testbench: events at the 50 % point of each ramp (integer ps), $display per sample."""
        ps = lambda t: round(t * 1000)  # noqa: E731
        ev = [(ps(t + self.edge / 2), "CLK", b) for t, b in self.clk_ramps()]
        ev += [(ps(t + self.edge / 2), "D", b) for t, b in self.d_ramps()]
        ev += [(ps(t), "S", k) for k, t in enumerate(self.samples(), start=1)]
        ev.sort(key=lambda e: (e[0], e[1] != "S"))  # a sample sees values before a same-time event
        lines, now = [], 0
        for t, what, v in ev:
            if t > now:
                lines.append(f"    #{t - now};")
                now = t
            if what == "S":
                lines.append(f'    $display("S %0d %b %b", {v}, Q, QB);')
            else:
                lines.append(f"    {what} = 1'b{v};")
        body = "\n".join(lines)
        return f"""// generated by plexbit.sim.cosim (seed {SEED}); do not edit
`timescale 1ps/1ps
module {tb};
  reg D, CLK;
  wire Q, QB;
  {CELL} dut (.D(D), .CLK(CLK), .Q(Q), .QB(QB));
  initial begin
    CLK = 1'b1;
    D = 1'b{self.bits[0]};
{body}
    #{ps(self.tstop) - now};
    $finish;
  end
endmodule
"""


# --- the Verilog model -----------------------------------------------------------------
def liberty_candidates() -> list[Path]:
    name = f"plx_{tech.corner_tag('typ')}.lib"
    return [REPO / "libs.ref" / "plx" / "lib" / name, REPO / "build" / "libs.ref" / "plx" / "lib" / name,
            REPO / "build" / "charlib" / name]


def verilog_model(out_dir: Path, liberty: Path | None = None, cell: str = CELL) -> Path:
    """Write the cell's model from the typical Liberty (committed one first) into out_dir."""
    from plexbit.views import liberty as lib
    from plexbit.views import verilog

    if liberty is None:
        found = [p for p in liberty_candidates() if p.is_file()]
        if not found:
            raise CosimError("no typical Liberty for the Verilog model (looked for "
                             + ", ".join(str(p.relative_to(REPO)) for p in liberty_candidates())
                             + "; run python -m plexbit.views.liberty)")
        liberty = found[0]
    if not liberty.is_file():
        raise CosimError(f"no such Liberty file: {liberty}")
    out = out_dir / f"{cell}.v"
    try:
        lib.write_atomic(out, verilog.model_text(lib.read_liberty(liberty), cell, liberty.name))
    except lib.CharError as e:
        raise CosimError(f"Verilog model: {e}") from None
    return out


# --- the two simulators -------------------------------------------------------------------
def run_icarus(model: Path, stim: Stimulus, run_dir: Path) -> list[tuple[int, int]]:
    """(Q, QB) per sample from Icarus; 'x'/'z' become -1."""
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = write_atomic(run_dir / "tb.v", stim.verilog_tb())
    vvp = run_dir / "tb.vvp"
    comp = subprocess.run([kit.tool("iverilog"), "-g2012", "-gspecify", "-o", str(vvp), str(tb), str(model)],
                          capture_output=True, text=True)
    if comp.returncode != 0:
        raise CosimError(f"iverilog failed: {(comp.stderr or comp.stdout).strip().splitlines()[0]}")
    sim = subprocess.run([kit.tool("vvp"), "-n", str(vvp)], capture_output=True, text=True, cwd=run_dir)
    (run_dir / "vvp.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise CosimError(f"vvp failed (see {run_dir / 'vvp.log'})")
    bit = lambda c: int(c) if c in "01" else -1  # noqa: E731
    rows = [ln.split() for ln in sim.stdout.splitlines() if ln.startswith("S ")]
    if len(rows) != len(stim.samples()):
        raise CosimError(f"Icarus printed {len(rows)} samples, expected {len(stim.samples())}")
    return [(bit(q), bit(qb)) for _, _, q, qb in rows]


def _present(netlist: str, nodes: dict[str, float]) -> dict[str, float]:
    """Keep the .ic entries whose node exists (a faulty layout's netlist may lack a name)."""
    toks = _tokens(netlist)
    return {k: v for k, v in nodes.items() if not k.startswith("x1.") or k[3:] in toks}


def spice_deck(netlist: str, c: spice.Corner, stim: Stimulus) -> str:
    # only the latches are held for the DC point: the VCTRL pair is left to the circuit,
    # so the bias the cell makes for itself (or fails to make) is what the run starts from
    ic = _present(netlist, bench_lblc.initial_state(c, stim.bits[0], None))
    return f"""* plx_lblc co-simulation, corner {c.name}, seed {SEED}
{spice.header(c)}{netlist}
X1 d clk q qb vdd vddh 0 {CELL}
VVDD vdd 0 {c.vdd}
VVDDH vddh 0 {c.vddh}
{bench_lblc._ic(ic)}
VCLK clk 0 {stim.pwl(stim.clk_ramps(), 1, c.vdd)}
VD d 0 {stim.pwl(stim.d_ramps(), stim.bits[0], c.vdd)}
CLQ q 0 {LOAD_FF}f
CLQB qb 0 {LOAD_FF}f
.control
tran 10p {stim.tstop}n 0 20p
wrdata cosim.dat v(q) v(qb) v(clk) v(d)
.endc
.end
"""


def run_spice(netlist_path: Path, corner: str, stim: Stimulus, run_dir: Path) -> dict:
    """Analog samples of Q/QB: bits (threshold VDDH/2) and the volts, per sample."""
    c = spice.corner(corner)
    netlist = spice.load_netlist(netlist_path, CELL, PORTS)
    deck = spice.write_deck(run_dir, "cosim.sp", spice_deck(netlist, c, stim))
    spice.run(deck)
    return sample_outputs(run_dir / "cosim.dat", stim.samples(), corner, c.vddh)


def sample_outputs(wrdata: Path, times_ns: list[float], corner: str, vhigh: float) -> dict:
    """Q and QB (the first two columns of an ngspice wrdata file) at the sample times:
    volts, and bits at half the outputs' supply."""
    ts, rows = spice.read_wrdata(wrdata)
    vq = [bench_lblc._interp(ts, [r[0] for r in rows], t * 1e-9) for t in times_ns]
    vqb = [bench_lblc._interp(ts, [r[1] for r in rows], t * 1e-9) for t in times_ns]
    return {"corner": corner, "vddh": vhigh, "vq": vq, "vqb": vqb,
            "q": [int(v > vhigh / 2) for v in vq], "qb": [int(v > vhigh / 2) for v in vqb]}


def _tokens(netlist: str) -> set[str]:
    return {t.lower() for ln in netlist.splitlines() for t in ln.split()[1:]}


# --- comparison -------------------------------------------------------------------------
def compare(digital: list[tuple[int, int]], analog: dict, labels: list[str] | None = None) -> list[str]:
    """Every disagreement, one line each (empty: the two sides agree); labels name the
    samples (default: edge k)."""
    misses = []
    labels = labels or [f"edge {k}" for k in range(1, len(digital) + 1)]
    lo, hi = CLEAN * analog["vddh"], (1 - CLEAN) * analog["vddh"]
    for label, (dq, dqb), q, qb, vq, vqb in zip(labels, digital, analog["q"], analog["qb"],
                                                analog["vq"], analog["vqb"]):
        why = []
        if dq != q:
            why.append(f"Q spice {q} verilog {dq}")
        if qb == q:
            why.append("QB == Q on the analog side")
        if dqb != 1 - dq:
            why.append(f"verilog QB {dqb}")
        if not all(v < lo or v > hi for v in (vq, vqb)):
            why.append("analog level not clean")
        if why:
            misses.append(f"{label}: " + ", ".join(why) + f" (Q={vq:.3f} V, QB={vqb:.3f} V)")
    return misses


@dataclasses.dataclass
class Result:
    corner: str
    verilog_q: list[int]
    spice_q: list[int]
    misses: list[str]

    @property
    def ok(self) -> bool:
        return not self.misses

    def __repr__(self) -> str:   # short in pytest's assertion rewriting
        return f"Result({self.corner}, {len(self.misses)} misses)"

    def line(self) -> str:
        seq = lambda xs: "".join("x" if x < 0 else str(x) for x in xs)  # noqa: E731
        return (f"{self.corner:<5} {'AGREE' if self.ok else 'DISAGREE'}  {len(self.misses)} misses\n"
                f"      verilog Q {seq(self.verilog_q)}\n      spice   Q {seq(self.spice_q)}")


def cosim(netlist: Path, model: Path, corner: str, run_dir: Path, stim: Stimulus | None = None) -> Result:
    """One corner: Icarus and ngspice on the same stimulus, compared."""
    stim = stim or Stimulus.make()
    run_dir = Path(run_dir)
    digital = run_icarus(model, stim, run_dir / "icarus")
    analog = run_spice(netlist, corner, stim, run_dir)
    return Result(corner, [q for q, _ in digital], analog["q"], compare(digital, analog))


def _job(args: tuple) -> Result:
    return cosim(*args)


def run_all(jobs: list[tuple[Path, Path, str, Path]]) -> list[Result]:
    """Run (netlist, model, corner, run_dir) jobs in a process pool, one ngspice thread each."""
    with ProcessPoolExecutor(spice.workers(len(jobs))) as pool:
        return list(pool.map(_job, jobs))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m plexbit.sim.cosim", description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", required=True, type=Path, help="netlist with .SUBCKT plx_lblc (extracted or CDL)")
    ap.add_argument("--corner", default=",".join(tech.CORNERS), help="comma list of tech.CORNERS names")
    ap.add_argument("--liberty", type=Path, help="typical Liberty for the model (default: the committed one)")
    ap.add_argument("--tag", help="run folder name under build/cosim (default: netlist stem)")
    a = ap.parse_args(argv)
    corners = a.corner.split(",")
    try:
        kit.pdk_root()
        for cn in corners:
            spice.corner(cn)
        if not a.netlist.is_file():
            raise CosimError(f"no such netlist: {a.netlist}")
        root = BUILD / (a.tag or a.netlist.stem)
        model = verilog_model(root, a.liberty)
        results = run_all([(a.netlist, model, cn, root / cn) for cn in corners])
    except (CosimError, spice.SpiceError, kit.NoKit) as e:
        print(f"cosim: {e}", file=sys.stderr)
        return 2
    for r in results:
        print(r.line())
        for m in r.misses[:5]:
            print("      " + m)
    ok = all(r.ok for r in results)
    print("RESULT", "AGREE" if ok else "DISAGREE")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
