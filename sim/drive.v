// Testbench stimulus and read checker for the macro, co-simulated in ngspice through d_cosim.
`timescale 1ps/1ps
module drive (
    input  wire        CLK,
    input  wire [15:0] Q,
    output reg         RST_N,
    output reg         MODE,
    output reg         WE,
    output reg  [3:0]  A,
    output reg  [15:0] D,
    output reg  [15:0] ERRORS,   // wrong bits plus bits never checked
    output reg         DONE
);
    localparam FAST = 0, RETENTION = 1;
    localparam RESET_TICKS = 4;

    reg [15:0] memory [0:15];
    reg [15:0] expected;
    reg        pending;          // a read whose Q is still to be checked
    integer    bits_planned, bits_wrong, bits_checked, row, pass;

    // ACCESS TASKS
    // Inputs change on the falling edge in the last tick of the previous access, half a tick
    // before the sequencer captures them, and the first access releases RST_N on that edge.
    // The previous read's Q is checked on the falling edge in t0, well past its sense tick and
    // before the next read's.
    task check_pending;
        if (pending) begin
            bits_wrong   = bits_wrong + count_wrong(Q, expected);
            bits_checked = bits_checked + 16;
            pending      = 0;
        end
    endtask

    task access(input mode_bit, input write, input [3:0] row_address, input [15:0] data);
        begin
            @(negedge CLK);
            RST_N = 1;
            MODE = mode_bit;
            WE   = write;
            A    = row_address;
            D    = write ? data : 16'h0000;
            @(negedge CLK);
            check_pending;
            if (write) memory[row_address] = data;
            else begin
                expected = memory[row_address];
                pending  = 1;
            end
            repeat (mode_bit ? 6 : 2) @(negedge CLK);
        end
    endtask

    // An unknown bit counts as wrong.
    function integer count_wrong(input [15:0] read, input [15:0] written);
        integer bit_index;
        begin
            count_wrong = 0;
            for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1)
                if (read[bit_index] !== written[bit_index]) count_wrong = count_wrong + 1;
        end
    endfunction

    function [15:0] checkerboard(input [3:0] row_address, input inverse);
        checkerboard = (row_address[0] ^ inverse) ? 16'hAAAA : 16'h5555;
    endfunction

    task write_rows(input mode_bit, input inverse, input integer count);
        for (row = 0; row < count; row = row + 1)
            access(mode_bit, 1, row, checkerboard(row, inverse));
    endtask

    task read_rows(input mode_bit, input integer count);
        for (row = 0; row < count; row = row + 1) begin
            access(mode_bit, 0, row, 0);
            bits_planned = bits_planned + 16;
        end
    endtask

    // Reads whose data is not checked, while VREF settles on the newly selected tap
    task settle(input mode_bit, input integer count);
        integer index;
        for (index = 0; index < count; index = index + 1) begin
            access(mode_bit, 0, 0, 0);
            pending = 0;
        end
    endtask

    task finish;
        begin
            access(FAST, 1, 0, memory[0]);   // a last write: its t0 checks the final read
            ERRORS = bits_wrong + (bits_planned - bits_checked);
            DONE   = 1;
        end
    endtask

    // PROGRAMS
    initial begin
        RST_N = 0; MODE = FAST; WE = 0; A = 0; D = 0;
        ERRORS = 16'hFFFF; DONE = 0;
        pending = 0; expected = 0;
        bits_planned = 0; bits_wrong = 0; bits_checked = 0;
        for (row = 0; row < 16; row = row + 1) memory[row] = 16'h0000;

        repeat (RESET_TICKS - 1) @(negedge CLK);
        `include "programs.vh"
        finish;
`ifdef PROGRAM_standby
        @(negedge CLK);
        RST_N = 0;
`endif
    end
endmodule
