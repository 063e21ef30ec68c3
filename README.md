# plexbit

Hardened configuration and routing slices for the IHP SG13G2 open 130 nm kit
(`$PDK_ROOT/ihp-sg13g2`). The slices replace the usual bitstream in
`sg13g2_dfrbp_1` shift registers driving thin-oxide pass gates (a threshold
drop on every routed net, no upset protection) by 3.3 V storage built from
`sg13_hv` devices, loaded from the 1.2 V shift path by a leakage-biased
synchronous level converter.

Cells now: **plx_lblc** (level-converting flip-flop, 1.2 V D/CLK in, 3.3 V Q/QB
out), **plx_cfg_dice_hv** (3.3 V DICE configuration bit; its Liberty, Verilog
model and routed block come with the next issue) and **plx_fill_1/2/4/8** (the
slice filler). Coming, each with its own issue: plx_rmux4_hv (and
rmux2/rmux8), plx_cap_gr, cfg_shift, rdbk, a TMR voter, tristate drivers, hv
decap, and the 8-bit x 4-mux tiler macro. What is not met yet stands in
[UNMET.md](UNMET.md).

## Two commands

On a fresh machine of this project's kind (the kit at `$PDK_ROOT`, default
`/opt/pdk`, and the tools on PATH):

```sh
make install   # .venv (Python 3.12: klayout, klayout-pex, pytest) + builds the library into build/
make test      # the sign-off ladder (what CI runs)
```

`make update` refreshes what is committed from a build after a change: the
views under `libs.ref/` (LEF, CDL, the Liberty files from extraction and
characterisation, the Verilog model), the reports under `reports/`
(comparison, current margins, critical charge; the DICE's write margin and
hardening) and the README's comparison table and DICE summary. CI regenerates them and requires equality (LEF,
CDL, Verilog) or agreement within 1 % / 0.5 ps (Liberty).

## The slice, in numbers

One module holds them: `plexbit/tech.py` (`python -m plexbit.tech --markdown`
prints this table; a test checks that this copy is the same).

<!-- slice-table -->
| slice number | value | why |
|---|---|---|
| row_height | 3.78 um | 9 tracks of 0.42 um; the kit's CoreSite height |
| width_step | 0.48 um | CoreSite width; slice widths are multiples |
| rail_width | 0.44 um | Metal1 VSS / VDD(1.2 V) rail, centred on every row boundary, kit order (VSS at y=0) |
| vddh_layer | Metal3 | 3.3 V VDDH strap; never on the shared Metal1 rails |
| vddh_strap_y | 6.72 um | centre of the VDDH Metal3 strap above the cell origin (unflipped); clear of the rail via stacks |
| vddh_strap_width | 0.42 um | VDDH Metal3 strap width, across the full slice width |
| lv_hv_well_gap | 2.00 um | NWell(VDD) to NWell(VDDH) spacing; kit NW.b1 (1.80) is the floor; own deck |
| guard_width | 0.48 um | P+ Activ guard strip with contacts on VSS between lv and hv regions; the kit's 0.30 rail tap within one width step of the slice edges |
| kit_nwell_reach | 0.39 um | kit cells draw NWell this far past their VDD rail edge into a neighbour |
| kit_nwell_side | 0.24 um | kit cells draw NWell this far past their left/right edge |
| dice_pair_sep | 5.00 um | DICE storage pairs: every drain/source diffusion of X1 to every one of X3, and of X2 to X4, by net, Euclidean, in each placed instance; own deck |
<!-- /slice-table -->

Slices are whole kit rows high (plx_lblc: 3 rows, 11.34 um) with rails in the
kit's order, so they sit in the kit's rows beside `sg13g2_stdcell` cells and,
mirrored, on rows of the other parity. In plx_lblc the 1.2 V row is the top
row (its NWell is drawn like the kit's, 0.39 um past the VDD rail); rows 0-1
hold the 3.3 V devices under ThickGateOx, their VDDH NWell kept 2.04 um from
the slice's left and right edges (kit NWell side reach 0.24 + NW.b1 1.80) and
at least lv_hv_well_gap from any 1.2 V NWell (our deck checks it by net, in the
cell and in an abutment array with kit cells); the P+ guard strip runs under
the VSS rail between the two parts. Kit cells draw Activ up to their own
edges, so near its left and right edges a slice has nothing but the kit's own
rail tap profile (Activ 0.15 and pSD 0.18 either side of a rail), and its
ThickGateOx stays TGO.e/2 = 0.43 um from the bottom edge, so that two slices
may meet 3.3 V row to 3.3 V row.

## plx_lblc and the missing native device

After Lee et al., "A 0.3-V to 1.8-3.3-V Leakage-Biased Synchronous Level
Converter for ULP SoCs" (LSSC 2020; `../shared/seeds/`): a negative D latch
(1.2 V, thin oxide) feeds the LC core, whose outputs OUT/OUTB set an SR latch
in the 3.3 V domain. Precharge pMOS (VCTRL) are DC-biased at VBIAS and pulled
down by a VDD-sized swing through cross-coupled switches and MOS capacitors.

**The kit has no native nMOS.** The paper's thick native devices become
`sg13_hv_nmos` cascodes with their gate at VDD, over thin `sg13_lv_nmos`
input devices (the input pair and the leakage reference). The bias still
tracks leakage: the reference is an `sg13_lv_nmos` at Vgs = 0 under such a
cascode, mirrored by an `sg13_hv_pmos` diode (VBIAS). Over tt/ss/ff/sf/fs x
-40/27/125 C the precharge pMOS off-current stays 1.25-2.01 times the
reference leakage (spread 1.60), where an `sg13_hv_nmos` reference alone
spreads 136x: [reports/bias_tracking.md](reports/bias_tracking.md) (a CI test
regenerates it and holds the band at max/min <= 2.0).

So the converter keeps the paper's two current margins: with the devices taken
from the extracted layout, I_pmos_on / I_nmos_off and I_nmos_on / I_pmos_off
stay above 6,900 at all 15 corners (target 10):
[reports/lc_margins.md](reports/lc_margins.md) (a CI test re-extracts and
re-measures them; `make update` refreshes the report). The same report
measures the DCVS reference (the kit's sg13g2_LevelUp devices): its input
nMOS must overpower a fully-on pMOS, and wins by only 1.4-2.3 times over the
15 corners, the fight the leakage-biased precharge removes.

## Upsets: critical charge

A double-exponential strike (5 / 50 ps) on each storage node of the extracted
cells, clock parked low and high, both bits, bisected to 0.05 fC
([reports/qcrit.md](reports/qcrit.md), typ): the 3.3 V SR latch of plx_lblc
(Q, QB) takes at least 31.2 fC to flip, the kit's sg13g2_dfrbp_1 (master and
slave latch nodes) 10.9 fC: 2.9 times (target 2, checked in CI). The weak
spot is elsewhere: with CLK parked low, OUT and OUTB (the latch inputs, held
high only by the leakage-biased precharge) flip the bit at 13.9 fC, 1.3
times the kit flop. With CLK parked high the evaluated converter holds the
SR latch: no strike up to 200 fC on Q, QB or the 1.2 V D latch (LX, IN, INB)
changes Q (a flipped D latch is overwritten when CLK next falls), and OUT or
OUTB need 43 fC (3.9 times). Configuration that must ride out strikes parks
CLK high, or stores in plx_cfg_dice_hv (below: no single-node strike up to 1 pC
flips it).

## plx_cfg_dice_hv: the configuration bit that survives a strike

A dual interlocked storage cell (DICE) of `sg13_hv` devices, two kit rows high
(13.92 x 7.56 um): pins BL, BLB, WL (3.3 V inputs), Q, QB (3.3 V outputs),
VDD, VDDH, VSS. **VDD only passes through** on its Metal1 rail, so the cell
sits in a row of kit cells; no device of the cell uses it (LVS finds VDD
unconnected on both sides and drops it from both; the LEF check holds its pin on
the rail). Four nodes X1..X4 hold the bit twice (X1,
X3 the bit, X2, X4 its complement), each node's pMOS gated by the node before
it and its nMOS by the node after it; WL high connects X1, X3 to BL and X2, X4
to BLB (transparent: Q follows BL), WL low holds. Q = !X2 and QB = !X3 come
through inverters, so a select line's load never sits on a storage node; each
drives the gates of eight pass switches (the write bench loads them so).
Schematic: `cells/plx_cfg_dice_hv/plx_cfg_dice_hv.cdl`; the layout names
X1..X4 on the kit's TEXT layer (63/0), where neither LVS engine makes a pin of
them: our deck reads them there, kpex names the nets from its own LVS
cross-reference, and LVS pairs every layout pin with a schematic port of the
same name, no exception.

Floor plan: row 0 holds the hv nMOS (BL-X1-VSS-X2-BLB | the output nMOS |
BL-X3-VSS-X4-BLB), row 1 the hv pMOS in one VDDH NWell over an N+ tap strip
joined to the pMOS sources in Metal1; the halves that store the bit twice sit
on either side of the output buffers. **Our slice deck measures the pairs**:
every drain/source diffusion (Activ not under GatPoly) of X1 against every one
of X3, and X2 against X4, traced by net from the labels, per placed instance,
must be at least `dice_pair_sep` apart; it runs on the cell and on the
abutment array, where DICE meets DICE flipped in x and in y (a two-row cell
sits on even rows only, as the kit's rails alternate), beside plx_lblc,
plx_fill and kit cells. Damaged copies (see "LVS and planted faults"): an X3
diffusion drawn 4.99 um from X1 fails, the same at exactly 5.00 passes, the
two halves side by side fail; LVS catches X2's pull-down gate without its only
contact, X2 cut, BL/BLB swapped, a W and an L 5 nm off and two ports swapped.

Strikes: double exponential (5 / 50 ps) on X1..X4, Q and QB of the extracted
cell at typ, WL low, both bits, bisected up to 1 pC; then the same pulse on X1
and X3 together (and X2 and X4). Write: two extracted plx_lblc drive it, one
BL/BLB from its Q/QB (with seven more DICE on the column), one WL for one CLK
period, at the 15 PVT points (mos_tt/ss/ff/sf/fs x -40/27/125 C, DICE
schematic) and at typ and slow with the DICE extracted; the shortest WL that
still writes is bisected at each point. Reports:
[reports/dice_hardening.md](reports/dice_hardening.md) (area, separations,
critical charge) and [reports/dice_write.md](reports/dice_write.md); `make
update` refreshes them and this summary, a test compares:

<!-- dice-figures -->
- Area: 105.24 um^2 (13.92 x 7.56 um), 3.41 x sg13g2_dlhq_1 (30.84), 2.00 x sg13g2_dfrbp_1 (52.62); target <= 100: not met (UNMET.md).
- Node-pair separation, plx_cfg_dice_hv (1 instance): X1-X3 >= 5.405 um, X2-X4 >= 5.405 um (limit 5.00); 0 items.
- Node-pair separation, plx_abut (14 instances): X1-X3 >= 5.405 um, X2-X4 >= 5.405 um (limit 5.00); 0 items.
- Single nodes: none flips the bit up to 1000 fC.
- Pairs (charge on each node): X1+X3 bit 0: 46.33 fC (4.3 x the kit flop); X2+X4 bit 0: 32.23 fC (3.0 x the kit flop); X1+X3 bit 1: 34.91 fC (3.2 x the kit flop); X2+X4 bit 1: 45.72 fC (4.2 x the kit flop).
- sg13g2_dfrbp_1: smallest storage-node Q_crit 10.89 fC.
- Write, the fabric's WL over the shortest WL that writes: Smallest margin over the points: 14.22 (pass: > 1 at every point).
<!-- /dice-figures -->

What the numbers rest on: the strike is an ideal current source, and the kit's
junction models let 1 pC drive a struck node many volts past the rails, far
beyond what its drain junctions would hold in silicon (the report gives each
node's excursion and its recovery time, which the gate holds within half the
read delay). The write bench lets the next frame's data reach BL on the same clock
edge that ends WL: the storage nodes then move at most the report's race
column (0.23 V) from their new levels.

The area misses its target (3x sg13g2_dlhq_1): the hv pMOS band needs 16
columns (three diffusion chains: each pMOS has VDDH on one side) and the VDDH
NWell keeps 0.24 + lv_hv_well_gap from either edge; UNMET.md holds the row.

## Where things are

| stage | folder |
|---|---|
| tech: kit layers, rules drawn to, the slice numbers | `plexbit/tech.py`, `plexbit/kit.py` |
| layout: devices on the routing grid, slice frame, placer, grid router | `plexbit/layout/` |
| cells: one generator a cell; its hand-written schematic and its declaration (ports, pins with direction, use and supply, function, internal nets) side by side, read by `plexbit/cells/declare.py` | `plexbit/cells/<cell>.py`, `cells/<cell>/<cell>.cdl`, `cells/<cell>/cell.yaml` |
| views: LEF, Liberty (the characteriser in `char/`, a module per measurement, `char/kinds/` per cell kind), Verilog, areas beside the kit, and their checks | `plexbit/views/` |
| sign-off: kit DRC, LVS on two engines (`lvs.py` the kit's KLayout deck, `netgen_lvs.py` Magic and netgen, both through `portwrap.py`), own slice deck (well gap; DICE pairs in `dice_pairs.py`; rails in `rails.py`; both find placed slices through `placed.py`), XOR, kpex extraction, abutment; the independent Liberty bench | `plexbit/signoff/`, `plexbit/signoff/libtruth/` |
| simulation: ngspice decks, benches, bias study, strikes (`qcrit.py`, `qcrit_dice.py`), the DICE write margin (`write_margin.py`, `write_bench.py`), the DICE report (`dice_report.py`) | `plexbit/sim/` |
| block: OpenROAD-flow-scripts design and its sign-off | `block/plx_demo/`, `plexbit/block/` |
| tests: the ladder, numbered by level; inputs we wrote in `tests/cases/` (planted faults in `tests/cases/damage/`, their table `damages.yaml`, applied by `tests/damages.py`) | `tests/` |

Built views land in `build/` (never committed): `build/cells/gds/<cell>.gds`
and the merged `build/cells/gds/plx.gds`; run folders `build/<step>/<cell>/`.
Committed library views, one merged file per view as in the kit's `libs.ref/`:
`libs.ref/plx/lef/plx.lef`, `libs.ref/plx/cdl/plx.cdl`,
`libs.ref/plx/lib/plx_<corner>.lib`, `libs.ref/plx/verilog/plx.v`.

Liberty corners (`plexbit/tech.py` CORNERS), characterised by
`plexbit/views/liberty.py` from the kpex-extracted cells with ngspice, one
library per corner holding every sequential cell (plx_cfg_dice_hv, plx_lblc):
`plx_typ_1p20V_3p30V_25C.lib` (mos_tt), `plx_slow_1p08V_3p00V_125C.lib`
(mos_ss) and `plx_fast_1p32V_3p60V_m40C.lib` (mos_ff), the kit's own three.
The characteriser is cut by measurement (below, "The characteriser"); the
runs of both cells and all corners share one pool.

- plx_lblc (a flop): CLK->Q and CLK->QB delay and transition tables (4 CLK
  slews x 4 loads, both outputs loaded alike), setup and hold of D (3 x 3
  slews, bisection to 2 ps), pin capacitances, internal power, leakage per
  supply in the four static states, CLK's `min_pulse_width_high`,
  `min_pulse_width_low` and `min_period`.
- plx_cfg_dice_hv (a latch, transparent while WL is high: `latch (IQ, IQN)`,
  enable WL, data_in BL): WL->Q/QB (`rising_edge`, non_unate) and BL->Q/QB
  (`combinational`, positive_unate on Q, negative_unate on QB) tables on the
  same 4 x 4 grid; `setup_falling` and `hold_falling` of BL and of BLB to WL
  (3 x 3, bisection to 2 ps; BL and BLB always move together as a pair, so
  BLB's rise_constraint is BL's fall_constraint); WL's
  `min_pulse_width_high` (the shortest WL that writes with WL->Q within
  10 % of a 10 ns pulse, at the slowest tabulated WL transition); pin
  capacitances of BL, BLB and WL (on VDDH); leakage on VDDH in six states
  (WL low with each bit on each BL, WL high with Q = BL; VDD feeds no device
  and has none); internal power of WL (a pulse that writes nothing), of Q
  related to WL (a write) and of Q related to BL (WL high).

Every file has pg_pins and a voltage map for VDD and VDDH, and states the
limits a tool can check: `max_transition` on every input and output (0.6 ns,
the largest transition its tables hold) and `max_capacitance` on every output
(0.025 pF, their largest load), so that OpenSTA flags a net driven past the
tables (a test tries a word line 10 ps over and under, and a load 1 fF over and
under). The Verilog model
(`libs.ref/plx/verilog/plx.v`, both modules) takes its specify delays from the
typical file; the DICE's model makes the bit x when WL is high with BL = BLB,
and its `$width` check of WL sits inside `` `ifndef YOSYS `` (Yosys reads no
`$width`). `plexbit/signoff/pex.py` writes the
extracted netlist in one canonical order (kpex's own order changes from run to
run, and ngspice's answers with it): a fresh extraction and characterisation
reproduce the committed files exactly, which is what CI checks (within 1 %).

What each file assumes, also written in its header:
- **Clock history.** Every arc is measured on the first edges after a long idle
  with CLK high holding the previous value, with CLK 10 ns high and 20 ns low.
  The leakage-biased precharge is slow at the slow corner: with 10 ns low it
  does not finish and CLK->Q creeps up from edge to edge (1.5 to 2.5 ns). So each
  file states the CLK-low time at which steady clocking (6 cycles at the
  slowest CLK transition of the tables, whose ramps eat most of a pulse, D
  toggling and changing the tables' largest setup time before each edge: a
  late D change disturbs a precharge still under way, and at the fast corner
  with 2.7 ns low the setup time grew from 0.3 to 1 ns) still captures every
  edge within 5 % of the tables (`min_pulse_width_low`,
  likewise `min_pulse_width_high`; `min_period` is their sum, checked by one
  more train; `make update` copies them here from the files, a test compares):

<!-- pulse-limits -->
| corner | min_pulse_width_high (ns) | min_pulse_width_low (ns) | min_period (ns) |
|---|---|---|---|
| typ | 1.01 | 5.76 | 6.77 |
| slow | 1.24 | 13.77 | 15.01 |
| fast | 1.01 | 3.46 | 4.47 |
<!-- /pulse-limits -->

  OpenSTA reports a clock below them (a test tries 10 ps either side), and the
  routed block's sign-off runs those checks: its configuration clock is 30 ns
  with 15 ns high and low, legal at every corner.
- **Energy.** A window's energy is what VDD and VDDH deliver in it, less the
  DC leakage of its state times its length; windows tile the clock (a CLK-rise
  window runs from just before the rise to just before the fall, a fall window
  from there to just before the next rise, so the precharge falls in the fall
  window). CLK `rise_power`/`fall_power` are those windows with Q unchanged; Q's
  `rise_power`/`fall_power` are the rise window of an edge that moves Q, less
  CLK's rise energy and less load x VDDH^2 of the output that rises; QB has
  none. A tool that adds CLK power per edge, Q power per toggle and C V^2 / 2 per
  output toggle counts every joule once.
- **Leakage.** DC points found with the latches held, then released, and read
  after 2 us of standing still (held, the sources supplied the thin-oxide gate
  leakage that VDD must, and VDD read 11-32 % low).
- **plx_cfg_dice_hv.** Every deck starts from a DC point holding the stored
  bit on X1..X4 (released at t = 0). WL->Q: BL/BLB take the new bit 3 ns before
  WL rises, WL stays high 10 ns. Setup: the pair moves t before WL's falling
  50 % point; a pass stores it with Q's crossing within 1.10 x the BL->Q delay
  of a pair that moved 3 ns before. Hold: the pair returns t after WL falls; a
  pass keeps Q from crossing 50 % and keeps the bit. Energy as above with WL
  pulses (10 ns high, 20 ns low) in place of the clock; what the BL, BLB and WL
  sources deliver is their pin capacitance, not internal power.

### The characteriser: by measurement, in few runs

`plexbit/views/char/` has one module per kind of measurement, written once for
every cell kind: `delay.py` (delay and transition tables of an arc group, with
the energy of its events), `constraint.py` (setup and hold), `pulse.py`
(minimum pulse widths and the period), `capacitance.py`, `leakage.py` (per
state), `energy.py` (an input's own pulse) and `power.py` (internal power from
those energies); `lib.py` and `tables.py` write the cell group; `stimuli.py`
(decks: copies of the cell, their sources, snapshots), `simulation.py` (one
ngspice run, or one ngspice session that several transients share) and
`search.py` run them. A cell kind (`char/kinds/`) supplies only what is its
own: its function model (which input edge moves which output, which states
exist) and the scenarios that put the cell in a state, in absolute time. Three
kinds: `flop` (plx_lblc), `latch` (plx_cfg_dice_hv) and `combinational`: a
combinational cell's declaration lists its outputs' functions (and, optionally,
input pairs always driven as complements), and the kind derives every arc from
them (each input to each output, its sense; a select that moves the output both
ways gets one arc per `when` cube and a non_unate arc with the worst of them, as
the kit writes its mux4). `tests/test_34_comb_kind.py` tries it on the kit's
`sg13g2_mux4_1` at typ; plx_rmux4_hv will need a declaration and nothing more
here.

How the runs are cut down, measured on this machine with `make bench-char`
(CPU seconds of the characterisation and all its ngspice processes, one
cell-corner at a time; the README's figures name the commit that made them):
- **Sessions, not runs.** ngspice is started once per search or table row in
  pipe mode and its sources (and loads) are altered between transients: a
  bisection step costs its transient, not a model load. A plx_cfg_dice_hv
  corner went from 406 ngspice processes to 11.
- **Snapshots of a history.** plx_lblc's arcs start after a long idle and a
  20 ns precharge. That history is simulated once per CLK slew (and once per
  constraint table and CLK slew), every node of the copy is read at a quiet
  point before the measured edge, and each trial restarts there from a DC point
  that holds them all (`.ic`), so it simulates only the stretch it measures. A
  restarted CLK->Q delay agrees with the uninterrupted run within 0.01 ps.
- **Step limits matched to what is measured.** Delays and transitions keep the
  5 ps step limit of the committed files (from the snapshot to 0.1 ns after the
  last output has crossed 80 %, a time the same load's energy run finds first);
  energy windows, histories, pulse trains, constraint trials and leakage runs
  use error control (reltol 1e-4, trtol 1) with a step limit of 0.2 ns (the
  flop's; coarser, the integral of the supply current misses the charge of a
  20 ps clock edge), 0.5 ns (the DICE's searches), 1 ns (the DICE's parked
  leakage) or 20 ns (the flop's, which settles over microseconds: the same
  currents as with 1 ns steps).
- **Searches that need fewer trials.** `search.smallest_passing` returns the
  grid point a bisection of the same steps returns (tested on random monotone
  functions), opening at the neighbouring table points' answer and stepping by
  regula falsi on the trial's margin: the log of the delay's pushout over the
  limit's (near the edge a delay grows about exponentially as the input comes
  later, so in that measure a line through two trials lands near the answer).
  Every search of one table shares an ngspice session; the DICE's hold trials
  restart after the write that sets the bit.

<!-- bench-char -->
`make bench-char` on this machine (nproc 8, nothing else running), each
cell-corner characterised alone from its kpex extraction; CPU seconds of the
characterisation and every ngspice process it started. Before: commit 230d79d
(one ngspice run, one transient, per table point, bisection step, DC point or
leakage state). After: commit 0343169.

| cell | corner | before: CPU min | before: ngspice runs (= transients) | after: CPU min | after: ngspice processes | after: transients |
|---|---|---|---|---|---|---|
| plx_cfg_dice_hv | typ | 1.52 | 406 | 0.47 | 17 | 273 |
| plx_cfg_dice_hv | slow | 1.58 | 406 | 0.44 | 17 | 262 |
| plx_cfg_dice_hv | fast | 1.68 | 406 | 0.49 | 17 | 286 |
| plx_lblc | typ | 16.18 | 549 | 1.64 | 31 | 307 |
| plx_lblc | slow | 14.02 | 558 | 1.74 | 31 | 296 |
| plx_lblc | fast | 14.90 | 549 | 1.75 | 31 | 320 |

Both cells at three corners: 49.9 CPU-min before, 6.5 after (7.6x fewer;
plx_lblc 8.1 to 9.9x, plx_cfg_dice_hv 3.2 to 3.6x). The targets set for this:
plx_cfg_dice_hv <= 0.5 CPU-min a corner is met; plx_lblc <= 1.6 is not yet
(UNMET.md holds the row). Where plx_lblc's typ corner goes, from the
characteriser's own log of the same run: the four setup/hold tables 50 CPU s
(227 transients: histories, nominal delays and search trials of about 0.22 s),
the CLK->Q tables 24 s (32 stretches at the 5 ps step limit, 32 energy runs, one
history), the two pulse-width searches 14 s (8 trains of 6 clock cycles), the
period train, pin capacitance, leakage and CLK's own energy 7 s together.
<!-- /bench-char -->

In the ladder on 2 cores (`.ci/run` on a clean clone of 5061a72, `taskset -c 0,1`,
nproc 2, an empty HOME) the Liberty regeneration of both cells at three corners
took 152 s of the ladder's 42 min 27 s (78 CPU-min); the independent Liberty
bench 327 s, the combinational kind's test 23 s.

**The same numbers.** Regenerated with the new characteriser and compared
entry by entry with the files it replaces (the 1 % / 0.5 ps regeneration
gate): every delay, transition, capacitance, leakage and internal-power entry
of both cells at all three corners, every pulse limit and every constraint of
plx_cfg_dice_hv but one (fast, BL/BLB setup at 0.02 / 0.15 ns: 0.1855 for 0.1875
ns, one 2 ps grid step) agree. Where the method changed on purpose: plx_lblc's
setup and hold trials run with error control in place of a 20 ps step limit,
and 13 to 20 of their 36 entries per corner moved by one to four grid steps of
1.95 ps (at most 7.8 ps). Beside a reference run of the same trials with a 5 ps
step limit (typ, all 36 entries), the new entries lie within 3.9 ps of it and
the old ones did too. The files are regenerated (`make update`), and the
independent Liberty bench (below) passes every corner file of both cells
unchanged.

### Liberty truth: a second, independent path

`plexbit/signoff/libtruth/` checks every committed Liberty file against the
same extracted netlist with code of its own: its own Liberty reader (units,
templates, thresholds, slew derate, operating conditions), its own decks and
measurements; from the rest of plexbit it takes only the kit locator, the model
include line, the corner table and the cell declaration
(`cells/<cell>/cell.yaml`, read by `plexbit/cells/declare.py`). It clocks the cell with a legal clock of its own
at the file's `min_pulse_width_low`, after warm-up cycles from a plain DC point,
so a table that holds only after a long idle fails it. Any new flop or latch
declared in its `cell.yaml` is checked without new code: for a latch
(`latch_*.py`) it writes the bit through WL pulses, moves the BL/BLB pair with
WL high for the data arcs, bisects `setup_falling` / `hold_falling` and WL's
`min_pulse_width_high` itself, and checks the latch group, the unateness of
the data arcs and the edge of the enable arcs against a functional
simulation, with the same tolerances as below.

| Liberty entry | how the independent bench checks it | tolerance |
|---|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition of every arc | a clock train per (slew, load) point at the four table corners and the middle | 10 % or 5 ps |
| rise_constraint, fall_constraint of setup_rising and hold_rising | its own bisection at the first and last table point (pass: Q takes D within 1.10 x its settled delay and keeps it) | 25 % or 25 ps |
| min_pulse_width_low / _high, min_period | its own bisection over steady clock trains at the slowest tabulated CLK transition, D changing the file's largest setup time before each edge; a train at min_period | 25 % or 25 ps |
| capacitance, rise_ and fall_capacitance of every input | charge drawn from the driving source | 30 % |
| leakage_power of every `when` state and related_pg_pin | the state clocked in, CLK parked for 2 ms (the bias nodes settle over up to 0.5 ms at -40 C) | factor 1.6 |
| internal_power of every arc (one point) | the energy convention above, in its own windows, CLK low twice the minimum (energy depends on the clock; the convention is a clock whose precharge completes) | 30 % |
| related_pin, timing_type, timing_sense, function, ff, related_power_pin / related_ground_pin, voltage_map, operating conditions | the declaration, the file name's corner and a functional simulation (which edge captures; both output edges on one clock edge make the arc non_unate) | exact |

A miss whose value matches the counterpart (rise/fall, Q/QB, setup/hold) is
reported SWAPPED. `scripts/liberty_damage.py` writes damaged copies of the
typical file into `tests/cases/liberty/` (committed; CI checks they are
current), and each must fail: a delay table halved, a transition table doubled,
cell_rise and cell_fall swapped, the Q and QB pins swapped (their timing tables
alone lie 3-7 % apart, inside the 10 % tolerance, so the damage swaps the whole
pins), setup and hold swapped, rising_edge made falling_edge, non_unate made
positive_unate, the smallest leakage written for every state, a pin capacitance
doubled, and D's related_power_pin made VDDH. For plx_cfg_dice_hv: the WL->Q
delay halved, BL->Q cell_rise and cell_fall swapped, setup and hold swapped,
BLB given BL's constraint tables unexchanged, the Q and QB functions swapped,
BL's unateness flipped, rising_edge made falling_edge, leakage halved (its six
states lie within 1.32x of each other, inside the 1.6x gate, so "the smallest
for every state" would pass), BL's capacitance doubled, WL's
min_pulse_width_high halved, BL's related_power_pin made VDD, and the latch's
enable and data_in exchanged.

## Adding a slice

A slice is three files, nothing else:

| what | where |
|---|---|
| its generator: one function that draws the layout and returns its `Canvas` | `plexbit/cells/<cell>.py` |
| its schematic: the hand-written CDL the layout is sized from and LVS compares with | `cells/<cell>/<cell>.cdl` |
| its declaration: generator, schematic, ports, pins, what it does, internal nets | `cells/<cell>/cell.yaml` |

`plexbit/cells/declare.py` reads every `cells/*/cell.yaml` (a folder without one
is not a cell of the library). From it the build draws the cell with its
generator, writes its LEF pins with the declared direction and use (antenna
areas from the schematic's devices) and appends its schematic to `plx.cdl`
(library order: cells by name, fillers last); Liberty, the Verilog model,
libtruth, the benches and the tests take ports, supplies and function from
it. The product holds no planted fault: a new slice adds its damage files
(below) to `tests/cases/damage/<cell>/` and its rows to `damages.yaml`, and
test_12 fails until every kind of the specification is there.
`python -m plexbit.cells.declare` lists the declared cells; a bad declaration
stops every command with one line naming its file and what is wrong (the
README's example below is checked against the real file).

```yaml
# cells/plx_lblc/cell.yaml
name: plx_lblc
generator: plexbit.cells.plx_lblc:plx_lblc     # module:function
schematic: plx_lblc.cdl                         # beside this file
ports: [D, CLK, Q, QB, VDD, VDDH, VSS]          # the .SUBCKT order
pins:                                           # every port; a signal names the supply it swings to
  D:    {direction: input,  use: signal, supply: VDD}
  CLK:  {direction: input,  use: signal, supply: VDD}
  Q:    {direction: output, use: signal, supply: VDDH}
  QB:   {direction: output, use: signal, supply: VDDH}
  VDD:  {direction: inout,  use: power}
  VDDH: {direction: inout,  use: power}
  VSS:  {direction: inout,  use: ground}
kind: flop                                      # Q takes D on the rising CLK edge, QB = !Q
edge: rising
clock: CLK
data: D
q: Q
qb: QB
internal: [LX, IN, INB, TAIL, NA, OUT, OUTB, VCTRL, VCTRLB, VBIAS, NREF]
```

The other kinds: `kind: latch` with `enable`, `level` (the enable level at
which it is transparent), `data`, `q`, `qb` (plx_cfg_dice_hv); `kind:
combinational` with `function` (each output's Boolean function of the inputs,
Liberty syntax: `!`, `&` or `*`, `|` or `+`, `^`, parentheses) and optionally
`complements` (an input always driven as another's complement, such as a
select's bar); `kind: fill` with `variants`, widths in steps
(`cells/plx_fill/cell.yaml`: plx_fill_1, _2, _4, _8, each drawn by
`plx_fill(width)`, one .SUBCKT each in `plx_fill.cdl`). A declaration outside
the library (a kit cell used as a reference, as in
`tests/cases/char/sg13g2_mux4_1.yaml`) has no generator and no schematic key:
`declare.reference(path, schematic)` reads it with the schematic its caller
names.

## Layout: drawn, not copied

Every shape is generated here with `klayout.db` and our own layer map
(`plexbit/tech.py`); no kit cell is read as a template. ihp-gdsfactory 2.0.1
was not used: its via_stack draws 0.26 um vias, its guard_ring fails Cnt.b and
its taps swap width and length, so devices, vias and taps are drawn by
`plexbit/layout/devices.py` directly. A KLayout XOR of Activ, GatPoly and
Metal1 against every cell of the kit's stdcell and io GDS finds no equal
(test `test_own_layout_xor`; a renamed kit cell is caught by the same code).

## LVS and planted faults

**Two LVS engines, each cell by port order.** Every cell with devices is
compared by the kit's KLayout deck (`run_lvs.py --run_mode=deep`,
`plexbit/signoff/lvs.py`) and by Magic extraction with the kit's magicrc and
netgen with the kit's setup (`plexbit/signoff/netgen_lvs.py`; Magic extracts
with unique labels, so two pieces of a net that carry the same label are not
joined by name: every rail of a slice is labelled); both tools exit
0 on a mismatch, so each verdict is parsed (KLayout: the log and every pair of
the cross-reference; netgen: "Circuits match uniquely." and no port, pin or
property error anywhere in the report). Both pair a cell's pins by the nets
they sit on, so a `.SUBCKT` line with two ports in the wrong order would
match; every positional instance depends on that order, so each cell is
compared as a wrapper (`plexbit/signoff/portwrap.py`): one instance of the
cell with its pins copied up, against `X0 <declared ports> <cell>`. Pins are
strict: every label on a metal's pin text layer names a declared port and
every port has one (internal nets are named on the kit's TEXT layer).

**MOS W/L tolerance of the LVS setups.** The kit's KLayout deck compares MOS
W and L exactly (it sets a tolerance on inductors and diodes only); the kit's
netgen setup allows 1 % on W and L (relative to the mean). A W or L one grid
step (5 nm) off fails KLayout on any device and netgen where 5 nm is over
1 %: the damage table's W and L cases sit on 300 / 400 / 450 nm devices
(1.1-1.7 %), and test_09 shows 5 nm on a 1 um device passing netgen and
failing KLayout.

**Rails that pass through.** A rail that feeds no device (the DICE's VDD) is
dropped by LVS on both sides, and a rail cut in two passes DRC and LVS alike.
Our deck (`plexbit/signoff/rails.py`) checks that every Metal1 rail and the
VDDH strap is one unbroken polygon at its declared height and width from the
left edge to the right edge of every placed slice, carrying its net's label.

**Planted faults.** The product has no damage switch. Each planted fault is a
file under `tests/cases/damage/<cell>/` whose first lines say it is a
deliberate test bug and what it breaks: a klayout.db script that edits a copy
of the built GDS (finding what it edits by tracing the good cell's LVS
database: the only contact of a device's gate, a node's diffusion), or a
unified diff applied to a copy of the schematic (compared against the built
layout, or drawn by the generator and compared against the intact
schematic), of the LEF, or of a source module in a temporary copy of the
package; the damaged Liberty copies of `tests/cases/liberty/` carry the same
first lines. `tests/cases/damage/damages.yaml` lists, for every declared cell,
each damage, its kind and the check that must catch it, and CI runs every row
(`test_12_damage`; the co-simulation rows in test_13 and test_33, the Liberty
rows in test_32). Every cell must have a damage of each kind of the
specification that applies to it:

| kind | plx_lblc | plx_cfg_dice_hv | plx_fill (every width) | caught by |
|---|---|---|---|---|
| spacing cut below the rule | M1 square 0.10 um from the top rail; VDDH well 1.90 um from the 1.2 V well | M1 square; X3 diffusion 4.99 um from X1 (5.00 passes); halves side by side | M1 square | kit DRC (M1.b, one run over every copy); our deck |
| only contact of a node removed | MP_B's gate (VBIAS) | MN_X1's gate (X2) | - (no devices) | LVS, both engines |
| inputs swapped or inner node cut | IN/INB at the input pair; VBIAS cut from MP_R1/MP_R2 | BL/BLB at the access devices; X2 cut | - | LVS, both engines; co-simulation (typ / slow) |
| LEF pin moved off its shape | D | WL | VDD | LEF check |
| Liberty delay halved (and 9 / 11 more) | Q cell_rise | WL->Q cell_rise | - (no timing) | libtruth |
| W one grid step wider | MN_TGF 300 -> 305 nm | MP_X1 300 -> 305 nm | - | LVS, both engines (the device's W named) |
| L one grid step longer | MP_X1 400 -> 405 nm | MA_X1 450 -> 455 nm | - | LVS, both engines (the device's L named) |
| two ports swapped in `.SUBCKT` | D, CLK | BL, WL | - | LVS, both engines (through the wrapper) |
| rail cut | VSS | VSS; the pass-through VDD | VSS | our deck's rail check |

A filler has no devices: the kit's LVS does not compare it (it is a
sub-circuit of its block's LVS), so no contact, input, W, L or port order of
it can be checked, and it has no Liberty timing.

## Sign-off ladder (CI order)

`make test` runs `tests/` in file order; every step fails CI on a miss, and
`.ci/run` closes with UNMET.md and a plain `ladder: N passed, M failed` line.

1. `test_00_kit`, `test_01_slice_table`, `test_02_declaration`: the kit and
   tools are found (without the kit the build says `nokit` and fails); the
   README quotes tech.py; every `cells/*/cell.yaml` loads, its ports are its
   schematic's .SUBCKT ports, every built LEF pin has the declared direction and
   use, and bad declarations fail with a one-line message.
2. `test_10_lblc_layout`: kit DRC (`run_drc.py --no_density`, items counted in
   the .lyrdb) on every cell and on an abutment array (slices beside
   themselves, flipped in x, beside plx_fill and kit cells including the tie
   and fill cells, stacked on kit rows and 3.3 V row on 3.3 V row; a column of
   plx_cfg_dice_hv beside itself flipped in x, mirrored in y, through every
   row pair); our slice deck on both (well gap; DICE pairs in every instance;
   rails and strap); kit LVS through the port-order wrapper (log verdict and
   every pair of the .lvsdb cross-reference, strict pins); XOR
   against every kit cell.
3. `test_11_lblc_views`: LEF and CDL equal to the committed ones, LEF pins on
   their metal.
4. `test_08_rails`, `test_09_netgen_lvs`, `test_12_damage`: our deck's rail
   check (each rail and the VDDH strap one unbroken, labelled polygon at its
   declared height and width in every placed slice; cut, narrowed by 5 nm,
   5 nm short of an edge, shifted, unlabelled and one-of-five cases fail) and
   no shape drawn twice; the second LVS engine (Magic and netgen, its report
   parsed: only a clean "Circuits match uniquely." with no port or property
   error passes; a missing tool, a crash, a time-out or an unreadable report
   fails) and its setup's 1 % W/L tolerance; then every planted fault of
   `tests/cases/damage/damages.yaml` applied to a copy and caught by the
   check the table names (see "LVS and planted faults").
5. `test_13_lblc_pex_sim`: kpex 2.5D extraction; ngspice on the extracted
   netlist (one thread a run) and Icarus on the Verilog model see the same Q
   after each of 32 fixed-seed rising edges at typ, slow and fast; the IN/INB swap
   (typ) and the VBIAS cut (slow: with VBIAS cut the precharge gates float up
   to VDDH, which 25 C leakage does not punish in 32 cycles) disagree.
6. `test_14_lblc_bias`: the bias tracks leakage over 15 corners; the current
   margins of the extracted converter are >= 10 at all 15.
7. `test_15_lblc_qcrit`: the stored bit needs at least twice the charge that
   flips the kit's sg13g2_dfrbp_1 (both extracted).
8. `test_16_dice_signoff` .. `test_19_dice_write`: plx_cfg_dice_hv's X1..X4
   named in layout (on the TEXT layer) and extraction, a copy with X1 made a
   pin failing both LVS engines, its area beside the kit (and the UNMET row
   while it is over target); the pair deck's gate at 4.99 / 5.00 / 5.01 um on
   drawn cases; no single-node strike up to 1 pC flips the extracted cell
   (the gate tried at 999.9 fC, a plain latch made of it fails); the write
   succeeds at all 17 points with the fabric's WL (the gate tried at 19.99 and
   20.01 ns, starved access devices fail); each report's numbers regenerate.
9. `test_20_block`: the routed block `block/plx_demo` (below).
10. `test_30_liberty`: Liberty of both cells regenerated from fresh
   extractions within 1 % (or 0.5 ps) of the committed files at every corner
   (the gate tried just inside and just past each limit), a halved delay
   caught, the Verilog model regenerated equal, the files read by OpenSTA
   (CLK and WL pulse limits 10 ps either side; a transition 10 ps past the
   tables' largest and a load 1 fF past their largest flagged, 10 ps and 1 fF
   inside not), Yosys and Icarus; every pin states the limits of its tables,
   and an output whose transition at its max_capacitance is past its
   max_transition stands in UNMET.md. The characteriser's own pieces: the
   search returns a bisection's grid point (fixed seeds, with and without a
   guess), the window's ends are errors (or the floor), worst values are the
   largest in either order, an ngspice session that cannot load fails, a
   missing Liberty file is one line.
11. `test_31_libtruth_gates`, `test_32_libtruth`: the independent bench's
   gates just inside and just past each limit; then every committed corner
   file passes it for both cells and every damaged copy fails it.
12. `test_33_dice_cosim`: the DICE's Verilog model (from the typical Liberty,
   in Icarus and Yosys) and ngspice on the extracted DICE see the same Q and
   QB after each of 95 steps of one fixed-seed sequence (48 writes and holds:
   writes and rewrites of both bits, BL/BLB moving while WL is low and while
   it is high, two 2 ms retentions) at typ and slow; BL/BLB swapped in the
   layout disagrees from the first write (typ), X2 cut loses its bit in a
   retention (slow). The stimulus's counts and spacings are gated just inside
   and just past their limits.
13. `test_34_comb_kind`: the combinational kind on the kit's `sg13g2_mux4_1`
   (its schematic from the kit's CDL, a reference declaration in
   `tests/cases/char/`) at typ: the file reads in OpenSTA and Yosys, the
   derived arcs, senses and `when` conditions equal the kit's, the function is
   the kit's over its whole truth table; our tables beside the kit's (ratios
   printed, written to `build/char_mux4/compare.md`; a band of 0.2x to 5x only
   catches a unit or edge error, with scaled copies that must fail it); the
   arc derivation on small functions and bad declarations.

## The routed block

`python -m plexbit.block.run_block` (test_20) takes `block/plx_demo` through
OpenROAD-flow-scripts (ihp-sg13g2, OR_SEED 42) in `build/block/plx_demo/`: a
1.2 V shift chain of kit flops loading four plx_lblc, which write a 2 x 2
array of plx_cfg_dice_hv whose 3.3 V Q/QB go to the block outputs. A frame
(the DICE one word line writes) has two bits: `u_lblc_wl<f>` drives frame
f's WL, `u_lblc_bl<i>` drives bit-line pair i (Q to BL, QB to BLB) of both
frames. Two DICE WL pins are 18 fF of the 25 fF a plx_lblc output may drive,
so a frame has two bits, not more. The word-line lblcs take clk's rising
edge, the bit-line lblcs its falling edge (through a kit inverter): a bit
line never moves on the edge where a word line falls, and is set half a
period before it. The clock is 30 ns, 15 ns high and low, so that both
phases meet plx_lblc's slow min_pulse_width_low (13.77 ns).

It then signs the block off:
- spec: the SDC as the flow wrote it (`6_final.sdc`) is `block/plx_demo/spec.yaml`
  (clocks, the word lines' generated clocks, IO delays, loads; no derate, no
  limit the spec does not list) and the STA corner is its (typ Liberty, the
  platform's RC rules); `plexbit/block/sdc_spec.py`.
- placement: every plx instance on rails of its own nets, its VDDH strap via'd
  to the VDDH grid, no VDD/VSS grid via on it.
- sta: OpenSTA with our typical Liberty. Every plx_lblc: its CLK arcs. Every
  DICE: a timed path from WL through Q and through QB to the outputs (the
  Liberty's WL rising_edge arc), the setup of BL and BLB to WL falling and
  their hold (BL, the latch's data, arrives while WL is high: OpenSTA borrows,
  and the margin is the maximum borrow less the borrow; that is why the
  block's worst setup slack reads 0.000), WL's pulse width. No max
  capacitance or slew violation, no negative slack; one line per DICE.
- drc: the kit's DRC on the merged GDS, zero items.
- lvs: the kit's LVS (`--run_mode=deep`) against `write_cdl -include_fillers`
  plus the kit and plx CDLs.

What a block using the slices needs (all in `block/plx_demo/`):
- `ADDITIONAL_LEFS`, `ADDITIONAL_GDS`, `ADDITIONAL_TYP_LIBS` (this ORFS reads
  no `ADDITIONAL_LIBS`); the plx cells in `DONT_USE_CELLS`; `DONT_BUFFER_PORTS`,
  and no buffer on a 3.3 V net (`plx_hooks.tcl` freezes the Q/QB nets).
- A clock tree for clk only (`CTS_ARGS ... -clk_nets clk`): a word line carries
  a generated clock to the DICE, and CTS would buffer it with 1.2 V cells.
- A slice an even number of rows high (the DICE: VSS, VDD, VSS rails) fits
  only rows whose bottom rail is VSS, and the detailed placer flips it onto
  the others. Before detailed placement `plx_hooks.tcl` stacks the DICE of a
  frame (those sharing the net on their Liberty clock pin) in one column at
  the centre of that net as global placement left it, on rows that fit, and
  fixes them; the word line stays short.
- VDDH in the power grid (`pdn.tcl`: ring, Metal5 stripes); after detailed
  placement `plx_hooks.tcl` gives each plx instance Metal4 stripes down to
  its Metal3 strap and up to Metal5, and cuts the grid's VDD/VSS via stacks
  that land on a slice (a slice has Via1/Via2 over its own rails, where a kit
  cell has Metal1 only; its rails stay on the grid through the stacks beside
  it and the ring).
- plx instances `dont_touch` after `global_connect` (outside CTS).
- `FILL_CELLS` = `plx_fill_8 plx_fill_4 plx_fill_2 plx_fill_1`: rails, taps and
  the 1.2 V well run on through every gap (kit decaps inserted after routing
  left an M1.b error in the kit's own gcd).

## plx_lblc beside the kit's cells

One bench for all, at the three Liberty corners (regenerated by `make
update`; the whole report with its bench notes is
[reports/lblc_compare.md](reports/lblc_compare.md)). sg13g2_LevelUp is the
kit's DCVS level shifter, the reference the paper sets the LBLC against:

<!-- lblc-compare -->
| corner | cell | area (um^2) | CLK->Q rise / fall (ps) | E per Q transition VDD / VDDH / total (fJ) | E per idle cycle (fJ) | leakage VDD / VDDH (pA) | wrong Q |
|---|---|---|---|---|---|---|---|
| typ | plx_lblc (kpex 2.5D extracted) | 310.3 | 665 / 755 | 24.6 / 233.6 / 258.2 | 139.8 | 262.9 / 35.4 | 0 of 32 |
| typ | sg13g2_dlhq_1 + sg13g2_LevelUp | 126.0 | 788 / 827 | 53.5 / 376.9 / 430.3 | 16.7 | 1263.2 / 0.9 | 0 of 32 |
| typ | sg13g2_dfrbpq_1 + sg13g2_LevelUp | 144.2 | 790 / 818 | 63.1 / 376.9 / 440.1 | 25.7 | 999.9 / 0.9 | 0 of 32 |
| slow | plx_lblc (kpex 2.5D extracted) | 310.3 | 1283 / 1436 | 20.5 / 192.6 / 213.1 | 99.2 | 831.2 / 304.9 | 0 of 32 |
| slow | sg13g2_dlhq_1 + sg13g2_LevelUp | 126.0 | 1701 / 1555 | 42.3 / 348.3 / 390.5 | 13.3 | 3399.7 / 66.5 | 0 of 32 |
| slow | sg13g2_dfrbpq_1 + sg13g2_LevelUp | 144.2 | 1703 / 1541 | 49.9 / 348.3 / 398.1 | 20.6 | 3869.0 / 66.5 | 0 of 32 |
| fast | plx_lblc (kpex 2.5D extracted) | 310.3 | 411 / 476 | 29.6 / 287.0 / 316.6 | 172.7 | 691.4 / 13.2 | 0 of 32 |
| fast | sg13g2_dlhq_1 + sg13g2_LevelUp | 126.0 | 442 / 548 | 68.1 / 443.1 / 511.3 | 21.3 | 1307.0 / 4.0 | 0 of 32 |
| fast | sg13g2_dfrbpq_1 + sg13g2_LevelUp | 144.2 | 444 / 545 | 80.8 / 443.5 / 524.3 | 32.7 | 1642.2 / 4.0 | 0 of 32 |
<!-- /lblc-compare -->
