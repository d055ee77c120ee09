// Self-checking testbench of the trim search in elmtx_ctl against a reference model.

`timescale 1ns / 1ps

module lotrim_tb;

    localparam real HALF_PERIOD = 15.625;

    // Edges after EN rises, counted from the first edge that sees it high.
    localparam int SETTLE_EDGE = 3;                        // TRIM rises
    localparam int FIRST_DECISION = SETTLE_EDGE + 32;
    localparam int DECISION_CYCLES = 17;
    localparam int WAKE_EDGE = FIRST_DECISION + 12 * DECISION_CYCLES;
    localparam int DONE_EDGE = WAKE_EDGE + 16;

    localparam logic [6:0] TOP_SETTING = 7'b111_00_11;
    localparam int SHOWN_FAILURES = 40;

    logic       clock = 0;
    logic       reset_n;
    logic       enable = 0;
    logic       load = 0;
    logic [3:0] gain = 0;
    logic [3:0] di_in = 0;
    logic [3:0] dq_in = 0;
    logic       cmp;
    logic [3:0] di, dq;
    logic [2:0] mw;
    logic [1:0] rl, dt;
    logic       loen, trim, hip, hin, hqp, hqn, az, latch, done;
    logic [5:0] ti, tq;
    logic [2:0] reference_mw;
    logic [1:0] reference_rl, reference_dt;

    int checks = 0;
    int failures = 0;
    int case_failures = 0;
    int stimulus_seed = 11;

    elmtx_ctl dut (
        .CK(clock), .RESET_N(reset_n), .EN(enable), .LOAD(load), .GAIN(gain),
        .DI_IN(di_in), .DQ_IN(dq_in), .CMP(cmp),
        .DI(di), .DQ(dq), .MW(mw), .RL(rl), .DT(dt), .LOEN(loen), .TRIM(trim),
        .HIP(hip), .HIN(hin), .HQP(hqp), .HQN(hqn), .AZ(az), .LATCH(latch),
        .TI(ti), .TQ(tq), .DONE(done)
    );

    // The setting that must reach the pins outside the search. txctl has its own bench.
    txctl reference_gain (
        .CK(clock), .RESET_N(reset_n), .LOAD(load), .GAIN(gain),
        .MW(reference_mw), .RL(reference_rl), .DT(reference_dt)
    );

    always #HALF_PERIOD clock = ~clock;

    // BEHAVIOURAL COMPARATOR
    // Currents are in trim LSB at the mirror input, and MOP - MON is taken as their negative, since
    // more current on MOP pulls it down. The comparator samples MOP - MON when AZ falls and again
    // when LATCH rises, each time with its own offset and a noise sample, and gives 1 when the
    // first sample is the higher. The load offset, the held path and its own offset cancel in the
    // difference, and so does the code step if code 8 and code 7 fall in the right states.
    real offset_i, offset_q;       // path offsets
    real comparator_offset = 5.0;
    real load_offset = -8.0;
    real ripple_lsb = 2.0;         // left at the sample by one DAC code step
    real noise_lsb;                // rms a sample
    real metastable_lsb = 0.02;    // band about the threshold
    real resolve_ns = 2.0;
    real metastable_ns = 24.0;     // then a random value
    int  noise_seed;
    int  metastable_seed;
    int  metastable_count;
    real level;                    // MOP - MON in the current cycle
    real first_sample;
    logic out = 0;

    assign cmp = out;

    function automatic real trim_value(input logic [5:0] code);
        if ($isunknown(code))
            return 0.0;
        return code[5] ? -1.0 * code[4:0] - 0.5 : 1.0 * code[4:0] + 0.5;
    endfunction

    function automatic real polarity(input logic p_on_mop, input logic n_on_mop);
        if (p_on_mop === 1'b1 && n_on_mop === 1'b0)
            return 1.0;
        if (p_on_mop === 1'b0 && n_on_mop === 1'b1)
            return -1.0;
        return 0.0;
    endfunction

    function automatic real path_current(input real offset, input logic [5:0] code,
                                         input logic [3:0] dac);
        real ripple = $isunknown(dac) ? 0.0 : ripple_lsb * (dac - 7.5);
        return offset + trim_value(code) + ripple;
    endfunction

    // The Q quad's P side reaches MOP with HQN high.
    always @(negedge clock)
        level = load_offset - polarity(hip, hin) * path_current(offset_i, ti, di)
                            - polarity(hqn, hqp) * path_current(offset_q, tq, dq);

    function automatic real noise();
        return noise_lsb * $dist_normal(noise_seed, 0, 1_000_000) / 1.0e6;
    endfunction

    always @(negedge az)
        if (trim)
            first_sample = level + comparator_offset + noise();

    always @(posedge latch) begin
        real difference;
        difference = first_sample - (level + comparator_offset + noise());
        if (trim) begin
            out = 1'bx;
            if (difference < metastable_lsb && difference > -metastable_lsb) begin
                metastable_count++;
                #(metastable_ns);
                if (trim)
                    out = $dist_uniform(metastable_seed, 0, 1);
            end else begin
                #(resolve_ns);
                if (trim)
                    out = difference > 0.0;
            end
        end
    end

    always @(negedge trim)
        out = 1'b0;

    // REFERENCE MODEL
    // The search as the conventions give it, fed with the decisions that the comparator gave.
    int   edges = 0;
    logic model_negative [2];
    int   model_magnitude [2];
    logic [5:0] model_keep [2];

    function automatic logic [5:0] found(input int path);
        return {model_negative[path], 5'(model_magnitude[path])};
    endfunction

    // Code on trial in a decision (0 is the sign, 1 to 5 magnitude bits 4 to 0).
    // the level one LSB below, which state B holds
    function automatic logic [5:0] below(input logic [5:0] code);
        if (code[4:0] == 5'd0)
            return {!code[5], 5'd0};
        return {code[5], code[4:0] - 5'd1};
    endfunction

    function automatic logic [5:0] on_trial(input int path, input int position);
        if (position == 0)
            return 6'd0;
        return {model_negative[path], 5'(model_magnitude[path] | (1 << (5 - position)))};
    endfunction

    task automatic model_clear();
        for (int path = 0; path < 2; path++) begin
            model_negative[path] = 0;
            model_magnitude[path] = 0;
        end
    endtask

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    always @(posedge clock) begin
        if (reset_n === 1'b1 && enable === 1'b1) begin
            if (edges >= FIRST_DECISION && edges < WAKE_EDGE
                    && (edges - FIRST_DECISION) % DECISION_CYCLES == DECISION_CYCLES - 1) begin
                int decision, path, position;
                decision = (edges - FIRST_DECISION) / DECISION_CYCLES;
                path = decision / 6;
                position = decision % 6;
                checks++;
                if ($isunknown(cmp))
                    fail($sformatf("CMP unknown when decision %0d is read", decision + 1));
                if (position == 0)
                    model_negative[path] = !cmp;
                else if (cmp == !model_negative[path])
                    model_magnitude[path] += 1 << (5 - position);
                if (decision == 11)
                    for (int index = 0; index < 2; index++)
                        model_keep[index] = found(index);
            end
            edges++;
        end
    end

    always @(negedge enable or negedge reset_n) begin
        edges = 0;
        model_clear();
    end

    always @(negedge reset_n)
        for (int path = 0; path < 2; path++)
            model_keep[path] = 6'd0;

    // PIN CHECKS
    task automatic expect_bits(input string step, input string pin, input logic [7:0] got,
                               input logic [7:0] want);
        checks++;
        if (got !== want)
            fail($sformatf("%s, edge %0d: %s is %b, the model gives %b", step, edges, pin, got, want));
    endtask

    task automatic check_pins(input string step);
        logic       want_trim, want_loen, want_done, want_az, want_latch, low;
        logic [3:0] want_hold, want_di, want_dq;
        logic [5:0] want_ti, want_tq;
        logic [6:0] want_setting;
        int         cycle, decision, path, position;

        want_trim = 0;
        want_loen = 0;
        want_done = 0;
        want_az = 0;
        want_latch = 0;
        want_hold = 4'b0000;
        want_di = di_in;
        want_dq = dq_in;
        want_setting = {reference_mw, reference_rl, reference_dt};
        want_ti = model_keep[0];
        want_tq = model_keep[1];

        if (reset_n !== 1'b1 || enable !== 1'b1 || edges < SETTLE_EDGE) begin
            // standby and the synchroniser's latency
        end else if (edges < FIRST_DECISION) begin
            want_trim = 1;
            want_hold = 4'b10_10;
            want_di = 8;
            want_dq = 8;
            want_setting = TOP_SETTING;
            want_ti = 0;
            want_tq = 0;
        end else if (edges < WAKE_EDGE) begin
            cycle = (edges - FIRST_DECISION) % DECISION_CYCLES;
            decision = (edges - FIRST_DECISION) / DECISION_CYCLES;
            path = decision / 6;
            position = decision % 6;
            want_trim = 1;
            want_az = cycle < 8;
            want_latch = cycle == 16;
            want_setting = TOP_SETTING;

            // code 8 through state A, code 7 through state B
            low = cycle >= 8;
            if (path == 0) begin
                want_hold = cycle < 8 ? 4'b10_10 : 4'b01_10;
                want_di = low ? 7 : 8;
                want_dq = 8;
                want_ti = low ? below(on_trial(0, position)) : on_trial(0, position);
                want_tq = 0;
            end else begin
                want_hold = cycle < 8 ? 4'b10_01 : 4'b10_10;
                want_di = 8;
                want_dq = low ? 7 : 8;
                want_ti = found(0);
                want_tq = low ? below(on_trial(1, position)) : on_trial(1, position);
            end
        end else begin
            want_loen = 1;
            want_done = edges >= DONE_EDGE;
        end

        expect_bits(step, "TRIM", trim, want_trim);
        expect_bits(step, "LOEN", loen, want_loen);
        expect_bits(step, "DONE", done, want_done);
        expect_bits(step, "{HIP,HIN,HQP,HQN}", {hip, hin, hqp, hqn}, want_hold);
        expect_bits(step, "AZ", az, want_az);
        expect_bits(step, "LATCH", latch, want_latch);
        expect_bits(step, "DI", di, want_di);
        expect_bits(step, "DQ", dq, want_dq);
        expect_bits(step, "{MW,RL,DT}", {mw, rl, dt}, want_setting);
        expect_bits(step, "TI", ti, want_ti);
        expect_bits(step, "TQ", tq, want_tq);
    endtask

    // STIMULUS
    // Checks come first on each falling edge, then the modem codes and the gain strobe change.
    int cycle_count = 0;

    always @(negedge clock) begin
        if (reset_n !== 1'bx)
            check_pins("cycle");
        di_in = $random(stimulus_seed);
        dq_in = $random(stimulus_seed);
        load = cycle_count % 37 == 0;
        gain = $random(stimulus_seed);
        cycle_count++;
    end

    // CASES
    // Events go a quarter period after the falling edge, clear of the checks and of the clock.
    task automatic settle_point();
        @(negedge clock);
        #(HALF_PERIOD / 2);
    endtask

    task automatic set_case(input real i_offset, input real q_offset, input real noise_rms,
                            input int seed);
        offset_i = i_offset;
        offset_q = q_offset;
        noise_lsb = noise_rms;
        noise_seed = seed;
        metastable_seed = seed + 1000;
    endtask

    task automatic wait_edges(input int count);
        while (edges < count)
            @(negedge clock);
    endtask

    function automatic bit acceptable(input real offset, input logic [5:0] code, input real tolerance);
        real trim_lsb = trim_value(code);
        real residual = offset + trim_lsb;
        if ($isunknown(code))
            return 0;
        if (offset < -31.5 && trim_lsb == 31.5)
            return 1;
        if (offset > 31.5 && trim_lsb == -31.5)
            return 1;
        return residual <= 0.5 + tolerance && residual >= -0.5 - tolerance;
    endfunction

    // One whole search from standby. The result must be within an LSB of the offset, widened by
    // four sigma of the decision noise and the metastable band, or at the range's end.
    task automatic search(input string name, input real i_offset, input real q_offset,
                          input real noise_rms, input int seed);
        real tolerance;
        bit  pass;
        set_case(i_offset, q_offset, noise_rms, seed);
        metastable_count = 0;
        settle_point();
        enable = 1;
        wait_edges(DONE_EDGE + 4);

        // Half of the decision noise is on each sample, and the difference is twice the current.
        tolerance = metastable_lsb + 4.0 * noise_rms / $sqrt(2.0);
        pass = acceptable(i_offset, ti, tolerance) && acceptable(q_offset, tq, tolerance);
        checks++;
        if (!pass) begin
            case_failures++;
            fail($sformatf("case %s: result off the offset", name));
        end
        $display("case %-12s offset I %7.2f Q %7.2f  TI %4.0f TQ %4.0f  residual %6.2f %6.2f  metastable %0d  %s",
                 name, i_offset, q_offset, trim_value(ti), trim_value(tq), i_offset + trim_value(ti),
                 q_offset + trim_value(tq), metastable_count, pass ? "ok" : "FAILED");

        settle_point();
        enable = 0;
        repeat (5) @(negedge clock);
    endtask

    // EN falls a quarter period after a falling edge, and the pins are checked before the next edge.
    task automatic drop_at(input string name, input int edge_count);
        wait_edges(edge_count);
        #(HALF_PERIOD / 2);
        enable = 0;
        #1;
        check_pins($sformatf("EN dropped, %s", name));
        repeat (6) @(negedge clock);
    endtask

    initial begin
        real offset_i_random, offset_q_random;

        // RESET
        #1 reset_n = 0;
        repeat (3) @(negedge clock);
        reset_n = 1;
        repeat (3) @(negedge clock);

        // SMALL AND MID-RANGE OFFSETS
        search("small", 0.3, -0.7, 0.1, 1);
        search("mid", -5.2, 12.6, 0.1, 2);
        search("opposite", 17.45, -22.8, 0.1, 3);
        search("noisy", -9.6, 3.3, 0.4, 4);

        // EXACTLY ON A DECISION THRESHOLD
        search("threshold", -16.0, 8.0, 0.0, 5);
        search("zero", 0.0, -0.0, 0.0, 6);

        // AT AND BEYOND THE RANGE'S END
        search("end", -31.4, 31.3, 0.1, 7);
        search("beyond", 40.0, -37.5, 0.1, 8);
        search("far", -120.0, 95.0, 0.1, 9);

        // RANDOM OFFSETS
        for (int index = 0; index < 16; index++) begin
            offset_i_random = $dist_uniform(stimulus_seed, -3000, 3000) / 100.0;
            offset_q_random = $dist_uniform(stimulus_seed, -3000, 3000) / 100.0;
            search($sformatf("random %0d", index), offset_i_random, offset_q_random, 0.1, 100 + index);
        end

        // EN DROPPED AND RAISED AGAIN
        set_case(6.7, -13.2, 0.1, 20);
        settle_point();
        enable = 1;
        drop_at("settling", SETTLE_EDGE + 10);
        settle_point();
        enable = 1;
        drop_at("I search", FIRST_DECISION + 2 * DECISION_CYCLES + 8);
        settle_point();
        enable = 1;
        drop_at("Q search", FIRST_DECISION + 9 * DECISION_CYCLES + 16);
        search("after drops", 6.7, -13.2, 0.1, 21);

        set_case(-2.2, 25.1, 0.1, 22);
        settle_point();
        enable = 1;
        drop_at("wake", WAKE_EDGE + 5);
        settle_point();
        enable = 1;
        drop_at("done", DONE_EDGE + 20);
        search("restart", 14.9, -4.4, 0.1, 23);

        // RESET IN A SEARCH
        set_case(3.1, 3.1, 0.1, 24);
        settle_point();
        enable = 1;
        wait_edges(FIRST_DECISION + 7 * DECISION_CYCLES + 3);
        #(HALF_PERIOD / 2);
        reset_n = 0;
        #1;
        check_pins("reset in a search");
        repeat (3) @(negedge clock);
        reset_n = 1;
        search("after reset", -27.3, 0.6, 0.1, 25);

        $display("failed cases = %0d", case_failures);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
