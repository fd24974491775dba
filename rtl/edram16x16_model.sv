// Real-number model of the gain-cell macro: the sequencer as RTL around a core whose storage nodes decay.
`timescale 1ps/1ps

module edram16x16_core (
    input  logic [15:0] WWL_EN,
    input  logic [15:0] RWL_EN,
    input  logic        PRE,
    input  logic        WDRV,
    input  logic        SAE,
    input  logic        REFSEL,
    input  logic        REF_EN,
    input  logic        SMP,
    input  logic [15:0] DL,
    output logic [15:0] Q
);

    // ACCESS TIMING
    localparam real TICK = 1250.0;          // ps
    localparam real WWL_FALL = 400.0;       // WWL_EN falling to WWL through 10% of VPP
    localparam real Q_DELAY = 650.0;        // SAE rising to Q
    localparam real TIMING_SLACK = 0.1 * TICK;
    localparam int  GRID_MAX = 128;
    localparam int  READ_MAX = 64;

    // PARAMETERS
    // Written by the model bench from block benches at the same corner.
    real vdd, grid_low, grid_step, start_high, start_low, offset;
    int  grid_count, read_count;
    real leak_park [0:GRID_MAX-1];          // A into SN, WBL at the park (VDD)
    real leak_data [0:GRID_MAX-1];          // A into SN, WBL at VSS
    real charge [0:GRID_MAX];               // C, knots half a step below each grid level
    real read_level [0:1][0:READ_MAX-1];    // SN, by mode (0 fast, 1 retention)
    real rbl_worst0 [0:1][0:READ_MAX-1];    // RBL at SAE, the column's worst case for a stored 0
    real rbl_worst1 [0:1][0:READ_MAX-1];    // RBL at SAE, the column's worst case for a stored 1
    real vref_level [0:1];
    real ladder_settle = 20000.0;           // ps from REF_EN rising to a valid read
    bit  loaded = 0;

    // STATE
    real sn [0:255];
    real sn_time [0:255];                   // ps, when sn was last brought up to date
    real sn_low_time [0:255];               // the column's WBL-low integral at that time
    real column_low [0:15];                 // ps that WBL has spent low, up to the last DL change
    real wdrv_high;                         // ps that WDRV has spent high, up to its last edge
    real wdrv_edge;
    real wdrv_mark;                         // wdrv_high at the last DL change
    real rwl_rise, ref_rise;
    real smp_rise, smp_fall;                // last edges of SMP, any level but 0 taken as high
    logic smp_last;
    int  mode_accesses;
    bit  mode_known;
    logic mode_last;

    task automatic load(input reg [8*256-1:0] path);
        integer file, count, index, mode, extra;
        reg [8*16-1:0] keyword;
        real value, level, worst0, worst1;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open %0s", path);
        forever begin
            keyword = 0;
            count = $fscanf(file, "%s", keyword);
            if (count != 1) $fatal(1, "model: %0s ends before its end line", path);
            if (keyword == "end") break;
            if (keyword == "grid_count") count = $fscanf(file, "%d", grid_count);
            else if (keyword == "read_count") count = $fscanf(file, "%d", read_count);
            else if (keyword == "leak_park" || keyword == "leak_data" || keyword == "charge") begin
                if (grid_count < 2 || grid_count > GRID_MAX) $fatal(1, "model: grid_count %0d", grid_count);
                extra = (keyword == "charge") ? 1 : 0;
                for (index = 0; index < grid_count + extra; index++) begin
                    count = $fscanf(file, "%f", value);
                    if (count != 1) $fatal(1, "model: %0s is short", keyword);
                    if (keyword == "leak_park") leak_park[index] = value;
                    else if (keyword == "leak_data") leak_data[index] = value;
                    else charge[index] = value;
                end
            end else if (keyword == "read_fast" || keyword == "read_retention") begin
                if (read_count < 2 || read_count > READ_MAX) $fatal(1, "model: read_count %0d", read_count);
                mode = (keyword == "read_retention") ? 1 : 0;
                for (index = 0; index < read_count; index++) begin
                    count = $fscanf(file, "%f %f %f %f", level, worst0, worst1, value);
                    if (count != 4) $fatal(1, "model: %0s is short", keyword);
                    read_level[mode][index] = level;
                    rbl_worst0[mode][index] = worst0;
                    rbl_worst1[mode][index] = worst1;
                    vref_level[mode] = value;
                end
                count = 1;
            end else begin
                count = $fscanf(file, "%f", value);
                if (keyword == "vdd") vdd = value;
                else if (keyword == "grid_low") grid_low = value;
                else if (keyword == "grid_step") grid_step = value;
                else if (keyword == "start_high") start_high = value;
                else if (keyword == "start_low") start_low = value;
                else if (keyword == "offset") offset = value;
                else $fatal(1, "model: unknown keyword %0s", keyword);
            end
            if (count != 1) $fatal(1, "model: no value for %0s", keyword);
        end
        $fclose(file);
        loaded = 1;
    endtask

    initial begin
        reg [8*256-1:0] path;
        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: no +model_params=FILE");
        load(path);
        for (int node = 0; node < 256; node++) begin
            sn[node] = 0.0;
            sn_time[node] = 0.0;
            sn_low_time[node] = 0.0;
        end
        for (int column = 0; column < 16; column++) column_low[column] = 0.0;
        wdrv_high = 0.0;
        wdrv_edge = 0.0;
        wdrv_mark = 0.0;
        mode_accesses = 0;
        mode_known = 0;
        ref_rise = 0.0;
        smp_rise = 0.0;
        smp_fall = 0.0;
        smp_last = 1'bx;
        Q = 16'bx;
    end

    // TABLES
    // Linear in the value between grid levels; outside the grid the end value holds.
    function automatic real on_grid(input int which, input real level);
        real position, fraction, left, right;
        int k;
        position = (level - grid_low) / grid_step;
        k = $rtoi(position);
        if (position < 0.0) k = 0;
        if (k > grid_count - 2) k = grid_count - 2;
        fraction = position - k;
        if (fraction < 0.0) fraction = 0.0;
        if (fraction > 1.0) fraction = 1.0;
        left = (which == 0) ? leak_park[k] : leak_data[k];
        right = (which == 0) ? leak_park[k+1] : leak_data[k+1];
        return left + fraction * (right - left);
    endfunction

    // dQ/dV from the knot interval that holds the level
    function automatic real capacitance(input real level);
        int m;
        m = $rtoi((level - grid_low) / grid_step + 0.5);
        if (level - grid_low + 0.5 * grid_step < 0.0) m = 0;
        if (m > grid_count - 1) m = grid_count - 1;
        return (charge[m+1] - charge[m]) / grid_step;
    endfunction

    function automatic real read_table(input int mode, input int worst, input real level);
        real fraction, left, right;
        int k;
        k = 0;
        while (k < read_count - 2 && level > read_level[mode][k+1]) k++;
        fraction = (level - read_level[mode][k]) / (read_level[mode][k+1] - read_level[mode][k]);
        if (fraction < 0.0) fraction = 0.0;
        if (fraction > 1.0) fraction = 1.0;
        left = worst ? rbl_worst1[mode][k] : rbl_worst0[mode][k];
        right = worst ? rbl_worst1[mode][k+1] : rbl_worst0[mode][k+1];
        return left + fraction * (right - left);
    endfunction

    // WRITE DUTY
    // WBL is low only while WDRV and DL are both high, so a column's low time is the WDRV-high
    // time summed over the intervals in which its DL bit was 1.
    function automatic real wdrv_now();
        return wdrv_high + (WDRV === 1'b1 ? $realtime - wdrv_edge : 0.0);
    endfunction

    function automatic real low_now(input int column);
        return column_low[column] + (DL[column] === 1'b1 ? wdrv_now() - wdrv_mark : 0.0);
    endfunction

    always @(WDRV) begin
        if (WDRV !== 1'b1 && $realtime > wdrv_edge) wdrv_high = wdrv_high + ($realtime - wdrv_edge);
        wdrv_edge = $realtime;
    end

    logic [15:0] dl_last = 16'h0000;
    always @(DL) begin
        real now_high;
        now_high = wdrv_now();
        for (int column = 0; column < 16; column++)
            if (dl_last[column] === 1'b1) column_low[column] += now_high - wdrv_mark;
        wdrv_mark = now_high;
        dl_last = DL;
    end

    // DECAY
    // dSN/dt = -I(SN) / C(SN), with I the duty-weighted mix of the leakage at the park and at the
    // opposite data. Between two grid levels the rate is taken as linear in SN, so SN relaxes
    // exponentially toward the level where it would stop, and each grid step is solved exactly.
    function automatic real grid_rate(input int k, input real duty);
        return -(duty * leak_data[k] + (1.0 - duty) * leak_park[k]) * grid_step / (charge[k+1] - charge[k]);
    endfunction

    // Time from level to boundary under rate = alpha + beta SN; -1 where it is never reached.
    function automatic real step_time(input real level, input real boundary, input real alpha, input real beta);
        real rate, settle, ratio, change;
        rate = alpha + beta * level;
        change = beta * (boundary - level);
        if (change * change < 1.0e-18 * rate * rate)
            return ((boundary - level) / rate > 0.0) ? (boundary - level) / rate : -1.0;
        settle = -alpha / beta;
        ratio = (boundary - settle) / (level - settle);
        if (ratio <= 0.0 || (ratio < 1.0 && beta > 0.0) || (ratio > 1.0 && beta < 0.0)) return -1.0;
        return $ln(ratio) / beta;
    endfunction

    // Level after a time, or with target between start and the end, the time to reach target
    // (returned negative where it is never reached). Both walk the grid one step at a time.
    real walk_time;
    function automatic real walk(input real start, input real seconds, input real duty, input real target,
                                 input bit find_time);
        real level, left, alpha, beta, rate, boundary, low, time_needed, position;
        int k, guard;
        level = start;
        left = seconds;
        walk_time = 0.0;
        for (guard = 0; guard < 4 * GRID_MAX; guard++) begin
            // The rate is continuous across grid levels, so its sign picks the step below or above.
            position = (level - grid_low) / grid_step;
            k = $rtoi($floor(position));
            if (k > grid_count - 2) k = grid_count - 2;
            if (k < 0) k = 0;
            low = grid_low + k * grid_step;
            beta = (grid_rate(k + 1, duty) - grid_rate(k, duty)) / grid_step;
            alpha = grid_rate(k, duty) - beta * low;
            rate = alpha + beta * level;
            k = (rate < 0.0) ? $rtoi($ceil(position - 1.0e-6)) - 1 : $rtoi($floor(position + 1.0e-6));
            if (k > grid_count - 2) k = grid_count - 2;
            if (k < 0) k = 0;
            low = grid_low + k * grid_step;
            beta = (grid_rate(k + 1, duty) - grid_rate(k, duty)) / grid_step;
            alpha = grid_rate(k, duty) - beta * low;
            rate = alpha + beta * level;
            if (rate == 0.0) break;
            boundary = (rate < 0.0) ? ((k == 0) ? -1.0e9 : low) : ((k == grid_count - 2) ? 1.0e9 : low + grid_step);
            if (find_time && rate < 0.0 && target > boundary) boundary = target;
            time_needed = step_time(level, boundary, alpha, beta);
            if (find_time && (time_needed < 0.0 || rate > 0.0)) begin
                walk_time = -1.0;
                return level;
            end
            if (!find_time && (time_needed < 0.0 || time_needed >= left)) begin
                if (beta * beta * left * left < 1.0e-18) return level + rate * left;
                return -alpha / beta + (level + alpha / beta) * $exp(beta * left);
            end
            walk_time = walk_time + time_needed;
            left = left - time_needed;
            level = boundary;
            if (find_time && level <= target) return level;
        end
        if (find_time) walk_time = -1.0;
        return level;
    endfunction

    function automatic real decay(input real start, input real seconds, input real duty);
        return walk(start, seconds, duty, 0.0, 0);
    endfunction

    function automatic void bring_up_to_date(input int node);
        real now, low, duty;
        int column;
        column = node % 16;
        now = $realtime;
        low = low_now(column);
        if (now > sn_time[node]) begin
            duty = (low - sn_low_time[node]) / (now - sn_time[node]);
            sn[node] = decay(sn[node], 1.0e-12 * (now - sn_time[node]), duty);
        end
        sn_time[node] = now;
        sn_low_time[node] = low;
    endfunction

    // Present SN of a cell, for testbenches; the state is brought up to date too.
    function automatic real level_of(input int row, input int column);
        bring_up_to_date(16 * row + column);
        return sn[16 * row + column];
    endfunction

    // READ DECISION
    // A bit reads 1 where even the column's worst case for a stored 1 clears VREF by the budget B,
    // 0 where the worst case for a stored 0 stays below VREF by B, and unknown in between.
    function automatic real margin_high(input int mode, input real level);
        return read_table(mode, 1, level) - (vref_level[mode] + offset);
    endfunction

    function automatic real margin_low(input int mode, input real level);
        return (vref_level[mode] - offset) - read_table(mode, 0, level);
    endfunction

    function automatic logic read_bit(input int mode, input real level);
        if (margin_high(mode, level) >= 0.0) return 1'b1;
        if (margin_low(mode, level) >= 0.0) return 1'b0;
        return 1'bx;
    endfunction

    // Margin past B in V, for the data that the bit was written with
    function automatic real read_margin(input int mode, input real level, input logic written);
        return written ? margin_high(mode, level) : margin_low(mode, level);
    endfunction

    // HOLD
    // Time for a high SN to fall from start to where a stored 0 no longer reads, under a fixed
    // write duty, by the same decay; -1 where the leakage never brings it there.
    function automatic real hold_time(input int mode, input real start, input real duty);
        real level;
        level = walk(start, 0.0, duty, fail_level(mode), 1);
        return walk_time;
    endfunction

    // Level at which a stored 0 stops reading, by bisection between VSS and VDD
    function automatic real fail_level(input int mode);
        real low, high, middle;
        low = 0.0;
        high = vdd;
        repeat (30) begin
            middle = 0.5 * (low + high);
            if (margin_low(mode, middle) >= 0.0) high = middle;
            else low = middle;
        end
        return high;
    endfunction

    // Duty that the traffic has given a column since the cell was last brought up to date
    function automatic real duty_since(input int row, input int column);
        int node;
        node = 16 * row + column;
        if ($realtime <= sn_time[node]) return 0.0;
        return (low_now(column) - sn_low_time[node]) / ($realtime - sn_time[node]);
    endfunction

    // WRITE
    // SN takes the level of the write when WWL has fallen: low where WBL was driven low (a 1), the
    // high level where WBL was at the park, whether or not WDRV was still high.
    for (genvar row = 0; row < 16; row++) begin : writes
        always @(negedge WWL_EN[row]) begin
            #(WWL_FALL);
            for (int column = 0; column < 16; column++) begin
                int node;
                node = 16 * row + column;
                bring_up_to_date(node);
                if (WDRV === 1'b1 && DL[column] === 1'b1) sn[node] = start_low;
                else if (WDRV === 1'b1 || WDRV === 1'b0) sn[node] = start_high;
                else sn[node] = 0.5 * vdd;
            end
            mode_accesses++;
        end
    end

    // READ
    // A read is good only with one row open, RBL released, the ladder on and settled, the mode's
    // word-line to sense time, the MODE rule met, and SMP low from the word line to the end of SAE;
    // otherwise Q is unknown.
    // Every read counts toward the MODE rule at its word line, also one that does not sense.
    always @(posedge (|RWL_EN)) begin
        rwl_rise = $realtime;
        mode_accesses++;
    end
    always @(posedge REF_EN) ref_rise = $realtime;

    always @(SMP) begin
        if (SMP === 1'b0 && smp_last !== 1'b0) smp_fall = $realtime;
        if (SMP !== 1'b0 && smp_last === 1'b0) smp_rise = $realtime;
        smp_last = SMP;
    end

    // SMP may fall with the word line and rise with SAE in the same time step, in either order.
    function automatic bit held_since_word_line();
        return smp_fall <= rwl_rise && (SMP === 1'b0 || smp_rise >= $realtime);
    endfunction

    always @(REFSEL) begin
        if (mode_known && REFSEL !== mode_last) mode_accesses = 0;
        mode_last = REFSEL;
        mode_known = 1;
    end

    always @(posedge SAE) begin
        logic [15:0] word;
        int row, open, mode;
        real wanted;
        open = 0;
        row = 0;
        for (int index = 0; index < 16; index++)
            if (RWL_EN[index] === 1'b1) begin
                open++;
                row = index;
            end
        mode = (REFSEL === 1'b1);
        wanted = (mode ? 5.0 : 2.0) * TICK;
        word = 16'bx;
        if (open == 1 && PRE === 1'b0 && REF_EN === 1'b1 && (REFSEL === 1'b0 || REFSEL === 1'b1)
                && $realtime - ref_rise >= ladder_settle
                && ($realtime - rwl_rise - wanted) <= TIMING_SLACK
                && (wanted - ($realtime - rwl_rise)) <= TIMING_SLACK
                && mode_accesses >= 3 && held_since_word_line())
            for (int column = 0; column < 16; column++)
                word[column] = read_bit(mode, level_of(row, column));
        #(Q_DELAY) Q = word;
    end

    // SMP that rises under SAE spoils the read when SAE falls.
    always @(negedge SAE) if (!held_since_word_line()) Q = 16'bx;

endmodule

module edram16x16 (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        MODE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);
    logic [15:0] wwl_en, rwl_en, dl;
    logic        pre, wdrv, sae, refsel, ref_en, smp;

    seq sequencer (.CLK(CLK), .RST_N(RST_N), .MODE(MODE), .WE(WE), .A(A), .D(D),
                   .WWL_EN(wwl_en), .RWL_EN(rwl_en), .PRE(pre), .WDRV(wdrv), .SAE(sae),
                   .REFSEL(refsel), .REF_EN(ref_en), .SMP(smp), .DL(dl));

    edram16x16_core core (.WWL_EN(wwl_en), .RWL_EN(rwl_en), .PRE(pre), .WDRV(wdrv), .SAE(sae),
                          .REFSEL(refsel), .REF_EN(ref_en), .SMP(smp), .DL(dl), .Q(Q));
endmodule
