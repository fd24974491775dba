// Sequencer stand-in whose DL outputs are never reset, for the reset test's failing case.
module seq (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        MODE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] WWL_EN,
    output logic [15:0] RWL_EN,
    output logic        PRE,
    output logic        WDRV,
    output logic        SAE,
    output logic        REFSEL,
    output logic        REF_EN,
    output logic        SMP,
    output logic [15:0] DL
);
    assign WWL_EN = 16'h0000;
    assign RWL_EN = 16'h0000;
    assign PRE = 1'b1;
    assign WDRV = 1'b0;
    assign SAE = 1'b0;
    assign REFSEL = 1'b1;
    assign REF_EN = RST_N;
    assign SMP = 1'b1;

    always_ff @(posedge CLK)
        if (WE) DL <= D;
endmodule
