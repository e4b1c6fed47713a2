// Behavioural model of Whetra's gain, match and calibration chain against bank code and temperature.

`include "constants.vams"
`include "disciplines.vams"

// ONE CODE OF THE TABLE
// Sixteen instances, one a code, each give their small-signal figures while
// the bank inputs carry their code. The figures are taken at three
// temperatures and interpolated by the parabola through them. Each output
// is a current into a 1 ohm load that the instances share, so the load's
// voltage is the figure of the present code (dB, or volts for the tank).
// S11 and S21 are magnitude (dB) and phase (degrees), each interpolated on
// its own, so the bench unwraps the phases about the room value. The tank
// and gt follow the antenna's reflection, but nf stays the 50 ohm figure.
module whetra_code(b3, b2, b1, b0, s21, s11, nf, tank, gt, vss);
    input b3, b2, b1, b0;
    inout s21, s11, nf, tank, gt, vss;
    electrical b3, b2, b1, b0, s21, s11, nf, tank, gt, vss;

    parameter integer code = 0 from [0:15];
    parameter real vth = 0.9;                   // logic threshold of the bank inputs (V)
    parameter real t_cold = -40;                // table temperatures (C)
    parameter real t_room = 27;
    parameter real t_hot = 125;
    parameter real s21_cold = 0, s21_room = 0, s21_hot = 0;      // dB
    parameter real s21_phase_cold = 0, s21_phase_room = 0, s21_phase_hot = 0;    // degrees, not used by GT
    parameter real s11_cold = 0, s11_room = 0, s11_hot = 0;      // dB
    parameter real s11_phase_cold = 0, s11_phase_room = 0, s11_phase_hot = 0;    // degrees
    parameter real nf_cold = 0, nf_room = 0, nf_hot = 0;         // dB
    parameter real tank_cold = 0, tank_room = 0, tank_hot = 0;   // tank amplitude per volt of EMF behind 50 ohm
    (* type="instance" *) parameter real antenna_magnitude = 0 from [0:1);   // antenna reflection against 50 ohm
    (* type="instance" *) parameter real antenna_phase = 0;                  // degrees

    real t, w_cold, w_room, w_hot, selected;
    real s21_db, s11_magnitude, s11_angle, mismatch, wave;
    integer present;

    analog begin
        // weights of the parabola through the three table temperatures
        t = $temperature - `P_CELSIUS0;
        w_cold = (t - t_room) * (t - t_hot) / ((t_cold - t_room) * (t_cold - t_hot));
        w_room = (t - t_cold) * (t - t_hot) / ((t_room - t_cold) * (t_room - t_hot));
        w_hot = (t - t_cold) * (t - t_room) / ((t_hot - t_cold) * (t_hot - t_room));

        present = (V(b0, vss) > vth) + 2 * (V(b1, vss) > vth)
                + 4 * (V(b2, vss) > vth) + 8 * (V(b3, vss) > vth);
        selected = present == code;

        // ANTENNA
        // The wave into the input, at equal available power, scales by
        // sqrt(1 - |Gs|^2) / |1 - S11 Gs| against a 50 ohm source. With the
        // 50 ohm load this is exact whatever S12 is, for GT and for the tank.
        s21_db = w_cold * s21_cold + w_room * s21_room + w_hot * s21_hot;
        s11_magnitude = pow(10, (w_cold * s11_cold + w_room * s11_room + w_hot * s11_hot) / 20);
        s11_angle = (w_cold * s11_phase_cold + w_room * s11_phase_room + w_hot * s11_phase_hot
                     + antenna_phase) * `M_PI / 180;
        mismatch = 1 - 2 * s11_magnitude * antenna_magnitude * cos(s11_angle)
                 + pow(s11_magnitude * antenna_magnitude, 2);
        wave = sqrt((1 - pow(antenna_magnitude, 2)) / mismatch);

        I(s21, vss) <+ -selected * s21_db;
        I(s11, vss) <+ -selected * (w_cold * s11_cold + w_room * s11_room + w_hot * s11_hot);
        I(nf, vss) <+ -selected * (w_cold * nf_cold + w_room * nf_room + w_hot * nf_hot);
        I(tank, vss) <+ -selected * wave * (w_cold * tank_cold + w_room * tank_room + w_hot * tank_hot);
        I(gt, vss) <+ -selected * (s21_db + 20 * log(wave));
    end
endmodule

// DETECTION AND DECISION
// The tank amplitude is the table's per-volt figure times the tone's EMF.
// The detector's gain chain is auto-zeroed on the tank amplitude while oos
// is high. Afterwards det follows the measured law of the amplitude change,
// a slope that clips smoothly toward either rail, through the envelope pole.
// Each hold capacitor follows det through its switch while its track input
// is high. The latch compares the two holds with the residual offset and the
// decision noise added at its input.
module whetra_decision(tank, oos, track_a, track_b, noise, cmp, det, hold_a, hold_b, vss);
    input tank, oos, track_a, track_b, noise;
    inout cmp, det, hold_a, hold_b, vss;
    electrical tank, oos, track_a, track_b, noise, cmp, det, hold_a, hold_b, vss;
    electrical zero;                            // amplitude stored by the auto-zero

    parameter real vdd = 1.8;
    parameter real vth = 0.9;
    parameter real emf = 0.02;                  // tone EMF (V peak)
    parameter real t_cold = -40, t_room = 27, t_hot = 125;
    parameter real rest_cold = 0.9, rest_room = 0.9, rest_hot = 0.9;     // det at the auto-zero point (V)
    parameter real gain_cold = 40, gain_room = 40, gain_hot = 40;        // det change per volt of amplitude change
    parameter real up_cold = 0.3, up_room = 0.3, up_hot = 0.3;           // det rise at which the chain clips (V)
    parameter real down_cold = 0.3, down_room = 0.3, down_hot = 0.3;     // det fall at which the chain clips (V)
    parameter real tau_cold = 60e-9, tau_room = 60e-9, tau_hot = 60e-9;  // envelope pole (s)
    parameter real tau_track = 1e-9 from (0:inf);   // hold switch closed, into its capacitor (s)
    parameter real tau_zero = 5e-9 from (0:inf);    // auto-zero switch closed (s)
    parameter real leak = 1 from (0:inf);       // open switches, so the operating point is defined (1/s)
    parameter real offset = 0;                  // residual offset at the latch input, A less B (V)
    parameter real resolution = 1e-6 from (0:inf);  // latch input that gives half the swing (V)

    real t, rest, gain, up, down, tau_det;
    real amplitude, change, law, zero_rate, rate_a, rate_b, decision;

    analog function real parabola;
        input x, x1, x2, x3, y1, y2, y3;
        real x, x1, x2, x3, y1, y2, y3;
        parabola = y1 * (x - x2) * (x - x3) / ((x1 - x2) * (x1 - x3))
                 + y2 * (x - x1) * (x - x3) / ((x2 - x1) * (x2 - x3))
                 + y3 * (x - x1) * (x - x2) / ((x3 - x1) * (x3 - x2));
    endfunction

    analog begin
        t = $temperature - `P_CELSIUS0;
        rest = parabola(t, t_cold, t_room, t_hot, rest_cold, rest_room, rest_hot);
        gain = parabola(t, t_cold, t_room, t_hot, gain_cold, gain_room, gain_hot);
        up = parabola(t, t_cold, t_room, t_hot, up_cold, up_room, up_hot);
        down = parabola(t, t_cold, t_room, t_hot, down_cold, down_room, down_hot);
        tau_det = parabola(t, t_cold, t_room, t_hot, tau_cold, tau_room, tau_hot);
        amplitude = emf * V(tank, vss);

        // AUTO-ZERO
        zero_rate = V(oos, vss) > vth ? 1 / tau_zero : leak;
        I(zero, vss) <+ ddt(V(zero, vss)) + zero_rate * (V(zero, vss) - amplitude);

        // DETECTOR LAW
        change = amplitude - V(zero, vss);
        if (change > 0)
            law = up * tanh(gain * change / up);
        else
            law = down * tanh(gain * change / down);
        I(det, vss) <+ tau_det * ddt(V(det, vss)) + V(det, vss) - rest - law;

        // TRACK AND HOLD
        rate_a = V(track_a, vss) > vth ? 1 / tau_track : leak;
        rate_b = V(track_b, vss) > vth ? 1 / tau_track : leak;
        I(hold_a, vss) <+ ddt(V(hold_a, vss)) + rate_a * (V(hold_a, vss) - V(det, vss));
        I(hold_b, vss) <+ ddt(V(hold_b, vss)) + rate_b * (V(hold_b, vss) - V(det, vss));

        // LATCH
        decision = V(hold_a, vss) - V(hold_b, vss) + offset + V(noise, vss);
        V(cmp, vss) <+ 0.5 * vdd * (1 + tanh(decision / resolution));
    end
endmodule
