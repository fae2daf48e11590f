// OpenSTA case at corners where only the inverter works (tt_025C_0v20): four inv_1 in a chain.
module recapo_inv_chain (input a, output y);
    wire n1, n2, n3;
    sky130_fd_sc_hd__inv_1 u1 (.A(a),  .Y(n1));
    sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2));
    sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(n3));
    sky130_fd_sc_hd__inv_1 u4 (.A(n3), .Y(y));
endmodule
