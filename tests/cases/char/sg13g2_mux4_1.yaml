# A reference declaration: the kit's sg13g2_mux4_1, which the combinational kind is tried
# on (tests/test_34_comb_kind.py).  No generator, no schematic: the test names the kit's
# stdcell CDL, read from $PDK_ROOT at run time.  Ports in that CDL's .SUBCKT order; the
# function is the kit Liberty's, in our syntax.
name: sg13g2_mux4_1
ports: [X, A0, A1, A2, A3, S0, S1, VDD, VSS]
pins:
  X:   {direction: output, use: signal, supply: VDD}
  A0:  {direction: input,  use: signal, supply: VDD}
  A1:  {direction: input,  use: signal, supply: VDD}
  A2:  {direction: input,  use: signal, supply: VDD}
  A3:  {direction: input,  use: signal, supply: VDD}
  S0:  {direction: input,  use: signal, supply: VDD}
  S1:  {direction: input,  use: signal, supply: VDD}
  VDD: {direction: inout,  use: power}
  VSS: {direction: inout,  use: ground}
kind: combinational
function:
  X: "(A0 & !S0 & !S1) | (A1 & S0 & !S1) | (A2 & !S0 & S1) | (A3 & S0 & S1)"
