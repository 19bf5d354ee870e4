// Testbench that runs the urbsigma model as the transistor benches run the circuit.
`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD_NS = 500.0;
    localparam real INPUT_STEP_NS = 50.0;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    logic rstn = 1'b0;
    logic range_hi;
    real  iin = 0.0;
    wire  bs, clkd;

    urbsigma_model dut (.clk(clk), .rstn(rstn), .range_hi(range_hi), .iin(iin), .bs(bs), .clkd(clkd));

    // SETTINGS
    // +range, +release_ns (RSTN rises), +first_ns (first rising CLK edge after it), then either
    // +level (DC, fraction of full scale) or +tone_hz and +amplitude about +mean. +skip clocks are
    // left out, +count bits are written to +out.
    integer range_setting, skip, count, file;
    real    release_ns, first_ns, level, tone_hz, amplitude, mean, fullscale;
    string  out;
    bit     tone;

    initial begin
        if (!$value$plusargs("range=%d", range_setting)) $fatal(1, "tb: no +range");
        if (!$value$plusargs("release_ns=%f", release_ns)) $fatal(1, "tb: no +release_ns");
        if (!$value$plusargs("first_ns=%f", first_ns)) $fatal(1, "tb: no +first_ns");
        if (!$value$plusargs("skip=%d", skip)) $fatal(1, "tb: no +skip");
        if (!$value$plusargs("count=%d", count)) $fatal(1, "tb: no +count");
        if (!$value$plusargs("out=%s", out)) $fatal(1, "tb: no +out");
        tone = $value$plusargs("tone_hz=%f", tone_hz);
        if (tone) begin
            if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "tb: no +amplitude");
            if (!$value$plusargs("mean=%f", mean)) $fatal(1, "tb: no +mean");
        end else if (!$value$plusargs("level=%f", level)) begin
            $fatal(1, "tb: neither +level nor +tone_hz");
        end
        if (first_ns <= release_ns) $fatal(1, "tb: the first clock must follow the release");
        range_hi = (range_setting != 0);
        fullscale = 5.0e-6 * (range_hi ? 10.0 : 1.0);
    end

    // CLOCK AND RESET
    // Edges run from a whole number of periods before the first one, as in the transistor bench.
    initial begin
        #1;
        #(first_ns - PERIOD_NS * $floor(first_ns / PERIOD_NS));
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2.0);
            clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    initial begin
        #1;
        #(release_ns - 1.0);
        rstn = 1'b1;
    end

    // INPUT
    initial begin
        #1;
        forever begin
            if (tone)
                iin = fullscale * (mean + amplitude * $sin(2.0 * PI * tone_hz * ($realtime - first_ns) * 1.0e-9));
            else
                iin = fullscale * level;
            #(INPUT_STEP_NS);
        end
    end

    // BITS AT THE FALLING EDGES
    // BS is read 1 ns after each falling edge, as in the transistor bench.
    initial begin
        #1;
        file = $fopen(out, "w");
        if (file == 0) $fatal(1, "tb: cannot open the output file");
        #(first_ns - 1.0 + (skip + 0.5) * PERIOD_NS + 1.0);
        for (int k = 0; k < count; k++) begin
            $fwrite(file, "%0d", bs);
            if (k % 64 == 63) $fwrite(file, "\n");
            #(PERIOD_NS);
        end
        $fwrite(file, "\nend\n");
        $fclose(file);
        $finish;
    end

endmodule
