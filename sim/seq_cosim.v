// Sequencer gate netlist with the macro's port order, for ngspice's d_cosim.
`timescale 1ps/1ps
module seq_cosim (
    input  wire        CLK,
    input  wire        RST_N,
    input  wire        MODE,
    input  wire        WE,
    input  wire [3:0]  A,
    input  wire [15:0] D,
    output wire [15:0] WWL_EN,
    output wire [15:0] RWL_EN,
    output wire        PRE,
    output wire        WDRV,
    output wire        SAE,
    output wire        REFSEL,
    output wire        REF_EN,
    output wire [15:0] DL
);
    // d_cosim passes each port as one 32-bit word, so no port may be wider than 32 bits.
    seq core (.*);
endmodule
