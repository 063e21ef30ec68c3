// A 1.2 V shift chain of kit flops (from synthesis) feeding four plexbit plx_lblc level
// converters, which write a 2 x 2 array of 3.3 V plx_cfg_dice_hv configuration bits:
// two frames (a frame: the bits one word line writes) of two bits. u_lblc_bl<i> drives
// bit-line pair i (Q -> BL, QB -> BLB) of both frames, u_lblc_wl<f> frame f's word line
// (two DICE WL pins are 18 fF: a third would pass plx_lblc's 25 fF max_capacitance).
// The bit-line lblcs take the falling clock edge, the word-line lblcs the rising one: a bit
// line never changes on the edge where a word line falls (the latch's hold), it is set half
// a period before (its setup), and what a transparent DICE passes on from it reaches the
// outputs half a period before the next rising edge. The DICE's Q/QB go straight to the
// block outputs.
module plx_demo (
  input  wire       clk,
  input  wire       din,
  output wire [3:0] q,    // q[2f + i]: frame f, bit i
  output wire [3:0] qb
);
  reg [7:0] chain;
  always @(posedge clk) chain <= {chain[6:0], din};

  wire [1:0] bl, blb;     // bit-line pairs, shared by the frames
  wire [1:0] wl, wl_b;    // word lines, one per frame (wl_b: the lblcs' unused QB)

  plx_lblc u_lblc_bl0 (.CLK(~clk), .D(chain[1]), .Q(bl[0]), .QB(blb[0]));
  plx_lblc u_lblc_bl1 (.CLK(~clk), .D(chain[3]), .Q(bl[1]), .QB(blb[1]));
  plx_lblc u_lblc_wl0 (.CLK(clk),  .D(chain[5]), .Q(wl[0]), .QB(wl_b[0]));
  plx_lblc u_lblc_wl1 (.CLK(clk),  .D(chain[7]), .Q(wl[1]), .QB(wl_b[1]));

  plx_cfg_dice_hv u_dice_f0_b0 (.BL(bl[0]), .BLB(blb[0]), .WL(wl[0]), .Q(q[0]), .QB(qb[0]));
  plx_cfg_dice_hv u_dice_f0_b1 (.BL(bl[1]), .BLB(blb[1]), .WL(wl[0]), .Q(q[1]), .QB(qb[1]));
  plx_cfg_dice_hv u_dice_f1_b0 (.BL(bl[0]), .BLB(blb[0]), .WL(wl[1]), .Q(q[2]), .QB(qb[2]));
  plx_cfg_dice_hv u_dice_f1_b1 (.BL(bl[1]), .BLB(blb[1]), .WL(wl[1]), .Q(q[3]), .QB(qb[3]));
endmodule
