// Start-up LO-leakage trim search of elmtx.

module lotrim (
    input  logic       CK,        // 32 MHz DAC clock
    input  logic       RESET_N,   // asynchronous, active low
    input  logic       EN,        // pin level, 1 = run, 0 = standby
    input  logic       CMP,       // trim comparator output
    output logic       TRIM,
    output logic       LOEN,
    output logic       HIP,
    output logic       HIN,
    output logic       HQP,
    output logic       HQN,
    output logic       AZ,
    output logic       LATCH,
    output logic [3:0] CODE_I,    // DAC codes while TRIM is high
    output logic [3:0] CODE_Q,
    output logic [5:0] TI,        // sign-magnitude trim codes
    output logic [5:0] TQ,
    output logic       DONE
);

    localparam int SETTLE_CYCLES = 32;
    localparam int DECISION_CYCLES = 17;
    localparam int WAKE_CYCLES = 16;

    typedef enum logic [2:0] {STANDBY, SETTLE, SEARCH, WAKE, READY} phase_t;

    logic       clear_n;
    logic [1:0] enable_sync;
    logic       run;

    phase_t     phase, phase_next;
    logic [4:0] count, count_next;          // cycle within the phase, c during a decision
    logic [2:0] step, step_next;            // decision within the path, 0 is the sign
    logic       testing_q, testing_q_next;
    logic       decision;
    logic [5:0] work_i, work_q, work_i_next, work_q_next;
    logic [5:0] keep_i, keep_q;             // last complete result

    logic       negative_i, negative_q;
    logic       state_a, low_next;
    logic       trim_next, loen_next, done_next, az_next, latch_next;
    logic [3:0] hold_next;                  // {HIP, HIN, HQP, HQN}
    logic       low_i, low_q, low_i_next, low_q_next;  // tested code at 7

    // EN SYNCHRONISER
    // EN low clears the search at once. Its release passes two flops, and the search is cleared by
    // their output, so the search leaves its clear in step with CK.
    assign clear_n = RESET_N & EN;

    always_ff @(posedge CK or negedge clear_n) begin
        if (!clear_n)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], 1'b1};
    end

    assign run = enable_sync[1];

    // COMPARATOR DECISION
    // CMP is read a whole cycle after LATCH rises, long after the comparator has resolved, so the
    // SAR register takes it without a synchroniser. The if makes Icarus read an unknown CMP as 0,
    // as the register would resolve it. Synthesis sees a wire.
    always_comb begin
        if (CMP)
            decision = 1'b1;
        else
            decision = 1'b0;
    end

    // SAR STEP
    // Step 0 sets the sign from a zero code, steps 1 to 5 decide magnitude bits 4 to 0. A bit is kept
    // while the residual still needs trim in the sign's direction.
    function automatic logic [5:0] sar_step(input logic [5:0] code, input logic negative,
                                            input logic [2:0] position, input logic add_p);
        logic [5:0] next;
        next = code;
        if (position == 3'd0) begin
            next[5] = !add_p;
            next[4] = 1'b1;
        end else begin
            next[3'd5 - position] = (add_p == !negative);
            if (position != 3'd5)
                next[3'd4 - position] = 1'b1;
        end
        return next;
    endfunction

    // State B holds the level one LSB below state A's (the trial's sign flipped at magnitude 0). The
    // trim DAC's levels are (m + 1/2) LSB, so the chop difference tests the integer m between them
    // and the kept code ends within half an LSB.
    function automatic logic [5:0] below(input logic [5:0] code);
        if (code[4:0] == 5'd0)
            return {!code[5], 5'd0};
        return {code[5], code[4:0] - 5'd1};
    endfunction

    // NEXT STATE
    assign negative_i = work_i[5];
    assign negative_q = work_q[5];

    always_comb begin
        phase_next = phase;
        count_next = count + 5'd1;
        step_next = step;
        testing_q_next = testing_q;
        work_i_next = work_i;
        work_q_next = work_q;

        case (phase)
            STANDBY: begin
                phase_next = SETTLE;
                count_next = '0;
            end

            SETTLE:
                if (count == 5'(SETTLE_CYCLES - 1)) begin
                    phase_next = SEARCH;
                    count_next = '0;
                end

            SEARCH:
                if (count == 5'(DECISION_CYCLES - 1)) begin
                    count_next = '0;
                    if (testing_q)
                        work_q_next = sar_step(work_q, negative_q, step, decision);
                    else
                        work_i_next = sar_step(work_i, negative_i, step, decision);
                    if (step == 3'd5) begin
                        step_next = '0;
                        testing_q_next = 1'b1;
                        if (testing_q)
                            phase_next = WAKE;
                    end else begin
                        step_next = step + 3'd1;
                    end
                end

            WAKE:
                if (count == 5'(WAKE_CYCLES - 1)) begin
                    phase_next = READY;
                    count_next = '0;
                end

            default:
                count_next = count;
        endcase
    end

    // PIN DECODE
    // Every pin comes straight from a flop, so the decode works on the next state. The tested path
    // holds code 8 through state A and code 7 through state B, so the chop difference reads the
    // mean of the two codes with no ripple. A 7/8 pattern at the clock rate left a 16 MHz ripple that
    // the comparator's input network filters differently while zeroing and while comparing.
    assign state_a = count_next < 5'd8;
    assign low_next = !state_a;

    always_comb begin
        trim_next = phase_next == SETTLE || phase_next == SEARCH;
        loen_next = phase_next == WAKE || phase_next == READY;
        done_next = phase_next == READY;
        az_next = 1'b0;
        latch_next = 1'b0;
        hold_next = 4'b0000;
        low_i_next = 1'b0;
        low_q_next = 1'b0;

        case (phase_next)
            SETTLE:
                hold_next = 4'b10_10;

            SEARCH: begin
                az_next = state_a;
                latch_next = count_next == 5'd16;
                if (testing_q_next) begin
                    hold_next = state_a ? 4'b10_01 : 4'b10_10;
                    low_q_next = low_next;
                end else begin
                    hold_next = state_a ? 4'b10_10 : 4'b01_10;
                    low_i_next = low_next;
                end
            end

            default: ;
        endcase
    end

    // SEARCH REGISTERS
    always_ff @(posedge CK or negedge run) begin
        if (!run) begin
            phase <= STANDBY;
            count <= '0;
            step <= '0;
            testing_q <= 1'b0;
            work_i <= '0;
            work_q <= '0;
            TRIM <= 1'b0;
            LOEN <= 1'b0;
            DONE <= 1'b0;
            {HIP, HIN, HQP, HQN} <= 4'b0000;
            AZ <= 1'b0;
            LATCH <= 1'b0;
            low_i <= 1'b0;
            low_q <= 1'b0;
        end else begin
            phase <= phase_next;
            count <= count_next;
            step <= step_next;
            testing_q <= testing_q_next;
            work_i <= work_i_next;
            work_q <= work_q_next;
            TRIM <= trim_next;
            LOEN <= loen_next;
            DONE <= done_next;
            {HIP, HIN, HQP, HQN} <= hold_next;
            AZ <= az_next;
            LATCH <= latch_next;
            low_i <= low_i_next;
            low_q <= low_q_next;
        end
    end

    // STORED RESULT
    // Only reset clears it. EN falling at the very edge that stores it can leave a mix of the old
    // and new codes, which is harmless because the IP is then in standby and the next start
    // replaces them before DONE.
    always_ff @(posedge CK or negedge RESET_N) begin
        if (!RESET_N) begin
            keep_i <= '0;
            keep_q <= '0;
        end else if (phase == SEARCH && phase_next == WAKE) begin
            keep_i <= work_i_next;
            keep_q <= work_q_next;
        end
    end

    // OUTPUTS
    assign CODE_I = low_i ? 4'd7 : 4'd8;
    assign CODE_Q = low_q ? 4'd7 : 4'd8;
    assign TI = !TRIM ? keep_i : low_i ? below(work_i) : work_i;
    assign TQ = !TRIM ? keep_q : low_q ? below(work_q) : work_q;

endmodule
