// Testbench of the behavioural model: its hold, the full-array hold patterns and the sequencer's checks.
`timescale 1ps/1ps

module model_bench;
    localparam FAST = 0, RETENTION = 1;
    localparam real TICK = 1250.0;

    logic        CLK = 0;
    logic        RST_N = 0;
    logic        MODE = FAST;
    logic        WE = 0;
    logic [3:0]  A = 0;
    logic [15:0] D = 0;
    wire  [15:0] Q;

    edram16x16 dut (.CLK(CLK), .RST_N(RST_N), .MODE(MODE), .WE(WE), .A(A), .D(D), .Q(Q));

    always #(TICK / 2) CLK = ~CLK;

    reg [15:0] memory [0:15];
    reg [15:0] expected;
    reg        pending;
    integer    bits_wrong, bits_checked, reads;
    real       worst_margin;

    // access record for the SMP checks
    integer    since_reset = 0, in_mode = 0;
    logic      mode_seen = 1'bx;
    logic      queued = 0, queued_read, queued_discard, queued_mode;
    logic      active = 0, active_read, active_discard, active_mode;
    logic      stretch = 0, after_stretch = 0;
    integer    tick_index = 0, reset_edges = 0;
    logic      smp_checking = 0;
    integer    smp_violations = 0;

    // ACCESSES
    // Inputs change on the falling edge in the last tick of the previous access. The previous
    // read's Q is checked a quarter tick after the falling edge in t0, past the end of its SAE.
    function automatic integer count_wrong(input [15:0] read, input [15:0] written);
        count_wrong = 0;
        for (int index = 0; index < 16; index++)
            if (read[index] !== written[index]) count_wrong++;
    endfunction

    task automatic check_pending;
        if (pending) begin
            bits_wrong += count_wrong(Q, expected);
            bits_checked += 16;
            pending = 0;
        end
    endtask

    task automatic access(input mode_bit, input write, input [3:0] row, input [15:0] data);
        @(negedge CLK);
        RST_N = 1;
        MODE = mode_bit;
        WE = write;
        A = row;
        D = write ? data : 16'h0000;
        queue_access(mode_bit, write);
        @(negedge CLK);
        #(TICK / 4);
        check_pending;
        if (write) memory[row] = data;
        else begin
            expected = memory[row];
            pending = 1;
            reads++;
        end
        repeat (mode_bit ? 6 : 2) @(negedge CLK);
    endtask

    // Margin past B of every bit of a row, in mV, taken just before its read
    task automatic note_margin(input mode_bit, input [3:0] row);
        real margin;
        for (int column = 0; column < 16; column++) begin
            margin = 1000.0 * dut.core.read_margin(mode_bit, dut.core.level_of(row, column), memory[row][column]);
            if (margin < worst_margin) worst_margin = margin;
        end
    endtask

    function automatic [15:0] checkerboard(input [3:0] row, input inverse);
        checkerboard = (row[0] ^ inverse) ? 16'hAAAA : 16'h5555;
    endfunction

    task automatic start;
        RST_N = 0;
        since_reset = 0;
        pending = 0;
        bits_wrong = 0;
        bits_checked = 0;
        reads = 0;
        worst_margin = 1.0e9;
        for (int row = 0; row < 16; row++) memory[row] = 16'h0000;
        repeat (4) @(negedge CLK);
    endtask

    task automatic finish_reads(input mode_bit);
        access(mode_bit, 1, 0, memory[0]);
        if (bits_checked != 16 * reads) bits_wrong += 16 * reads - bits_checked;
    endtask

    // FULL-ARRAY HOLD
    // Every row in turn is written and aged for the mode's hold while every other row is written
    // with its opposite data at the clock rate, then read; both data, every row.
    task automatic array_hold(input mode_bit, input real hold_ps, output integer errors, output real margin_mv);
        integer accesses;
        reg [15:0] word;
        start;
        accesses = $rtoi(hold_ps / ((mode_bit ? 8 : 4) * TICK)) + 1;
        for (int pass = 0; pass < 2; pass++)
            for (int victim = 0; victim < 16; victim++) begin
                word = checkerboard(victim, pass);
                access(mode_bit, 1, victim, word);
                for (int index = 0; index < accesses; index++)
                    access(mode_bit, 1, (victim + 1 + index % 15) % 16, ~word);
                note_margin(mode_bit, victim);
                access(mode_bit, 0, victim, 0);
            end
        finish_reads(mode_bit);
        errors = bits_wrong;
        margin_mv = worst_margin;
    endtask

    // MODEL HOLD
    // The traffic at the clock rate runs long enough to give the column its duty; the hold, tens
    // of ms, then follows from the model's own decay at that duty.
    task automatic model_hold(input mode_bit);
        real duty, start_level, hold_s;
        start;
        access(mode_bit, 1, 0, 16'h0000);
        access(mode_bit, 1, 1, 16'h0000);
        @(negedge CLK);
        start_level = dut.core.level_of(0, 0);
        for (int index = 0; index < 400; index++) access(mode_bit, 1, 1 + index % 15, 16'hFFFF);
        duty = dut.core.duty_since(0, 0);
        hold_s = dut.core.hold_time(mode_bit, start_level, duty);
        $display("hold %0d %.6e %.6e %.6e %.6e", mode_bit, start_level, dut.core.fail_level(mode_bit), duty, hold_s);
        for (real level = start_level; level > dut.core.fail_level(mode_bit); level = level - 0.05)
            $display("curve %0d %.6e %.6e", mode_bit, level, dut.core.hold_time(mode_bit, start_level, duty)
                     - dut.core.hold_time(mode_bit, level, duty));
    endtask

    // SEQUENCER CHECKS
    // Phase rules that every access must keep, counted on every edge of the clock.
    integer violations = 0;
    logic   checking = 0;

    always @(CLK) if (checking) begin
        #(TICK / 4);
        if (!$onehot0(dut.wwl_en)) violations++;
        if (!$onehot0(dut.rwl_en)) violations++;
        if ((|dut.wwl_en) && (|dut.rwl_en)) violations++;
        if ((|dut.rwl_en) && dut.pre !== 1'b0) violations++;
        if ((|dut.wwl_en) && dut.wdrv !== 1'b1) violations++;
        if (dut.ref_en !== 1'b1) violations++;
        if ($isunknown(dut.wwl_en) || $isunknown(dut.rwl_en) || $isunknown(dut.dl)
                || $isunknown({dut.pre, dut.wdrv, dut.sae, dut.refsel, dut.smp})) violations++;
    end

    always @(posedge dut.sae) if (checking && !(|dut.rwl_en)) violations++;

    always @(negedge (|dut.wwl_en)) if (checking) begin
        #(TICK / 2);
        if (dut.wdrv !== 1'b1) violations++;
    end

    // SAMPLING PHASES
    // The bench keeps its own record of each access from the inputs it drove, and with it the
    // MODE rule: two accesses after reset and two after each MODE change are discarded. SMP is judged a quarter tick into each half of every tick.
    task automatic queue_access(input mode_bit, input write);
        if (mode_bit !== mode_seen) in_mode = 0;
        mode_seen = mode_bit;
        queued_discard = since_reset < 2 || in_mode < 2;
        queued_read = !write;
        queued_mode = mode_bit;
        queued = 1;
        since_reset++;
        in_mode++;
    endtask

    function automatic integer sense_tick(input mode_bit);
        return mode_bit ? 6 : 3;
    endfunction

    // The tick that follows a sensing read's sense tick keeps SAE high for its first half, and
    // SMP stays low through it and the tick after it while the latches reset. A discarded read
    // does not sense.
    always @(posedge CLK) begin
        after_stretch = stretch;
        stretch = active && active_read && !active_discard && tick_index == sense_tick(active_mode);
        reset_edges = RST_N ? 0 : reset_edges + 1;
        if (!RST_N) active = 0;
        if (queued) begin
            active = 1;
            active_read = queued_read;
            active_discard = queued_discard;
            active_mode = queued_mode;
            tick_index = 0;
            queued = 0;
        end else tick_index++;
    end

    function automatic logic smp_expected(input logic first_half);
        integer sense;
        if (!active) return 1'b1;
        if (stretch || after_stretch) return 1'b0;
        sense = sense_tick(active_mode);
        if (!active_read || active_discard || tick_index == 0 || tick_index > sense) return 1'b1;
        return 1'b0;
    endfunction

    always @(CLK) if (smp_checking) begin
        logic first_half;
        first_half = CLK;
        #(TICK / 4);
        // Reset is judged from its second rising edge on, because the SAE stretch flop has no
        // reset of its own.
        if (RST_N !== 1'b0 || reset_edges >= 2) begin
            if (dut.smp !== smp_expected(first_half)) smp_violations++;
            if (dut.sae !== 1'b0 && dut.smp !== 1'b0) smp_violations++;
        end
    end

    // Random words, rows and modes from a fixed seed. After a MODE change the reads that the mode
    // rule leaves unsettled are made and not checked.
    integer seed = 7;

    task automatic logic_run(input integer count, output integer failures);
        integer settle;
        reg mode_bit, write;
        reg [3:0] row;
        smp_checking = 1;
        start;
        mode_bit = FAST;

        // three reads after reset, the first two discarded by the MODE rule and none checked
        for (int index = 0; index < 3; index++) access(mode_bit, 0, index, 0);
        pending = 0;
        reads = 0;
        bits_wrong = 0;
        bits_checked = 0;

        for (int index = 0; index < 16; index++) access(mode_bit, 1, index, $random(seed));
        checking = 1;
        for (int index = 0; index < count; index++) begin
            if ($random(seed) % 16 == 0) begin
                mode_bit = ~mode_bit;
                for (settle = 0; settle < 2; settle++) begin
                    access(mode_bit, 0, 0, 0);
                    pending = 0;
                    reads--;
                end
            end
            write = $random(seed) & 1;
            row = $random(seed);
            access(mode_bit, write, row, $random(seed));
        end
        finish_reads(mode_bit);
        checking = 0;
        smp_checking = 0;
        violations += smp_violations;
        failures = bits_wrong + violations;
        $display("logic %0d %0d %0d", reads, bits_wrong, violations);
        $display("smp %0d", smp_violations);
    endtask

    initial begin
        string program_name;
        integer errors;
        real margin;
        if (!$value$plusargs("program=%s", program_name)) $fatal(1, "model_bench: no +program=NAME");
        if (program_name == "hold") begin
            model_hold(FAST);
            model_hold(RETENTION);
        end else if (program_name == "array") begin
            array_hold(FAST, 2.0e6, errors, margin);
            $display("array %0d %0d %.3f", FAST, errors, margin);
            array_hold(RETENTION, 8.0e6, errors, margin);
            $display("array %0d %0d %.3f", RETENTION, errors, margin);
        end else if (program_name == "logic") begin
            logic_run(3000, errors);
        end else $fatal(1, "model_bench: unknown program %0s", program_name);
        $display("model_bench done");
        $finish;
    end
endmodule
