// Self-checking testbench of the sinc3 decimator on the modulator model's bitstream.
`timescale 1ns / 1ps

module decimator_tb;

    localparam int  RATIO = 128;
    localparam int  TAPS = 3 * (RATIO - 1) + 1;
    localparam int  FULL_WORD = RATIO * RATIO * RATIO;
    localparam real PERIOD = 500.0;          // ns, 2 MHz
    localparam real BIT_DELAY = 40.0;        // ns, tr plus the level shifter
    localparam real SAMPLE_MARGIN = 200.0;   // ns, BS quiet before the falling edge
    localparam int  RESET_CLOCKS = 16;       // 8 us
    localparam int  WORDS = 64;              // per case
    localparam int  START_WORDS = 3;
    localparam int  CASES = 10;
    localparam int  CLOCK_LIMIT = CASES * (RESET_CLOCKS + WORDS * RATIO + 8) + 1000;

    // A word that appears on rising edge p holds the bits integrated up to edge p - 3,
    // because the second and third integrators and the output register each add a clock.
    localparam int LATENCY = 3;

    // The mean of the 61 DC words weighs the bits with a 7808-clock boxcar that has sinc2
    // ends. A second-order loop makes the bit error the second difference of its quantiser
    // error, so what is left of it in the mean is a few times 1 / (61 * 128^2), about
    // 0.0001 % of full scale, and white noise at the 72 dB SNDR target would add about
    // 0.001 % rms. The limit of 0.2 % therefore judges the scale and offset of the words
    // and leaves the accuracy of the model to the model's own rows.
    localparam real TOLERANCE = 0.002;

    // SOURCES
    localparam int MODEL = 0;
    localparam int ONES = 1;
    localparam int RANDOM = 2;

    logic clk = 1'b0;
    logic rstn = 1'b0;
    logic range_hi = 1'b0;
    real  iin = 0.0;
    logic model_bs, clkd;

    int   source = MODEL;
    logic pattern_bit = 1'b0;
    int   seed = 20240611;
    logic bs;

    logic [21:0] data;
    logic        valid;

    int failures = 0;
    int printed = 0;

    urbsigma_model model (
        .clk(clk), .rstn(rstn), .range_hi(range_hi), .iin(iin), .bs(model_bs), .clkd(clkd)
    );

    sinc3 dut (.clk(clkd), .rst_n(rstn), .bs(bs), .data(data), .valid(valid));

    assign bs = (source == MODEL) ? model_bs : pattern_bit;

    always #(PERIOD / 2.0) clk = ~clk;

    // PATTERN BITS
    // They move BIT_DELAY after the rising CLK edge, as BS does.
    always @(posedge clk) begin
        logic next;
        case (source)
            ONES:    next = 1'b1;
            RANDOM:  next = $random(seed);
            default: next = 1'b0;
        endcase
        pattern_bit <= #(BIT_DELAY) (rstn === 1'b1) ? next : 1'b0;
    end

    // FAILURES
    // Only the first 40 are printed, and every one is counted.
    task automatic fail(input string message);
        failures++;
        if (printed < 40) begin
            $display("fail %s", message);
            printed++;
        end
    endtask

    // REFERENCE KERNEL
    // Three boxcars of RATIO ones convolved in plain integers
    longint kernel[TAPS];
    initial begin
        longint twice[2 * RATIO - 1];
        foreach (twice[i]) twice[i] = 0;
        foreach (kernel[i]) kernel[i] = 0;
        for (int i = 0; i < RATIO; i++)
            for (int j = 0; j < RATIO; j++)
                twice[i + j] += 1;
        for (int i = 0; i < 2 * RATIO - 1; i++)
            for (int j = 0; j < RATIO; j++)
                kernel[i + j] += twice[i];
    end

    // OBSERVED BITS
    // The bit taken on each falling CLKD edge enters the history on the next rising edge.
    // The history is a ring, and observed(age) reads it, age 0 the newest. Reset clears
    // both, as it clears the decimator.
    localparam int DEPTH = TAPS + LATENCY;
    logic sampled;
    bit   history[DEPTH];
    int   newest;
    int   edges;
    realtime bs_changed = 0.0;

    function automatic bit observed(input int age);
        return history[(newest - age + DEPTH) % DEPTH];
    endfunction

    always @(bs) bs_changed = $realtime;

    always @(negedge clkd or negedge rstn) begin
        if (!rstn) begin
            sampled <= 1'b0;
        end else begin
            if (bs !== 1'b0 && bs !== 1'b1)
                fail($sformatf("bs is %b at %0t", bs, $realtime));
            if ($realtime - bs_changed < SAMPLE_MARGIN)
                fail($sformatf("bs moved %.1f ns before the falling edge at %0t",
                               $realtime - bs_changed, $realtime));
            sampled <= bs;
        end
    end

    always @(posedge clkd or negedge rstn) begin
        if (!rstn) begin
            foreach (history[i]) history[i] = 1'b0;
            newest = 0;
            edges = 0;
        end else begin
            newest = (newest + 1) % DEPTH;
            history[newest] = sampled;
            edges++;
        end
    end

    // OUTPUT CHECKS
    // Outputs are read on the falling CLKD edge, half a clock after they moved.
    string  label;
    int     words;
    int     last_word_edge;
    longint dc_sum;
    logic [21:0] held;

    always @(negedge clkd) begin
        if (rstn === 1'b1) begin
            if (valid === 1'b1) begin
                longint expected;
                expected = 0;
                for (int j = 0; j < TAPS; j++)
                    if (observed(LATENCY + j)) expected += kernel[j];
                words++;
                if (edges - last_word_edge != RATIO)
                    fail($sformatf("%s word %0d: valid after %0d clocks", label, words,
                                   edges - last_word_edge));
                if (data !== expected[21:0])
                    fail($sformatf("%s word %0d: data %0d, expected %0d", label, words, data,
                                   expected));
                if (words > START_WORDS)
                    dc_sum += data;
                last_word_edge = edges;
                held = data;
            end else begin
                if (valid !== 1'b0)
                    fail($sformatf("%s: valid is %b at %0t", label, valid, $realtime));
                if (edges - last_word_edge >= RATIO)
                    fail($sformatf("%s: no valid %0d clocks after word %0d", label,
                                   edges - last_word_edge, words));
                if (data !== held)
                    fail($sformatf("%s: data moved to %0d between strobes at %0t", label, data,
                                   $realtime));
            end
        end
    end

    // CASES
    task automatic run_case(input int bits, input logic high_range, input real level);
        real full_scale = high_range ? 50e-6 : 5e-6;
        real mean;

        // Reset is asserted between CLK edges and released on a falling CLK edge, so
        // the first rising edge comes half a period later.
        @(posedge clk);
        #(PERIOD / 5.0);
        rstn = 1'b0;
        source = bits;
        range_hi = high_range;
        iin = level * full_scale;
        case (bits)
            ONES:    label = "ones";
            RANDOM:  label = "random";
            default: label = $sformatf("range_hi=%0d level=%.2f", high_range, level);
        endcase
        words = 0;
        last_word_edge = 0;
        dc_sum = 0;
        held = '0;
        repeat (RESET_CLOCKS) @(negedge clk);
        if (data !== '0 || valid !== 1'b0)
            fail($sformatf("%s: data %0d valid %b in reset", label, data, valid));
        rstn = 1'b1;

        repeat (WORDS * RATIO + 2) @(negedge clk);
        if (words != WORDS)
            fail($sformatf("%s: %0d words, %0d expected", label, words, WORDS));

        if (bits == MODEL) begin
            mean = real'(dc_sum) / (WORDS - START_WORDS) / FULL_WORD;
            if (mean - level > TOLERANCE || level - mean > TOLERANCE)
                fail($sformatf("%s: mean word %.6f FS", label, mean));
            $display("case %s words=%0d mean=%.6f error_pct=%.3g", label, words, mean,
                     100.0 * (mean - level));
        end else begin
            $display("case %s words=%0d", label, words);
        end
    endtask

    initial begin
        run_case(ONES, 1'b0, 0.0);
        run_case(RANDOM, 1'b0, 0.0);
        for (int range = 0; range < 2; range++) begin
            run_case(MODEL, range[0], 0.1);
            run_case(MODEL, range[0], 0.37);
            run_case(MODEL, range[0], 0.5);
            run_case(MODEL, range[0], 0.9);
        end
        $display("failures = %0d", failures);
        $finish(0);
    end

    // CLOCK LIMIT
    initial begin
        repeat (CLOCK_LIMIT) @(posedge clk);
        $fatal(1, "clock limit of %0d reached", CLOCK_LIMIT);
    end

endmodule
