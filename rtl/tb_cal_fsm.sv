// Self-checking testbench for cal_fsm around a behavioural track-and-hold and comparator.

`timescale 1ns/1ps

module tb_cal_fsm;

    localparam real PERIOD       = 50.0;
    localparam int  MAX_CYCLES   = 30;
    localparam int  RUN_CYCLES   = 40;
    localparam int  MAX_COMPARES = 9;
    localparam int  MAX_REPORTS  = 12;  // failure lines printed per case

    // DUT
    // rst_n and clk start at their values without an event, as in
    // co-simulation, so no flop of the DUT sees a reset edge at time zero.
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'bx;
    logic [3:0] start_code = 4'd8;
    logic [3:0] code;
    logic       track_a;
    logic       track_b;
    logic       oos;
    logic [3:0] cal_code;
    logic       done;

    cal_fsm dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .cmp        (cmp),
        .start_code (start_code),
        .code       (code),
        .track_a    (track_a),
        .track_b    (track_b),
        .oos        (oos),
        .cal_code   (cal_code),
        .done       (done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // SCOREBOARD
    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;
    int case_errors = 0;
    int worst_mid_scale = 0;
    int worst_forced = 0;

    task automatic fail(input string what);
        if (case_errors < MAX_REPORTS)
            $display("FAIL %0t: %s", $time, what);
        case_errors++;
    endtask

    // Reduction XOR rather than $isunknown, which Icarus gets wrong on a concatenation
    function automatic bit outputs_known();
        return (^{code, track_a, track_b, oos, cal_code, done}) !== 1'bx;
    endfunction

    task automatic finish_case(input string name);
        if (case_errors == 0) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s (%0d errors)", name, case_errors);
        end
        case_errors = 0;
    endtask

    // PLANT
    real         level [0:15];  // held detector level per code
    real         hold_a;
    real         hold_b;
    bit          valid_a;
    bit          valid_b;
    int          edge_index = 0;     // rising edges since release
    bit          forced = 1'b0;      // comparator follows outcomes, not levels
    logic [15:0] outcomes;           // cmp of each compare in turn
    int          compare_index;

    // Reference outputs per cycle after release
    int          ref_code      [1:RUN_CYCLES];
    int          ref_cal       [1:RUN_CYCLES];
    bit          ref_track_a   [1:RUN_CYCLES];
    bit          ref_track_b   [1:RUN_CYCLES];
    bit          ref_done      [1:RUN_CYCLES];
    bit          compare_cycle [1:RUN_CYCLES];

    // Outputs seen in the last search
    int          seen_code     [1:RUN_CYCLES];
    int          seen_cal      [1:RUN_CYCLES];
    logic        seen_track_a  [1:RUN_CYCLES];
    logic        seen_track_b  [1:RUN_CYCLES];
    logic        seen_done     [1:RUN_CYCLES];

    always @(posedge clk)
        edge_index <= rst_n === 1'b1 ? edge_index + 1 : 0;

    // Each capacitor keeps the level of the code present just before its hold edge
    always @(posedge clk) begin
        if (track_a === 1'b1) begin
            hold_a  <= level[code];
            valid_a <= 1'b1;
        end
        if (track_b === 1'b1) begin
            hold_b  <= level[code];
            valid_b <= 1'b1;
        end
    end

    // The latch fires only at the falling edge of each compare cycle of the
    // reference search, 25 ns after the hold edge, and cmp is unknown from
    // 2 ns after each rising edge. A read at any edge but a decision edge
    // shows as an X on the outputs.
    always @(negedge clk) begin
        if (rst_n === 1'b1 && edge_index >= 1 && edge_index <= RUN_CYCLES && compare_cycle[edge_index]) begin
            if (track_a !== 1'b0 || track_b !== 1'b0 || oos !== 1'b0 || !valid_a || !valid_b)
                fail($sformatf("cycle %0d: latch fires with a capacitor not held", edge_index));
            cmp <= forced ? outcomes[compare_index] : hold_a > hold_b;
            compare_index++;
        end
    end

    always @(posedge clk) begin
        #2 cmp <= 1'bx;
    end

    // EDGE MONITOR
    // While rst_n is high every output may change only just after a rising
    // edge, and at most once there.
    realtime last_rise = 0.0;
    int      changes [0:5];

    always @(posedge clk) begin
        last_rise = $realtime;
        foreach (changes[i]) changes[i] = 0;
    end

    task automatic output_changed(input int which, input string name);
        if (rst_n === 1'b1) begin
            changes[which]++;
            if ($realtime - last_rise > 1.0)
                fail($sformatf("%s changed %0.1f ns after a rising edge", name, $realtime - last_rise));
            if (changes[which] > 1)
                fail($sformatf("%s changed twice on one edge", name));
        end
    endtask

    always @(code)     output_changed(0, "code");
    always @(cal_code) output_changed(1, "cal_code");
    always @(track_a)  output_changed(2, "track_a");
    always @(track_b)  output_changed(3, "track_b");
    always @(oos)      output_changed(4, "oos");
    always @(done)     output_changed(5, "done");

    // REFERENCE SEARCH
    // Ideal comparator with a tie going to B, or the forced outcomes. Fills
    // the reference outputs of every cycle and gives the edges at which done
    // rises and at which start + 2 is accepted (-1 when never).
    task automatic expect_cycles(input int first, input int last, input int probe, input int best,
                                 input bit on_a, input bit on_b, input bit finished);
        for (int cycle = first; cycle <= last && cycle <= RUN_CYCLES; cycle++) begin
            ref_code[cycle]      = probe;
            ref_cal[cycle]       = best;
            ref_track_a[cycle]   = on_a;
            ref_track_b[cycle]   = on_b;
            ref_done[cycle]      = finished;
            compare_cycle[cycle] = 1'b0;
        end
    endtask

    task automatic predict(input int start, output int best, output int done_cycle,
                           output int move2_cycle);
        int  direction = 1;
        int  losses = 0;
        int  compares = 0;
        bit  best_on_b = 1'b0;
        bit  lost = 1'b0;
        int  cycle = 1;         // edge that sets the probe
        int  tracking;
        int  probe;
        bit  a_higher;

        best = start;
        move2_cycle = -1;
        for (int step = 0; step < 40; step++) begin
            probe = best + direction;
            if (probe < 0 || probe > 15) begin
                losses++;
                if (losses == 2) break;
                direction = -direction;
                continue;
            end

            // The probe goes on the capacitor that does not hold the best
            // code, and a reverse probe tracks for four cycles
            tracking = lost ? 4 : 2;
            expect_cycles(cycle, cycle + tracking - 1, probe, best, best_on_b, !best_on_b, 1'b0);
            expect_cycles(cycle + tracking, cycle + tracking, probe, best, 1'b0, 1'b0, 1'b0);
            if (cycle + tracking <= RUN_CYCLES) compare_cycle[cycle + tracking] = 1'b1;
            cycle += tracking + 1;

            if (forced)
                a_higher = outcomes[compares];
            else if (best_on_b)
                a_higher = level[probe] > level[best];
            else
                a_higher = level[best] > level[probe];
            compares++;

            if (a_higher == best_on_b) begin
                best = probe;
                best_on_b = !best_on_b;
                lost = 1'b0;
                if (best == start + 2 && move2_cycle < 0) move2_cycle = cycle;
            end else begin
                losses++;
                lost = 1'b1;
                if (losses == 2) break;
                direction = -direction;
            end
            if (compares == MAX_COMPARES) break;
        end
        done_cycle = cycle;
        expect_cycles(cycle, RUN_CYCLES, best, best, 1'b0, 1'b0, 1'b1);
    endtask

    // RESET CHECK
    task automatic check_reset_values(input string where);
        if (!outputs_known()) begin
            unknown_outputs++;
            fail($sformatf("%s: unknown output in reset", where));
        end
        if (code !== start_code || cal_code !== start_code)
            fail($sformatf("%s: code %0d cal_code %0d, start %0d", where, code, cal_code, start_code));
        if (track_a !== 1'b1 || track_b !== 1'b1 || oos !== 1'b1 || done !== 1'b0)
            fail($sformatf("%s: expected offset storage with both capacitors tracking", where));
    endtask

    task automatic enter_reset();
        @(negedge clk);
        #3 rst_n = 1'b0;
        valid_a = 1'b0;
        valid_b = 1'b0;
        cmp = 1'bx;
        #1 check_reset_values("reset");
        @(posedge clk);
        #1 check_reset_values("clocked in reset");
    endtask

    // ONE SEARCH
    // expect_best and expect_done are -1 where only the reference applies.
    // Returns the cycle at which done rose.
    task automatic run_search(input int start, input int expect_best, input int expect_done,
                              input bit check_move2, input bit in_reset, output int done_cycle);
        int  model_best;
        int  model_done;
        int  model_move2;
        int  move2_cycle = -1;
        int  tracked = 0;       // tracking cycles of the present probe
        int  compare_cal = -1;  // cal_code at the last compare
        bit  reverse = 1'b0;
        real best_level;
        logic [3:0] last_code;
        logic       last_track_a;
        logic       last_track_b;
        bit         last_compare;

        done_cycle = -1;
        start_code = start[3:0];
        if (!in_reset) enter_reset();
        compare_index = 0;
        predict(start, model_best, model_done, model_move2);

        // Release away from an edge
        @(negedge clk);
        #7 check_reset_values("before release");
        rst_n = 1'b1;
        best_level = level[start];
        last_code = code;
        last_track_a = track_a;
        last_track_b = track_b;
        last_compare = 1'b0;

        for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
            @(posedge clk);
            #5;
            seen_code[cycle] = code;
            seen_cal[cycle] = cal_code;
            seen_track_a[cycle] = track_a;
            seen_track_b[cycle] = track_b;
            seen_done[cycle] = done;

            if (!outputs_known()) begin
                unknown_outputs++;
                fail($sformatf("cycle %0d: unknown output", cycle));
                continue;
            end
            if (oos)
                fail($sformatf("cycle %0d: oos asserted", cycle));
            if (code != ref_code[cycle] || cal_code != ref_cal[cycle] || done != ref_done[cycle]
                    || track_a != ref_track_a[cycle] || track_b != ref_track_b[cycle])
                fail($sformatf("cycle %0d: code %0d, cal_code %0d, track %b%b, done %b, reference %0d, %0d, %b%b, %b",
                               cycle, code, cal_code, track_a, track_b, done, ref_code[cycle],
                               ref_cal[cycle], ref_track_a[cycle], ref_track_b[cycle], ref_done[cycle]));

            // Best code
            if (!forced) begin
                if (level[cal_code] < best_level)
                    fail($sformatf("cycle %0d: cal_code %0d is worse than an accepted code",
                                   cycle, cal_code));
                if (level[cal_code] > best_level)
                    best_level = level[cal_code];
            end
            if (move2_cycle < 0 && cal_code == start + 2) move2_cycle = cycle;

            // Done
            if (done_cycle > 0 && !done)
                fail($sformatf("cycle %0d: done fell", cycle));
            if (done && done_cycle < 0) begin
                done_cycle = cycle;
                if (!last_compare)
                    fail($sformatf("cycle %0d: done away from a decision edge", cycle));
            end

            // Probe timing
            // A probe that follows a lost compare (cal_code unchanged since
            // it) tracks for four cycles, every other probe for two.
            if (done) begin
                if (track_a || track_b || code != cal_code)
                    fail($sformatf("cycle %0d: done with tracking or code %0d != cal_code %0d",
                                   cycle, code, cal_code));
            end else if (track_a || track_b) begin
                if (track_a && track_b)
                    fail($sformatf("cycle %0d: both capacitors tracking", cycle));
                if (code - cal_code != 1 && cal_code - code != 1)
                    fail($sformatf("cycle %0d: probe %0d is no neighbour of %0d", cycle, code, cal_code));
                if (track_a && (!valid_b || hold_b != level[cal_code]))
                    fail($sformatf("cycle %0d: B does not hold the best code", cycle));
                if (track_b && (!valid_a || hold_a != level[cal_code]))
                    fail($sformatf("cycle %0d: A does not hold the best code", cycle));
                if (code != last_code) begin
                    if (cycle > 1 && !last_compare)
                        fail($sformatf("cycle %0d: new probe before both held", cycle));
                    reverse = compare_cal == cal_code;
                    tracked = 0;
                end else if (last_compare) begin
                    fail($sformatf("cycle %0d: probe %0d tracked again after its compare", cycle, code));
                end else if (track_a != last_track_a) begin
                    fail($sformatf("cycle %0d: probe moved to the other capacitor", cycle));
                end
                tracked++;
            end else begin
                if (code != last_code)
                    fail($sformatf("cycle %0d: code changed at the hold edge", cycle));
                if (tracked != (reverse ? 4 : 2))
                    fail($sformatf("cycle %0d: probe %0d tracked for %0d cycles, expected %0d",
                                   cycle, code, tracked, reverse ? 4 : 2));
                if (last_track_a && hold_a != level[code] || last_track_b && hold_b != level[code])
                    fail($sformatf("cycle %0d: probe capacitor holds no level of code %0d", cycle, code));
                compare_cal = cal_code;
            end

            last_code = code;
            last_track_a = track_a;
            last_track_b = track_b;
            last_compare = !done && !track_a && !track_b;
        end

        // Outcome
        if (done_cycle < 0)
            fail("never done");
        if (done_cycle > MAX_CYCLES)
            fail($sformatf("done at cycle %0d, limit %0d", done_cycle, MAX_CYCLES));
        if (done_cycle != model_done)
            fail($sformatf("done at cycle %0d, reference %0d", done_cycle, model_done));
        if (cal_code != model_best)
            fail($sformatf("cal_code %0d, reference %0d", cal_code, model_best));
        if (expect_best >= 0 && cal_code != expect_best)
            fail($sformatf("cal_code %0d, expected %0d", cal_code, expect_best));
        if (expect_done >= 0 && done_cycle != expect_done)
            fail($sformatf("done at cycle %0d, expected %0d", done_cycle, expect_done));
        if (move2_cycle != model_move2)
            fail($sformatf("second move at cycle %0d, reference %0d", move2_cycle, model_move2));
        if (check_move2 && move2_cycle != 7)
            fail($sformatf("second move at cycle %0d, expected 7", move2_cycle));
        if (start == 8 && !forced && done_cycle > worst_mid_scale)
            worst_mid_scale = done_cycle;
    endtask

    // Outputs of one cycle of the last search against values written out by hand
    task automatic expect_seen(input int cycle, input int probe, input int best,
                               input logic [1:0] tracking);
        if (seen_code[cycle] != probe || seen_cal[cycle] != best
                || {seen_track_a[cycle], seen_track_b[cycle]} !== tracking || seen_done[cycle] !== 1'b0)
            fail($sformatf("cycle %0d: code %0d, cal_code %0d, track %b%b, done %b, expected %0d, %0d, %b, 0",
                           cycle, seen_code[cycle], seen_cal[cycle], seen_track_a[cycle],
                           seen_track_b[cycle], seen_done[cycle], probe, best, tracking));
    endtask

    task automatic search_case(input string name, input int start, input int expect_best,
                               input int expect_done, input bit check_move2);
        int done_cycle;

        run_search(start, expect_best, expect_done, check_move2, 1'b0, done_cycle);
        finish_case($sformatf("%s start %0d: cal_code %0d, done at cycle %0d",
                              name, start, cal_code, done_cycle));
    endtask

    // TABLES
    task automatic table_peak(input int peak);
        for (int c = 0; c < 16; c++)
            level[c] = 100.0 - 3.0 * (c > peak ? c - peak : peak - c);
    endtask

    // Parabola in dB with unequal slopes, steps of a few hundredths near the top
    task automatic table_skewed(input int peak);
        for (int c = 0; c < 16; c++)
            level[c] = 12.0 - (c > peak ? 0.02 : 0.05) * (c - peak) * (c - peak);
    endtask

    task automatic table_flat();
        for (int c = 0; c < 16; c++) level[c] = 50.0;
    endtask

    task automatic table_plateau(input int low, input int high);
        for (int c = 0; c < 16; c++)
            level[c] = c < low ? 80.0 - 2.0 * (low - c) : c > high ? 80.0 - 2.0 * (c - high) : 80.0;
    endtask

    task automatic table_terrace();
        for (int c = 0; c < 16; c++)
            level[c] = c <= 4 ? 40.0 + c : c <= 8 ? 44.0 : c <= 11 ? 44.0 + 2.0 * (c - 8) : 50.0 - (c - 11);
    endtask

    task automatic table_rising();
        for (int c = 0; c < 16; c++) level[c] = 10.0 + c;
    endtask

    task automatic table_falling();
        for (int c = 0; c < 16; c++) level[c] = 30.0 - c;
    endtask

    // POWER-UP
    // rst_n low since time zero with no falling edge, no clock edge yet and
    // the DUT flops unknown, then a search from the state the clocked reset leaves.
    task automatic power_up();
        int done_cycle;

        table_peak(11);
        #1;
        if ((^{dut.state, dut.code_q, dut.best_q}) !== 1'bx)
            fail("power-up: DUT flops already known, so the unknown start is not exercised");
        check_reset_values("power-up, no clock edge");
        start_code = 4'd3;
        #1 check_reset_values("power-up, start_code changed");
        start_code = 4'd8;
        #1 check_reset_values("power-up, start_code back");
        repeat (3) @(posedge clk);
        #1 check_reset_values("power-up, clocked in reset");
        run_search(8, 11, -1, 1'b1, 1'b1, done_cycle);
        finish_case($sformatf("power-up from unknown flops, then start 8: cal_code %0d, done at cycle %0d",
                              cal_code, done_cycle));
    endtask

    // RESET IN FLIGHT
    // Reset asserted 13 ns after a chosen edge of a search from 8 toward 13,
    // then a full search from 10.
    task automatic reset_mid_search(input int at_edge);
        int done_cycle;
        int first_best;
        int first_done;
        int first_move2;

        table_peak(13);
        start_code = 4'd8;
        enter_reset();
        predict(8, first_best, first_done, first_move2);
        @(negedge clk);
        #7 rst_n = 1'b1;
        repeat (at_edge) @(posedge clk);
        #13 rst_n = 1'b0;
        valid_a = 1'b0;
        valid_b = 1'b0;
        #0.5 check_reset_values("reset during search");
        start_code = 4'd10;
        #0.5 check_reset_values("start_code change in reset");
        repeat (2) @(posedge clk);
        #1 check_reset_values("clocked in reset after the search");
        run_search(10, 13, 18, 1'b1, 1'b1, done_cycle);
        finish_case($sformatf("reset after edge %0d of a search, then start 10: cal_code %0d, done at cycle %0d",
                              at_edge, cal_code, done_cycle));
    endtask

    // EVERY COMPARATOR OUTCOME
    // At most nine compares are made, so nine outcome bits give every search.
    task automatic every_outcome(input int start, input int expect_worst);
        int done_cycle;
        int worst = 0;
        int errors;

        table_rising();
        forced = 1'b1;
        for (int pattern = 0; pattern < 1 << MAX_COMPARES; pattern++) begin
            outcomes = pattern[15:0];
            errors = case_errors;
            run_search(start, -1, -1, 1'b0, 1'b0, done_cycle);
            if (case_errors > errors && errors < MAX_REPORTS)
                $display("     with outcomes %b, first compare last", outcomes[MAX_COMPARES-1:0]);
            if (done_cycle > worst) worst = done_cycle;
        end
        forced = 1'b0;
        if (worst != expect_worst)
            fail($sformatf("latest done at cycle %0d, expected %0d", worst, expect_worst));
        if (start == 8) worst_forced = worst;
        finish_case($sformatf("every comparator outcome from start %0d: latest done at cycle %0d",
                              start, worst));
    endtask

    // REVERSE PROBE
    // Written out cycle by cycle, apart from the reference search. From 8
    // toward a peak at 5 the first probe (9) loses and 7 tracks on B for
    // four cycles, then 6 and 5 for two each.
    task automatic reverse_from_mid_scale();
        int done_cycle;

        table_peak(5);
        run_search(8, 5, 18, 1'b0, 1'b0, done_cycle);
        expect_seen(1, 9, 8, 2'b01);
        expect_seen(2, 9, 8, 2'b01);
        expect_seen(3, 9, 8, 2'b00);
        for (int cycle = 4; cycle <= 7; cycle++)
            expect_seen(cycle, 7, 8, 2'b01);
        expect_seen(8, 7, 8, 2'b00);
        expect_seen(9, 6, 7, 2'b10);
        expect_seen(10, 6, 7, 2'b10);
        expect_seen(11, 6, 7, 2'b00);
        expect_seen(12, 5, 6, 2'b01);
        expect_seen(13, 5, 6, 2'b01);
        expect_seen(14, 5, 6, 2'b00);
        finish_case($sformatf("reverse probe from 8, peak 5: cal_code %0d, done at cycle %0d",
                              cal_code, done_cycle));
    endtask

    // From 0 toward a peak at 3 the fourth probe (4) loses and 2 tracks on A
    // for four cycles, then loses too.
    task automatic reverse_from_bottom();
        int done_cycle;

        table_peak(3);
        run_search(0, 3, 18, 1'b0, 1'b0, done_cycle);
        expect_seen(10, 4, 3, 2'b10);
        expect_seen(11, 4, 3, 2'b10);
        expect_seen(12, 4, 3, 2'b00);
        for (int cycle = 13; cycle <= 16; cycle++)
            expect_seen(cycle, 2, 3, 2'b10);
        expect_seen(17, 2, 3, 2'b00);
        finish_case($sformatf("reverse probe from 0, peak 3: cal_code %0d, done at cycle %0d",
                              cal_code, done_cycle));
    endtask

    // A turn at either end of the bank takes no compare and tracks for two cycles
    task automatic turn_at_the_ends();
        int done_cycle;

        table_peak(12);
        run_search(15, 12, 13, 1'b0, 1'b0, done_cycle);
        expect_seen(1, 14, 15, 2'b01);
        expect_seen(2, 14, 15, 2'b01);
        expect_seen(3, 14, 15, 2'b00);
        expect_seen(4, 13, 14, 2'b10);
        finish_case($sformatf("turn at 15 from start 15, peak 12: cal_code %0d, done at cycle %0d",
                              cal_code, done_cycle));

        table_rising();
        run_search(12, 15, 13, 1'b0, 1'b0, done_cycle);
        expect_seen(9, 15, 14, 2'b00);
        expect_seen(10, 14, 15, 2'b10);
        expect_seen(11, 14, 15, 2'b10);
        expect_seen(12, 14, 15, 2'b00);
        finish_case($sformatf("turn at 15 after a won compare, start 12: cal_code %0d, done at cycle %0d",
                              cal_code, done_cycle));
    endtask

    // SEQUENCE
    initial begin
        power_up();

        // Every best code from every start code
        for (int peak = 0; peak < 16; peak++) begin
            table_peak(peak);
            for (int start = 0; start < 16; start++)
                search_case($sformatf("peak %0d", peak), start,
                            (start > peak ? start - peak : peak - start) <= 8 ? peak : -1,
                            -1, start == peak - 3);
        end

        for (int peak = 3; peak < 16; peak++) begin
            table_skewed(peak);
            search_case($sformatf("skewed peak %0d", peak), peak - 3, peak, -1, 1'b1);
        end
        table_skewed(5);
        search_case("skewed peak 5", 8, 5, -1, 1'b0);

        // Ties
        table_flat();
        search_case("flat", 8, -1, -1, 1'b0);
        search_case("flat", 0, -1, -1, 1'b0);
        search_case("flat", 15, -1, -1, 1'b0);
        table_plateau(6, 9);
        search_case("plateau 6..9", 8, -1, -1, 1'b0);
        search_case("plateau 6..9", 2, -1, -1, 1'b0);
        search_case("plateau 6..9", 13, -1, -1, 1'b0);
        table_terrace();
        search_case("terrace", 8, -1, -1, 1'b0);
        search_case("terrace", 2, -1, -1, 1'b0);

        // Reverse probe and turns at the ends
        reverse_from_mid_scale();
        reverse_from_bottom();
        turn_at_the_ends();

        // Saturation
        // From either end the nine compares stop the search short of the far
        // end. The longest search reverses after its first compare: from 8
        // down to 0, and from 9, where the nine compares stop it at 1.
        table_rising();
        search_case("rising", 8, 15, 25, 1'b0);
        search_case("rising", 12, 15, 13, 1'b0);
        search_case("rising", 14, 15, 7, 1'b0);
        search_case("rising", 15, 15, 4, 1'b0);
        search_case("rising", 0, 9, 28, 1'b0);
        table_falling();
        search_case("falling", 8, 0, 30, 1'b0);
        search_case("falling", 9, 1, 30, 1'b0);
        search_case("falling", 3, 0, 15, 1'b0);
        search_case("falling", 1, 0, 9, 1'b0);
        search_case("falling", 0, 0, 4, 1'b0);
        search_case("falling", 15, 6, 28, 1'b0);

        // Noisy comparator
        // Nine compares with the one reverse probe end at cycle 30. From 15
        // the turn at the end uses up the reversal, so no reverse probe comes.
        for (int start = 0; start < 16; start++)
            every_outcome(start, start == 15 ? 28 : 30);

        for (int at_edge = 0; at_edge <= 12; at_edge++)
            reset_mid_search(at_edge);

        $display("latest done from mid-scale: cycle %0d on the level tables, cycle %0d over every outcome",
                 worst_mid_scale, worst_forced);
        $display("unknown outputs: %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "cal_fsm testbench failed");
        $finish(0);
    end

endmodule
