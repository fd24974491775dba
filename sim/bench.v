// Testbench top for ngspice's d_cosim: the driver and checker, and where the sequencer is co-simulated, its gate netlist.
`timescale 1ps/1ps
module bench (
    input  wire        CLK,
    input  wire [15:0] Q,
`ifdef WITH_SEQ
    input  wire        RST_N_PIN,
    input  wire        MODE_PIN,
    input  wire        WE_PIN,
    input  wire [3:0]  A_PIN,
    input  wire [15:0] D_PIN,
    output wire [15:0] WWL_EN,
    output wire [15:0] RWL_EN,
    output wire        PRE,
    output wire        WDRV,
    output wire        SAE,
    output wire        REFSEL,
    output wire        REF_EN,
    output wire        SMP,
    output wire [15:0] DL,
`endif
    output wire        RST_N,
    output wire        MODE,
    output wire        WE,
    output wire [3:0]  A,
    output wire [15:0] D,
    output wire [15:0] ERRORS,
    output wire        DONE
);
    // ngspice runs one Icarus simulation per process, so both parts share this top. d_cosim
    // passes each port as one 32-bit word, so no port is wider than 32 bits.
    drive driver (.CLK(CLK), .Q(Q), .RST_N(RST_N), .MODE(MODE), .WE(WE), .A(A), .D(D),
                  .ERRORS(ERRORS), .DONE(DONE));
`ifdef WITH_SEQ
    seq sequencer (.CLK(CLK), .RST_N(RST_N_PIN), .MODE(MODE_PIN), .WE(WE_PIN), .A(A_PIN), .D(D_PIN),
                   .WWL_EN(WWL_EN), .RWL_EN(RWL_EN), .PRE(PRE), .WDRV(WDRV), .SAE(SAE),
                   .REFSEL(REFSEL), .REF_EN(REF_EN), .SMP(SMP), .DL(DL));
`endif
endmodule
