// Hogenauer sinc3 decimator by 128 for the urbsigma bitstream.

module sinc3 #(
    parameter int WIDTH = 22,   // 1 + 3 log2(128)
    parameter int LOG2R = 7     // decimation by 128
) (
    input  logic             clk,    // CLKD, 2 MHz
    input  logic             rst_n,  // asynchronous, active low
    input  logic             bs,     // bitstream, 1 while DAC1 feeds S1
    output logic [WIDTH-1:0] data,   // unsigned, 0 to 2^21
    output logic             valid   // one-clock strobe with each new word
);

    // INPUT SAMPLE
    // BS changes tr after the rising CLK edge and CLKD leaves the IP beside it, so it is taken on
    // the falling edge, half a period after it last moved.
    logic bs_q;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) bs_q <= 1'b0;
        else        bs_q <= bs;
    end

    // INTEGRATORS
    // The sums wrap modulo 2^22 and the combs undo the wrap, so every word is exact: all zeros
    // give 0 and all ones give 128^3 = 2^21.
    logic [WIDTH-1:0] int1, int2, int3;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            int1 <= '0;
            int2 <= '0;
            int3 <= '0;
        end else begin
            int1 <= int1 + {{(WIDTH-1){1'b0}}, bs_q};
            int2 <= int2 + int1;
            int3 <= int3 + int2;
        end
    end

    // DECIMATION COUNTER
    logic [LOG2R-1:0] count;
    logic             take;
    assign take = (count == '1);
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else        count <= count + 1'b1;
    end

    // COMBS, ONCE EVERY 128 CLOCKS
    // Each comb subtracts its own input of one output period earlier (differential delay 1).
    logic [WIDTH-1:0] dly1, dly2, dly3;
    logic [WIDTH-1:0] comb1, comb2, comb3;
    assign comb1 = int3 - dly1;
    assign comb2 = comb1 - dly2;
    assign comb3 = comb2 - dly3;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dly1  <= '0;
            dly2  <= '0;
            dly3  <= '0;
            data  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= take;
            if (take) begin
                dly1 <= int3;
                dly2 <= comb1;
                dly3 <= comb2;
                data <= comb3;
            end
        end
    end

endmodule
