// Access sequencer of the gain-cell macro: capture, decode, and the phase timing of each access.
module seq (
    input  logic        CLK,
    input  logic        RST_N,    // synchronous
    input  logic        MODE,     // 0 fast, 1 retention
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
    output logic        SMP,      // latches sample VREF
    output logic [15:0] DL
);

    // TICK COUNTER
    logic [2:0] tick;
    logic       mode_q;
    logic       we_q;
    logic [3:0] addr_q;
    logic [2:0] settle;               // accesses left whose reads the MODE rule discards
    logic       sae_late;             // SAE held to the falling edge after the sense tick
    logic       sae_hold;             // phase_sae one tick later

    wire last  = mode_q ? (tick == 3'd7) : (tick == 3'd3);
    wire [2:0] next = last ? 3'd0 : tick + 3'd1;
    wire [2:0] sense = mode_q ? 3'd6 : 3'd3;

    // Reset parks the count on the last tick of a retention access, so the first edge after
    // RST_N rises starts t0 of the first access.
    always_ff @(posedge CLK)
        if (!RST_N) tick <= 3'd7;
        else        tick <= next;

    // CAPTURE
    // The capture registers see a clock edge only at the start of t0 (and during reset, so
    // that nothing leaves reset unknown). D is captured on writes only. The gates' enable comes
    // from a flop set on the edge into the last tick: the clock tree leaves both gates early, and
    // a decode of tick and mode_q in front of them misses setup at the slow corner.
    logic clk_capture, clk_data, capture_next;
    wire  capture = capture_next | ~RST_N;

    always_ff @(posedge CLK)
        if (!RST_N) capture_next <= 1'b1;
        else        capture_next <= (next == (mode_q ? 3'd7 : 3'd3));

    sg13g2_lgcp_1 gate_capture (.CLK(CLK), .GATE(capture), .GCLK(clk_capture));
    sg13g2_lgcp_1 gate_data (.CLK(CLK), .GATE(capture & (WE | ~RST_N)), .GCLK(clk_data));

    // A MODE change discards the reads of the first two accesses in the new mode, while the
    // sampled references follow the ladder to the new tap, and reset discards two.
    wire [2:0] settle_down = (settle != 0) ? settle - 3'd1 : 3'd0;
    wire [2:0] settle_mode = 3'd2;

    always_ff @(posedge clk_capture)
        if (!RST_N) begin
            mode_q <= 1'b1;
            we_q   <= 1'b0;
            addr_q <= 4'd0;
            settle <= 3'd3;
        end else begin
            mode_q <= MODE;
            we_q   <= WE;
            addr_q <= A;
            settle <= (MODE != mode_q && settle_down < settle_mode) ? settle_mode : settle_down;
        end

    always_ff @(posedge clk_data)
        if (!RST_N) DL <= 16'd0;
        else        DL <= D;

    // PHASE FLOPS
    // Each flop takes the value of the tick that the edge starts. At the edge that starts t0
    // the capture registers still hold the previous access, but t0 has only PRE. A read that
    // the MODE rule discards opens its word line but does not sense, so the latches sample VREF
    // all through it. Sampling stops from the word line of a read to the second rising edge
    // after its SAE has fallen: each latch holds its own reference through the decision and
    // its reset, and a read that follows at once keeps it held.
    logic phase_pre, phase_rwl, phase_sae, phase_wwl, phase_wdrv, phase_smp;
    wire  start = (next == 3'd0);
    wire  read_window = (next != 3'd0) && (next <= sense);
    wire  discard = (settle != 0);

    always_ff @(posedge CLK)
        if (!RST_N) begin
            phase_pre  <= 1'b1;
            phase_smp  <= 1'b1;
            phase_rwl  <= 1'b0;
            phase_sae  <= 1'b0;
            phase_wwl  <= 1'b0;
            phase_wdrv <= 1'b0;
        end else begin
            phase_pre  <= start | we_q | ~read_window;
            phase_smp  <= (start | we_q | ~read_window | discard) & ~phase_sae & ~sae_hold;
            phase_rwl  <= ~start & ~we_q & read_window;
            phase_sae  <= ~start & ~we_q & ~discard & (next == sense);
            phase_wwl  <= ~start & we_q & (next == 3'd1);
            phase_wdrv <= ~start & we_q & ((next == 3'd1) | (next == 3'd2));
        end

    // SAE STRETCH
    // SAE stays high to the falling edge inside the tick after the sense tick (t0 in fast mode,
    // t7 in retention mode), so the latch has 1.5 ticks to set Q at the slow corner; Q is then
    // held by the SR latch. The flop has no reset of its own, because its half-tick path leaves no
    // room for one; it follows phase_sae, which is reset, from the first falling edge after the
    // first rising edge in reset.
    always_ff @(negedge CLK)
        sae_late <= phase_sae;

    // At a rising edge sae_late still holds phase_sae, so the sampling phase reads phase_sae and
    // its copy one tick later, which keeps its paths a whole tick long.
    always_ff @(posedge CLK)
        sae_hold <= phase_sae;

    // OUTPUTS
    always_comb
        for (int row = 0; row < 16; row++) begin
            WWL_EN[row] = phase_wwl & (addr_q == row);
            RWL_EN[row] = phase_rwl & (addr_q == row);
        end

    assign PRE    = phase_pre;
    assign WDRV   = phase_wdrv;
    assign SAE    = phase_sae | sae_late;
    assign REFSEL = mode_q;
    assign REF_EN = RST_N;

    assign SMP    = phase_smp;

endmodule
