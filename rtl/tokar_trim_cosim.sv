`timescale 10ns / 10ns

// the shim reports an error whenever ngspice steps back by more than one tick
// after the logic has advanced; a 10 ns tick absorbs the sub-nanosecond steps
// back of rejected analog timesteps and is far below the 1 us clock

// din = {cmp_out, start, rst_n, clk}, dout = {done, cmp_clk, trim[4:0]}
// The ivlng shim maps the first node of a d_cosim vector to the msb, so the
// node lists in the deck follow these concatenations from left to right.
module tokar_trim_cosim #(
    parameter int SETTLE = 16
) (
    input  wire [3:0] din,
    output wire [6:0] dout
);

    tokar_trim #(
        .SETTLE(SETTLE)
    ) trim_logic (
        .clk(din[0]),
        .rst_n(din[1]),
        .start(din[2]),
        .cmp_out(din[3]),
        .trim(dout[4:0]),
        .cmp_clk(dout[5]),
        .done(dout[6])
    );

endmodule
