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
    // change into fast mode and from the second after a change into retention mode.
    write_rows(RETENTION, 0, 4);
    settle(FAST, 2);
    read_rows(FAST, 4);
    write_rows(FAST, 1, 4);
    settle(RETENTION, 1);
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
`else
    $fatal(1, "no PROGRAM_ defined");
`endif
