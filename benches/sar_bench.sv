// ----------------------------------------------------------------------------
// sar_bench.sv  self-checking bench of the SAR logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_bench;

    // ------------------------------------------------------------------------
    // Timing and chain
    // ------------------------------------------------------------------------

    localparam real PERIOD      = 1000.0;        // ns, 1 MHz
    localparam real TAU         = 250.0;         // 25 kohm with 10 pF
    localparam real LATCH_DELAY = 20.0;
    localparam real RESOLUTION  = 64.0;          // latch steps per LSB
    localparam real SETTLED     = 1.0 / 128.0;   // LSB
    localparam real PD_WIDTH    = 300.0;
    localparam int  DONE_EDGE   = 31;
    localparam int  FIRST_TRIAL = 12;            // edge of the first strobe
    localparam int  STROBES     = 7;
    localparam int  BITS        = 6;
    localparam int  EDGE_LIMIT  = 200;
    localparam real NEVER       = 1.0e15;

    // release of RST_N after a rising edge, in the high and the low half
    localparam real RELEASE_HIGH = 250.0;
    localparam real RELEASE_LOW  = 750.0;

    // ------------------------------------------------------------------------
    // Check groups
    // ------------------------------------------------------------------------

    localparam int CODE     = 0;
    localparam int SAT      = 1;
    localparam int DONE     = 2;
    localparam int HALF     = 3;
    localparam int STROBE   = 4;
    localparam int TRIAL    = 5;
    localparam int SETTLE   = 6;
    localparam int HOLD     = 7;
    localparam int RESTART  = 8;
    localparam int CMP_PD   = 9;
    localparam int ICAL_ON  = 10;
    localparam int GROUPS   = 11;

    int checks   [GROUPS];
    int failures [GROUPS];

    function automatic string group_name(input int group);
        case (group)
            CODE:    return "code";
            SAT:     return "sat";
            DONE:    return "done";
            HALF:    return "half";
            STROBE:  return "strobe";
            TRIAL:   return "trial";
            SETTLE:  return "settle";
            HOLD:    return "hold";
            RESTART: return "restart";
            CMP_PD:  return "cmp_pd";
            ICAL_ON: return "ical_on";
            default: return "unknown";
        endcase
    endfunction

    function automatic void check(input int group, input bit pass, input string what);
        checks[group]++;
        if (!pass) begin
            failures[group]++;
            $display("miss %s: %s at %0.3f us", group_name(group), what, $realtime / 1000.0);
        end
    endfunction

    // ------------------------------------------------------------------------
    // Expected results
    // ------------------------------------------------------------------------

    // The search keeps the largest code whose level with HALF off is not above
    // the threshold. The check then compares code + 0.5 with the threshold.
    function automatic int expected_code(input real setting);
        int best;
        best = 0;
        for (int level = 0; level < 64; level++)
            if (level <= setting) best = level;
        return best;
    endfunction

    function automatic bit expected_sat(input real setting);
        int  chosen;
        bit  high;
        chosen = expected_code(setting);
        high   = chosen + 0.5 > setting;
        return (chosen == 63 && !high) || (chosen == 0 && high);
    endfunction

    // code under trial at strobe n of a search that ends at the given code
    function automatic int trial_code(input int final_code, input int strobe_number);
        int bit_index;
        if (strobe_number >= STROBES) return final_code;
        bit_index = BITS - strobe_number;
        return ((final_code >> (bit_index + 1)) << (bit_index + 1)) | (1 << bit_index);
    endfunction

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd  = 1'b0;
    logic       cmp    = 1'b0;
    logic       icalen = 1'b1;
    logic [5:0] code;
    logic       half;
    logic       strobe;
    logic       done;
    logic       sat;
    logic       cmp_pd;
    logic       ical_on;

    seabias_sar dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .pd      (pd),
        .cmp     (cmp),
        .icalen  (icalen),
        .code    (code),
        .half    (half),
        .strobe  (strobe),
        .done    (done),
        .sat     (sat),
        .cmp_pd  (cmp_pd),
        .ical_on (ical_on)
    );

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    // Rising edges come at 500 ns + k us. A stopped clock keeps its level while
    // the ticks run on, so a stop of whole periods keeps the grid.
    bit clock_on = 1'b1;

    always begin
        #(PERIOD / 2);
        if (clock_on) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // ICAL node and comparator
    // ------------------------------------------------------------------------

    real     threshold;
    real     ical_start  = 0.0;
    real     ical_target = 0.0;
    realtime ical_since  = 0.0;

    function automatic real ical_at(input realtime now);
        return ical_target + (ical_start - ical_target) * $exp(-(now - ical_since) / TAU);
    endfunction

    // PD powers the chain down, so ICAL decays towards zero. Icarus 13 reads
    // $isunknown of a concatenation as unknown, so the test is a reduction.
    always @(code, half, pd) begin
        ical_start  = ical_at($realtime);
        ical_since  = $realtime;
        ical_target = (pd !== 1'b0 || ^{code, half} === 1'bx) ? 0.0 : code + (half ? 0.5 : 0.0);
    end

    int expected_final;
    int strobes;
    int search_strobes;
    int strobes_during_pd;

    // The latch sees ICAL rounded to 1/64 LSB, its resolution here, so a node
    // settled onto an integer threshold reads as that level and not as the
    // exponential tail that is still above or below it.
    always @(posedge strobe) begin : latch
        real ical;
        strobes++;
        search_strobes++;
        if (pd) strobes_during_pd++;
        #(LATCH_DELAY);
        if (!pd) begin
            ical = ical_at($realtime);
            check(SETTLE, ical - ical_target <= SETTLED && ical_target - ical <= SETTLED,
                  $sformatf("ICAL %0.4f against %0.4f LSB at strobe %0d", ical, ical_target, search_strobes));
            check(HALF, half === (search_strobes == STROBES),
                  $sformatf("HALF %b at strobe %0d", half, search_strobes));
            check(TRIAL, code === trial_code(expected_final, search_strobes),
                  $sformatf("code %0d at strobe %0d, expected %0d", code, search_strobes,
                            trial_code(expected_final, search_strobes)));
            check(CMP_PD, cmp_pd === 1'b0, $sformatf("CMP_PD %b at strobe %0d", cmp_pd, search_strobes));
            check(ICAL_ON, ical_on === 1'b1,
                  $sformatf("ICAL_ON %b with ICALEN %b at strobe %0d", ical_on, icalen, search_strobes));
            cmp = $floor(ical * RESOLUTION + 0.5) / RESOLUTION > threshold;
        end
    end

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    realtime pd_rise_time;
    realtime pd_fall_time;
    realtime done_time;
    int      done_rises;
    int      changes_after_done;
    int      gate_changes_after_done;

    always @(posedge pd) begin
        pd_rise_time = $realtime;
        #1;
        if (strobe !== 1'b0) strobes_during_pd++;
        check(CMP_PD, cmp_pd === 1'b1, $sformatf("CMP_PD %b 1 ns after PD rose", cmp_pd));
        check(ICAL_ON, ical_on === (done === 1'b1 ? icalen : 1'b1),
              $sformatf("ICAL_ON %b with ICALEN %b and DONE %b in PD", ical_on, icalen, done));
    end

    always @(negedge pd) begin
        pd_fall_time = $realtime;
        if (done !== 1'b1) search_strobes = 0;
    end

    always @(posedge done) begin
        done_rises++;
        if (done_rises == 1) done_time = $realtime;
    end

    // DONE and SAT change together on the last edge, so a change counts only
    // after the time step of DONE.
    always @(code, half, sat, done)
        if (rst_n === 1'b1 && $realtime > done_time) changes_after_done++;

    // CMP_PD rises with DONE and must then hold through every PD pulse.
    always @(cmp_pd)
        if (rst_n === 1'b1 && $realtime > done_time) gate_changes_after_done++;

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    realtime base_time;
    realtime release_time;

    function automatic realtime edge_after(input realtime moment, input int count);
        return base_time + PERIOD * ($floor((moment - base_time) / PERIOD) + count);
    endfunction

    function automatic realtime latest(input realtime first, input realtime second);
        return first > second ? first : second;
    endfunction

    int boots = 0;

    // RST_N falls in the low half and stays low for three edges. The last of
    // them is the base of the case's clock grid. ICALEN changes every second
    // boot, so that it meets both release phases and both pulse settings.
    task automatic start(input real setting);
        @(negedge clk);
        #(PERIOD / 5) rst_n = 1'b0;
        icalen                  = (boots / 2) % 2 == 0;
        boots++;
        threshold               = setting;
        expected_final          = expected_code(setting);
        strobes                 = 0;
        search_strobes          = 0;
        strobes_during_pd       = 0;
        done_rises              = 0;
        done_time               = NEVER;
        changes_after_done      = 0;
        gate_changes_after_done = 0;
        pd_rise_time            = NEVER;
        pd_fall_time            = 0.0;
        repeat (3) @(posedge clk);
        base_time = $realtime;
        check(ICAL_ON, ical_on === 1'b1,
              $sformatf("ICAL_ON %b with ICALEN %b in reset", ical_on, icalen));
    endtask

    task automatic release_after(input real release_offset);
        #(base_time + release_offset - $realtime) rst_n = 1'b1;
        release_time = $realtime;
    endtask

    // The search leaves its restart hold on the second edge after RST_N rises.
    task automatic check_wait;
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        check(CMP_PD, cmp_pd === 1'b0, $sformatf("CMP_PD %b in the wait", cmp_pd));
        check(ICAL_ON, ical_on === 1'b1,
              $sformatf("ICAL_ON %b with ICALEN %b in the wait", ical_on, icalen));
    endtask

    task automatic await_done;
        int count;
        count = 0;
        while (done !== 1'b1 && count < EDGE_LIMIT) begin
            @(posedge clk);
            count++;
        end
        repeat (4) @(posedge clk);
        #(PERIOD / 4);
    endtask

    task automatic judge(input int result_group, input realtime expected_done, input int expected_strobes);
        string label;
        label = $sformatf("threshold %0.2f", threshold);
        check(result_group, code === expected_final,
              $sformatf("%s code %0d, expected %0d", label, code, expected_final));
        check(result_group == CODE ? SAT : RESTART, sat === expected_sat(threshold),
              $sformatf("%s SAT %b, expected %b", label, sat, expected_sat(threshold)));
        check(DONE, done === 1'b1 && done_rises == 1 && done_time == expected_done,
              $sformatf("%s DONE at %0.3f us after %0d rises, expected %0.3f us", label,
                        done_time / 1000.0, done_rises, expected_done / 1000.0));
        check(HALF, half === 1'b1, $sformatf("%s HALF %b after DONE", label, half));
        check(STROBE, strobes == expected_strobes && search_strobes == STROBES,
              $sformatf("%s %0d strobes, %0d in the last search, expected %0d and %0d", label,
                        strobes, search_strobes, expected_strobes, STROBES));
        check(STROBE, strobes_during_pd == 0,
              $sformatf("%s %0d strobes while PD was high", label, strobes_during_pd));
        check(HOLD, changes_after_done == 0,
              $sformatf("%s %0d output changes after DONE", label, changes_after_done));
        check(CMP_PD, cmp_pd === 1'b1 && gate_changes_after_done == 0,
              $sformatf("%s CMP_PD %b after DONE, %0d changes", label, cmp_pd, gate_changes_after_done));
        check_ical_on(label);
    endtask

    // ICAL_ON after DONE follows ICALEN both ways, and ICALEN is then restored.
    task automatic check_ical_on(input string label);
        for (int toggle = 0; toggle < 3; toggle++) begin
            if (toggle != 0) begin
                icalen = ~icalen;
                #1;
            end
            check(ICAL_ON, ical_on === icalen,
                  $sformatf("%s ICAL_ON %b with ICALEN %b after DONE", label, ical_on, icalen));
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    task automatic clean_boot(input real setting, input real release_offset);
        start(setting);
        release_after(release_offset);
        check_wait;
        await_done;
        judge(CODE, edge_after(release_time, DONE_EDGE), STROBES);
    endtask

    // A 0.3 us pulse starting the given time after edge `cycle` of the search.
    // A pulse that rises before DONE restarts the search, and DONE then rises
    // on the 31st edge after the later of the RST_N release and the PD fall.
    task automatic pulsed_boot(input real setting, input real release_offset, input int cycle, input real offset);
        realtime clean_done;
        realtime expected_done;
        int      interrupted;
        start(setting);
        fork
            release_after(release_offset);
            begin
                #(cycle * PERIOD + offset) pd = 1'b1;
                #(PD_WIDTH) pd = 1'b0;
            end
        join
        await_done;
        clean_done = edge_after(release_time, DONE_EDGE);
        if (pd_rise_time < clean_done) begin
            expected_done = edge_after(latest(release_time, pd_fall_time), DONE_EDGE);
            interrupted = 0;
            for (int number = 0; number < STROBES; number++)
                if (edge_after(release_time, FIRST_TRIAL + 3 * number) < pd_rise_time) interrupted++;
        end else begin
            expected_done = clean_done;
            interrupted = 0;
        end
        judge(RESTART, expected_done, interrupted + STROBES);
    endtask

    // PD after DONE with CLK running, or stopped low or high. The clock stays
    // off for whole periods, so that it resumes on its own grid.
    task automatic held_boot(input real setting, input int clock_mode, input real width);
        logic [8:0] kept;
        realtime    stop_edge;
        string      label;
        label = $sformatf("threshold %0.2f clock %s PD %0.1f us", setting,
                          clock_mode == 0 ? "running" : clock_mode == 1 ? "stopped low" : "stopped high",
                          width / 1000.0);
        start(setting);
        release_after(RELEASE_HIGH);
        await_done;
        judge(CODE, edge_after(release_time, DONE_EDGE), STROBES);
        kept = {code, half, done, sat};

        if (clock_mode == 1) @(negedge clk);
        else                 @(posedge clk);
        stop_edge = $realtime;
        if (clock_mode != 0) #(PERIOD / 10) clock_on = 1'b0;

        #(PERIOD * 1.37) pd = 1'b1;
        #(width / 2);
        check(CMP_PD, cmp_pd === 1'b1, $sformatf("%s CMP_PD %b in PD", label, cmp_pd));
        check_ical_on(label);
        #(width / 2)     pd = 1'b0;
        #(PERIOD * 2.21);
        check(HOLD, {code, half, done, sat} === kept,
              $sformatf("%s outputs %b after PD, %b before", label, {code, half, done, sat}, kept));
        check(CMP_PD, cmp_pd === 1'b1, $sformatf("%s CMP_PD %b after PD", label, cmp_pd));

        if (clock_mode != 0) begin
            #(stop_edge + PERIOD * $ceil(($realtime - stop_edge) / PERIOD) + PERIOD / 10 - $realtime);
            clock_on = 1'b1;
        end
        repeat (10) @(posedge clk);
        #(PERIOD / 4);
        check(HOLD, {code, half, done, sat} === kept && changes_after_done == 0,
              $sformatf("%s outputs %b ten edges later, %b before", label, {code, half, done, sat}, kept));
        check(STROBE, strobes == STROBES && strobes_during_pd == 0,
              $sformatf("%s %0d strobes, %0d while PD was high", label, strobes, strobes_during_pd));
        check(CMP_PD, cmp_pd === 1'b1 && gate_changes_after_done == 0,
              $sformatf("%s CMP_PD %b ten edges later, %0d changes", label, cmp_pd, gate_changes_after_done));
        check_ical_on(label);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    // The limit is in simulated time, so a hung search ends the run without a
    // summary line.
    longint time_limit = 400_000_000;    // ns

    initial begin
        void'($value$plusargs("time_limit=%d", time_limit));
        #(time_limit * 1.0);
        $display("time-out at %0.3f ms, bench stopped", $realtime / 1.0e6);
        $finish;
    end

    real held_levels [4] = '{41.25, 63.75, -0.5, 0.75};
    real end_levels  [4] = '{-3.0, -0.5, 64.25, 70.0};
    real fractions   [4] = '{0.0, 0.25, 0.5, 0.75};
    real offsets     [4] = '{50.0, 300.0, 550.0, 800.0};

    initial begin
        int total_checks;
        int total_failures;

        #(PERIOD / 10);

        // threshold at every code and at fractions of an LSB
        for (int level = 0; level < 64; level++)
            for (int step = 0; step < 4; step++)
                clean_boot(level + fractions[step], step % 2 == 0 ? RELEASE_HIGH : RELEASE_LOW);

        // thresholds outside the range
        for (int index = 0; index < 4; index++)
            clean_boot(end_levels[index], index % 2 == 0 ? RELEASE_HIGH : RELEASE_LOW);

        // PD after DONE
        for (int index = 0; index < 4; index++)
            for (int clock_mode = 0; clock_mode < 3; clock_mode++) begin
                held_boot(held_levels[index], clock_mode, 5000.0);
                held_boot(held_levels[index], clock_mode, PD_WIDTH);
            end

        // PD pulse over every cycle of the search and one after DONE
        for (int cycle = 0; cycle <= DONE_EDGE; cycle++)
            for (int index = 0; index < 4; index++) begin
                pulsed_boot(41.25, RELEASE_HIGH, cycle, offsets[index]);
                pulsed_boot(22.75, RELEASE_LOW, cycle, offsets[index]);
            end

        total_checks   = 0;
        total_failures = 0;
        for (int group = 0; group < GROUPS; group++) begin
            $display("group %-8s checks %5d  failures %0d", group_name(group), checks[group], failures[group]);
            total_checks   += checks[group];
            total_failures += failures[group];
        end
        $display("checks = %0d", total_checks);
        $display("failures = %0d", total_failures);
        $display("bench finished");
        $finish;
    end

endmodule
