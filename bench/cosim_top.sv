// elmtx_ctl with its pins packed into vectors for d_cosim.

`timescale 1ns / 1ps

// Icarus's shim for d_cosim passes each port in one 32-bit word, and a wider port hangs ngspice,
// so the outputs are split in two vectors. Icarus keeps the declared port order.
module cosim_top (
    input  logic [16:0] pins_in,    // {CK, RESET_N, EN, LOAD, GAIN, DI_IN, DQ_IN, CMP}
    output logic [23:0] pins_out,   // {DI, DQ, MW, RL, DT, LOEN, TRIM, HIP, HIN, HQP, HQN, AZ, LATCH, DONE}
    output logic [11:0] trim_codes  // {TI, TQ}
);

    elmtx_ctl logic_top (
        .CK(pins_in[16]), .RESET_N(pins_in[15]), .EN(pins_in[14]), .LOAD(pins_in[13]),
        .GAIN(pins_in[12:9]), .DI_IN(pins_in[8:5]), .DQ_IN(pins_in[4:1]), .CMP(pins_in[0]),
        .DI(pins_out[23:20]), .DQ(pins_out[19:16]), .MW(pins_out[15:13]), .RL(pins_out[12:11]),
        .DT(pins_out[10:9]), .LOEN(pins_out[8]), .TRIM(pins_out[7]),
        .HIP(pins_out[6]), .HIN(pins_out[5]), .HQP(pins_out[4]), .HQN(pins_out[3]),
        .AZ(pins_out[2]), .LATCH(pins_out[1]), .DONE(pins_out[0]),
        .TI(trim_codes[11:6]), .TQ(trim_codes[5:0])
    );

endmodule
