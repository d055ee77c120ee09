// Self-checking testbench of txctl against the gain table.

`timescale 1ns / 1ps

module txctl_tb;

    localparam real HALF_PERIOD = 15.625;

    logic       clock = 0;
    logic       reset_n;
    logic       load = 0;
    logic [3:0] gain = 0;
    logic [2:0] mw;
    logic [1:0] rl;
    logic [1:0] dt;

    logic [6:0] table_word [16];  // {MW, RL, DT} of each setting
    int         top;
    int         model_index;      // setting that the reference model holds
    int         checks = 0;
    int         failures = 0;

    txctl dut (.CK(clock), .RESET_N(reset_n), .LOAD(load), .GAIN(gain), .MW(mw), .RL(rl), .DT(dt));

    always #HALF_PERIOD clock = ~clock;

    function automatic string pin_name(input int bit_index);
        case (bit_index)
            6: return "MW[2]";
            5: return "MW[1]";
            4: return "MW[0]";
            3: return "RL[1]";
            2: return "RL[0]";
            1: return "DT[1]";
            default: return "DT[0]";
        endcase
    endfunction

    // REFERENCE MODEL
    function automatic int clamp(input int index);
        return index > top ? top : index;
    endfunction

    always @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            model_index <= 0;
        else if (load)
            model_index <= clamp(gain);
    end

    task automatic check(input string step);
        logic [6:0] got, want;
        got = {mw, rl, dt};
        want = table_word[model_index];
        for (int bit_index = 6; bit_index >= 0; bit_index--) begin
            checks++;
            if (got[bit_index] !== want[bit_index]) begin
                failures++;
                $display("FAIL %s: setting %0d, %s is %b, the table gives %b", step, model_index,
                         pin_name(bit_index), got[bit_index], want[bit_index]);
            end
        end
    endtask

    // Inputs change on the falling edge, half a period clear of the register's edge.
    task automatic strobe(input logic [3:0] value, input logic enable);
        @(negedge clock);
        gain = value;
        load = enable;
        @(negedge clock);
        load = 0;
    endtask

    initial begin
        string table_file;
        int    file;
        logic [31:0] word;

        // GAIN TABLE
        for (int index = 0; index < 16; index++)
            table_word[index] = 'x;
        if (!$value$plusargs("table=%s", table_file))
            $fatal(1, "no +table= file given");
        file = $fopen(table_file, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", table_file);
        top = -1;
        while (top < 15 && $fscanf(file, "%h", word) == 1) begin
            if ($isunknown(word) || word > 'h7f)
                $fatal(1, "%s: setting %0d is not a 7-bit word", table_file, top + 1);
            table_word[++top] = word;
        end
        if (!$feof(file))
            $fatal(1, "%s holds more than 16 settings or a word that is not hex", table_file);
        $fclose(file);
        if (top < 0)
            $fatal(1, "no setting read from %s", table_file);
        $display("settings in the table: %0d", top + 1);

        // RESET
        #1 reset_n = 0;
        repeat (2) @(negedge clock);
        check("during reset");
        reset_n = 1;
        @(negedge clock);
        check("after reset");

        // EVERY INDEX WITH THE STROBE
        for (int index = 0; index < 16; index++) begin
            strobe(index, 1);
            check($sformatf("load of %0d", index));
        end

        // NO LOAD WITHOUT THE STROBE
        for (int held = 0; held < 2; held++) begin
            strobe(held == 0 ? 4'd3 : 4'd10, 1);
            for (int index = 0; index < 16; index++) begin
                strobe(index, 0);
                check($sformatf("index %0d without the strobe", index));
            end
        end

        // STROBE HELD OVER SEVERAL EDGES
        @(negedge clock);
        load = 1;
        for (int index = 15; index >= 0; index--) begin
            gain = index;
            @(negedge clock);
            check($sformatf("held strobe at %0d", index));
        end
        load = 0;

        // RESET IN OPERATION
        // Reset is asserted a quarter period after the edge and checked before the next one,
        // so only the asynchronous path can clear the outputs in time.
        strobe(4'd8, 1);
        @(posedge clock);
        #(HALF_PERIOD / 2);
        reset_n = 0;
        #1;
        check("asynchronous reset");
        gain = 4'd9;
        load = 1;
        repeat (3) @(negedge clock);
        check("strobe under reset");
        load = 0;
        reset_n = 1;
        @(negedge clock);
        check("release");
        strobe(4'd6, 1);
        check("load after reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
