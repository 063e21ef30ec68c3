# Figures not yet met

One row each. No release is cut while this list holds a row.

| figure | target | measured | issue |
|---|---|---|---|
| energy per cycle at data activity 0.5 / 0.25 / 0.1 (clock-on-demand) | COD saves >= 40 % at 0.25 | no COD block yet (its own issue) | 12 |
| plx_cfg_dice_hv area | <= 100 um2 (3x sg13g2_dlhq_1, 30.84 um2) | 105.24 um2 (13.92 x 7.56: the hv pMOS band's 16 columns inside NWell margins of 2.24 um each side) | 6 |
| word line of a frame driven by one plx_lblc (the specification's frame configuration) | a frame of 8 DICE: 8 x 9.19 fF of WL pins + wire | plx_lblc's Q is characterised to 0.025 pF (max_capacitance): 2 DICE; the routed block's frames hold 2 bits | 14 |
| plx_rmux4_hv, plx_cap_gr and the next slices (rmux2/rmux8, cfg_shift, rdbk, TMR voter, tristate drivers, hv decap) | DRC/LVS clean, extracted, abutting, routed | not built | 10, 14 |
| 8-bit x 4-mux demonstrator macro (tiler, block LEF, Verilog model) | routed, DRC/LVS clean | not built | 14 |
| output transition at max_capacitance (25 fF) within max_transition (0.6 ns, the tables' largest input transition) | a net that an output drives up to its max_capacitance stays inside the tables | plx_lblc Q typ 0.603 ns, plx_lblc Q slow 0.988 ns, plx_lblc QB slow 0.965 ns: a word line that plx_lblc drives at slow is past the DICE's WL tables beyond about 10 fF (OpenSTA flags it now that the files state max_transition) | 27 |
| Liberty characterisation cost of plx_lblc per corner (`make bench-char`) | <= 1.6 CPU-min | 1.64 / 1.74 / 1.75 CPU-min at typ / slow / fast (nproc 8, commit 0343169; 16.2 / 14.0 / 14.9 before): its setup/hold tables and pulse trains take 64 of its 96 characterisation CPU s at typ (plx_cfg_dice_hv meets its 0.5: 0.44 to 0.49) | 20 |
