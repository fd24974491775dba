// Testbench top of the sense row's co-simulated benches: the driver and the sequencer's gate netlist.
`timescale 1ps/1ps
module sense_bench (
    input  wire        CLK,
    input  wire [15:0] Q,
    output wire [1:0]  RWL_EN,   // rows 0 and 1 of the slice
    output wire        PRE,
    output wire        SAE,
    output wire        SMP,
    output wire        REFSEL,
    output wire        REF_EN,
    output wire [15:0] ERRORS,
    output wire        DONE
);
    wire        rst_n, mode, we, wdrv;
    wire [3:0]  address;
    wire [15:0] data, dl, wwl_en, rwl_en;

    drive driver (.CLK(CLK), .Q(Q), .RST_N(rst_n), .MODE(mode), .WE(we), .A(address), .D(data),
                  .ERRORS(ERRORS), .DONE(DONE));
    seq sequencer (.CLK(CLK), .RST_N(rst_n), .MODE(mode), .WE(we), .A(address), .D(data),
                   .WWL_EN(wwl_en), .RWL_EN(rwl_en), .PRE(PRE), .WDRV(wdrv), .SAE(SAE),
                   .REFSEL(REFSEL), .REF_EN(REF_EN), .SMP(SMP), .DL(dl));
    assign RWL_EN = rwl_en[1:0];
endmodule
