"""Co-simulation of a declared latch (plx_cfg_dice_hv): ngspice on a (extracted) netlist
against Icarus on the Verilog model.

One fixed-seed sequence of steps drives both sides.  A step is one change: the bit-line
pair (BL moves, BLB with it as its complement: same ramp, same 50 % time) or the enable
(WL).  The sequence is built from operations: writes (BL set to the complement of the
stored bit while WL is low, then a WL pulse), rewrites (the same with the stored bit),
holds (BL toggled while WL is low), transparent phases (WL high, BL toggled one to three
times, WL low) and retentions, one per bit (the bit written if the cell does not hold
it, BL set against it, so that the access devices leak towards the wrong value, and
nothing moves for RETAIN_NS: a configuration bit holds indefinitely, a cell with a
floating storage node does not).  Every other step is STEP_NS long, so BL never changes
closer than STEP_NS to a WL edge and WL is never high for less than STEP_NS: far from
the Liberty's setup, hold and min_pulse_width_high (checked by timing_misses).

ngspice gets PWL sources, Icarus a testbench whose events sit at the ramps' 50 % points.
Q and QB are read SAMPLE_BEFORE_NS before each next step, analog with the threshold
VDDH/2.  The run agrees when the Q sequences are equal, QB = !Q on both sides and every
analog sample is a clean level (plexbit.sim.cosim.compare).

    python -m plexbit.sim.cosim_latch --netlist build/pex/plx_cfg_dice_hv/plx_cfg_dice_hv_pex.spice \
        [--corner typ,slow] [--liberty plx_typ_1p20V_3p30V_25C.lib]

Generated files go to build/cosim/<cell>/<tag>/<corner>/ (tag: the netlist's stem unless given).
Exit status: 0 all corners agree, 1 a disagreement, 2 bad input / no kit / no model.
"""
from __future__ import annotations

import argparse
import collections
import dataclasses
import random
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from plexbit import kit, tech
from plexbit.cells import declare
from plexbit.sim import spice
from plexbit.sim.cosim import CosimError, Result, compare, run_icarus, sample_outputs, verilog_model

CELL = "plx_cfg_dice_hv"
DECLARED = declare.cell(CELL)        # cells/plx_cfg_dice_hv/cell.yaml: a Latch
PORTS = list(DECLARED.ports)
REPO = Path(__file__).resolve().parents[2]
BUILD = REPO / "build" / "cosim" / CELL
SEED = 7                # stimulus seed (fixed)
OPERATIONS = {"write": 8, "rewrite": 4, "hold": 10, "transparent": 10, "retain": 2}   # shuffled
STEP_NS = 5.0           # one change per step: every BL change and WL edge this far apart
# A retention step's length. A storage node left floating (a layout whose X2 has
# no pull-up) leaks away at 125 C: in this sequence the extracted cell's Q leaves a clean
# level 0.49 ms into the retention of a 0 and crosses VDDH/2 at 0.72 ms (at 25 C X2 loses
# about 10 mV per ms: no flip in any affordable run). The intact DICE is static.
RETAIN_NS = 2.0e6
TMAX_NS = 1000.0        # ngspice's largest time step: the retention steps are long and
                        # still; every ramp corner is a breakpoint, the rest is step control
SLEW_NS = 0.25          # 20-80 % input transition: the middle of the Liberty tables ...
LOAD_FF = 10.0          # ... and their middle load, on Q and on QB (the model's delays)
RAMP_NS = SLEW_NS / 0.6  # a 20-80 % transition s is a linear ramp of s / 0.6
SAMPLE_BEFORE_NS = 0.2  # Q/QB are read this long before the next step
TIMING_MARGIN_NS = 1.0  # every stimulus spacing exceeds the Liberty limit by this much

# what a step does, from the state before it: the kinds the stimulus must exercise
WRITES = ("write0", "write1")            # WL rises, BL differs from the stored bit
REWRITES = ("rewrite0", "rewrite1")      # WL rises, BL equals it
HOLDS = ("hold_rise", "hold_fall")       # BL changes while WL is low: Q stays
RETAINS = ("retain0", "retain1")         # the same against the stored bit, then RETAIN_NS still
FOLLOWS = ("follow_rise", "follow_fall")  # BL changes while WL is high: Q follows
CLOSE = "close"                          # WL falls: Q holds


@dataclasses.dataclass(frozen=True)
class Step:
    signal: str   # "data" (the bit-line pair) or "enable"
    level: int    # the signal's new level (for data: BL's)
    kind: str     # one of the kinds above
    q: int        # the stored bit after the step
    length: float = STEP_NS   # ns to the next step


@dataclasses.dataclass(frozen=True)
class Stimulus:
    """The cell starts transparent (WL high, BL = bit0: the DC point is a write of bit0);
    step 1 starts its ramp at STEP_NS, each next step its predecessor's length later, and
    each is read just before the next (the last, its length after its start)."""
    bit0: int
    steps: tuple[Step, ...]
    seed: int = SEED

    @classmethod
    def make(cls, seed: int = SEED, operations: dict[str, int] | None = None) -> "Stimulus":
        rng = random.Random(seed)
        ops = [op for op, n in (operations or OPERATIONS).items() for _ in range(n)]
        rng.shuffle(ops)
        bit0 = rng.randint(0, 1)
        state = {"data": bit0, "enable": 1, "q": bit0}
        steps: list[Step] = []

        def change(signal: str, level: int, length: float = STEP_NS) -> None:
            d, q = state["data"], state["q"]
            if signal == "enable" and level:
                kind = f"{'re' if d == q else ''}write{d}"
                q = d
            elif signal == "enable":
                kind = CLOSE
            else:
                edge = "rise" if level else "fall"
                kind = f"follow_{edge}" if state["enable"] else f"hold_{edge}"
                q = level if state["enable"] else q
                kind = f"retain{q}" if length != STEP_NS else kind
            state.update({signal: level, "q": q})
            steps.append(Step(signal, level, kind, q, length))

        def write(bit: int) -> None:
            if bit != state["data"]:
                change("data", bit)
            change("enable", 1)
            change("enable", 0)

        change("enable", 0)
        retained = 0
        for op in ops:
            if op == "write":
                write(1 - state["q"])
            elif op == "rewrite":
                write(state["q"])
            elif op == "hold":
                for _ in range(rng.randint(1, 2)):
                    change("data", 1 - state["data"])
            elif op == "transparent":
                change("enable", 1)
                for _ in range(rng.randint(1, 3)):
                    change("data", 1 - state["data"])
                change("enable", 0)
            elif op == "retain":
                bit, retained = retained % 2, retained + 1    # 0, 1, 0, ...
                if bit != state["q"]:
                    write(bit)
                if state["data"] == bit:
                    change("data", 1 - bit, RETAIN_NS)
                else:    # BL is already against the bit: move it twice, the second time long
                    change("data", bit)
                    change("data", 1 - bit, RETAIN_NS)
            else:
                raise CosimError(f"unknown operation {op!r} (known: {', '.join(OPERATIONS)})")
        return cls(bit0, tuple(steps), seed)

    # --- times ---------------------------------------------------------------------------
    def start(self, k: int) -> float:
        """Start of step k's ramp (ns), k = 1..n; n + 1: the end of the run."""
        return STEP_NS + sum(s.length for s in self.steps[:k - 1])

    @property
    def tstop(self) -> float:
        return self.start(len(self.steps) + 1)

    def samples(self) -> list[float]:
        return [self.start(k + 1) - SAMPLE_BEFORE_NS for k in range(1, len(self.steps) + 1)]

    def expected(self) -> list[int]:
        return [s.q for s in self.steps]

    def counts(self) -> dict[str, int]:
        return dict(collections.Counter(s.kind for s in self.steps))

    def labels(self) -> list[str]:
        return [f"step {k} ({s.kind})" for k, s in enumerate(self.steps, start=1)]

    def ramps(self, signal: str) -> list[tuple[float, int]]:
        return [(self.start(k), s.level) for k, s in enumerate(self.steps, start=1) if s.signal == signal]

    def spacings(self) -> dict[str, float]:
        """Smallest spacing (ns, 50 % to 50 %) of each timing check the Liberty states:
        BL before a WL fall (setup), BL after it (hold), WL high (min_pulse_width_high)."""
        out = {"setup": float("inf"), "hold": float("inf"), "width": float("inf")}
        data = [t for t, _ in self.ramps("data")]
        rise = None
        for t, level in self.ramps("enable"):
            if level:
                rise = t
                continue
            before = [t - d for d in data if d < t]
            after = [d - t for d in data if d > t]
            out["setup"] = min([out["setup"]] + before[-1:])
            out["hold"] = min([out["hold"]] + after[:1])
            if rise is not None:
                out["width"] = min(out["width"], t - rise)
        return out

    # --- the two writers ----------------------------------------------------------------
    def pwl(self, signal: str, v0: int, vhigh: float, invert: bool = False) -> str:
        flip = (lambda b: 1 - b) if invert else (lambda b: b)  # noqa: E731
        level = flip(v0) * vhigh
        pts = [(0.0, level)]
        for t, b in self.ramps(signal):
            pts += [(t, level), (t + RAMP_NS, flip(b) * vhigh)]
            level = flip(b) * vhigh
        return "PWL(" + " ".join(f"{t:.4f}n {v:.4g}" for t, v in pts) + ")"

    def verilog_tb(self, tb: str = "tb") -> str:
        """Testbench: each change at its ramp's 50 % point (integer ps), BL and BLB in one
        statement; $display per sample."""
        cfg = DECLARED
        d, db, en, q, qb = cfg.data, cfg.data_bar, cfg.enable, cfg.q, cfg.qb
        ps = lambda t: round(t * 1000)  # noqa: E731
        ev = [(ps(self.start(k) + RAMP_NS / 2), s.signal, s.level) for k, s in enumerate(self.steps, start=1)]
        ev += [(ps(t), "S", k) for k, t in enumerate(self.samples(), start=1)]
        ev.sort(key=lambda e: (e[0], e[1] != "S"))   # a sample sees values before a same-time event
        lines, now = [], 0
        for t, what, v in ev:
            while t > now:      # waits of at most 1 ms: a delay literal stays within 32 bits
                lines.append(f"    #{min(t - now, 10**9)};")
                now += min(t - now, 10**9)
            if what == "S":
                lines.append(f'    $display("S %0d %b %b", {v}, {q}, {qb});')
            elif what == "data":
                lines.append(f"    {{{d}, {db}}} = 2'b{v}{1 - v};")
            else:
                lines.append(f"    {en} = 1'b{v};")
        body = "\n".join(lines)
        return f"""// generated by plexbit.sim.cosim_latch (seed {self.seed}); do not edit
`timescale 1ps/1ps
module {tb};
  reg {d}, {db}, {en};
  wire {q}, {qb};
  {CELL} dut ({', '.join(f'.{p}({p})' for p in (d, db, en, q, qb))});
  initial begin
    {en} = 1'b1;
    {{{d}, {db}}} = 2'b{self.bit0}{1 - self.bit0};
{body}
    #{ps(self.tstop) - now};
    $finish;
  end
endmodule
"""


def timing_misses(stim: Stimulus, limits: dict[str, float], margin: float = TIMING_MARGIN_NS) -> list[str]:
    """Each timing check whose stimulus spacing is not at least its Liberty limit + margin
    (limits: setup, hold, width in ns, the largest over the pins' tables)."""
    got = stim.spacings()
    return [f"{k}: stimulus {got[k]:.3f} ns < limit {limits[k]:.3f} + margin {margin:.3f} ns"
            for k in ("setup", "hold", "width") if got[k] < limits[k] + margin]


def liberty_limits(library) -> dict[str, float]:
    """The largest setup_falling / hold_falling value of the data pins (every table entry)
    and the enable's min_pulse_width_high, from a parsed Liberty library."""
    from plexbit.views import liberty as lib
    cells = library.find("cell", CELL)
    if not cells:
        raise CosimError(f"cell '{CELL}' not in library {library.name}")
    pins = {p.name: p for p in cells[0].find("pin")}
    out = {"setup": float("-inf"), "hold": float("-inf")}
    for p in (DECLARED.data, DECLARED.data_bar):
        for t in pins[p].find("timing") if p in pins else []:
            kind = {"setup_falling": "setup", "hold_falling": "hold"}.get(t.attr("timing_type"))
            for g in (t.find("rise_constraint") + t.find("fall_constraint")) if kind else []:
                out[kind] = max([out[kind]] + [v for row in lib.table(g)[2] for v in row])
    width = pins[DECLARED.enable].attr("min_pulse_width_high") if DECLARED.enable in pins else None
    if width is None or out["setup"] == float("-inf") or out["hold"] == float("-inf"):
        raise CosimError(f"{CELL}: setup/hold of {DECLARED.data}/{DECLARED.data_bar} or "
                         f"min_pulse_width_high of {DECLARED.enable} missing in {library.name}")
    out["width"] = float(width)
    return out


# --- the analog side ---------------------------------------------------------------------
def _supplies(c: spice.Corner) -> dict[str, float]:
    volts = {"VDD": c.vdd, "VDDH": c.vddh}
    for p in DECLARED.powers:
        if p not in volts:
            raise CosimError(f"{CELL}: power pin {p} is neither VDD nor VDDH")
    return volts


def spice_deck(netlist: str, c: spice.Corner, stim: Stimulus) -> str:
    cfg, volts = DECLARED, _supplies(c)
    node = lambda p: "0" if p == cfg.ground else p.lower()  # noqa: E731
    vin = volts[cfg.supplies[cfg.data]]
    sources = "\n".join(f"V{p} {node(p)} 0 {volts[p]}" for p in cfg.powers)
    return f"""* {CELL} co-simulation, corner {c.name}, seed {stim.seed}
{spice.header(c)}{netlist}
X1 {' '.join(node(p) for p in cfg.ports)} {CELL}
{sources}
V{cfg.enable} {node(cfg.enable)} 0 {stim.pwl('enable', 1, volts[cfg.supplies[cfg.enable]])}
V{cfg.data} {node(cfg.data)} 0 {stim.pwl('data', stim.bit0, vin)}
V{cfg.data_bar} {node(cfg.data_bar)} 0 {stim.pwl('data', stim.bit0, vin, invert=True)}
CL{cfg.q} {node(cfg.q)} 0 {LOAD_FF}f
CL{cfg.qb} {node(cfg.qb)} 0 {LOAD_FF}f
.control
tran 10p {stim.tstop}n 0 {TMAX_NS}n
wrdata cosim.dat v({node(cfg.q)}) v({node(cfg.qb)}) v({node(cfg.enable)}) v({node(cfg.data)})
.endc
.end
"""


def run_spice(netlist_path: Path, corner: str, stim: Stimulus, run_dir: Path) -> dict:
    """Analog samples of Q/QB: bits (threshold half the outputs' supply) and volts."""
    c = spice.corner(corner)
    netlist = spice.load_netlist(netlist_path, CELL, PORTS)
    deck = spice.write_deck(run_dir, "cosim.sp", spice_deck(netlist, c, stim))
    spice.run(deck)
    return sample_outputs(run_dir / "cosim.dat", stim.samples(), corner,
                          _supplies(c)[DECLARED.supplies[DECLARED.q]])


def cosim(netlist: Path, model: Path, corner: str, run_dir: Path, stim: Stimulus | None = None) -> Result:
    """One corner: Icarus and ngspice on the same stimulus, compared."""
    stim = stim or Stimulus.make()
    run_dir = Path(run_dir)
    digital = run_icarus(model, stim, run_dir / "icarus")
    analog = run_spice(netlist, corner, stim, run_dir)
    return Result(corner, [q for q, _ in digital], analog["q"], compare(digital, analog, stim.labels()))


def _job(args: tuple) -> Result:
    return cosim(*args)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m plexbit.sim.cosim_latch", description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", required=True, type=Path, help=f"netlist with .SUBCKT {CELL} (extracted or CDL)")
    ap.add_argument("--corner", default=",".join(tech.CORNERS), help="comma list of tech.CORNERS names")
    ap.add_argument("--liberty", type=Path, help="typical Liberty for the model (default: the committed one)")
    ap.add_argument("--tag", help=f"run folder name under build/cosim/{CELL} (default: netlist stem)")
    a = ap.parse_args(argv)
    corners = a.corner.split(",")
    stim = Stimulus.make()
    try:
        kit.pdk_root()
        for cn in corners:
            spice.corner(cn)
        if not a.netlist.is_file():
            raise CosimError(f"no such netlist: {a.netlist}")
        root = BUILD / (a.tag or a.netlist.stem)
        model = verilog_model(root, a.liberty, CELL)
        jobs = [(a.netlist, model, cn, root / cn, stim) for cn in corners]
        with ProcessPoolExecutor(spice.workers(len(jobs))) as pool:
            results = list(pool.map(_job, jobs))
    except (CosimError, spice.SpiceError, kit.NoKit) as e:
        print(f"cosim: {e}", file=sys.stderr)
        return 2
    print(f"{CELL}: {len(stim.steps)} steps, " + ", ".join(f"{k} {n}" for k, n in sorted(stim.counts().items())))
    for r in results:
        print(r.line())
        for m in r.misses[:5]:
            print("      " + m)
    ok = all(r.ok for r in results)
    print("RESULT", "AGREE" if ok else "DISAGREE")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
