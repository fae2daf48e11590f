// Timed path at the corners whose written library holds the six combinational kinds below but not
// fa_1 (left out while its schematic pin caps miss the kit median, docs/GATES.md):
// chain_mixed7 without its fa_1 stage, six stages through six kinds of cell, a wire RC on each of
// the five stage-to-stage nets (SPEF and the SPICE deck of recapo.liberty.path_timing carry the
// same R and C). recapo.liberty.path_timing times the first chain whose cells are all usable, so
// chain_mixed7 comes back by itself where fa_1 is written. Side states as in chain_mixed7 (its
// comment gives the survey that chose them):
//   u3 a221oi_1 A1->Y   A2=1 B1=1 B2=0 C1=0
//   u5 mux2i_2  A0->Y   S=0 A1=1
module recapo_chain_mixed6 (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4, n5;
  sky130_fd_sc_hd__inv_1    u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__nand2_1  u2 (.A(n1), .B(1'b1), .Y(n2));
  sky130_fd_sc_hd__a221oi_1 u3 (.A1(n2), .A2(1'b1), .B1(1'b1), .B2(1'b0), .C1(1'b0), .Y(n3));
  sky130_fd_sc_hd__nor3_4   u4 (.A(n3), .B(1'b0), .C(1'b0), .Y(n4));
  sky130_fd_sc_hd__mux2i_2  u5 (.A0(n4), .A1(1'b1), .S(1'b0), .Y(n5));
  sky130_fd_sc_hd__clkbuf_8 u6 (.A(n5), .X(y));
endmodule
