// Reset test of elmtx_ctl with unknown inputs, counting outputs that stay X or Z.

`timescale 1ns / 1ps

module lotrim_reset_tb;

    localparam real HALF_PERIOD = 15.625;
    localparam int INSTANCES = 3;
    localparam int FOLLOWED_CYCLES = 300;  // a whole search and DONE

    logic       clock = 0;
    logic       reset_n;
    logic       load = 'x;
    logic [3:0] gain = 'x;
    logic [3:0] di_in = 'x;
    logic [3:0] dq_in = 'x;
    logic       cmp = 'x;
    logic       enable [INSTANCES];

    // Pins of each instance, DI and DQ apart because they pass DI_IN and DQ_IN through outside
    // the search and then carry the unknown inputs by design.
    wire  [27:0] pins [INSTANCES];      // {MW, RL, DT, LOEN, TRIM, HIP, HIN, HQP, HQN, AZ, LATCH, TI, TQ, DONE}
    wire  [7:0]  codes [INSTANCES];     // {DI, DQ}
    int          unknown = 0;

    // The first instance goes to standby after reset, the second runs the search with CMP unknown,
    // and the third keeps EN unknown.
    for (genvar index = 0; index < INSTANCES; index++) begin : instance_under_test
        elmtx_ctl dut (
            .CK(clock), .RESET_N(reset_n), .EN(enable[index]), .LOAD(load), .GAIN(gain),
            .DI_IN(di_in), .DQ_IN(dq_in), .CMP(cmp),
            .DI(codes[index][7:4]), .DQ(codes[index][3:0]),
            .MW(pins[index][27:25]), .RL(pins[index][24:23]), .DT(pins[index][22:21]),
            .LOEN(pins[index][20]), .TRIM(pins[index][19]),
            .HIP(pins[index][18]), .HIN(pins[index][17]), .HQP(pins[index][16]), .HQN(pins[index][15]),
            .AZ(pins[index][14]), .LATCH(pins[index][13]),
            .TI(pins[index][12:7]), .TQ(pins[index][6:1]), .DONE(pins[index][0])
        );
    end

    always #HALF_PERIOD clock = ~clock;

    function automatic int unknown_bits(input logic [27:0] value, input int width);
        int count = 0;
        for (int bit_index = 0; bit_index < width; bit_index++)
            count += $isunknown(value[bit_index]);
        return count;
    endfunction

    task automatic sample();
        for (int index = 0; index < INSTANCES; index++) begin
            unknown += unknown_bits(pins[index], 28);
            if (pins[index][19] === 1'b1)
                unknown += unknown_bits(codes[index], 8);
        end
    endtask

    initial begin
        for (int index = 0; index < INSTANCES; index++)
            enable[index] = 'x;

        // UNDER RESET
        #1 reset_n = 0;
        #1 sample();
        repeat (3) begin
            @(negedge clock);
            sample();
        end

        // AFTER RELEASE
        // LOAD goes low, because a strobe with X data loads X into txctl by design.
        load = 0;
        enable[0] = 0;
        enable[1] = 1;
        reset_n = 1;
        repeat (FOLLOWED_CYCLES) begin
            @(negedge clock);
            sample();
        end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
