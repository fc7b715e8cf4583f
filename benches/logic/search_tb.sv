// -----------------------------------------------------------------------------
// search_tb.sv    Self-checking testbench of the code search
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module search_tb;

    // ---- bench clock and analog model
    localparam realtime PERIOD        = 1.0e9 / 32768.0;
    localparam realtime QUARTER       = PERIOD / 4.0;
    localparam real     SPAN_MV       = 200.0;        // vcal - inn
    localparam int      NOISE_UV      = 300;          // comparator noise, rms
    localparam realtime DECIDE_AFTER  = 3000.0;       // cmp settles after strobe
    localparam realtime DONE_LIMIT    = 5.0e6;
    localparam realtime DONE_TIMEOUT  = 8.0e6;
    localparam realtime BIAS_OFF      = 1000.0;       // ready falls after en
    localparam int      HOLD_PERIODS  = 10;
    localparam int      CORNERS       = 3;

    // ---- expected sequence
    // Every row is one clock period. The wait and the trials are counted
    // from the edge on which the synchronised ready rises, so cal and yrel
    // rise with wait period 0. A trial returns vrep to inn, auto-zeroes the
    // replica with vrep held, resets once more and integrates for six
    // periods before the strobe. The code of the first trial is held from
    // the first edge after en_sync rises. After done, rst stays high, cal
    // falls and hprel rises until en falls.
    //
    // trial period        0  1  2  3  4  5  6  7  8  9 10 11
    localparam bit [0:11] TRIAL_RST    = 12'b1__1__1__1__1__0__0__0__0__0__0__0;
    localparam bit [0:11] TRIAL_AZ     = 12'b0__1__1__1__0__0__0__0__0__0__0__0;
    localparam bit [0:11] TRIAL_STROBE = 12'b0__0__0__0__0__0__0__0__0__0__0__1;

    // az rises one period into the wait, at the first edge on which the
    // sequencer reads the synchronised ready, so neither az nor the code
    // changes on the edge that raises cal and yrel
    // wait period         0  1  2  3  4  5  6  7  8
    localparam bit [0:8]  WAIT_AZ      = 9'b0__1__1__1__1__1__1__1__1;

    localparam int WAIT_PERIODS  = 9;
    localparam int TRIAL_PERIODS = 12;
    localparam int TRIALS        = 6;
    localparam int DONE_PHASE    = WAIT_PERIODS + TRIALS * TRIAL_PERIODS;
    localparam int FIRST_CODE    = 32;

    // ---- device under test
    logic       clk   = 1'b0;
    logic       en    = 1'bx;
    logic       ready = 1'b0;
    logic       cmp   = 1'b0;
    logic [5:0] code;
    logic       done, strobe, rst, az, cal, yrel, hprel;

    sar dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // ---- DAC table
    // g(code) / g(32) at tt, ss_cold and ff_hot from the dac bench
    real ratio [CORNERS][64];
    string corner_name [CORNERS] = '{"tt", "ss_cold", "ff_hot"};

    task automatic read_table(input string path);
        int    handle, count, index, row;
        string line;
        real   g [CORNERS];
        real   g_table [CORNERS][64];

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "DAC table %s not found", path);
        row = 0;
        while ($fgets(line, handle) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            count = $sscanf(line, "%d %f %f %f", index, g[0], g[1], g[2]);
            if (count != 4 || index != row || row > 63)
                $fatal(1, "DAC table %s: garbled row %0d: %s", path, row, line);
            for (int corner = 0; corner < CORNERS; corner++) begin
                if (!(g[corner] > 0.0) || (row > 0 && !(g[corner] > g_table[corner][row - 1])))
                    $fatal(1, "DAC table %s: g not rising at code %0d", path, row);
                g_table[corner][row] = g[corner];
            end
            row++;
        end
        $fclose(handle);
        if (row != 64) $fatal(1, "DAC table %s: %0d of 64 codes", path, row);
        for (int corner = 0; corner < CORNERS; corner++)
            for (int c = 0; c < 64; c++)
                ratio[corner][c] = g_table[corner][c] / g_table[corner][FIRST_CODE];
    endtask

    // ---- replica and comparator
    // The replica ramps from inn while rst is low, so vrep - vcal at the
    // strobe is the 200 mV span scaled by the integrated time over six
    // periods and by the unit's g at the integrated code over the g that
    // matches the clock.
    int         corner;
    real        target;
    bit         noisy;
    int         seed = 1;
    logic [5:0] code_integrated;
    realtime    integrated_from;

    always @(negedge rst) begin
        code_integrated = code;
        integrated_from = $realtime;
    end

    always @(posedge strobe) begin
        real ramp, noise_mv;
        ramp = rst === 1'b0 ? ($realtime - integrated_from) / (6.0 * PERIOD) : 0.0;
        #(DECIDE_AFTER);
        noise_mv = noisy ? $dist_normal(seed, 0, NOISE_UV) / 1000.0 : 0.0;
        if ($isunknown(code_integrated)) cmp = 1'bx;
        else cmp = SPAN_MV * (ramp * ratio[corner][code_integrated] / target - 1.0) + noise_mv > 0.0;
    end

    // ---- reference sequence
    // Updated on every edge from the inputs that the bench drives, never
    // from the design's state.
    int         en_edges;
    bit         ready_meta_ref, ready_sync_ref;
    int         phase;
    logic [5:0] code_ref;
    bit         done_ref;

    task automatic clear_reference;
        en_edges       = 0;
        ready_meta_ref = 0;
        ready_sync_ref = 0;
        phase          = -1;
        code_ref       = '0;
        done_ref       = 0;
    endtask

    initial clear_reference;

    always @(negedge en) clear_reference;

    always @(posedge clk) if (en === 1'b1) begin
        bit ready_seen;
        int bit_index;
        ready_seen = ready_sync_ref;
        if (en_edges < 3) en_edges++;

        // two edges for en, then two for ready
        if (en_edges >= 3) begin
            ready_sync_ref = ready_meta_ref;
            ready_meta_ref = ready;
            if (!ready_seen) begin
                phase    = 0;
                code_ref = 6'(FIRST_CODE);
                done_ref = 0;
            end else if (phase < DONE_PHASE) begin
                if (phase >= WAIT_PERIODS && (phase - WAIT_PERIODS) % TRIAL_PERIODS == TRIAL_PERIODS - 1) begin
                    bit_index = 5 - (phase - WAIT_PERIODS) / TRIAL_PERIODS;
                    if (cmp) code_ref[bit_index] = 1'b0;
                    if (bit_index > 0) code_ref[bit_index - 1] = 1'b1;
                    else done_ref = 1;
                end
                phase++;
            end
        end
    end

    // ---- sequence check, mid-period
    // After a fall of ready in the wait or after done, the periods that
    // differ count against that disturbance's own check.
    int    mismatches;
    string first_mismatch;
    bit    after_fall;
    int    fall_mismatches;
    string first_fall_mismatch;
    string signal_name [8] = '{"hprel", "yrel", "cal", "strobe", "az", "rst", "done", "code"};

    function automatic string phase_name(input int at_phase);
        if (at_phase < 0) return "before en_sync";
        if (at_phase == 0 && !ready_sync_ref) return "before ready";
        if (at_phase < WAIT_PERIODS) return $sformatf("wait period %0d", at_phase);
        if (at_phase < DONE_PHASE)
            return $sformatf("trial %0d period %0d", (at_phase - WAIT_PERIODS) / TRIAL_PERIODS,
                             (at_phase - WAIT_PERIODS) % TRIAL_PERIODS);
        return "after done";
    endfunction

    always @(posedge clk) begin
        logic [12:0] want, got;
        logic [2:0]  row;
        string       differ;
        #(PERIOD / 2.0);
        if (phase < 0)                 row = 3'b000;
        else if (phase < WAIT_PERIODS) row = {1'b1, WAIT_AZ[phase], 1'b0};
        else if (phase < DONE_PHASE)   row = {TRIAL_RST[(phase - WAIT_PERIODS) % TRIAL_PERIODS],
                                              TRIAL_AZ[(phase - WAIT_PERIODS) % TRIAL_PERIODS],
                                              TRIAL_STROBE[(phase - WAIT_PERIODS) % TRIAL_PERIODS]};
        else                           row = 3'b100;
        want = {code_ref, done_ref, row, ready_sync_ref & ~done_ref, ready_sync_ref, done_ref};
        got  = {code, done, rst, az, strobe, cal, yrel, hprel};
        if (en !== 1'bx && got !== want) begin
            differ = "";
            for (int index = 0; index < 7; index++)
                if (got[index] !== want[index])
                    differ = {differ, $sformatf(" %s %b for %b", signal_name[index], got[index], want[index])};
            if (got[12:7] !== want[12:7])
                differ = {differ, $sformatf(" code %0d for %0d", got[12:7], want[12:7])};
            if (after_fall) begin
                if (fall_mismatches == 0)
                    $sformat(first_fall_mismatch, "at %0.1f us, %s:%s", $realtime / 1000.0, phase_name(phase), differ);
                fall_mismatches++;
            end else begin
                if (mismatches == 0)
                    $sformat(first_mismatch, "at %0.1f us, %s:%s", $realtime / 1000.0, phase_name(phase), differ);
                mismatches++;
            end
        end
    end

    // ---- runs
    typedef enum int {UNDISTURBED, EN_FALL, READY_FALL, READY_FALL_WAIT, READY_FALL_DONE} disturbance_t;

    localparam int KINDS        = 7;
    localparam int DISTURBANCES = 5;
    string kind_name [KINDS] = '{"sequence", "final_code", "done_time", "restart_en", "restart_ready",
                                 "restart_ready_wait", "restart_ready_done"};
    string disturbance_name [DISTURBANCES] = '{"undisturbed", "en_fall", "ready_fall", "ready_fall_wait",
                                               "ready_fall_done"};
    string restart_check [DISTURBANCES] = '{"", "restart_en", "restart_ready", "restart_ready_wait",
                                            "restart_ready_done"};

    int      failures = 0;
    int      failed [KINDS];
    int      runs = 0;
    int      runs_of [DISTURBANCES];
    realtime worst_done = 0.0;
    realtime worst_restart = 0.0;
    realtime enabled_at, ready_rose_at, done_at;

    initial begin
        foreach (failed[kind]) failed[kind] = 0;
        foreach (runs_of[disturbance]) runs_of[disturbance] = 0;
    end

    always @(posedge done) done_at = $realtime;

    function automatic int best_code(input int at_corner, input real at_target);
        int best = 0;
        for (int c = 0; c < 64; c++)
            if (ratio[at_corner][c] <= at_target) best = c;
        return best;
    endfunction

    task automatic fail(input string check, input string detail);
        int kind = 0;
        while (kind < KINDS && kind_name[kind] != check) kind++;
        if (kind == KINDS) $fatal(1, "no check named %s", check);
        failed[kind]++;
        failures++;
        $display("FAILED %s: %s", check, detail);
    endtask

    task automatic enable;
        @(posedge clk);
        #(QUARTER);
        en = 1'b1;
        enabled_at = $realtime;
    endtask

    task automatic disable_channel;
        @(posedge clk);
        #(QUARTER);
        en = 1'b0;
        #(BIAS_OFF);
        ready = 1'b0;
    endtask

    // ready falls a quarter period after an edge, and the sequencer restarts
    // on the third edge, when the outputs hold the row before ready.
    task automatic drop_ready(input string check, input string where);
        logic [12:0] held;
        after_fall = 1;
        ready      = 1'b0;
        repeat (3) @(posedge clk);
        #(QUARTER);
        held = {code, done, rst, az, strobe, cal, yrel, hprel};
        if (held !== {6'(FIRST_CODE), 7'b0_100_000})
            fail(check, $sformatf("%s: after the fall code %0d, done %b, rst az strobe %b, cal yrel hprel %b",
                                  where, held[12:7], held[6], held[5:3], held[2:0]));
        if (code_ref !== 6'(FIRST_CODE) || done_ref || ready_sync_ref)
            fail(check, $sformatf("%s: after the fall the reference holds code %0d, done %b, ready %b",
                                  where, code_ref, done_ref, ready_sync_ref));
        ready         = 1'b1;
        ready_rose_at = $realtime;
        done_at       = -1.0;
    endtask

    // One search from en low to HOLD_PERIODS after done, and back to en low.
    // disturb_after counts periods from ready's rise for a fall of en or of
    // ready, is the wait period of a fall in the wait, and counts periods
    // from done for a fall after done.
    task automatic search(input string label, input int at_corner, input real at_target, input bit with_noise,
                          input realtime ready_after, input disturbance_t disturbance, input int disturb_after,
                          output int final_code);
        string   where, check;
        bit      from_ready;
        realtime started_at;
        corner     = at_corner;
        target     = at_target;
        noisy      = with_noise;
        check      = restart_check[disturbance];
        from_ready = disturbance != UNDISTURBED && disturbance != EN_FALL;
        runs++;
        runs_of[disturbance]++;
        $sformat(where, "%s, %s, target %0.5f, ready after %0.0f us", label, corner_name[corner], target,
                 ready_after / 1000.0);

        mismatches      = 0;
        fall_mismatches = 0;
        after_fall      = 0;
        done_at         = -1.0;
        repeat (3) @(posedge clk);
        enable;
        #(ready_after);
        ready         = 1'b1;
        ready_rose_at = $realtime;

        // ---- disturbance
        case (disturbance)
            EN_FALL, READY_FALL: begin
                repeat (disturb_after) @(posedge clk);
                #(QUARTER);
                if (done === 1'b1) fail(check, {where, ": done came before the fall"});
                if (disturbance == EN_FALL) begin
                    disable_channel;
                    repeat (2) @(posedge clk);
                    enable;
                    #(ready_after);
                end else begin
                    ready = 1'b0;
                    repeat (3) @(posedge clk);
                    #(QUARTER);
                end
                ready         = 1'b1;
                ready_rose_at = $realtime;
                done_at       = -1.0;
            end

            // the synchronised ready and wait period 0 start on the second edge
            READY_FALL_WAIT: begin
                repeat (2 + disturb_after) @(posedge clk);
                #(QUARTER);
                if (!ready_sync_ref || phase != disturb_after || done === 1'b1)
                    fail(check, $sformatf("%s: the fall missed wait period %0d", where, disturb_after));
                drop_ready(check, where);
            end

            READY_FALL_DONE: begin
                while (done !== 1'b1 && $realtime - enabled_at < DONE_TIMEOUT) begin
                    @(posedge clk);
                    #(QUARTER);
                end
                repeat (disturb_after) begin
                    @(posedge clk);
                    #(QUARTER);
                end
                if (done !== 1'b1) fail(check, {where, ": done had not come before the fall"});
                drop_ready(check, where);
            end

            default: ;
        endcase

        started_at = from_ready ? ready_rose_at : enabled_at;
        while (done !== 1'b1 && $realtime - started_at < DONE_TIMEOUT) @(posedge clk);
        repeat (HOLD_PERIODS) @(posedge clk);
        #(QUARTER);
        final_code = $isunknown(code) ? -1 : code;

        // ---- done time
        // A fall of ready alone restarts later than en, so that run is timed
        // from the last rise of ready.
        if (!from_ready) begin
            if (done_at < 0.0)
                fail("done_time", {where, ": done never came"});
            else begin
                if (done_at - enabled_at > worst_done) worst_done = done_at - enabled_at;
                if (done_at - enabled_at > DONE_LIMIT)
                    fail("done_time", $sformatf("%s: done %0.3f ms after en", where, (done_at - enabled_at) / 1.0e6));
            end
        end else begin
            if (done_at < 0.0)
                fail(check, {where, ": done never came after ready rose again"});
            else begin
                if (done_at - ready_rose_at > worst_restart) worst_restart = done_at - ready_rose_at;
                if (done_at - ready_rose_at > DONE_LIMIT)
                    fail(check, $sformatf("%s: done %0.3f ms after ready rose again", where,
                                          (done_at - ready_rose_at) / 1.0e6));
            end
        end

        // ---- sequence
        disable_channel;
        repeat (3) @(posedge clk);
        if (mismatches > 0)
            fail("sequence", $sformatf("%s: %0d periods differ, first %s", where, mismatches, first_mismatch));
        if (fall_mismatches > 0)
            fail(check, $sformatf("%s: %0d periods differ after the fall, first %s", where, fall_mismatches,
                                  first_fall_mismatch));
    endtask

    // ---- final code over the whole range
    // The noise is 0.3 mV rms against code steps of 1.0 to 2.8 mV at vrep, so
    // only the trial next to the best code can go the wrong way.
    task automatic sweep(input int at_corner, input bit with_noise);
        realtime delays [4] = '{5.0e3, 110.0e3, 500.0e3, 1000.0e3};
        int      found, best, allowed;
        real     at_target, step;
        string   label;
        label = with_noise ? "sweep with noise" : "sweep without noise";
        allowed = with_noise ? 1 : 0;

        for (int c = 0; c < 64; c++)
            for (int quarter = 1; quarter <= 3; quarter += 2) begin
                step = c < 63 ? ratio[at_corner][c + 1] - ratio[at_corner][c]
                              : ratio[at_corner][63] - ratio[at_corner][62];
                at_target = ratio[at_corner][c] + 0.25 * quarter * step;
                best = best_code(at_corner, at_target);
                search(label, at_corner, at_target, with_noise, delays[(2 * c + quarter / 2) % 4], UNDISTURBED, 0, found);
                if (found < 0 || found - best > allowed || best - found > allowed)
                    fail("final_code", $sformatf("%s, %s, target %0.5f: code %0d, best %0d", label,
                                                 corner_name[at_corner], at_target, found, best));
            end

        // beyond each end the code saturates, noise or not
        for (int side = 0; side < 2; side++) begin
            at_target = side == 0 ? 0.97 * ratio[at_corner][0] : 1.03 * ratio[at_corner][63];
            search({label, ", beyond the range"}, at_corner, at_target, with_noise, 1000.0e3, UNDISTURBED, 0, found);
            if (found != (side == 0 ? 0 : 63))
                fail("final_code", $sformatf("%s, %s, target %0.5f beyond the range: code %0d, expected %0d", label,
                                             corner_name[at_corner], at_target, found, side == 0 ? 0 : 63));
        end
    endtask

    // ---- restarts, without noise
    task automatic restarts(input int at_corner);
        int  ideal [5] = '{0, 17, 32, 46, 63};
        int  after [5] = '{1, 3, 20, 45, 75};
        int  after_done [4] = '{0, 1, 4, 30};
        int  reference, found;
        real at_target;
        for (int index = 0; index < 5; index++) begin
            at_target = ideal[index] < 63
                      ? 0.5 * (ratio[at_corner][ideal[index]] + ratio[at_corner][ideal[index] + 1])
                      : 1.002 * ratio[at_corner][63];
            search("restart reference", at_corner, at_target, 0, 110.0e3, UNDISTURBED, 0, reference);
            for (int k = 0; k < 5; k++) begin
                search($sformatf("en falls %0d periods after ready", after[k]), at_corner, at_target, 0, 110.0e3,
                       EN_FALL, after[k], found);
                if (found != reference)
                    fail("restart_en", $sformatf("%s, target %0.5f, en fall %0d periods after ready: code %0d, undisturbed %0d",
                                                 corner_name[at_corner], at_target, after[k], found, reference));
                search($sformatf("ready falls %0d periods after ready", after[k]), at_corner, at_target, 0, 110.0e3,
                       READY_FALL, after[k], found);
                if (found != reference)
                    fail("restart_ready", $sformatf("%s, target %0.5f, ready fall %0d periods after ready: code %0d, undisturbed %0d",
                                                    corner_name[at_corner], at_target, after[k], found, reference));
            end
            for (int period = 0; period < WAIT_PERIODS; period++) begin
                search($sformatf("ready falls in wait period %0d", period), at_corner, at_target, 0, 110.0e3,
                       READY_FALL_WAIT, period, found);
                if (found != reference)
                    fail("restart_ready_wait", $sformatf("%s, target %0.5f, ready fall in wait period %0d: code %0d, undisturbed %0d",
                                                         corner_name[at_corner], at_target, period, found, reference));
            end
            for (int k = 0; k < 4; k++) begin
                search($sformatf("ready falls %0d periods after done", after_done[k]), at_corner, at_target, 0,
                       110.0e3, READY_FALL_DONE, after_done[k], found);
                if (found != reference)
                    fail("restart_ready_done", $sformatf("%s, target %0.5f, ready fall %0d periods after done: code %0d, undisturbed %0d",
                                                         corner_name[at_corner], at_target, after_done[k], found, reference));
            end
        end
    endtask

    // ---- all checks, corner by corner
    // Every search also checks its done time and its sequence.
    initial begin
        string path;
        if (!$value$plusargs("table=%s", path)) path = "tests/cases/dac_g_table.txt";
        read_table(path);

        #(QUARTER);
        en = 1'b0;

        for (int at_corner = 0; at_corner < CORNERS; at_corner++) begin
            sweep(at_corner, 1);
            sweep(at_corner, 0);
            restarts(at_corner);
        end

        $display("runs = %0d", runs);
        foreach (disturbance_name[disturbance])
            $display("runs_%s = %0d", disturbance_name[disturbance], runs_of[disturbance]);
        $display("done_worst_ms = %0.4f", worst_done / 1.0e6);
        $display("restart_worst_ms = %0.4f", worst_restart / 1.0e6);
        foreach (kind_name[kind])
            $display("failures_%s = %0d", kind_name[kind], failed[kind]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
