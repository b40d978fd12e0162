// Code-to-PWM generator and RC-tune sequencer of the Krimo modulator.
//
// The thermometer code from the eight comparators is counted once per 500 ns
// period (eight 62.5 ns slots) and played in the next period as two pulses,
// pwm_p for 4+q slots and pwm_n for 4-q slots, both centred on the boundary
// between slots 3 and 4. Odd codes have edges on half slots, which the falling
// clock edge launches. A low en clears everything asynchronously, and its
// synchronised release starts a 48-clock hold with the analog part enabled and
// the integrators in reset, so an en glitch always ends in a full hold.
// During the hold a three-bit SAR trims C1 and C2: for each bit it discharges
// the replica (dis), charges it for a fixed count of clocks (chg), strobes the
// tune comparator (clk_t) and keeps the bit when tune reports the replica above
// its tap, which means the RC product is short.
//
// Timing for the flow:
//   - pwm_odd_p, pwm_odd_n and clk_t are clocked on the falling edge and take
//     their inputs from rising-edge flops. These half-cycle paths are timed.
//   - en is asynchronous. It clears or presets every flop and gates the outputs
//     combinationally; the flow times its recovery, removal and output paths.

module krimo_pwm (
    input  logic [10:0] in,   // {tune, th[7:0], en, clk}
    output logic [12:0] out   // {trim[2:0], chg, dis, clk_t, en_a, rst, clk_q, pwm_nb, pwm_pb, pwm_n, pwm_p}
);

    localparam int HoldClocks = 48;
    localparam logic [6:0] HoldLast = 7'(HoldClocks - 1);

    // RC-tune schedule in clocks: the SAR starts two clocks into the hold, and
    // each bit takes a discharge, a charge and two clocks of comparison
    localparam int TuneStart       = 2;
    localparam int DischargeClocks = 4;
    localparam int ChargeClocks    = 8;
    localparam int StepClocks      = DischargeClocks + ChargeClocks + 2;
    localparam logic [3:0] ChargeFirst = 4'(DischargeClocks);
    localparam logic [3:0] CompareStep = 4'(DischargeClocks + ChargeClocks);
    localparam logic [3:0] StepLast    = 4'(StepClocks - 1);

    logic       clk, en, tune;
    logic [7:0] th;
    assign clk  = in[0];
    assign en   = in[1];
    assign th   = in[9:2];
    assign tune = in[10];

    // enable release synchroniser
    // Stored inverted so that all-zero flops are the start of the hold.
    logic [1:0] sleep_sync;
    logic       asleep, active;

    always_ff @(posedge clk or negedge en) begin
        if (!en) sleep_sync <= 2'b11;
        else     sleep_sync <= {sleep_sync[0], 1'b0};
    end

    assign asleep = sleep_sync[1];
    assign active = en & ~asleep;

    // hold counter and slot counter
    logic [6:0] hold_count;
    logic       running;
    logic [2:0] slot;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            hold_count <= '0;
            running    <= 1'b0;
            slot       <= '0;
        end else if (asleep) begin
            hold_count <= '0;
            running    <= 1'b0;
            slot       <= '0;
        end else if (!running) begin
            if (hold_count == HoldLast) begin
                hold_count <= '0;
                running    <= 1'b1;
            end else begin
                hold_count <= hold_count + 7'd1;
            end
            slot <= '0;
        end else begin
            slot <= slot + 3'd1;
        end
    end

    // code from the thermometer
    // Counting ones tolerates a bubble: it still gives the nearest code.
    logic        [3:0] ones;
    logic signed [3:0] sampled_code, code, next_code;
    logic              period_end, next_running;
    logic [2:0]        next_slot;

    assign ones         = 4'($countones(th));
    assign sampled_code = $signed(ones - 4'd4);
    assign period_end   = running && slot == 3'd7;
    assign next_running = !asleep && (running || hold_count == HoldLast);
    assign next_slot    = running ? slot + 3'd1 : 3'd0;
    assign next_code    = period_end ? sampled_code : (running ? code : 4'sd0);

    always_ff @(posedge clk or negedge en) begin
        if (!en) code <= '0;
        else     code <= next_code;
    end

    // pulse windows in half slots
    // pwm_p is high over [4-q, 12+q) and pwm_n over [4+q, 12-q), half slot h.
    function automatic logic inside_p(logic signed [3:0] q, logic [3:0] h);
        logic signed [5:0] half, shift;
        half  = $signed({2'b00, h});
        shift = $signed({{2{q[3]}}, q});
        return half >= 6'sd4 - shift && half < 6'sd12 + shift;
    endfunction

    function automatic logic inside_n(logic signed [3:0] q, logic [3:0] h);
        logic signed [5:0] half, shift;
        half  = $signed({2'b00, h});
        shift = $signed({{2{q[3]}}, q});
        return half >= 6'sd4 + shift && half < 6'sd12 - shift;
    endfunction

    // whole-slot edges on the rising clock
    logic pwm_even_p, pwm_even_n;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            pwm_even_p <= 1'b0;
            pwm_even_n <= 1'b0;
        end else begin
            pwm_even_p <= next_running && !next_code[0] && inside_p(next_code, {next_slot, 1'b0});
            pwm_even_n <= next_running && !next_code[0] && inside_n(next_code, {next_slot, 1'b0});
        end
    end

    // half-slot edges on the falling clock
    logic pwm_odd_p, pwm_odd_n;

    always_ff @(negedge clk or negedge en) begin
        if (!en) begin
            pwm_odd_p <= 1'b0;
            pwm_odd_n <= 1'b0;
        end else begin
            pwm_odd_p <= running && code[0] && inside_p(code, {slot, 1'b1});
            pwm_odd_n <= running && code[0] && inside_n(code, {slot, 1'b1});
        end
    end

    // comparator strobe in slot 7
    logic strobe;

    always_ff @(posedge clk or negedge en) begin
        if (!en) strobe <= 1'b0;
        else     strobe <= next_running && next_slot == 3'd7;
    end

    // PWM outputs
    // Even and odd pulses never switch at the same instant, so their OR is free of glitches.
    logic pwm_p, pwm_n;
    assign pwm_p = en & (pwm_even_p | pwm_odd_p);
    assign pwm_n = en & (pwm_even_n | pwm_odd_n);

    // RC-tune SAR
    // trim returns to mid-scale in power-down, and every hold trims again.
    logic [2:0] trim;
    logic [1:0] tune_bit;
    logic [3:0] tune_step;
    logic       tuning, tuned;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            trim      <= 3'b100;
            tune_bit  <= 2'd2;
            tune_step <= '0;
            tuning    <= 1'b0;
            tuned     <= 1'b0;
        end else if (asleep) begin
            trim      <= 3'b100;
            tune_bit  <= 2'd2;
            tune_step <= '0;
            tuning    <= 1'b0;
            tuned     <= 1'b0;
        end else if (!running && !tuning && hold_count == 7'(TuneStart - 1)) begin
            trim      <= 3'b100;
            tune_bit  <= 2'd2;
            tune_step <= '0;
            tuning    <= 1'b1;
        end else if (tuning && tune_step == StepLast) begin
            // keep the trial bit when the replica charged past the tap
            trim[tune_bit] <= tune;
            tune_step      <= '0;
            if (tune_bit == 2'd0) begin
                tuning <= 1'b0;
                tuned  <= 1'b1;
            end else begin
                tune_bit <= tune_bit - 2'd1;
                trim[tune_bit - 2'd1] <= 1'b1;
            end
        end else if (tuning) begin
            tune_step <= tune_step + 4'd1;
        end
    end

    // replica switches and the comparator strobe
    // chg and dis come from flops so that they never glitch. clk_t rises half a
    // clock after chg falls, so the charge switch is open before the comparator fires.
    // Once the code is set clk_t stays high, which keeps the tune comparator's
    // sampling capacitor off the ladder tap that two flash comparators share.
    logic chg, dis, compare, clk_t;
    logic next_tuning;
    logic [3:0] next_step;

    assign next_tuning = tuning ? !(tune_step == StepLast && tune_bit == 2'd0)
                                : (!asleep && !running && hold_count == 7'(TuneStart - 1));
    assign next_step   = (tuning && tune_step != StepLast) ? tune_step + 4'd1 : 4'd0;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            chg     <= 1'b0;
            dis     <= 1'b1;
            compare <= 1'b0;
        end else begin
            chg     <= next_tuning && next_step >= ChargeFirst && next_step < CompareStep;
            dis     <= !(next_tuning && next_step >= ChargeFirst);
            compare <= next_tuning && next_step == CompareStep;
        end
    end

    always_ff @(negedge clk or negedge en) begin
        if (!en) clk_t <= 1'b0;
        else     clk_t <= compare | tuned;
    end

    // outputs
    // en gates every output, so they are defined whenever en is low, even before
    // the first clock edge.
    logic [2:0] trim_out;
    assign trim_out = en ? trim : 3'b100;

    assign out = {trim_out, en & chg, ~en | dis, en & clk_t, active, ~(active & running), en & strobe,
                  active & ~pwm_n, active & ~pwm_p, pwm_n, pwm_p};

endmodule
