// Reset test of txctl with unknown inputs, counting outputs that stay X or Z.

`timescale 1ns / 1ps

module txctl_reset_tb;

    localparam real HALF_PERIOD = 15.625;

    logic       clock = 0;
    logic       reset_n;
    logic [3:0] gain = 'x;
    logic       idle_load = 0;     // strobe held low
    logic       strobe_load = 1;   // strobe asserted through reset
    logic [6:0] idle_outputs;      // {MW, RL, DT}
    logic [6:0] strobe_outputs;
    int         unknown = 0;

    // One instance keeps the strobe low and the other asserts it with X data. Both start with
    // their registers at X.
    txctl idle (.CK(clock), .RESET_N(reset_n), .LOAD(idle_load), .GAIN(gain),
                .MW(idle_outputs[6:4]), .RL(idle_outputs[3:2]), .DT(idle_outputs[1:0]));
    txctl strobed (.CK(clock), .RESET_N(reset_n), .LOAD(strobe_load), .GAIN(gain),
                   .MW(strobe_outputs[6:4]), .RL(strobe_outputs[3:2]), .DT(strobe_outputs[1:0]));

    always #HALF_PERIOD clock = ~clock;

    function automatic int unknown_bits(input logic [6:0] outputs);
        int count = 0;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            count += $isunknown(outputs[bit_index]);
        return count;
    endfunction

    task automatic sample(input logic with_strobe);
        unknown += unknown_bits(idle_outputs);
        if (with_strobe)
            unknown += unknown_bits(strobe_outputs);
    endtask

    initial begin
        // UNDER RESET
        #1 reset_n = 0;
        #1 sample(1);
        repeat (3) begin
            @(negedge clock);
            sample(1);
        end

        // AFTER RELEASE
        // Only the idle instance is followed, because a strobe with X data loads X by design.
        reset_n = 1;
        repeat (4) begin
            @(negedge clock);
            sample(0);
        end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
