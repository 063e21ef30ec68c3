"""Small ngspice helper for the IHP SG13G2 kit: netlist conversion, run folders, corners.

The kit's ngspice models define sg13_lv_nmos / sg13_lv_pmos / sg13_hv_nmos / sg13_hv_pmos
as *subcircuits* (d g s b; w l ng m as ad ps pd ...), so a CDL line

    MN0 d g s b sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1

must become an X instance for ngspice (the kit's xschem netlists do the same).  A netlist
extracted by the kit's KLayout LVS or by kpex names the devices the same way, with
`$` in some names and extra geometry parameters; both are handled here.
"""
from __future__ import annotations

import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

from plexbit import kit, tech
from plexbit.files import write_atomic

KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
# Instance parameters the kit's MOS subcircuits declare; anything else (e.g. extractor
# bookkeeping) would make ngspice reject the line.
MOS_PARAMS = ("w", "l", "ng", "m", "as", "ad", "ps", "pd", "trise")

THREADS_LINE = "set num_threads=1"


class SpiceError(RuntimeError):
    """ngspice failed or a netlist could not be read."""


# --- corners -------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    mos: str      # mos_tt | mos_ss | mos_ff | mos_sf | mos_fs
    vdd: float
    vddh: float
    temp: float


def corner(name: str) -> Corner:
    """A named corner of plexbit/tech.py CORNERS (typ, slow, fast)."""
    if name not in tech.CORNERS:
        raise SpiceError(f"unknown corner '{name}' (known: {', '.join(tech.CORNERS)})")
    mos, vdd, vddh, temp = tech.CORNERS[name]
    return Corner(name, mos, vdd, vddh, temp)


def generic_corner(mos: str, temp: float, vdd: float | None = None,
                   vddh: float | None = None) -> Corner:
    """Any (mos corner, temperature, VDD, VDDH); supplies default to the typ corner's."""
    if mos not in ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"):
        raise SpiceError(f"unknown mos corner '{mos}'")
    _, vdd0, vddh0, _ = tech.CORNERS["typ"]
    vdd = vdd0 if vdd is None else vdd
    vddh = vddh0 if vddh is None else vddh
    tag = f"{mos[4:]}_{vdd:.2f}V_{vddh:.2f}V_{temp:g}C".replace(".", "p")
    return Corner(tag, mos, vdd, vddh, temp)


# --- netlist conversion ----------------------------------------------------------------
def _join_continuations(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _clean_name(tok: str) -> str:
    # KLayout writes net and device names such as $12 or M$3; keep them readable for ngspice.
    return tok.replace("$", "_n") if "$" in tok else tok


def _mos_line(tokens: list[str]) -> str:
    name, d, g, s, b, model, *params = tokens
    kept = []
    for p in params:
        if "=" not in p:
            raise SpiceError(f"cannot read MOS parameter '{p}' on {name}")
        k, v = p.split("=", 1)
        if k.lower() in MOS_PARAMS:
            kept.append(f"{k.lower()}={v}")
    nodes = " ".join(_clean_name(n) for n in (d, g, s, b))
    return f"X{_clean_name(name)} {nodes} {model.lower()} {' '.join(kept)}".rstrip()


def cdl_to_spice(text: str) -> str:
    """CDL (hand-written) or KLayout/kpex-extracted netlist -> ngspice-includable netlist."""
    out = []
    for line in _join_continuations(text):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            out.append(line)
            continue
        tokens = stripped.split()
        head = tokens[0].upper()
        if head.startswith("M") and len(tokens) >= 6 and tokens[5].lower() in KIT_MOS:
            out.append(_mos_line(tokens))
        elif head in (".SUBCKT", ".ENDS", ".GLOBAL", ".END") or head[0] in "RCXDL.":
            out.append(" ".join(_clean_name(t) if "=" not in t else t for t in tokens))
        elif head.startswith("M"):
            raise SpiceError(f"unknown MOS model on line: {stripped}")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def subckt_ports(text: str, name: str) -> list[str]:
    """Port list of .SUBCKT name in a netlist (CDL or SPICE)."""
    for line in _join_continuations(text):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].upper() == ".SUBCKT" and tokens[1].lower() == name.lower():
            return [t for t in tokens[2:] if "=" not in t]
    raise SpiceError(f"no .SUBCKT {name} in netlist")


def load_netlist(path: str | Path, cell: str, ports: list[str]) -> str:
    """Read a CDL/extracted netlist, check the cell's port order, return ngspice text."""
    p = Path(path)
    if not p.is_file():
        raise SpiceError(f"netlist not found: {p}")
    text = p.read_text()
    got = [t.upper() for t in subckt_ports(text, cell)]
    if got != [t.upper() for t in ports]:
        raise SpiceError(f"{p}: {cell} ports {got} != expected {ports}")
    return cdl_to_spice(text)


# --- decks and runs ----------------------------------------------------------------------
def model_lines(c: Corner) -> str:
    return f".lib cornerMOSlv.lib {c.mos}\n.lib cornerMOShv.lib {c.mos}\n"


# ngspice's default gmin (1e-12 S) is a pA-level leak at every junction: at -40 C it
# outweighs the fA..pA leakage that sets leakage-biased nodes (VBIAS, VCTRL).
GMIN = 1e-15


def header(c: Corner) -> str:
    """Model libraries, temperature and options for a deck at corner c."""
    return f"{model_lines(c)}.temp {c.temp}\n.option gmin={GMIN:g}\n"


def prepare_run_dir(run_dir: str | Path) -> Path:
    """Make the run folder with the kit's .spiceinit (one thread per ngspice run)."""
    d = Path(run_dir)
    d.mkdir(parents=True, exist_ok=True)
    init = kit.spiceinit().read_text()
    if THREADS_LINE not in init:
        init += f"\n* plexbit: one thread per run (runs are parallelised by process)\n{THREADS_LINE}\n"
    write_atomic(d / ".spiceinit", init)
    return d


def write_deck(run_dir: str | Path, name: str, text: str) -> Path:
    d = prepare_run_dir(run_dir)
    return write_atomic(d / name, text)


def run(deck: str | Path, max_lines_err: int = 30) -> str:
    """Run ngspice in batch in the deck's folder; return stdout. Raise on failure."""
    deck = Path(deck)
    exe = kit.tool("ngspice")
    root = kit.pdk_root()
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")
    proc = subprocess.run([exe, "-b", deck.name], cwd=deck.parent, env=env,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (deck.parent / (deck.stem + ".log")).write_text(log)
    if "Transient op started" in log:
        # ngspice gave up on the DC point and ramped instead: leakage-set nodes are then
        # wherever the ramp left them, not their DC values.
        raise SpiceError(f"ngspice found no true DC operating point for {deck} (fell back to a transient op)")
    bad = re.search(r"(?im)^\s*(error[: ].*|.*simulation\(s\) aborted.*|.*timestep too small.*)$", log)
    if proc.returncode != 0 or bad:
        tail = "\n".join(log.splitlines()[-max_lines_err:])
        raise SpiceError(f"ngspice failed on {deck} (rc={proc.returncode}):\n{tail}")
    return log


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_values(log: str) -> dict[str, float]:
    """`name = value` lines from `print`/`meas` (last one wins); names lower-cased."""
    vals: dict[str, float] = {}
    for m in re.finditer(rf"(?m)^\s*(-?[A-Za-z_][\w.()\-#+/\[\]]*)\s*=\s*({_NUM})", log):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


def read_wrdata(path: str | Path) -> tuple[list[float], list[list[float]]]:
    """Read an ngspice `wrdata` file (pairs of x, y columns; one x column kept)."""
    xs: list[float] = []
    ys: list[list[float]] = []
    for line in Path(path).read_text().splitlines():
        cols = line.split()
        if not cols:
            continue
        try:
            nums = [float(c) for c in cols]
        except ValueError:
            continue  # header
        xs.append(nums[0])
        ys.append(nums[1::2])
    return xs, ys


def workers(n_jobs: int) -> int:
    return max(1, min(n_jobs, kit.cores()))


def clean_run_dir(run_dir: str | Path) -> None:
    shutil.rmtree(run_dir, ignore_errors=True)
