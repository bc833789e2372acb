module tokar_trim #(
    parameter int SETTLE = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp_out,
    output logic [4:0] trim,
    output logic       cmp_clk,
    output logic       done
);

    localparam int COUNT_WIDTH = (SETTLE > 1) ? $clog2(SETTLE) : 1;

    logic                   busy;
    logic                   strobe;
    logic                   start_last;
    logic [4:0]             mask;
    logic [COUNT_WIDTH-1:0] count;

    // start edge
    // Resets to 1, so a start already high when reset is released is no edge and
    // the tester must raise it again.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_last <= 1'b1;
        else
            start_last <= start;
    end

    // search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy   <= 1'b0;
            strobe <= 1'b0;
            mask   <= '0;
            count  <= '0;
            trim   <= '0;
            done   <= 1'b0;
        end else if (!busy) begin
            if (start && !start_last) begin
                busy  <= 1'b1;
                done  <= 1'b0;
                mask  <= 5'b10000;
                trim  <= 5'b10000;
                count <= '0;
            end
        end else if (!strobe) begin
            count <= count + 1'b1;
            if (count == COUNT_WIDTH'(SETTLE - 1))
                strobe <= 1'b1;
        end else begin
            // decide this bit and try the next one on the same edge
            strobe <= 1'b0;
            count  <= '0;
            mask   <= mask >> 1;
            trim   <= (cmp_out ? (trim & ~mask) : trim) | (mask >> 1);
            if (mask[0]) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end
    end

    // comparator strobe
    // Launched on the falling edge, so the comparator decides half a clock
    // away from the rising edge on which every other flip-flop switches.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_clk <= 1'b0;
        else
            cmp_clk <= strobe;
    end

endmodule
