// Code-to-PWM generator of the Krimo modulator.
//
// The thermometer code from the eight comparators is counted once per 500 ns
// period (eight 62.5 ns slots) and played in the next period as two pulses,
// pwm_p for 4+q slots and pwm_n for 4-q slots, both centred on the boundary
// between slots 3 and 4. Odd codes have edges on half slots, which the falling
// clock edge launches. A low en clears everything asynchronously, and its
// synchronised release starts an 80-clock hold with the analog part enabled and
// the integrators in reset. An en glitch therefore always ends in a full hold.
//
// Timing exceptions for the flow:
//   - pwm_odd_p and pwm_odd_n are clocked on the falling edge and take code,
//     slot and running from rising-edge flops. These are half-cycle paths.
//   - en is asynchronous. It clears or presets every flop and gates the outputs
//     combinationally, so en to any output is a false path.

module krimo_pwm (
    input  logic [10:0] in,   // {tune, th[7:0], en, clk}
    output logic [10:0] out   // {trim[2:0], chg, en_a, rst, clk_q, pwm_nb, pwm_pb, pwm_n, pwm_p}
);

    localparam int HoldClocks = 80;
    localparam logic [6:0] HoldLast = 7'(HoldClocks - 1);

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

    // outputs
    // Even and odd pulses never switch at the same instant, so their OR is free of glitches.
    logic pwm_p, pwm_n;
    assign pwm_p = en & (pwm_even_p | pwm_odd_p);
    assign pwm_n = en & (pwm_even_n | pwm_odd_n);

    // The RC-tune SAR will drive trim and chg. It must start 48 clocks after the
    // hold begins, and the hold must then grow to 104 clocks, so that VCM has
    // settled first. Its comparator needs a clock of its own at the 12th clock of chg.
    logic [2:0] trim;
    logic       chg;
    assign trim = 3'b100;
    assign chg  = 1'b0;

    assign out = {trim, chg, active, ~(active & running), en & strobe,
                  active & ~pwm_n, active & ~pwm_p, pwm_n, pwm_p};

    logic unused;
    assign unused = tune;

endmodule
