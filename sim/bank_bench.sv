// Bank pattern on the behavioural model: every word of a bank written with its own data and read back.
`timescale 1ps/1ps

module bank_bench;
    localparam WORDS = `WORDS;
    localparam HIGH = 3 + $clog2(WORDS / 16);
    localparam FAST = 0, RETENTION = 1;

    logic          CLK = 0;
    logic          RST_N = 0;
    logic          MODE = FAST;
    logic          WE = 0;
    logic [HIGH:0] A = 0;
    logic [15:0]   D = 0;
    wire  [15:0]   Q;

    `BANK bank (.CLK(CLK), .RST_N(RST_N), .MODE(MODE), .WE(WE), .A(A), .D(D), .Q(Q));

    always #625 CLK = ~CLK;

    logic [15:0] memory [WORDS];
    logic [15:0] expected;
    logic        pending = 0;
    integer      reads = 0, failures = 0;

    // Inputs change on the falling edge in the last tick of the previous access; the previous
    // read's Q is checked on the falling edge in t0, as the macro's own testbench does.
    task automatic access(input logic mode_bit, input logic write, input integer word, input logic [15:0] data);
        @(negedge CLK);
        RST_N = 1;
        MODE = mode_bit;
        WE = write;
        A = word;
        D = write ? data : 16'h0000;
        @(negedge CLK);
        if (pending && Q !== expected) failures++;
        pending = 0;
        if (write) memory[word] = data;
        else begin
            expected = memory[word];
            pending = 1;
            reads++;
        end
        repeat (mode_bit ? 6 : 2) @(negedge CLK);
    endtask

    // Words are read in a stride of 17, so consecutive reads change macro and row.
    task automatic pass(input logic mode_bit, input integer seed);
        for (int word = 0; word < WORDS; word++) access(mode_bit, 1, word, 16'(word * 40503 + seed));
        for (int index = 0; index < WORDS; index++) access(mode_bit, 0, (index * 17) % WORDS, 0);
    endtask

    initial begin
        repeat (4) @(negedge CLK);
        pass(FAST, 1);
        pass(RETENTION, 2);
        access(RETENTION, 1, 0, memory[0]);
        $display("bank %0d %0d", reads, failures);
        $display("bank_bench done");
        $finish;
    end
endmodule
