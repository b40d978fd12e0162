// The four feedback drivers of the Krimo loop on VREF, with their output resistance
`timescale 1ns / 1fs

module krimo_drv_model (
    input  logic pwm_p,
    input  logic pwm_n,
    input  logic pwm_pb,
    input  logic pwm_nb,
    input  real  vref_v,
    input  real  ron_ohm,
    input  real  r_load_ohm,
    input  real  rise_ns,
    input  real  fall_ns,
    output real  outp,
    output real  outn,
    output real  outp_b,
    output real  outn_b,
    output real  y_area,
    output real  y_time
);

    // Every output drives one 2Rfb1 and one 2Rfb2 leg into virtual grounds at
    // VCM = VREF/2 (r_load_ohm, the two in parallel), so Ron in series with the
    // legs puts the pin at VCM +- (VREF/2) r_load / (r_load + Ron). The legs then
    // carry exactly the current that Ron in series with each leg pair gives.
    logic [3:0] logic_in, driven = '0;
    assign logic_in = {pwm_nb, pwm_pb, pwm_n, pwm_p};

    // each edge reaches its pin's 50 % crossing rise_ns or fall_ns after the logic's
    for (genvar k = 0; k < 4; k++) begin : edge_delay
        always @(posedge logic_in[k]) driven[k] <= #(rise_ns) 1'b1;
        always @(negedge logic_in[k]) driven[k] <= #(fall_ns) 1'b0;
    end

    function real level(input logic high);
        real half, share;
        half = 0.5 * vref_v;
        share = r_load_ohm / (r_load_ohm + ron_ohm);
        level = high ? half + half * share : half - half * share;
    endfunction

    initial begin
        outp = 0.0;
        outn = 0.0;
        outp_b = 0.0;
        outn_b = 0.0;
        y_area = 0.0;
        y_time = 0.0;
    end

    // pins, and the integral of outp - outn up to y_time, in V ns
    always @(driven or vref_v or ron_ohm or r_load_ohm) begin
        y_area = y_area + (outp - outn) * ($realtime - y_time);
        y_time = $realtime;
        outp = level(driven[0]);
        outn = level(driven[1]);
        outp_b = level(driven[2]);
        outn_b = level(driven[3]);
    end

endmodule
