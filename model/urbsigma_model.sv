// Real-number model of the urbsigma modulator, every parameter read from block simulations.
`timescale 1ns / 1ps

module urbsigma_model (
    input  logic clk,       // CLK, 2 MHz
    input  logic rstn,      // low holds b = 0 and shorts C1 and C2
    input  logic range_hi,  // 0: 5 uA, 1: 50 uA full scale
    input  real  iin,       // Norton current of the source at IIN, A
    output logic bs,
    output logic clkd
);

    localparam int  TABLE = 64;
    localparam real STEP_NS = 50.0;  // integration step; between DAC edges the node currents move only slowly

    // PARAMETERS
    real vcm;
    real c1, a1, gs1, v1_min, v1_max;
    real r2, c2, a2, gs2, v2_min, v2_max;
    real i_dac1, i_dac2, i_s2_base;
    real q_pulse;
    real tr, bs_delay, clkd_delay;
    real offset, hysteresis;
    real noise_current[2], noise_ota1, noise_ota2, noise_band;
    integer seed;

    // MIRROR AND RESET TABLES
    // Static current into S1 (b = 0) and the signal charge Q of the input path, against the source
    // current, per range. Reset voltages of V1 and V2 against the source current, per range.
    real    mirror_in[2][TABLE], mirror_out[2][TABLE], mirror_charge[2][TABLE];
    integer mirror_count[2];
    real    reset_in[2][TABLE], reset_v1[2][TABLE], reset_v2[2][TABLE];
    integer reset_count[2];

    // STATE
    real    q1, q2;          // charge on C1 and C2, C (VS - V)
    real    v1, v2, vs1, vs2;
    real    input_charge;    // Q of the input path at the last update
    real    en1, en2, in_s1; // noise held over one clock
    real    last_ns;
    logic   b, b_next, b_pending;
    real    switch_ns;
    real    edge_ns, period;  // clock period, measured between rising edges
    integer range_now;

    // PARAMETER FILE
    task automatic fail(input string message);
        $display("model: %s", message);
        $fatal(1);
    endtask

    // Words of a line, counted here since $sscanf's count on a line shorter than its format
    // differs between simulators (Icarus gives the items read, Verilator -1). Blanks are
    // compared by their codes: Icarus split "hysteresis" at its t when a byte was compared
    // with the literal "\t".
    function automatic int word_count(input string line);
        int  words;
        bit  in_word;
        byte c;
        words = 0;
        in_word = 0;
        for (int k = 0; k < line.len(); k++) begin
            c = line[k];
            if (c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13) in_word = 0;
            else if (!in_word) begin
                in_word = 1;
                words++;
            end
        end
        return words;
    endfunction

    task automatic read_parameters();
        string  path, line;
        logic [8*32-1:0] key;
        integer file, count, index, seen;
        real    x0, x1, x2, x3;
        if (!$value$plusargs("params=%s", path)) fail("no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0) fail({"cannot open ", path});
        seen = 0;
        mirror_count[0] = 0;
        mirror_count[1] = 0;
        reset_count[0] = 0;
        reset_count[1] = 0;
        while ($fgets(line, file) != 0) begin
            if (line.substr(0, 0) == "#" || word_count(line) == 0) continue;
            if ($sscanf(line, "%s", key) != 1) fail({"no key: ", line});
            if (key == "mirror" || key == "reset") begin
                if (word_count(line) != 5 || $sscanf(line, "%s %f %f %f %f", key, x0, x1, x2, x3) != 5)
                    fail({"table line needs four numbers: ", line});
                index = int'(x0);
                if (index < 0 || index > 1) fail({"range must be 0 or 1: ", line});
                if (key == "mirror") begin
                    if (mirror_count[index] == TABLE) fail("mirror table too long");
                    mirror_in[index][mirror_count[index]]     = x1;
                    mirror_out[index][mirror_count[index]]    = x2;
                    mirror_charge[index][mirror_count[index]] = x3;
                    mirror_count[index]++;
                end else begin
                    if (reset_count[index] == TABLE) fail("reset table too long");
                    reset_in[index][reset_count[index]] = x1;
                    reset_v1[index][reset_count[index]] = x2;
                    reset_v2[index][reset_count[index]] = x3;
                    reset_count[index]++;
                end
                continue;
            end
            if (word_count(line) != 2 || $sscanf(line, "%s %f", key, x0) != 2)
                fail({"expected one value: ", line});
            seen++;
            case (key)
                "vcm":          vcm = x0;
                "c1":           c1 = x0;
                "a1":           a1 = x0;
                "gs1":          gs1 = x0;
                "v1_min":       v1_min = x0;
                "v1_max":       v1_max = x0;
                "r2":           r2 = x0;
                "c2":           c2 = x0;
                "a2":           a2 = x0;
                "gs2":          gs2 = x0;
                "v2_min":       v2_min = x0;
                "v2_max":       v2_max = x0;
                "i_dac1":       i_dac1 = x0;
                "i_dac2":       i_dac2 = x0;
                "i_s2_base":    i_s2_base = x0;
                "q_pulse":      q_pulse = x0;
                "tr":           tr = x0;
                "bs_delay":     bs_delay = x0;
                "clkd_delay":   clkd_delay = x0;
                "offset":       offset = x0;
                "hysteresis":   hysteresis = x0;
                "noise_low":    noise_current[0] = x0;
                "noise_high":   noise_current[1] = x0;
                "noise_ota1":   noise_ota1 = x0;
                "noise_ota2":   noise_ota2 = x0;
                "noise_band":   noise_band = x0;
                "seed":         seed = int'(x0);
                default:        fail($sformatf("unknown key %0s", key));
            endcase
        end
        $fclose(file);
        if (bs_delay < tr) fail("BS cannot change before the DACs");
        if (seen != 27) fail($sformatf("%0d of 27 scalar keys given, or one given twice", seen));
        for (int r = 0; r < 2; r++) begin
            if (mirror_count[r] < 2) fail("mirror table needs two points in each range");
            if (reset_count[r] < 1) fail("reset table needs a point in each range");
            for (int k = 1; k < mirror_count[r]; k++)
                if (mirror_in[r][k] <= mirror_in[r][k-1]) fail("mirror table must rise");
            for (int k = 1; k < reset_count[r]; k++)
                if (reset_in[r][k] <= reset_in[r][k-1]) fail("reset table must rise");
        end
    endtask

    // TABLE LOOK-UP
    // Linear between points and held at the ends, since inputs outside the table are overload.
    localparam int STATIC = 0, CHARGE = 1, RESET_V1 = 2, RESET_V2 = 3;

    function automatic real table_value(input integer which, input integer r, input integer k);
        case (which)
            STATIC:   return mirror_out[r][k];
            CHARGE:   return mirror_charge[r][k];
            RESET_V1: return reset_v1[r][k];
            default:  return reset_v2[r][k];
        endcase
    endfunction

    // The search starts from the segment found last time in the same table, since the input
    // moves little between steps. The tables rise, so the segment is the one a search from the
    // first point would find.
    integer segment[2];  // mirror table, reset table

    function automatic real table_input(input integer which, input integer k);
        return (which < RESET_V1) ? mirror_in[range_now][k] : reset_in[range_now][k];
    endfunction

    function automatic real lookup(input integer which, input real x);
        integer k, count, kind;
        real    x0, x1, t;
        count = (which < RESET_V1) ? mirror_count[range_now] : reset_count[range_now];
        kind = (which < RESET_V1) ? 0 : 1;
        // An unknown count (range not yet driven at time 0) leaves k at 0, as a search from the
        // first point would.
        if (segment[kind] >= 0 && segment[kind] < count) k = segment[kind];
        else k = 0;
        while (k > 0 && table_input(which, k) >= x) k--;
        while (k < count - 1 && table_input(which, k + 1) < x) k++;
        segment[kind] = k;
        if (count == 1) return table_value(which, range_now, 0);
        if (k == count - 1) k = count - 2;
        x0 = table_input(which, k);
        x1 = table_input(which, k + 1);
        t = (x - x0) / (x1 - x0);
        if (t < 0.0) t = 0.0;
        if (t > 1.0) t = 1.0;
        return table_value(which, range_now, k) +
               t * (table_value(which, range_now, k + 1) - table_value(which, range_now, k));
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // LOOP EQUATIONS
    // Each OTA holds its summing node at VCM + en - (V - VCM)/A, and C holds q = C (VS - V), so
    // V - VCM = (en - q/C) / (1 + 1/A). The nodes take the mirror, the DACs, the centring sink, R2
    // and their own conductance. Each output stops at its swing limit.
    task automatic settle_output(inout real v, inout real q, input real c, input real a,
                                input real en, input real v_min, input real v_max);
        v = vcm + (en - q / c) / (1.0 + 1.0 / a);
        if (v > v_max || v < v_min) begin
            v = (v > v_max) ? v_max : v_min;
            q = c * (en - (v - vcm) * (1.0 + 1.0 / a));
        end
    endtask

    task automatic settle_nodes();
        settle_output(v1, q1, c1, a1, en1, v1_min, v1_max);
        vs1 = vcm + en1 - (v1 - vcm) / a1;
        settle_output(v2, q2, c2, a2, en2, v2_min, v2_max);
        vs2 = vcm + en2 - (v2 - vcm) / a2;
    endtask

    function automatic real current_s1();
        return (b ? i_dac1 : 0.0) + lookup(STATIC, iin) + in_s1 - gs1 * (vs1 - vcm);
    endfunction

    function automatic real current_s2();
        return (v1 - vs2) / r2 + (b ? 0.0 : i_dac2) + i_s2_base - gs2 * (vs2 - vcm);
    endfunction

    // Integrates from the last update to now in steps of STEP_NS at most. V1 moves first and V2
    // takes the mean of V1 over the step.
    task automatic integrate(input real to_ns);
        real dt, v1_start, charge;
        while (last_ns < to_ns) begin
            dt = (to_ns - last_ns > STEP_NS) ? STEP_NS : to_ns - last_ns;
            v1_start = v1;
            q1 = q1 + current_s1() * dt * 1.0e-9;
            settle_nodes();
            v1 = (v1 + v1_start) / 2.0;
            q2 = q2 + current_s2() * dt * 1.0e-9;
            settle_nodes();
            last_ns = last_ns + dt;
        end
        charge = lookup(CHARGE, iin);
        q1 = q1 + charge - input_charge;
        input_charge = charge;
        settle_nodes();
    endtask

    task automatic hold_reset();
        range_now = range_hi ? 1 : 0;
        v1 = lookup(RESET_V1, iin);
        v2 = lookup(RESET_V2, iin);
        q1 = c1 * (en1 - (v1 - vcm) * (1.0 + 1.0 / a1));
        q2 = c2 * (en2 - (v2 - vcm) * (1.0 + 1.0 / a2));
        input_charge = lookup(CHARGE, iin);
        settle_nodes();
        b = 1'b0;
        b_pending = 1'b0;
    endtask

    // TIME BASE
    initial begin
        read_parameters();
        segment[0] = 0;
        segment[1] = 0;
        en1 = 0.0;
        en2 = 0.0;
        in_s1 = 0.0;
        last_ns = 0.0;
        switch_ns = -1.0;
        edge_ns = -1.0;
        period = 0.0;
        hold_reset();
        forever begin
            #(STEP_NS);
            if (!rstn) begin
                last_ns = $realtime;
                hold_reset();
            end else begin
                if (b_pending && switch_ns <= $realtime) begin
                    integrate(switch_ns);
                    apply_switch();
                end
                integrate($realtime);
            end
        end
    end

    // Each DAC1 pulse carries q_pulse beyond its ideal charge, half at each edge.
    task automatic apply_switch();
        if (b != b_next) q1 = q1 + q_pulse / 2.0;
        b = b_next;
        b_pending = 1'b0;
        settle_nodes();
    endtask

    // QUANTISER
    // V2 is compared at the rising edge, and the DACs follow tr later. The threshold moves by half
    // the hysteresis towards the side that the last decision came from. Noise samples are drawn
    // once a clock, white with the in-band power that .noise gave.
    always @(posedge clk) begin
        if (edge_ns >= 0.0) period = ($realtime - edge_ns) * 1.0e-9;
        edge_ns = $realtime;
        if (rstn) begin
            if (b_pending && switch_ns <= $realtime) begin
                integrate(switch_ns);
                apply_switch();
            end
            integrate($realtime);
            b_next = (v2 < vcm + offset + (b ? hysteresis / 2.0 : -hysteresis / 2.0));
            b_pending = 1'b1;
            switch_ns = $realtime + tr * 1.0e9;
            if (period > 0.0) begin
                en1 = noise_ota1 * gaussian() / $sqrt(2.0 * period * noise_band);
                en2 = noise_ota2 * gaussian() / $sqrt(2.0 * period * noise_band);
                in_s1 = noise_current[range_now] * gaussian() / $sqrt(2.0 * period * noise_band);
            end
        end
    end

    // OUTPUTS
    always @(b) bs <= #(bs_delay * 1.0e9 - tr * 1.0e9) b;
    // CLKD can cross its mid-level a little before CLK crosses its own (VDDD against VDDA), and a
    // delay cannot be negative, so such a lead is taken as zero.
    always @(clk) clkd <= #((clkd_delay > 0.0 ? clkd_delay : 0.0) * 1.0e9) clk;

endmodule
