// Nine-level flash quantizer of the Krimo loop: ladder thresholds and eight comparators
`timescale 1ns / 1fs

module krimo_quant_model (
    input  logic       clk_q,
    input  logic       en_a,
    input  real        x2,
    input  real        x2_time,
    input  real        th0_v, th1_v, th2_v, th3_v, th4_v, th5_v, th6_v, th7_v,
    input  real        hyst_v,
    output logic [7:0] th
);

    // decision and level shift, well inside the slot before the logic samples th
    localparam real DecisionNs = 5.0;

    real thresholds [8];
    logic [7:0] decided = '0;

    always @* begin
        thresholds[0] = th0_v;
        thresholds[1] = th1_v;
        thresholds[2] = th2_v;
        thresholds[3] = th3_v;
        thresholds[4] = th4_v;
        thresholds[5] = th5_v;
        thresholds[6] = th6_v;
        thresholds[7] = th7_v;
    end

    // Each comparator's threshold sits hyst_v / 2 above its mean after a high
    // decision and as far below after a low one, as the cmp_offset bench measures it.
    // The latches are forced low while the analog part is off.
    always @(posedge clk_q or negedge en_a) begin
        if (!en_a) begin
            decided = '0;
            th <= '0;
        end else begin
            // the integrators advance at every clock edge; read x2 once it is current
            wait (x2_time == $realtime);
            for (int k = 0; k < 8; k++)
                decided[k] = x2 > thresholds[k] + (decided[k] ? 0.5 : -0.5) * hyst_v;
            th <= #(DecisionNs) decided;
        end
    end

endmodule
