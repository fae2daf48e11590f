// Yosys mapping case (issue 5): a 4-bit adder, a 2:1 mux and an and-or-invert term, written as
// behaviour so that abc chooses the library cells. Inputs we wrote; not taken from elsewhere.
module recapo_map_top (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    input        s,
    input        d0,
    input        d1,
    input        p, q, r, t, u,
    output [3:0] sum,
    output       cout,
    output       ymux,
    output       yao
);
    assign {cout, sum} = a + b + cin;
    assign ymux = s ? d1 : d0;
    assign yao = ~((p & q) | (r & t) | u);
endmodule
