// Self-checking pattern for a bank: every word written with its own data and read back in both modes.
`timescale 1ps/1ps
module bank_tb;
    localparam WORDS = `WORDS;
    localparam HIGH = 3 + $clog2(WORDS / 16);
    localparam FAST = 0, RETENTION = 1;

    logic            CLK = 0;
    logic            RST_N = 0;
    logic            MODE = FAST;
    logic            WE = 0;
    logic [HIGH:0]   A = 0;
    logic [15:0]     D = 0;
    wire  [15:0]     Q;

    `BANK bank (.CLK(CLK), .RST_N(RST_N), .MODE(MODE), .WE(WE), .A(A), .D(D), .Q(Q));

    always #625 CLK = ~CLK;

    logic [15:0] memory [WORDS];
    logic [15:0] expected, pending;
    logic        holding = 0;    // Q must equal expected
    logic        read_wrong;
    integer      countdown = 0;  // falling edges until the pending read's sense tick
    integer      reads = 0, checked = 0, failures = 0;

    // CHECK ON EVERY FALLING EDGE
    // A read's data is expected from the falling edge inside its sense tick until the next read's
    // sense tick, through any writes between. Each read counts once however often it is wrong.
    task step;
        begin
            @(negedge CLK);
            if (countdown > 0) begin
                countdown = countdown - 1;
                if (countdown == 0) begin
                    expected   = pending;
                    holding    = 1;
                    read_wrong = 0;
                    checked    = checked + 1;
                end
            end
            if (holding && Q !== expected && !read_wrong) begin
                failures   = failures + 1;
                read_wrong = 1;
            end
        end
    endtask

    // Inputs change on the falling edge in the last tick of the previous access.
    task access(input logic mode, input logic write, input integer word, input logic [15:0] data);
        begin
            step;
            RST_N = 1;
            MODE  = mode;
            WE    = write;
            A     = word;
            D     = write ? data : ~data;
            if (write) memory[word] = data;
            else begin
                pending   = memory[word];
                countdown = (mode ? 6 : 3) + 1;
                reads     = reads + 1;
            end
            repeat (mode ? 7 : 3) step;
        end
    endtask

    function automatic logic [15:0] word_data(input integer word, input logic inverse);
        word_data = {word[7:0], ~word[7:0]} ^ {16{inverse}};
    endfunction

    // Reads jump by 17 words, so nearly every read moves to another macro.
    task write_all(input logic mode, input logic inverse);
        for (int word = 0; word < WORDS; word++) access(mode, 1, word, word_data(word, inverse));
    endtask

    task read_all(input logic mode);
        for (int i = 0; i < WORDS; i++) access(mode, 0, (i * 17) % WORDS, 0);
    endtask

    // PATTERN
    initial begin
        repeat (4) step;
        write_all(FAST, 0);
        read_all(FAST);

        // A write to another macro between reads must leave Q alone.
        for (int i = 0; i < WORDS; i += 16) begin
            access(FAST, 0, i, 0);
            access(FAST, 1, (i + 21) % WORDS, word_data((i + 21) % WORDS, 1));
            access(FAST, 0, (i + 21) % WORDS, 0);
        end

        write_all(RETENTION, 1);
        read_all(RETENTION);
        access(FAST, 1, 0, word_data(0, 0));
        read_all(FAST);
        repeat (8) step;

        $display("reads = %0d", reads);
        $display("failures = %0d", failures + reads - checked);
        $finish;
    end
endmodule
