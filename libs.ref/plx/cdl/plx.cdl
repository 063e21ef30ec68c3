* plexbit plx library: schematic netlists (hand-written; see cells/<cell>/)

************************************************************************
* plx_cfg_dice_hv: 3.3 V DICE configuration bit (dual interlocked storage cell,
* after Calin, Nicolaidis and Velazco, IEEE Trans. Nucl. Sci. 1996).
* All devices sg13_hv (3.3 V).  BL, BLB, WL: 3.3 V inputs.  Q, QB: 3.3 V outputs.
* VDD (1.2 V) only passes through the cell on its Metal1 rail: no device uses it.
*
* Storage: four nodes X1..X4, each pulled up by a pMOS gated by the node before it
* and pulled down by an nMOS gated by the node after it (X1 -> X2 -> X3 -> X4 -> X1).
* X1 and X3 hold the bit, X2 and X4 its complement.  A strike on one node leaves the
* other three in place, and they restore it; only the two nodes of one pair struck
* together (X1+X3 or X2+X4) can flip it, which is why the layout keeps every diffusion
* of X1 dice_pair_sep (plexbit/tech.py) from every diffusion of X3, and X2 from X4.
* Write: WL high connects X1, X3 to BL and X2, X4 to BLB (transparent: Q follows BL);
* WL low holds.  The access nMOS overpower the long, narrow storage pMOS.
* Outputs: Q = !X2, QB = !X3, buffered so that a select line never loads a storage node.
************************************************************************
.SUBCKT plx_cfg_dice_hv BL BLB WL Q QB VDD VDDH VSS
*.PININFO BL:I BLB:I WL:I Q:O QB:O VDD:B VDDH:B VSS:B
*
* --- storage pull-ups: Xi <- VDDH, gate X(i-1)
MP_X1 X1 X4 VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=550.00n ng=1
MP_X2 X2 X1 VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=550.00n ng=1
MP_X3 X3 X2 VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=550.00n ng=1
MP_X4 X4 X3 VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=550.00n ng=1
*
* --- storage pull-downs: Xi -> VSS, gate X(i+1)
MN_X1 X1 X2 VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MN_X2 X2 X3 VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MN_X3 X3 X4 VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MN_X4 X4 X1 VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
*
* --- access: X1, X3 to BL and X2, X4 to BLB while WL is high
MA_X1 X1 WL BL VSS sg13_hv_nmos m=1 w=800.00n l=450.00n ng=1
MA_X2 X2 WL BLB VSS sg13_hv_nmos m=1 w=800.00n l=450.00n ng=1
MA_X3 X3 WL BL VSS sg13_hv_nmos m=1 w=800.00n l=450.00n ng=1
MA_X4 X4 WL BLB VSS sg13_hv_nmos m=1 w=800.00n l=450.00n ng=1
*
* --- output buffers: Q = !X2 (= X1), QB = !X3
MP_Q Q X2 VDDH VDDH sg13_hv_pmos m=1 w=700.00n l=400.00n ng=1
MN_Q Q X2 VSS VSS sg13_hv_nmos m=1 w=600.00n l=450.00n ng=1
MP_QB QB X3 VDDH VDDH sg13_hv_pmos m=1 w=700.00n l=400.00n ng=1
MN_QB QB X3 VSS VSS sg13_hv_nmos m=1 w=600.00n l=450.00n ng=1
.ENDS

************************************************************************
* plx_lblc: leakage-biased synchronous level-converting flip-flop
* (after Lee et al., LSSC 2020, Fig. 2a / Fig. 3; no clock-on-demand yet)
* D, CLK: 1.2 V (VDD).  Q, QB: 3.3 V (VDDH).  Q takes D on the rising CLK edge.
* Thin oxide: sg13_lv_* (VDD domain only, L=0.13 um).  Thick: sg13_hv_*.
* The kit has no native device: the paper's thick native nMOS become
* sg13_hv_nmos cascodes with gate on VDD.
************************************************************************
.SUBCKT plx_lblc D CLK Q QB VDD VDDH VSS
*.PININFO D:I CLK:I Q:O QB:O VDD:B VDDH:B VSS:B
*
* --- local clock complement (1.2 V)
MN_CKB CLKB CLK VSS VSS sg13_lv_nmos m=1 w=800.00n l=130.00n ng=1
MP_CKB CLKB CLK VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
*
* --- negative D latch (1.2 V): transparent while CLK is low, holds while CLK is high
* input transmission gate D -> LX (on while CLK low)
MN_TGI LX CLKB D VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP_TGI LX CLK D VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* LX -> INB -> IN
MN_INB INB LX VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP_INB INB LX VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MN_IN IN INB VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP_IN IN INB VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
* feedback transmission gate IN -> LX (on while CLK high)
MN_TGF LX CLK IN VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP_TGF LX CLKB IN VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
*
* --- LC core (Fig. 2a): evaluates while CLK is high
* tail (M2) and thin input pair (M3 / M4)
MN_TAIL TAIL CLK VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MN_I1 NA IN TAIL VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MN_I2 NB INB TAIL VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
* TAIL floats while CLK is low: a thin MOS capacitor (gate on VDD) keeps the IN / INB
* edges from kicking it below VSS (thin-oxide Vgs stays inside 1.2 V + 10 %)
MN_TCAP TAIL VDD TAIL VSS sg13_lv_nmos m=1 w=700.00n l=700.00n ng=1
* thick cascodes, gate on VDD: keep the thin pair below ~VDD (IN high discharges OUTB)
MN_C1 OUTB VDD NA VSS sg13_hv_nmos m=1 w=1.00u l=450.00n ng=1
MN_C2 OUT VDD NB VSS sg13_hv_nmos m=1 w=1.00u l=450.00n ng=1
* cross-coupled pull-ups
MP_X1 OUT OUTB VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=400.00n ng=1
MP_X2 OUTB OUT VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=400.00n ng=1
* precharge (M11 / M14), gate VCTRL: on while CLK is low
MP_P1 OUT VCTRL VDDH VDDH sg13_hv_pmos m=1 w=1.00u l=600.00n ng=1
MP_P2 OUTB VCTRL VDDH VDDH sg13_hv_pmos m=1 w=1.00u l=600.00n ng=1
*
* --- VCTRL generator: ac coupling to CLK / CLKB (thick MOS capacitors, D=S on the clock)
MN_K1 CLK VCTRL CLK VSS sg13_hv_nmos m=1 w=2.00u l=2.00u ng=1
MN_K2 CLKB VCTRLB CLKB VSS sg13_hv_nmos m=1 w=600.00n l=600.00n ng=1
* cross-coupled restore switches (M9 / M10) to VBIAS
MP_R1 VCTRL VCTRLB VBIAS VDDH sg13_hv_pmos m=1 w=300.00n l=400.00n ng=1
MP_R2 VCTRLB VCTRL VBIAS VDDH sg13_hv_pmos m=1 w=300.00n l=400.00n ng=1
*
* --- leakage bias: thin nMOS at Vgs=0 (M1) under a thick cascode (M5), mirrored by M8
MN_REF NREF VSS VSS VSS sg13_lv_nmos m=1 w=1.00u l=130.00n ng=1
MN_RC VBIAS VDD NREF VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP_B VBIAS VBIAS VDDH VDDH sg13_hv_pmos m=1 w=1.00u l=600.00n ng=1
* VBIAS decoupling to VDDH (thick pMOS capacitor)
MP_DEC VDDH VBIAS VDDH VDDH sg13_hv_pmos m=1 w=2.00u l=2.00u ng=1
*
* --- SR latch (3.3 V NAND2 pair): holds while OUT and OUTB are both high
* Q = NAND(OUTB, QB)
MP_SA1 Q OUTB VDDH VDDH sg13_hv_pmos m=1 w=500.00n l=400.00n ng=1
MP_SA2 Q QB VDDH VDDH sg13_hv_pmos m=1 w=500.00n l=400.00n ng=1
MN_SA1 Q OUTB SA VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MN_SA2 SA QB VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
* QB = NAND(OUT, Q)
MP_SB1 QB OUT VDDH VDDH sg13_hv_pmos m=1 w=500.00n l=400.00n ng=1
MP_SB2 QB Q VDDH VDDH sg13_hv_pmos m=1 w=500.00n l=400.00n ng=1
MN_SB1 QB OUT SB VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MN_SB2 SB Q VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
.ENDS

.SUBCKT plx_fill_1 VDD VSS
* no devices: rails, taps and wells only
.ENDS

.SUBCKT plx_fill_2 VDD VSS
* no devices: rails, taps and wells only
.ENDS

.SUBCKT plx_fill_4 VDD VSS
* no devices: rails, taps and wells only
.ENDS

.SUBCKT plx_fill_8 VDD VSS
* no devices: rails, taps and wells only
.ENDS
