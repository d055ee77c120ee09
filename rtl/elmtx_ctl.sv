// Control logic of elmtx: gain control, the start-up trim and the muxes between them.

module elmtx_ctl (
    input  logic       CK,        // 32 MHz DAC clock
    input  logic       RESET_N,   // asynchronous, active low
    input  logic       EN,        // pin level, 1 = run, 0 = standby
    input  logic       LOAD,      // gain load strobe
    input  logic [3:0] GAIN,
    input  logic [3:0] DI_IN,     // baseband codes from the modem
    input  logic [3:0] DQ_IN,
    input  logic       CMP,       // trim comparator output
    output logic [3:0] DI,
    output logic [3:0] DQ,
    output logic [2:0] MW,
    output logic [1:0] RL,
    output logic [1:0] DT,
    output logic       LOEN,
    output logic       TRIM,
    output logic       HIP,
    output logic       HIN,
    output logic       HQP,
    output logic       HQN,
    output logic       AZ,
    output logic       LATCH,
    output logic [5:0] TI,
    output logic [5:0] TQ,
    output logic       DONE
);

    localparam logic [6:0] TOP_SETTING = 7'b111_00_11;  // {MW, RL, DT}

    logic [2:0] gain_mw;
    logic [1:0] gain_rl;
    logic [1:0] gain_dt;
    logic [3:0] trim_di;
    logic [3:0] trim_dq;

    txctl gain_control (
        .CK(CK), .RESET_N(RESET_N), .LOAD(LOAD), .GAIN(GAIN),
        .MW(gain_mw), .RL(gain_rl), .DT(gain_dt)
    );

    lotrim trim (
        .CK(CK), .RESET_N(RESET_N), .EN(EN), .CMP(CMP),
        .TRIM(TRIM), .LOEN(LOEN), .HIP(HIP), .HIN(HIN), .HQP(HQP), .HQN(HQN),
        .AZ(AZ), .LATCH(LATCH), .CODE_I(trim_di), .CODE_Q(trim_dq),
        .TI(TI), .TQ(TQ), .DONE(DONE)
    );

    // MUXES
    // txctl keeps loading while TRIM is high, and its setting reaches the pins when TRIM falls.
    assign {MW, RL, DT} = TRIM ? TOP_SETTING : {gain_mw, gain_rl, gain_dt};
    assign DI = TRIM ? trim_di : DI_IN;
    assign DQ = TRIM ? trim_dq : DQ_IN;

endmodule
