// Timed path where only the inverter works (tt_025C_0v20; recapo.liberty.path_timing picks the
// first chain whose cells are all usable in the corner's sample): six inv_1, a wire RC on each of
// the five stage-to-stage nets (the SPEF and the SPICE deck carry the same R and C).
module recapo_chain_inv6 (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4, n5;
  sky130_fd_sc_hd__inv_1 u1 (.A(a),  .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__inv_1 u4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__inv_1 u5 (.A(n4), .Y(n5));
  sky130_fd_sc_hd__inv_1 u6 (.A(n5), .Y(y));
endmodule
