// Hill-climbing search of the input bank code on the held detector levels.

`timescale 1ns/1ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,         // 1 when the level held on A exceeds B
    input  logic [3:0] start_code,
    output logic [3:0] code,
    output logic       track_a,
    output logic       track_b,
    output logic       oos,
    output logic [3:0] cal_code,
    output logic       done
);

    // Three cycles a compare, and two more for the reverse probe, which comes
    // at most once, so nine compares end by cycle 1 + 9 * 3 + 2 = 30
    localparam logic [3:0] MAX_COMPARES = 4'd9;

    typedef enum logic [2:0] {
        START,
        SETTLE,         // reverse probe only, two cycles ahead of TRACK
        SETTLE_LAST,
        TRACK,
        TRACK_LAST,
        COMPARE,        // both held, latch fires mid-cycle
        FINISHED
    } state_t;

    state_t     state;
    logic [3:0] code_q;
    logic [3:0] best_q;
    logic       best_on_b;      // capacitor holding cal_code
    logic       down;           // search direction
    logic       reversed;
    logic [3:0] compares;
    logic       track_a_q;
    logic       track_b_q;
    logic       oos_q;
    logic       done_q;

    // NEXT PROBE
    logic       starting;
    logic       deciding;
    logic       probe_won;
    logic       won;
    logic       lost;
    logic [3:0] best_next;
    logic       heading_down;
    logic [4:0] ahead;
    logic [3:0] behind;
    logic       off_range;
    logic [1:0] losses;
    logic       finish;
    logic       down_next;
    logic [3:0] probe_code;
    logic       holder_b;       // capacitor of the best code after this edge

    assign starting     = state == START;
    assign deciding     = state == COMPARE;
    assign probe_won    = best_on_b ? cmp : ~cmp;
    assign won          = deciding && probe_won;
    assign lost         = deciding && !probe_won;
    assign best_next    = starting ? start_code : won ? code_q : best_q;
    assign heading_down = lost ? ~down : down;
    assign ahead        = heading_down ? {1'b0, best_next} - 5'd1 : {1'b0, best_next} + 5'd1;
    assign behind       = heading_down ? best_next + 4'd1 : best_next - 4'd1;

    // A step past 0 or 15 counts as a lost probe, decided without a compare
    assign off_range  = ahead[4];
    assign losses     = {1'b0, reversed} + {1'b0, lost} + {1'b0, off_range};
    assign finish     = losses >= 2'd2 || (deciding && compares == MAX_COMPARES - 4'd1);
    assign down_next  = heading_down ^ off_range;
    assign probe_code = off_range ? behind : ahead[3:0];
    assign holder_b   = best_on_b ^ won;

    // OUTPUTS
    // Reset reaches the outputs through gates, so they show the reset state
    // from time zero, before any flop has seen a reset edge. With rst_n high
    // every output follows one flop through a gate whose other input is
    // steady, so none can glitch.
    assign code     = rst_n ? code_q : start_code;
    assign cal_code = rst_n ? best_q : start_code;
    assign track_a  = track_a_q | ~rst_n;
    assign track_b  = track_b_q | ~rst_n;
    assign oos      = oos_q | ~rst_n;
    assign done     = done_q & rst_n;

    // SEQUENCER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= START;
            best_on_b <= 1'b0;
            down      <= 1'b0;
            reversed  <= 1'b0;
            compares  <= 4'd0;
            track_a_q <= 1'b1;
            track_b_q <= 1'b1;
            oos_q     <= 1'b1;
            done_q    <= 1'b0;
        end else begin
            case (state)
                SETTLE:      state <= SETTLE_LAST;
                SETTLE_LAST: state <= TRACK;
                TRACK:       state <= TRACK_LAST;

                TRACK_LAST: begin
                    state     <= COMPARE;
                    track_a_q <= 1'b0;
                    track_b_q <= 1'b0;
                end

                START, COMPARE: begin
                    oos_q    <= 1'b0;
                    down     <= down_next;
                    reversed <= losses != 2'd0;
                    if (deciding)
                        compares <= compares + 4'd1;
                    if (finish) begin
                        state     <= FINISHED;
                        track_a_q <= 1'b0;
                        track_b_q <= 1'b0;
                        done_q    <= 1'b1;
                    end else begin
                        // The probe goes into the capacitor that does not hold the best code.
                        // After a lost compare det still carries the losing probe's level
                        // through its envelope pole, two codes from the reverse probe, so
                        // that probe tracks for four cycles. A turn at code 0 or 15 comes
                        // after a won compare or at the start, and keeps two.
                        if (lost)
                            state <= SETTLE;
                        else
                            state <= TRACK;
                        best_on_b <= holder_b;
                        track_a_q <= holder_b;
                        track_b_q <= ~holder_b;
                    end
                end

                default: ;
            endcase
        end
    end

    // CODE REGISTERS
    // The sky130hd library has no flop with a data-dependent asynchronous
    // load, so start_code is loaded on the clock edges in reset. The reset
    // must therefore span a clock edge, or code shows the old code_q between
    // release and the first edge.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            code_q <= start_code;
            best_q <= start_code;
        end else if (starting || deciding) begin
            best_q <= best_next;
            code_q <= finish ? best_next : probe_code;
        end
    end

endmodule
