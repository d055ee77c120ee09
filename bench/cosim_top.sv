// elmtx_ctl with its pins packed into one input and one output vector for d_cosim.

`timescale 1ns / 1ps

module cosim_top (
    input  logic [16:0] pins_in,   // {CK, RESET_N, EN, LOAD, GAIN, DI_IN, DQ_IN, CMP}
    output logic [35:0] pins_out   // {DI, DQ, MW, RL, DT, LOEN, TRIM, HIP, HIN, HQP, HQN, AZ, LATCH, TI, TQ, DONE}
);

    elmtx_ctl logic_top (
        .CK(pins_in[16]), .RESET_N(pins_in[15]), .EN(pins_in[14]), .LOAD(pins_in[13]),
        .GAIN(pins_in[12:9]), .DI_IN(pins_in[8:5]), .DQ_IN(pins_in[4:1]), .CMP(pins_in[0]),
        .DI(pins_out[35:32]), .DQ(pins_out[31:28]), .MW(pins_out[27:25]), .RL(pins_out[24:23]),
        .DT(pins_out[22:21]), .LOEN(pins_out[20]), .TRIM(pins_out[19]),
        .HIP(pins_out[18]), .HIN(pins_out[17]), .HQP(pins_out[16]), .HQN(pins_out[15]),
        .AZ(pins_out[14]), .LATCH(pins_out[13]), .TI(pins_out[12:7]), .TQ(pins_out[6:1]),
        .DONE(pins_out[0])
    );

endmodule
