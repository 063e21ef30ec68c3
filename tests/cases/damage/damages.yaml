# Every declared cell's planted faults: the file under tests/cases/damage/<cell>/ (or a
# committed damaged Liberty copy, liberty:<case>), the kind of the specification it stands
# for (tests/damages.py KINDS), the checks that must catch it, and what they must report.
# A filler's damages apply to every width.  Read by tests/damages.py; the gates run every
# row in every CI run (test_12 the layout, LEF and LVS checks, test_13 and test_33 the
# co-simulation, test_32 libtruth).
#   check: kit_drc (expect: a rule) | own_deck (expect: text of an item) | lvs (both
#          engines, expect: text of a reason) | lefcheck | cosim (expect: the corner) |
#          libtruth
#   use:   a schematic patch: compare (LVS of the built layout against the copy) or draw
#          (the generator draws the copy; LVS against the intact schematic)
#   passes: true for a case just inside its limit, which the check must pass
plx_lblc:
  m1_space.py:          {kind: spacing, check: kit_drc, expect: M1.b}
  well_gap.py:          {kind: spacing, check: own_deck, expect: lv_hv_well_gap}
  gate_contact.py:      {kind: contact, check: lvs}
  swap_in.cdl.patch:    {kind: swap_or_cut, use: draw, check: [lvs, cosim], expect: typ}
  vbias_cut.cdl.patch:  {kind: swap_or_cut, use: draw, check: [lvs, cosim], expect: slow}
  d_pin_moved.lef.patch: {kind: lef_pin, check: lefcheck, expect: D}
  w_plus_5nm.cdl.patch: {kind: lvs_w, use: compare, check: lvs, expect: W}
  l_plus_5nm.cdl.patch: {kind: lvs_l, use: compare, check: lvs, expect: L}
  ports_swapped.cdl.patch: {kind: lvs_port_order, use: compare, check: lvs}
  vss_rail_cut.py:      {kind: rail_cut, check: own_deck, expect: rail VSS}
  liberty:typ_delay_halved:       {kind: liberty_delay, check: libtruth}
  liberty:typ_transition_doubled: {kind: liberty_table, check: libtruth}
  liberty:typ_rise_fall_swapped:  {kind: liberty_table, check: libtruth}
  liberty:typ_q_qb_swapped:       {kind: liberty_structure, check: libtruth}
  liberty:typ_setup_hold_swapped: {kind: liberty_table, check: libtruth}
  liberty:typ_falling_edge:       {kind: liberty_structure, check: libtruth}
  liberty:typ_positive_unate:     {kind: liberty_structure, check: libtruth}
  liberty:typ_leakage_min:        {kind: liberty_table, check: libtruth}
  liberty:typ_d_cap_doubled:      {kind: liberty_table, check: libtruth}
  liberty:typ_d_power_vddh:       {kind: liberty_structure, check: libtruth}
plx_cfg_dice_hv:
  m1_space.py:          {kind: spacing, check: kit_drc, expect: M1.b}
  pair_4p99.py:         {kind: spacing, check: own_deck, expect: dice_pair_sep}
  pair_5p00.py:         {kind: spacing, check: own_deck, passes: true}
  pair_near.src.patch:  {kind: spacing, check: own_deck, expect: dice_pair_sep}
  gate_contact.py:      {kind: contact, check: lvs}
  x2_cut.cdl.patch:     {kind: swap_or_cut, use: draw, check: [lvs, cosim], expect: slow}
  swap_bl.cdl.patch:    {kind: swap_or_cut, use: draw, check: [lvs, cosim], expect: typ}
  wl_pin_moved.lef.patch: {kind: lef_pin, check: lefcheck, expect: WL}
  w_plus_5nm.cdl.patch: {kind: lvs_w, use: compare, check: lvs, expect: W}
  l_plus_5nm.cdl.patch: {kind: lvs_l, use: compare, check: lvs, expect: L}
  ports_swapped.cdl.patch: {kind: lvs_port_order, use: compare, check: lvs}
  vss_rail_cut.py:      {kind: rail_cut, check: own_deck, expect: rail VSS}
  vdd_rail_cut.py:      {kind: rail_cut, check: own_deck, expect: rail VDD}
  liberty:typ_dice_wl_delay_halved:       {kind: liberty_delay, check: libtruth}
  liberty:typ_dice_bl_rise_fall_swapped:  {kind: liberty_table, check: libtruth}
  liberty:typ_dice_setup_hold_swapped:    {kind: liberty_table, check: libtruth}
  liberty:typ_dice_blb_like_bl:           {kind: liberty_table, check: libtruth}
  liberty:typ_dice_functions_swapped:     {kind: liberty_structure, check: libtruth}
  liberty:typ_dice_bl_sense_flipped:      {kind: liberty_structure, check: libtruth}
  liberty:typ_dice_falling_edge:          {kind: liberty_structure, check: libtruth}
  liberty:typ_dice_leakage_halved:        {kind: liberty_table, check: libtruth}
  liberty:typ_dice_bl_cap_doubled:        {kind: liberty_table, check: libtruth}
  liberty:typ_dice_pulse_halved:          {kind: liberty_table, check: libtruth}
  liberty:typ_dice_bl_power_vdd:          {kind: liberty_structure, check: libtruth}
  liberty:typ_dice_latch_pins_exchanged:  {kind: liberty_structure, check: libtruth}
plx_fill:
  m1_space.py:          {kind: spacing, check: kit_drc, expect: M1.b}
  vdd_pin_moved.lef.patch: {kind: lef_pin, check: lefcheck, expect: VDD}
  vss_rail_cut.py:      {kind: rail_cut, check: own_deck, expect: rail VSS}
