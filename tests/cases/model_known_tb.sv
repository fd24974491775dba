// Known answers of the model core: hold, failure level, read decision and the traffic's duty.
`timescale 1ps/1ps
module model_known_tb;
    logic [15:0] WWL_EN = 0, RWL_EN = 0, DL = 16'hFFFF;
    logic        PRE = 1, WDRV = 0, SAE = 0, REFSEL = 0, REF_EN = 1, SMP = 1;
    wire  [15:0] Q;

    edram16x16_core core (.WWL_EN(WWL_EN), .RWL_EN(RWL_EN), .PRE(PRE), .WDRV(WDRV), .SAE(SAE),
                          .REFSEL(REFSEL), .REF_EN(REF_EN), .SMP(SMP), .DL(DL), .Q(Q));

    initial begin
        #1;
        $display("fail %.6e", core.fail_level(0));
        $display("hold %.6e %.6e", core.hold_time(0, 1.1, 0.5), core.hold_time(0, 1.1, 0.25));
        $display("bits %b %b %b", core.read_bit(0, 0.2), core.read_bit(0, 1.0), core.read_bit(0, 0.62));
        $display("margins %.6e %.6e", core.read_margin(0, 1.0, 1'b0), core.read_margin(0, 0.2, 1'b1));

        // WDRV high for 2 ticks of 8 with DL at 1: a duty of 0.25 on every column
        WWL_EN[0] = 1;
        #1000 WWL_EN[0] = 0;
        #1000;
        repeat (100) begin
            WDRV = 1;
            #2500 WDRV = 0;
            #7500;
        end
        $display("duty %.6e %.6e", core.duty_since(0, 0), core.duty_since(0, 15));
        $display("model_known_tb done");
        $finish;
    end
endmodule
