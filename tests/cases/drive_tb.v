// Checker test: the testbench driver against the sequencer RTL and an array model with planted faults.
`timescale 1ps/1ps
module drive_tb;
    reg CLK = 0;
    wire RST_N, MODE, WE, DONE;
    wire [3:0] A;
    wire [15:0] D, ERRORS, DL, WWL_EN, RWL_EN;
    wire PRE, WDRV, SAE, REFSEL, REF_EN, SMP;
    reg [15:0] Q;
    reg [15:0] cells [0:15];
    integer row;

`ifndef STUCK_AT_0
    `define STUCK_AT_0 16'h0000
`endif

    always #625 CLK = ~CLK;

    drive driver (.CLK(CLK), .Q(Q), .RST_N(RST_N), .MODE(MODE), .WE(WE), .A(A), .D(D),
                  .ERRORS(ERRORS), .DONE(DONE));
    seq sequencer (.CLK(CLK), .RST_N(RST_N), .MODE(MODE), .WE(WE), .A(A), .D(D),
                   .WWL_EN(WWL_EN), .RWL_EN(RWL_EN), .PRE(PRE), .WDRV(WDRV), .SAE(SAE),
                   .REFSEL(REFSEL), .REF_EN(REF_EN), .SMP(SMP), .DL(DL));

    // ARRAY MODEL
    initial Q = 16'hxxxx;
    always @(negedge CLK)
        for (row = 0; row < 16; row = row + 1) begin
            if (WWL_EN[row] && WDRV) cells[row] = DL & ~`STUCK_AT_0;
`ifndef NO_SENSE
            if (RWL_EN[row] && SAE) Q = cells[row];
`endif
        end

    initial begin
`ifdef STOP_EARLY
        #20000;
`else
        wait (DONE === 1'b1);
        #1000;
`endif
        $display("errors = %0d", ERRORS);
        $display("done = %0d", DONE);
        $finish;
    end
endmodule
