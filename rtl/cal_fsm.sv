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

    typedef enum logic [2:0] {
        IDLE,
        OFFSET,
        TRACK_REF,
        TRACK,
        COMPARE,
        FINISHED
    } state_t;

    state_t     state;
    logic       seeded;         // registers hold start_code
    logic [3:0] code_q;
    logic [3:0] best_q;
    logic       best_on_b;      // capacitor holding cal_code
    logic       down;           // search direction
    logic       reversed;

    // NEXT PROBE
    logic       probe_won;
    logic       accept;
    logic [3:0] best_next;
    logic       heading_down;
    logic [4:0] ahead;
    logic [3:0] behind;
    logic       off_range;
    logic [1:0] losses;
    logic       finish;
    logic       down_next;
    logic [3:0] probe_code;
    logic       holder_b;       // capacitor of the best code after this decision

    assign probe_won    = best_on_b ? cmp : ~cmp;
    assign accept       = (state == TRACK_REF) || (state == COMPARE && probe_won);
    assign best_next    = accept ? code_q : best_q;
    assign heading_down = accept ? down : ~down;
    assign ahead        = heading_down ? {1'b0, best_next} - 5'd1 : {1'b0, best_next} + 5'd1;
    assign behind       = heading_down ? best_next + 4'd1 : best_next - 4'd1;

    // A step past 0 or 15 counts as a lost probe, decided without a compare
    assign off_range  = ahead[4];
    assign losses     = {1'b0, reversed} + {1'b0, ~accept} + {1'b0, off_range};
    assign finish     = losses >= 2'd2;
    assign down_next  = heading_down ^ off_range;
    assign probe_code = off_range ? behind : ahead[3:0];
    assign holder_b   = best_on_b ^ (state == COMPARE && probe_won);

    // Reset shows start_code through a mux, because a flop loaded from a port
    // at reset needs an async-load cell that sky130hd does not have.
    assign code     = seeded ? code_q : start_code;
    assign cal_code = seeded ? best_q : start_code;

    // SEQUENCER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            seeded    <= 1'b0;
            code_q    <= 4'd0;
            best_q    <= 4'd0;
            best_on_b <= 1'b0;
            down      <= 1'b0;
            reversed  <= 1'b0;
            // Offset storage and both capacitors tracking from reset on, so
            // the auto-zero nodes start settled and the stored offset is taken
            // at the detector's own level.
            track_a   <= 1'b1;
            track_b   <= 1'b1;
            oos       <= 1'b1;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state  <= OFFSET;
                    seeded <= 1'b1;
                    code_q <= start_code;
                    best_q <= start_code;
                end

                OFFSET: begin
                    state   <= TRACK_REF;
                    oos     <= 1'b0;
                    track_b <= 1'b0;
                end

                TRACK: begin
                    state   <= COMPARE;
                    track_a <= 1'b0;
                    track_b <= 1'b0;
                end

                TRACK_REF, COMPARE: begin
                    best_q    <= best_next;
                    down      <= down_next;
                    reversed  <= losses != 2'd0;
                    track_a   <= 1'b0;
                    track_b   <= 1'b0;
                    if (finish) begin
                        state  <= FINISHED;
                        code_q <= best_next;
                        done   <= 1'b1;
                    end else begin
                        // The probe goes into the capacitor that does not hold the best code
                        state     <= TRACK;
                        code_q    <= probe_code;
                        best_on_b <= holder_b;
                        track_a   <= holder_b;
                        track_b   <= ~holder_b;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
