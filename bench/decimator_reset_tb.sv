// Reset test of the sinc3 decimator, counting unknown output bits after reset.
`timescale 1ns / 1ps

module decimator_reset_tb;

    localparam real PERIOD = 500.0;      // ns, 2 MHz
    localparam real BIT_DELAY = 40.0;    // ns
    localparam int  RESET_CLOCKS = 16;
    localparam int  RUN_CLOCKS = 5 * 128 + 16;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic        bs = 1'bx;
    logic [21:0] data;
    logic        valid;

    bit   running = 1'b0;
    bit   random_in_reset = 1'b0;
    int   seed = 20240611;
    int   unknowns = 0;
    int   checks = 0;
    int   printed = 0;

    sinc3 dut (.clk(clk), .rst_n(rst_n), .bs(bs), .data(data), .valid(valid));

    // CLOCK AND BITS
    // The clock stays unknown until the first reset is asserted. Bits move BIT_DELAY
    // after each rising edge, and are unknown or random while reset is asserted.
    initial begin
        wait (running);
        clk = 1'b0;
        forever #(PERIOD / 2.0) clk = ~clk;
    end

    always @(posedge clk) begin
        logic next;
        next = $random(seed);
        if (rst_n !== 1'b1 && !random_in_reset)
            next = 1'bx;
        bs <= #(BIT_DELAY) next;
    end

    // CHECK
    task automatic check(input string when);
        int count = 0;
        for (int i = 0; i < 22; i++)
            if (data[i] !== 1'b0 && data[i] !== 1'b1) count++;
        if (valid !== 1'b0 && valid !== 1'b1) count++;
        checks++;
        unknowns += count;
        if (count > 0 && printed < 20) begin
            $display("unknown %s: data %b valid %b", when, data, valid);
            printed++;
        end
    endtask

    task automatic run_after_release(input string name);
        for (int clock = 1; clock <= RUN_CLOCKS; clock++) begin
            @(negedge clk);
            check($sformatf("%s, clock %0d after release", name, clock));
        end
    endtask

    initial begin
        // POWER-UP WITH UNKNOWN INPUTS
        #(PERIOD);
        rst_n = 1'b0;
        #(PERIOD / 10.0);
        check("power-up reset, clock unknown");
        running = 1'b1;
        repeat (RESET_CLOCKS) begin
            @(negedge clk);
            check("power-up reset, bits unknown");
        end

        // Release in the low half of the clock, so the first edge after it is a rising
        // edge that integrates whatever the falling-edge sample held during reset.
        #(PERIOD / 4.0);
        bs = $random(seed);
        rst_n = 1'b1;
        check("power-up release");
        run_after_release("power-up");

        // RESET WHILE RUNNING
        // Asserted in the high half of the clock, in the middle of a word, with random bits.
        @(posedge clk);
        #(PERIOD / 8.0);
        random_in_reset = 1'b1;
        rst_n = 1'b0;
        #1;
        check("reset while running");
        repeat (RESET_CLOCKS) begin
            @(negedge clk);
            check("reset while running, bits random");
        end
        #(PERIOD / 4.0);
        rst_n = 1'b1;
        check("second release");
        run_after_release("second run");

        $display("checked %0d times", checks);
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
