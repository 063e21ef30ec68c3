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
