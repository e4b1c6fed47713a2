// Self-checking testbench for cal_fsm around a behavioural track-and-hold and comparator.

`timescale 1ns/1ps

module tb_cal_fsm;

    localparam real PERIOD     = 50.0;
    localparam int  MAX_CYCLES = 32;
    localparam int  RUN_CYCLES = 40;

    // DUT
    logic       clk = 1'b0;
    logic       rst_n;          // unknown until the power-up reset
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

    // PLANT
    real level [0:15];          // held detector level per code
    real hold_a;
    real hold_b;
    bit  valid_a;
    bit  valid_b;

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

    // Latch fires on the falling edge while both capacitors hold. Between a
    // decision edge and the next firing cmp is driven unknown, so any read
    // outside a decision edge shows up as an X on the outputs.
    always @(negedge clk) begin
        if (rst_n && valid_a && valid_b && track_a === 1'b0 && track_b === 1'b0 && oos === 1'b0)
            cmp <= hold_a > hold_b;
    end

    always @(posedge clk) begin
        #2 cmp <= 1'bx;
    end

    // SCOREBOARD
    int passed;
    int failed;
    int unknown_outputs;
    int case_errors;
    int worst_mid_scale;

    task automatic fail(input string what);
        case_errors++;
        $display("FAIL %0t: %s", $time, what);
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

    // REFERENCE SEARCH
    // Ideal comparator, a tie goes to B. Cycle numbers are the edges at which
    // done rises and at which start + 2 is accepted (-1 when never).
    task automatic predict(input int start, output int best, output int done_cycle,
                           output int move2_cycle);
        int  direction = 1;
        int  losses = 0;
        int  clock_edge = 3;
        bit  best_on_b = 1'b0;
        int  probe;
        real on_a;
        real on_b;

        best = start;
        move2_cycle = -1;
        forever begin
            probe = best + direction;
            if (probe < 0 || probe > 15) begin
                losses++;
                if (losses == 2) break;
                direction = -direction;
                continue;
            end

            on_a = best_on_b ? level[probe] : level[best];
            on_b = best_on_b ? level[best] : level[probe];
            clock_edge += 2;
            if ((on_a > on_b) == best_on_b) begin
                best = probe;
                best_on_b = !best_on_b;
                if (best == start + 2 && move2_cycle < 0) move2_cycle = clock_edge;
            end else begin
                losses++;
                if (losses == 2) break;
                direction = -direction;
            end
        end
        done_cycle = clock_edge;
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
    endtask

    // ONE SEARCH
    // expect_best and expect_done are -1 where only the generic rules apply.
    task automatic run_search(input string name, input int start, input int expect_best,
                              input int expect_done, input bit check_move2);
        int  model_best;
        int  model_done;
        int  model_move2;
        int  done_cycle = -1;
        int  move2_cycle = -1;
        real best_level;
        int  first_probe;

        start_code = start[3:0];
        enter_reset();
        predict(start, model_best, model_done, model_move2);
        first_probe = start == 15 ? 14 : start + 1;

        // Release away from an edge
        #7 check_reset_values("before release");
        rst_n = 1'b1;
        best_level = level[start];

        for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
            @(posedge clk);
            #5;

            if (!outputs_known()) begin
                unknown_outputs++;
                fail($sformatf("cycle %0d: unknown output", cycle));
                continue;
            end

            // Opening sequence
            case (cycle)
                1: if (oos !== 1'b1 || !track_a || !track_b || code != start)
                       fail("cycle 1: expected offset storage at the start code, both tracking");
                2: if (oos || !track_a || track_b || code != start)
                       fail("cycle 2: expected track A at the start code");
                3: if (oos || track_a || !track_b || code != first_probe)
                       fail("cycle 3: expected track B at the first probe");
                4: if (oos || track_a || track_b || code != first_probe)
                       fail("cycle 4: expected both held");
                default: if (oos) fail($sformatf("cycle %0d: oos asserted", cycle));
            endcase

            // Invariants
            if (track_a && track_b && !oos)
                fail($sformatf("cycle %0d: both capacitors tracking", cycle));
            if (level[cal_code] < best_level)
                fail($sformatf("cycle %0d: cal_code %0d is worse than an accepted code", cycle, cal_code));
            if (level[cal_code] > best_level)
                best_level = level[cal_code];
            if (cycle > 2 && (track_a || track_b)) begin
                if (code - cal_code != 1 && cal_code - code != 1)
                    fail($sformatf("cycle %0d: probe %0d is no neighbour of %0d", cycle, code, cal_code));
                if (track_a && (!valid_b || hold_b != level[cal_code]))
                    fail($sformatf("cycle %0d: B does not hold the best code", cycle));
                if (track_b && (!valid_a || hold_a != level[cal_code]))
                    fail($sformatf("cycle %0d: A does not hold the best code", cycle));
            end
            if (done_cycle > 0 && !done)
                fail($sformatf("cycle %0d: done fell", cycle));
            if (done) begin
                if (done_cycle < 0) done_cycle = cycle;
                if (track_a || track_b || code != cal_code)
                    fail($sformatf("cycle %0d: done with tracking or code %0d != cal_code %0d",
                                   cycle, code, cal_code));
            end
            if (move2_cycle < 0 && cal_code == start + 2) move2_cycle = cycle;
        end

        // Outcome
        // The product starts at mid-scale; a start at either end may need a full sweep
        if (done_cycle < 0)
            fail("never done");
        if (start == 8 && done_cycle > MAX_CYCLES)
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
        if (check_move2 && (move2_cycle < 0 || move2_cycle > 8))
            fail($sformatf("second move at cycle %0d, limit 8", move2_cycle));
        else if (check_move2 && move2_cycle != 7)
            fail($sformatf("second move at cycle %0d, expected 7", move2_cycle));
        if (start == 8 && done_cycle > worst_mid_scale)
            worst_mid_scale = done_cycle;

        finish_case($sformatf("%s start %0d: cal_code %0d, done at cycle %0d, second move at cycle %0d",
                              name, start, cal_code, done_cycle, move2_cycle));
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

    // RESET IN FLIGHT
    task automatic reset_mid_search();
        table_peak(13);
        start_code = 4'd8;
        enter_reset();
        #7 rst_n = 1'b1;
        repeat (6) @(posedge clk);
        #13 rst_n = 1'b0;
        #0.5 check_reset_values("reset during search");
        start_code = 4'd10;
        #0.5 check_reset_values("start_code change in reset");
        finish_case("reset during a search returns every output at once");
    endtask

    // SEQUENCE
    initial begin
        passed = 0;
        failed = 0;
        unknown_outputs = 0;
        case_errors = 0;
        worst_mid_scale = 0;

        // Reset with cmp still unknown
        rst_n = 1'b0;
        #1 check_reset_values("power-up");
        repeat (2) @(posedge clk);
        #1 check_reset_values("clocked in reset");
        finish_case("reset values known with cmp unknown");

        for (int peak = 0; peak < 16; peak++) begin
            table_peak(peak);
            run_search($sformatf("peak %0d", peak), 8, peak, -1, peak == 11);
            if (peak >= 3)
                run_search($sformatf("peak %0d", peak), peak - 3, peak, -1, 1'b1);
            if (peak <= 12)
                run_search($sformatf("peak %0d", peak), peak + 3, peak, -1, 1'b0);
        end

        for (int peak = 3; peak < 13; peak++) begin
            table_skewed(peak);
            run_search($sformatf("skewed peak %0d", peak), peak - 3, peak, -1, 1'b1);
        end
        table_skewed(5);
        run_search("skewed peak 5", 8, 5, -1, 1'b0);

        table_flat();
        run_search("flat", 8, -1, -1, 1'b0);
        run_search("flat", 0, -1, -1, 1'b0);
        run_search("flat", 15, -1, -1, 1'b0);
        table_plateau(6, 9);
        run_search("plateau 6..9", 8, -1, -1, 1'b0);
        run_search("plateau 6..9", 2, -1, -1, 1'b0);
        run_search("plateau 6..9", 13, -1, -1, 1'b0);
        table_terrace();
        run_search("terrace", 8, -1, -1, 1'b0);
        run_search("terrace", 2, -1, -1, 1'b0);

        // Saturation
        table_rising();
        run_search("rising", 8, 15, 19, 1'b0);
        run_search("rising", 12, 15, 11, 1'b0);
        run_search("rising", 14, 15, 7, 1'b0);
        run_search("rising", 15, 15, 5, 1'b0);
        run_search("rising", 0, 15, 35, 1'b0);
        table_falling();
        run_search("falling", 8, 0, 21, 1'b0);
        run_search("falling", 3, 0, 11, 1'b0);
        run_search("falling", 1, 0, 7, 1'b0);
        run_search("falling", 0, 0, 5, 1'b0);
        run_search("falling", 15, 0, 33, 1'b0);

        reset_mid_search();

        $display("worst done cycle from mid-scale: %0d", worst_mid_scale);
        $display("unknown outputs: %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "cal_fsm testbench failed");
        $finish(0);
    end

endmodule
