// Fully differential integrator of the Krimo loop, real-valued
`timescale 1ns / 1fs

module krimo_int_model #(
    // polarity of each input pair as krimo.spice wires it
    parameter int InputSign    = 1,
    parameter int FeedbackSign = 1,
    parameter int StageSign    = 1
) (
    input  int   advance,
    input  logic rst,
    input  real  v_in,
    input  real  v_fb,
    input  real  v_stage,
    input  real  r_in_ohm,
    input  real  r_fb_ohm,
    input  real  r_stage_ohm,
    input  real  c_f,
    input  real  a0_db,
    input  real  ugb_mhz,
    input  real  swing_v,
    output real  x,
    output real  x_time,
    output int   stamp
);

    // Differential resistances are one Rin, one Rfb (the two 2Rfb legs of a side in
    // parallel) and one R12 per side; r_stage_ohm of 0 means no stage input. C is
    // one side's capacitor after the trim.
    //
    //   C (1 + 1/a0) dy/dt = I(t) - G y / a0     I = sum of v_k / r_k, G = sum of 1 / r_k
    //   tau dx/dt = y - x                       tau = 1 / (2 pi ugb)
    //
    // y is the integrator with the ota's finite DC gain, x its output behind the
    // closed loop's pole at the unity-gain frequency, and y is held at +-swing.
    // Over the interval from the last advance I is affine, I = alpha + beta s: v_in
    // and v_fb are constant and v_stage, the previous integrator's output, is taken
    // as the straight line between its values at the two ends. int1's output bends
    // for a few tau after each driver edge, so the chord moves x2 by up to about
    // 0.16 mV an edge at nominal values, with opposite signs on rising and falling
    // edges. With lambda = -G /
    // (a0 C (1 + 1/a0)), mu = -1/tau and E_k(l, s) = integral over u from 0 to s of
    // exp(l u) (s - u)^(k-1) / (k-1)! (E_0 = exp(l s)):
    //
    //   y(s) = y0 E_0(lambda) + a E_1(lambda) + b E_2(lambda)      a, b = alpha, beta / (C (1 + 1/a0))
    //   x(s) = x0 E_0(mu) + (1/tau) sum over k of c_k (E_k(lambda) - E_k(mu)) / (lambda - mu)
    //
    // with c_0, c_1, c_2 = y0, a, b.

    real last_time = 0.0;
    real y = 0.0;
    real held_in = 0.0;
    real held_fb = 0.0;
    real held_stage = 0.0;
    logic held_rst = 1'b1;

    initial begin
        x = 0.0;
        x_time = 0.0;
        stamp = 0;
    end

    // The intervals take a few lengths over and over (a half slot, and its parts
    // before and after the driver edges), so the expansions of the last few are kept.
    real kept_span [0:3];
    real kept [0:23];
    int  kept_next = 0;

    // loop constants from the element values
    real g_total, c_effective, lambda, mu, tau, coupling;

    always @(r_in_ohm or r_fb_ohm or r_stage_ohm or c_f or a0_db or ugb_mhz) begin
        real gain;
        gain = 10.0 ** (a0_db / 20.0);
        g_total = 1.0 / r_in_ohm + 1.0 / r_fb_ohm + (r_stage_ohm > 0.0 ? 1.0 / r_stage_ohm : 0.0);
        c_effective = c_f * (1.0 + 1.0 / gain);
        lambda = -g_total / (gain * c_effective);
        tau = 1.0 / (2.0 * 3.14159265358979323846 * ugb_mhz * 1e6);
        mu = -1.0 / tau;
        coupling = (1.0 / tau) / (lambda - mu);
        for (int k = 0; k < 4; k++) kept_span[k] = -1.0;
    end

    // E_0, E_1 and E_2 of rate over span: in closed form, or by their series where
    // rate span is small and the closed form would cancel
    task expansions(input real rate, input real span, output real e0, output real e1, output real e2);
        real z;
        z = rate * span;
        if (z < -1e-2 || z > 1e-2) begin
            e0 = $exp(z);
            e1 = (e0 - 1.0) / rate;
            e2 = (e0 - 1.0 - z) / (rate * rate);
        end else begin
            e1 = span * (1.0 + z / 2.0 * (1.0 + z / 3.0 * (1.0 + z / 4.0 * (1.0 + z / 5.0))));
            e2 = span * span * (0.5 + z / 6.0 * (1.0 + z / 4.0 * (1.0 + z / 5.0 * (1.0 + z / 6.0))));
            e0 = 1.0 + z * e1 / span;
        end
    endtask

    // free evolution over span seconds from y0, x0 under the drive a + b s
    task evolve(input real y0, input real x0, input real a, input real b, input real span,
                output real y1, output real x1);
        real l0, l1, l2, m0, m1, m2;
        int k;
        for (k = 0; k < 4 && kept_span[k] != span; k++) ;
        if (k < 4) begin
            l0 = kept[6 * k];
            l1 = kept[6 * k + 1];
            l2 = kept[6 * k + 2];
            m0 = kept[6 * k + 3];
            m1 = kept[6 * k + 4];
            m2 = kept[6 * k + 5];
        end else begin
            expansions(lambda, span, l0, l1, l2);
            expansions(mu, span, m0, m1, m2);
            kept_span[kept_next] = span;
            kept[6 * kept_next] = l0;
            kept[6 * kept_next + 1] = l1;
            kept[6 * kept_next + 2] = l2;
            kept[6 * kept_next + 3] = m0;
            kept[6 * kept_next + 4] = m1;
            kept[6 * kept_next + 5] = m2;
            kept_next = (kept_next + 1) % 4;
        end
        y1 = y0 * l0 + a * l1 + b * l2;
        x1 = x0 * m0 + coupling * (y0 * (l0 - m0) + a * (l1 - m1) + b * (l2 - m2));
    endtask

    // dy/ds at s with y held where it is
    function real slope(input real a, input real b, input real s, input real level);
        slope = a + b * s + lambda * level;
    endfunction

    // Advance over span with the drive a + b s, holding y at the rails. An affine
    // drive changes sign at most once, so y meets a rail, leaves it, and meets it
    // again at most a few times within one interval.
    task integrate(input real a, input real b, input real span);
        real s, y1, x1, rail, turn, low, high, middle, y_mid, x_mid, peak, reach;
        int segment;

        // |dy/ds| stays below |a| + |b| s + |lambda| swing while y is inside the rails,
        // so most intervals cannot reach one
        reach = (y < 0.0 ? -y : y) + ((a < 0.0 ? -a : a) - lambda * swing_v) * span
              + 0.5 * (b < 0.0 ? -b : b) * span * span;
        if (reach < swing_v) begin
            evolve(y, x, a, b, span, y1, x1);
            y = y1;
            x = x1;
            return;
        end

        s = 0.0;
        for (segment = 0; segment < 8 && s < span; segment++) begin
            rail = y >= 0.0 ? swing_v : -swing_v;
            if ((y >= swing_v || y <= -swing_v) && slope(a, b, s, rail) * rail > 0.0) begin
                // on the rail until the drive turns inward
                turn = span;
                if (b != 0.0) begin
                    middle = -(a + lambda * rail) / b;
                    if (middle > s && middle < span) turn = middle;
                end
                y = rail;
                x = rail + (x - rail) * $exp(mu * (turn - s));
                s = turn;
            end else begin
                evolve(y, x, a + b * s, b, span - s, y1, x1);
                high = span - s;

                // look for a crossing at the end or near the turning point of y, which
                // lambda moves by a negligible amount
                if (b != 0.0) begin
                    peak = -(a + b * s + lambda * y) / b;
                    if (peak > 0.0 && peak < high) begin
                        evolve(y, x, a + b * s, b, peak, y_mid, x_mid);
                        if (y_mid > swing_v || y_mid < -swing_v) high = peak;
                    end
                end
                if (high == span - s && y1 <= swing_v && y1 >= -swing_v) begin
                    y = y1;
                    x = x1;
                    s = span;
                end else begin
                    // first crossing by bisection, then onto the rail
                    low = 0.0;
                    repeat (60) begin
                        middle = 0.5 * (low + high);
                        evolve(y, x, a + b * s, b, middle, y_mid, x_mid);
                        if (y_mid > swing_v || y_mid < -swing_v) high = middle;
                        else low = middle;
                    end
                    evolve(y, x, a + b * s, b, high, y_mid, x_mid);
                    y = y_mid > 0.0 ? swing_v : -swing_v;
                    x = x_mid;
                    s = s + high;
                end
            end
        end
    endtask

    // every change of advance brings the state to now
    always @(advance) begin
        real now, span, alpha, beta, stage_now;
        now = $realtime;
        span = (now - last_time) * 1e-9;
        stage_now = StageSign * v_stage;

        // old inputs up to now
        if (span > 0.0) begin
            if (held_rst) begin
                y = 0.0;
                x = 0.0;
            end else begin
                alpha = InputSign * held_in / r_in_ohm + FeedbackSign * held_fb / r_fb_ohm
                      + (r_stage_ohm > 0.0 ? held_stage / r_stage_ohm : 0.0);
                beta = r_stage_ohm > 0.0 ? (stage_now - held_stage) / (r_stage_ohm * span) : 0.0;
                integrate(alpha / c_effective, beta / c_effective, span);
            end
        end

        // then the new ones
        held_in = v_in;
        held_fb = v_fb;
        held_stage = stage_now;
        held_rst = rst;
        if (rst) begin
            y = 0.0;
            x = 0.0;
        end
        last_time = now;
        x_time = now;
        stamp = stamp + 1;
    end

endmodule
