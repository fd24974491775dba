// Reset test of the sequencer: every output must be known once RST_N has been low for two clock edges.
`timescale 1ps/1ps

module reset_bench;
    localparam real TICK = 1250.0;

    logic        CLK = 0;
    logic        RST_N = 0;
    logic        MODE = 1'bx;
    logic        WE = 1'bx;
    logic [3:0]  A = 4'bx;
    logic [15:0] D = 16'bx;
    wire  [15:0] WWL_EN, RWL_EN, DL;
    wire         PRE, WDRV, SAE, REFSEL, REF_EN, SMP;

    seq dut (.CLK(CLK), .RST_N(RST_N), .MODE(MODE), .WE(WE), .A(A), .D(D), .WWL_EN(WWL_EN),
             .RWL_EN(RWL_EN), .PRE(PRE), .WDRV(WDRV), .SAE(SAE), .REFSEL(REFSEL), .REF_EN(REF_EN),
             .SMP(SMP), .DL(DL));

    always #(TICK / 2) CLK = ~CLK;

    integer unknown = 0;
    integer samples = 0;
    logic   sampling = 0;

    always @(negedge CLK) if (sampling) begin
        for (int index = 0; index < 54; index++)
            if ($isunknown({WWL_EN, RWL_EN, PRE, WDRV, SAE, REFSEL, REF_EN, SMP, DL} >> index & 1'b1)) unknown++;
        samples++;
    end

    // Inputs stay unknown through reset, and then run accesses of known values in both modes.
    integer seed = 3;

    initial begin
        repeat (2) @(posedge CLK);
        #1 sampling = 1;
        repeat (4) @(negedge CLK);
        RST_N = 1;
        MODE = 0;
        WE = 0;
        A = 0;
        D = 0;
        repeat (400) begin
            @(negedge CLK);
            MODE = $random(seed);
            WE = $random(seed);
            A = $random(seed);
            D = $random(seed);
            repeat (7) @(negedge CLK);
        end
        $display("reset %0d %0d", samples, unknown);
        $display("reset_bench done");
        $finish;
    end
endmodule
