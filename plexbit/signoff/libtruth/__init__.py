"""libtruth: an independent bench that checks plexbit's Liberty files against ngspice.

    python -m plexbit.signoff.libtruth --netlist N --lib F [--lib F ...] [--cell C]
        [--jobs J] [--out DIR]

A second path beside plexbit.views.liberty: its own Liberty reader, decks and
measurements; from the rest of plexbit it takes the cell declaration
(cells/<cell>/cell.yaml, read by plexbit.cells.declare), the corners (plexbit.tech),
the kit (plexbit.kit), the kit's model lines (plexbit.sim.spice.model_lines) and
write_atomic.  The corner is the one the FILE NAME carries (plx_typ_1p20V_3p30V_25C.lib:
typ).  Every value is judged relative to OUR measurement (gates in .gates); a value
that misses but matches the measured counterpart (cell_rise/cell_fall,
rise/fall_transition, Q/QB, setup/hold, rise/fall_constraint, rise/fall_power) better
and within the gate is SWAPPED.

Clock history (checks 2, 3): CLK low for the file's min_pulse_width_low (20 ns if it
gives none), high 10 ns, three warm-up edges before any measured one, every run from a
plain DC point with CLK high.  D changes 3 ns before the edge that captures it.  Check 6
runs the same trains with CLK low twice as long: energy depends on the clock (at the
minimum low time part of the precharge runs on into the next rise window), and the
convention is that of a clock whose precharge completes.

 1 structure: directions, supplies, pg_pins, voltage_map / operating_conditions / nom_*
   against the file name's corner; ff, functions, timing_type and timing_sense against a
   functional simulation; setup_rising and hold_rising on D.
 2 timing: cell_rise/fall, rise/fall_transition of Q and QB at both ends of each index,
   the two mixed corners and the middle (index_1 CLK slew, index_2 the load on BOTH
   outputs).  Delay: CLK at input_threshold_pct_rise of VDD to the output at
   output_threshold_pct of VDDH; transition: between the slew thresholds / derate.
 3 constraints: setup_rising and hold_rising, rise and fall, at the first and last index
   points (index_1 D transition, index_2 CLK transition; both outputs at the lightest load
   of Q's delay table), by bisection over -3..+5 ns in 12 steps (1.95 ps).
   PASS CRITERION of a trial:
   Q takes the new D value at the tested edge, its output-threshold crossing comes no
   later than 1.10 x the CLK->Q delay with D settled 3 ns before the edge (setup) or held
   past the end (hold), and Q still holds the value 9.5 ns after the edge (beyond the
   slew threshold).  rise_constraint is for a rising D: setup, D rises t before the edge
   and 1 is captured; hold, D falls well before the edge, rises t after it, and 0 is
   captured.  A window end that does not bracket the answer is a MISS, never a pass.
 4 capacitance: charge the driving source gives over a 0.1 ns ramp and 1 ns after it,
   less its DC current, over VDD (D: CLK low, the latch transparent; CLK: D = Q = 0);
   capacitance is the mean of rise and fall.
 5 leakage: each (when, related_pg_pin): the state clocked in, CLK parked, 2 ms parked;
   the supply's V x I averaged over the last 10 %.
 6 internal_power at the middle point.  ENERGY CONVENTION: a window's energy is what VDD
   and VDDH deliver in it less the parked leakage of its state times its length; windows
   tile the clock (a CLK-rise window runs from 0.2 ns + half the CLK ramp before the rise's
   50 % point to as long before the fall, a CLK-fall window from there to as long before
   the next rise).  CLK rise_power: rise windows where Q stays (mean of Q = 1 and Q = 0);
   CLK fall_power: fall windows without a D change (mean of D = 1 and D = 0); Q
   rise_power / fall_power: the rise window where Q rises / falls less CLK rise_power less
   load x VDDH^2 (the output that rises).  QB carries none.
 7 pulse width: the smallest CLK low (high 10 ns) and high (low 40 ns) time at which a
   train of 8 edges with D alternating (changing the file's largest setup time, at least
   0.1 ns, before each edge) captures every edge and its last Q-rise and
   Q-fall delays are within 5 % of a 40 ns-low train's (geometric bisection, < 1 %;
   the slowest tabulated CLK transition, whose ramps eat most of a pulse, and the
   lightest load of Q's delay table; a pulse is never shorter than its own ramps, and
   where that floor passes it is the limit);
   min_period >= min_pulse_width_high + min_pulse_width_low and a train at
   (min_pulse_width_high, min_period - min_pulse_width_high) captures every edge.

LATCHES (declare.Latch, transparent while the enable is high; modules latch_*): the same
seven groups, by the definitions the README's Liberty section states.  Every run starts from a DC point
with the enable high (Q = data); data_bar is data's mirror except in the capacitance run.
 1 structure: pg_pins, directions and supplies from the declaration; voltage_map with the
   signal pins' supply at VDDH and any other at VDD; no leakage_power on a supply no
   signal pin uses; the enable `clock : true`; latch (IQ, IQN) enable / data_in, the
   functions, enable->Q/QB rising_edge non_unate and data->Q/QB combinational with the
   sense the data runs show; setup_falling and hold_falling on data and data_bar.
 2 timing: enable->Q/QB from 10 ns pulses 20 ns apart (data set 3 ns before the rise);
   data->Q/QB with the enable high; the points of check 2.
 3 constraints: setup_falling / hold_falling by bisection over -3..+5 ns (1.95 ps).
   Setup passes when Q reaches the new value within 1.10 x the data->Q delay of data
   changing 3 ns before the enable falls and holds it beyond 90 % / 10 % 10 ns after the
   fall; hold (data there 5 ns before the fall, back t after it) when Q never crosses
   50 % after the fall and holds 10 ns after the return.  data_bar's rise_constraint is
   judged against data's falling measurement and the other way round (the pair moves
   together).
 4 capacitance of every input (data and data_bar each moved alone, the latch shut, Q = 0;
   the enable with data = Q = 0), over the signal supply.
 5 leakage of the six parked (enable, data, Q) states, parked 20 us; cell_leakage_power
   against their mean.
 6 internal_power at the middle point: enable rise/fall (pulses that write nothing),
   Q related the enable (the writing pulse's rise window), Q related data (the enable
   high; data's window to 10 ns after its 50 % point); see .latch_power.
 7 min_pulse_width_high of the enable at its slowest tabulated transition and the
   lightest load: two pulses (writing a 1, then a 0) must both write within 1.10 x a
   10 ns pulse's delay (geometric bisection from the ramps' own floor, < 1 %).

Runs are cached by what was simulated (corner, netlist content, stimulus) in memory
and under <out>/<cell>/<corner>/<run>/; at most `jobs` ngspice processes (one thread
each) run at once.
"""
from __future__ import annotations

import re
from pathlib import Path

from plexbit import kit
from plexbit.cells import declare
from plexbit.signoff.libtruth import library, libreader
from plexbit.signoff.libtruth.checks import GROUPS, run_groups
from plexbit.signoff.libtruth.filecheck import FileCheck
from plexbit.signoff.libtruth.gates import Finding, judge, tolerance_text, within
from plexbit.signoff.libtruth.latch_check import LatchCheck
from plexbit.signoff.libtruth.libreader import LibertyError
from plexbit.signoff.libtruth.runner import BenchError, Runner, netlist_hash
from plexbit.signoff.libtruth.structure import corner_of_file

__all__ = ["check_files", "Finding", "GROUPS", "BadInput", "LibertyError", "BenchError",
           "within", "judge", "tolerance_text"]


class BadInput(ValueError):
    """Unknown cell, missing or unfitting netlist (one-line message)."""


def declared(cell: str) -> declare.Flop | declare.Latch:
    """The cell's declaration (cells/<cell>/cell.yaml); this bench checks flops and latches."""
    try:
        found = declare.cell(cell)
    except (KeyError, ValueError) as e:
        raise BadInput(e.args[0]) from None
    if not isinstance(found, (declare.Flop, declare.Latch)):
        raise BadInput(f"{cell} is declared a {found.kind}, not a flop or a latch")
    if isinstance(found, declare.Latch) and found.level != "high":
        raise BadInput(f"{cell}: the bench drives latches transparent while the enable is high only")
    return found


def check_netlist(netlist: Path, flop: declare.Flop | declare.Latch) -> None:
    """The netlist exists and its .SUBCKT has the declaration's ports, in order."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BadInput(f"netlist not found: {netlist}")
    text = re.sub(r"\n\+", " ", netlist.read_text(errors="replace"))
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].upper() == ".SUBCKT" and tok[1] == flop.name:
            ports = [t for t in tok[2:] if "=" not in t]
            if [p.upper() for p in ports] != [p.upper() for p in flop.ports]:
                raise BadInput(f"{netlist}: {flop.name} ports {' '.join(ports)} "
                               f"!= declared {' '.join(flop.ports)}")
            return
    raise BadInput(f"{netlist}: no .SUBCKT {flop.name}")


def check_files(libs: list[Path], netlist: Path, cell: str = "plx_lblc",
                out: Path = Path("build/libtruth"), jobs: int | None = None,
                say=print) -> dict[Path, list[Finding]]:
    """Findings per Liberty file (an empty list: the file passes).  Raises BadInput,
    LibertyError or kit.NoKit on bad input, before anything is simulated."""
    flop = declared(cell)
    kind = LatchCheck if isinstance(flop, declare.Latch) else FileCheck
    kit.pdk_root()
    kit.tool("ngspice")
    check_netlist(netlist, flop)
    parsed = [(Path(p), library.load(libreader.read(Path(p)), Path(p))) for p in libs]
    runner = Runner(Path(netlist), Path(out), jobs or kit.cores(), say)
    nh = netlist_hash(Path(netlist))
    results: dict[Path, list[Finding]] = {}
    checks: list[tuple[Path, FileCheck | LatchCheck]] = []
    for path, lib in parsed:
        corner, found = corner_of_file(path)
        results[path] = list(found)
        cells = lib.cells()
        if flop.name not in cells:
            results[path].append(Finding("MISS", f"cell {flop.name}", "absent", "present",
                                         "the declared cell", "structure"))
        elif corner is not None:       # no corner, nothing to simulate at
            checks.append((path, kind(path, lib, cells[flop.name], flop, corner, runner, nh)))
    found = runner.parallel([lambda fc=fc: run_groups(fc) for _, fc in checks])
    for (path, _), findings in zip(checks, found):
        results[path] += findings
    return results
