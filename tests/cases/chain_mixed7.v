// Timed path at the corners where every cell works (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95):
// seven stages through six kinds of cell, a wire RC on each of the six stage-to-stage nets
// (SPEF and the SPICE deck of recapo.liberty.path_timing carry the same R and C). Every side input
// is a constant (OpenSTA propagates 1'b0/1'b1 without a warning; the deck ties them to the rails).
// Each stage runs one unate arc; non_unate arcs (mux2i_2 S->Y, fa_1 A->SUM) are avoided because
// STA would add the other sense's delay. Side states: the Liberty table is the worst (max) over
// the arc's sensitising states, so each multi-state arc is held in its slowest state, measured
// by recapo.liberty.path_timing's side-state survey (the chain deck once per state of the stage,
// slowest = largest sum of the stage's two edge delays; tests/test_path.py checks it at tt):
//   u3 a221oi_1 A1->Y   A2=1 B1=1 B2=0 C1=0 (of B1B2 00/01/10: one B pull-up device and the B
//                       stack node hung on Y; slowest for Y rise by far, within 2 % for Y fall)
//   u5 mux2i_2  A0->Y   S=0 A1=1 (A1=1 slows Y rise by ~10 %, A1=0 slows Y fall by ~10 %: the
//                       table takes the max of each, so one edge of this stage is pessimistic)
//   u6 fa_1     A->COUT B=0 CIN=1 (slower on both edges, by ~1 %)
module recapo_chain_mixed7 (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4, n5, n6;
  sky130_fd_sc_hd__inv_1    u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__nand2_1  u2 (.A(n1), .B(1'b1), .Y(n2));
  sky130_fd_sc_hd__a221oi_1 u3 (.A1(n2), .A2(1'b1), .B1(1'b1), .B2(1'b0), .C1(1'b0), .Y(n3));
  sky130_fd_sc_hd__nor3_4   u4 (.A(n3), .B(1'b0), .C(1'b0), .Y(n4));
  sky130_fd_sc_hd__mux2i_2  u5 (.A0(n4), .A1(1'b1), .S(1'b0), .Y(n5));
  sky130_fd_sc_hd__fa_1     u6 (.A(n5), .B(1'b0), .CIN(1'b1), .COUT(n6), .SUM());
  sky130_fd_sc_hd__clkbuf_8 u7 (.A(n6), .X(y));
endmodule
