// Access programs, one per bench; the Makefile defines exactly one PROGRAM_ name.
`ifdef PROGRAM_pattern_fast
    for (pass = 0; pass < 2; pass = pass + 1) begin
        write_rows(FAST, pass, 16);
        read_rows(FAST, 16);
    end
`elsif PROGRAM_pattern_ret
    for (pass = 0; pass < 2; pass = pass + 1) begin
        write_rows(RETENTION, pass, 16);
        read_rows(RETENTION, 16);
    end
`elsif PROGRAM_whole_tt
    write_rows(FAST, 0, 16);
    read_rows(FAST, 16);
`elsif PROGRAM_access
    // Row 15 is the far row. Every bit of Q flips at the third read.
    access(FAST, 1, 15, 16'h5555);
    access(FAST, 1, 0, 16'hAAAA);
    access(FAST, 0, 0, 0);
    access(FAST, 0, 15, 0);
    bits_planned = bits_planned + 32;
`elsif PROGRAM_mode_switch
    // Retention-written words read in fast mode, then fast-written words read in retention mode,
    // on four rows to keep the corner runs short. A read is valid from the third access after a
    // MODE change.
    write_rows(RETENTION, 0, 4);
    settle(FAST, 2);
    read_rows(FAST, 4);
    write_rows(FAST, 1, 4);
    settle(RETENTION, 2);
    read_rows(RETENTION, 4);
`elsif PROGRAM_standby
    // RST_N falls after the closing access; the testbench then stops the clock.
    access(FAST, 1, 0, 16'h5555);
`elsif PROGRAM_powerup
    // RST_N stays low through both supply ramps. Clock edges reach the sequencer from about
    // half way up the VDD ramp, so the count ends a few ns after VPP has settled. Writes follow,
    // so no SAE kick moves VREF while the ladder settles.
    repeat (27) @(negedge CLK);
    access(FAST, 1, 0, 16'h0000);
    access(FAST, 1, 0, 16'h0000);
    access(FAST, 1, 0, 16'h0000);
`elsif PROGRAM_latch_mode
    // The slice presets row 0 to 0000 and row 1 to 5555 and has no write path, so the writes only
    // pass time while the ladder and the references settle. Each MODE change discards its reads,
    // on the uniform word the first time round and on the alternating word the second.
    memory[1] = 16'h5555;
    repeat (4) access(RETENTION, 1, 15, 0);
    for (pass = 0; pass < 2; pass = pass + 1) begin
        repeat (2) begin
            access(FAST, 0, pass, 0);
            pending = 0;
        end
        for (row = 0; row < 5; row = row + 1) begin
            access(FAST, 0, (row + pass + 1) % 2, 0);
            bits_planned = bits_planned + 16;
        end
        repeat (2) begin
            access(RETENTION, 0, 1 - pass, 0);
            pending = 0;
        end
        for (row = 0; row < 5; row = row + 1) begin
            access(RETENTION, 0, (row + pass) % 2, 0);
            bits_planned = bits_planned + 16;
        end
    end
`elsif PROGRAM_latch_reads
    // Sixteen back-to-back reads of row 0 (0000), sixteen of row 1 (FFFF) and one more of row 0,
    // after the ladder has settled and the MODE rule's two accesses into fast mode.
    memory[1] = 16'hFFFF;
    repeat (2) access(RETENTION, 1, 15, 0);
    repeat (2) access(FAST, 1, 15, 0);
    for (row = 0; row < 33; row = row + 1) begin
        access(FAST, 0, (row >= 16 && row < 32) ? 1 : 0, 0);
        bits_planned = bits_planned + 16;
    end
`else
    $fatal(1, "no PROGRAM_ defined");
`endif
