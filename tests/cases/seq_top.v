// Sequential sign-off case (issue 7, recapo.liberty.seq_signoff): a 4-bit register with enable, a
// 4-bit latch and a tri-state output, written as behaviour so that Yosys chooses the cells
// (dfflibmap: the flop and the latch; iopadmap: the tri-state buffer; abc: the rest).
// The latch is transparent while clk is high: its enable is the clock, so that OpenSTA has a clock
// on every register and latch pin, and the register feeds it (a path that borrows time).
// Inputs we wrote; not taken from elsewhere.
module recapo_seq_top (
    input            clk,
    input            en,
    input      [3:0] d,
    input            oe,
    output reg [3:0] q,
    output reg [3:0] l,
    output           y
);
    always @(posedge clk)
        if (en) q <= d;

    always @*
        if (clk) l = q;

    assign y = oe ? l[0] : 1'bz;
endmodule
