// Real-number model of the Krimo modulator around the unchanged code-to-PWM logic.
//
// Two integrators, the flash quantizer and the four drivers are wired as krimo.spice
// wires them, with krimo_pwm in between through its in and out vectors. The
// integrators are advanced in closed form from one event to the next (a clock edge,
// a driver edge or a change of the input), never by a fixed time step. Thermal
// noise of int1 and its resistors enters at the input as a seeded Gaussian held
// over each half slot.
`timescale 1ns / 1fs

module krimo_model (
    input  logic       clk,
    input  logic       en,
    input  real        vin,
    input  int         seed,

    // the parameter contract
    input  real        vref_v,
    input  real        rc1_factor,
    input  real        rc2_factor,
    input  real        gain_error,
    input  real        ota1_a0_db,
    input  real        ota1_ugb_mhz,
    input  real        ota2_a0_db,
    input  real        ota2_ugb_mhz,
    input  real        swing1_v,
    input  real        swing2_v,
    input  real        th0_v, th1_v, th2_v, th3_v, th4_v, th5_v, th6_v, th7_v,
    input  real        hyst_v,
    input  real        ron_ohm,
    input  real        rise_ns,
    input  real        fall_ns,
    input  real        noise_nv,

    output logic       pwm_p,
    output logic       pwm_n,
    output logic       pwm_pb,
    output logic       pwm_nb,
    output logic       clk_q,
    output logic       rst,
    output logic       en_a,
    output logic [7:0] th,
    output real        x1,
    output real        x1_time,
    output real        x2,
    output real        x2_time,
    output real        outp,
    output real        outn,
    output real        outp_b,
    output real        outn_b,
    output real        y_area,
    output real        y_time
);

    // element values, differential: one Rfb is the two 2Rfb legs of a side
    localparam real Rin  = 20.0e3;
    localparam real Rfb1 = 20.3125e3;
    localparam real C1   = 25.0e-12;
    localparam real R12  = 123.0e3;
    localparam real Rfb2 = 83.5e3;
    localparam real Rin2 = 83.5e3 * 64.0 / 65.0;
    localparam real C2   = 10.0e-12;

    // each driver output carries one 2Rfb1 and one 2Rfb2 leg
    localparam real Rload = (2.0 * Rfb1) * (2.0 * Rfb2) / (2.0 * Rfb1 + 2.0 * Rfb2);

    localparam real HalfSlot = 31.25e-9;

    // logic
    logic [12:0] out;
    logic [2:0]  trim;
    logic        tune;

    krimo_pwm logic_core (.in({tune, th, en, clk}), .out(out));

    assign pwm_p  = out[0];
    assign pwm_n  = out[1];
    assign pwm_pb = out[2];
    assign pwm_nb = out[3];
    assign clk_q  = out[4];
    assign rst    = out[5];
    assign en_a   = out[6];
    assign trim   = out[12:10];

    // The model takes C1 and C2 after the trim from rc1_factor and rc2_factor, so
    // the SAR only has to finish. This replica charges past its tap for every code
    // up to 4, and the SAR ends on 4 as at tt.
    assign tune = trim <= 3'd4;

    // thermal noise
    // A value held over each half slot h with variance sigma^2 has the one-sided
    // density 2 sigma^2 h at low frequency, so sigma = e_n / sqrt(2 h). $dist_normal
    // is the standard's own generator, so a seed gives the same draws in any
    // simulator. It returns integers, hence the scale of a million.
    integer state;
    real noise_v = 0.0;

    // the seed arrives through a port at time 0, so take it whenever it changes
    initial state = seed;
    always @(seed) state = seed;

    // drivers
    krimo_drv_model drivers (
        .pwm_p(pwm_p), .pwm_n(pwm_n), .pwm_pb(pwm_pb), .pwm_nb(pwm_nb),
        .vref_v(vref_v), .ron_ohm(ron_ohm), .r_load_ohm(Rload),
        .rise_ns(rise_ns), .fall_ns(fall_ns),
        .outp(outp), .outn(outn), .outp_b(outp_b), .outn_b(outn_b),
        .y_area(y_area), .y_time(y_time));

    // Differential feedback of both leg pairs, (outp - outn) through one pair and
    // (outn_b - outp_b) through the other, as one source behind one Rfb.
    real feedback = 0.0;
    real input1 = 0.0;

    // The integrators advance at every clock edge, with a new noise value, as well
    // as on every change of their inputs, so x1 and x2 are current at each slot
    // boundary where the quantizer and the record read them. int2 advances after
    // int1, once x1 is known.
    int events = 0;

    always @(clk) begin
        noise_v = $dist_normal(state, 0, 1000000) * 1e-6 * noise_nv * 1e-9 / $sqrt(2.0 * HalfSlot);
        input1 = vin + noise_v;
        events = events + 1;
    end

    always @(vin or outp or outn or outp_b or outn_b or rst) begin
        feedback = 0.5 * ((outp - outn) + (outn_b - outp_b));
        input1 = vin + noise_v;
        events = events + 1;
    end

    // int1: C1 dx1/dt = vout/Rfb1 - (1 + gain_error) vin/Rin
    // int2: C2 dx2/dt = vin/Rin2 - vout/Rfb2 - x1/R12
    int stamp1, stamp2;

    krimo_int_model #(.InputSign(-1), .FeedbackSign(1), .StageSign(1)) int1 (
        .advance(events), .rst(rst),
        .v_in(input1), .v_fb(feedback), .v_stage(0.0),
        .r_in_ohm(Rin / (1.0 + gain_error)), .r_fb_ohm(Rfb1), .r_stage_ohm(0.0),
        .c_f(C1 * rc1_factor), .a0_db(ota1_a0_db), .ugb_mhz(ota1_ugb_mhz), .swing_v(swing1_v),
        .x(x1), .x_time(x1_time), .stamp(stamp1));

    krimo_int_model #(.InputSign(1), .FeedbackSign(-1), .StageSign(-1)) int2 (
        .advance(stamp1), .rst(rst),
        .v_in(vin), .v_fb(feedback), .v_stage(x1),
        .r_in_ohm(Rin2), .r_fb_ohm(Rfb2), .r_stage_ohm(R12),
        .c_f(C2 * rc2_factor), .a0_db(ota2_a0_db), .ugb_mhz(ota2_ugb_mhz), .swing_v(swing2_v),
        .x(x2), .x_time(x2_time), .stamp(stamp2));

    // quantizer
    krimo_quant_model quantizer (
        .clk_q(clk_q), .en_a(en_a), .x2(x2), .x2_time(x2_time),
        .th0_v(th0_v), .th1_v(th1_v), .th2_v(th2_v), .th3_v(th3_v),
        .th4_v(th4_v), .th5_v(th5_v), .th6_v(th6_v), .th7_v(th7_v),
        .hyst_v(hyst_v), .th(th));

endmodule
