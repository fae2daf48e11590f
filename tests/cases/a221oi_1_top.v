// Sign-off test netlist (written for Recapo): two sky130_fd_sc_hd__a221oi_1 in series between
// ports, so a timing path runs input -> u1 -> u2 -> output.
module a221oi_1_top (a1, a2, b1, b2, c1, d1, d2, e1, e2, y);
  input a1, a2, b1, b2, c1, d1, d2, e1, e2;
  output y;
  wire n1;
  sky130_fd_sc_hd__a221oi_1 u1 (.A1(a1), .A2(a2), .B1(b1), .B2(b2), .C1(c1), .Y(n1));
  sky130_fd_sc_hd__a221oi_1 u2 (.A1(d1), .A2(d2), .B1(e1), .B2(e2), .C1(n1), .Y(y));
endmodule
