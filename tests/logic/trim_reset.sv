`timescale 1ns / 1ps

module trim_reset;

    localparam real HALF_PERIOD = 500.0;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       cmp_out;
    logic [4:0] trim;
    logic       cmp_clk;
    logic       done;

    logic       checking = 1'b0;
    logic [6:0] unknown = '0;
    int         count;

    tokar_trim dut (.*);

    wire [6:0] outputs = {done, cmp_clk, trim};
    string     names [7] = '{"trim[0]", "trim[1]", "trim[2]", "trim[3]", "trim[4]", "cmp_clk", "done"};

    // comparator with its threshold between codes 19 and 20
    always @(posedge cmp_clk)
        cmp_out <= #50 (trim > 5'd19);

    // every output on both clock edges, from just after reset is asserted
    always @(clk)
        if (checking)
            #1 for (int i = 0; i < 7; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;

    initial begin
        // unknown inputs, clock too
        {clk, rst_n, start, cmp_out} = 'x;
        #2000;

        // clocked with the other inputs still unknown, so the flip-flops load x
        repeat (10) #HALF_PERIOD clk = (clk === 1'b1) ? 1'b0 : 1'b1;
        fork
            forever #HALF_PERIOD clk = ~clk;
        join_none

        // reset with unknown start and cmp_out
        rst_n = 1'b0;
        #10 checking = 1'b1;
        #3000;

        // known inputs, then release between clock edges
        start = 1'b0;
        cmp_out = 1'b0;
        #2000;
        @(negedge clk) rst_n = 1'b1;

        // one whole search after the release
        repeat (3) @(posedge clk);
        #100 start = 1'b1;
        repeat (2) @(posedge clk);
        #100 start = 1'b0;
        repeat (100) @(posedge clk);
        #10;

        for (int i = 0; i < 7; i++)
            if (unknown[i])
                $display("unknown: %s", names[i]);
        count = $countones(unknown);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
