// ----------------------------------------------------------------------------
// atvorn_block.v : adder, sum parity and comparator datapath
// ----------------------------------------------------------------------------
module atvorn_block (
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       carry_in,
    output wire [7:0] sum,
    output wire       carry_out,
    output wire       parity,
    output wire       less,
    output wire       equal
);

    // ---- adder ----
    assign {carry_out, sum} = a + b + carry_in;

    // ---- parity of the nine result bits ----
    assign parity = ^{carry_out, sum};

    // ---- unsigned comparison of the operands ----
    assign less  = a < b;
    assign equal = a == b;

endmodule
