// Register-file stand-in for the edram16x16 macro with its access timing, for the bank tests.
module edram16x16 (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        MODE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);

    logic [15:0] memory [16];
    logic [2:0]  tick;
    logic        mode_q;
    logic        we_q;
    logic [3:0]  address;
    logic [15:0] data;

    wire       last  = mode_q ? (tick == 3'd7) : (tick == 3'd3);
    wire [2:0] next  = last ? 3'd0 : tick + 3'd1;
    wire [2:0] sense = mode_q ? 3'd6 : 3'd3;

    // A write lands at the end of t1 and a read updates Q at the start of its sense tick.
    always_ff @(posedge CLK)
        if (!RST_N) begin
            tick   <= 3'd7;
            mode_q <= 1'b1;
            we_q   <= 1'b0;
        end else begin
            tick <= next;
            if (last) begin
                mode_q  <= MODE;
                we_q    <= WE;
                address <= A;
                if (WE) data <= D;
            end
            if (we_q && next == 3'd2) memory[address] <= data;
            if (!we_q && next == sense) Q <= memory[address];
        end

endmodule
