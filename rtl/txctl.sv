// Gain control register and gain table decoder of elmtx.

module txctl (
    input  logic       CK,       // 32 MHz DAC clock
    input  logic       RESET_N,  // asynchronous, active low
    input  logic       LOAD,     // synchronous load strobe
    input  logic [3:0] GAIN,
    output logic [2:0] MW,
    output logic [1:0] RL,
    output logic [1:0] DT
);

    localparam logic [3:0] TOP = 4'd10;

    logic [3:0] index;

    // INDEX REGISTER
    // Reset is asynchronous so that the outputs are at the lowest setting before the clock runs.
    always_ff @(posedge CK or negedge RESET_N) begin
        if (!RESET_N)
            index <= 4'd0;
        else if (LOAD)
            index <= (GAIN > TOP) ? TOP : GAIN;
    end

    // GAIN TABLE DECODE
    always_comb begin
        case (index)
            4'd0:    {MW, RL, DT} = 7'b000_11_01;
            4'd1:    {MW, RL, DT} = 7'b000_11_11;
            4'd2:    {MW, RL, DT} = 7'b000_10_11;
            4'd3:    {MW, RL, DT} = 7'b000_01_11;
            4'd4:    {MW, RL, DT} = 7'b000_00_11;
            4'd5:    {MW, RL, DT} = 7'b001_01_11;
            4'd6:    {MW, RL, DT} = 7'b001_00_11;
            4'd7:    {MW, RL, DT} = 7'b011_01_11;
            4'd8:    {MW, RL, DT} = 7'b011_00_11;
            4'd9:    {MW, RL, DT} = 7'b111_01_11;
            4'd10:   {MW, RL, DT} = 7'b111_00_11;

            // The register never holds 11 to 15. X leaves synthesis free there and lets an
            // unknown register show at the outputs in simulation.
            default: {MW, RL, DT} = 'x;
        endcase
    end

endmodule
