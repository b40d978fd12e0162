// Self-checking testbench of krimo_pwm inside the real-number model: every period
// must play the code that the comparators fed it in the period before
`timescale 1ns / 1fs

module tb_krimo_model_logic;

    localparam real HalfClock = 31.25;
    localparam int  HoldClocks = 48;
    localparam int  RunPeriods = 300;

    logic clk = 1'b1;
    always #(HalfClock) clk = ~clk;

    logic en;
    real  vin = 0.0;

    // a full-scale sine at 15.6 kHz reaches every code within a few of its cycles
    always @(clk)
        vin = 2.0 * $sin(2.0 * 3.14159265358979323846 * 15625.0 * ($realtime + HalfClock / 2.0) * 1e-9);

    logic pwm_p, pwm_n, pwm_pb, pwm_nb, clk_q, rst, en_a;
    logic [7:0] th;
    real x1, x1_time, x2, x2_time, outp, outn, outp_b, outn_b, y_area, y_time;

    krimo_model dut (
        .clk(clk), .en(en), .vin(vin), .seed(3),
        .vref_v(2.5), .rc1_factor(1.0), .rc2_factor(1.0), .gain_error(0.0),
        .ota1_a0_db(80.0), .ota1_ugb_mhz(45.0), .ota2_a0_db(80.0), .ota2_ugb_mhz(40.0),
        .swing1_v(3.0), .swing2_v(3.0),
        .th0_v(-0.875), .th1_v(-0.625), .th2_v(-0.375), .th3_v(-0.125),
        .th4_v(0.125), .th5_v(0.375), .th6_v(0.625), .th7_v(0.875),
        .hyst_v(0.0), .ron_ohm(25.0), .rise_ns(1.5), .fall_ns(1.5), .noise_nv(70.0),
        .pwm_p(pwm_p), .pwm_n(pwm_n), .pwm_pb(pwm_pb), .pwm_nb(pwm_nb), .clk_q(clk_q), .rst(rst), .en_a(en_a),
        .th(th), .x1(x1), .x1_time(x1_time), .x2(x2), .x2_time(x2_time),
        .outp(outp), .outn(outn), .outp_b(outp_b), .outn_b(outn_b), .y_area(y_area), .y_time(y_time));

    int failures = 0;
    int checks = 0;

    task automatic fail(string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // reference schedule, counted from the enable pin alone
    typedef enum {Down, Sync, Hold, Run} phase_t;
    phase_t phase = Down;
    int hold_edges = 0;
    int slot = 0;
    int code = 0;
    int periods = 0;
    int played [9];

    function automatic int ones(logic [7:0] bits);
        int count = 0;
        for (int k = 0; k < 8; k++) count += bits[k];
        return count;
    endfunction

    always @(negedge en) phase = Down;

    // the code that th carries at the end of slot 7 plays in the next period
    always @(posedge clk) begin
        if (en) begin
            case (phase)
                Down: phase = Sync;
                Sync: begin
                    phase = Hold;
                    hold_edges = 0;
                end
                Hold: begin
                    hold_edges++;
                    if (hold_edges == HoldClocks) begin
                        phase = Run;
                        slot = 0;
                        code = 0;
                        periods++;
                        played[4]++;
                    end
                end
                Run: begin
                    if (slot == 7) begin
                        slot = 0;
                        code = ones(th) - 4;
                        periods++;
                        played[code + 4]++;
                    end else begin
                        slot++;
                    end
                end
            endcase
        end
    end

    // A pulse of w slots centred on the period is high in half slot h when |2h - 15| < 2w.
    function automatic logic centred(int h, int width);
        int distance = 2 * h - 15;
        if (distance < 0) distance = -distance;
        return distance < 2 * width;
    endfunction

    task automatic compare(string name, logic actual, logic expected);
        checks++;
        if (actual !== expected)
            fail($sformatf("%s is %b, expected %b (phase %s, slot %0d, code %0d)",
                           name, actual, expected, phase.name(), slot, code));
    endtask

    // in the middle of every half slot
    always @(clk) begin
        int half;
        logic p, n;
        #(HalfClock / 2.0);
        half = 2 * slot + (clk ? 0 : 1);
        p = phase == Run && centred(half, 4 + code);
        n = phase == Run && centred(half, 4 - code);
        compare("pwm_p", pwm_p, p);
        compare("pwm_n", pwm_n, n);
        compare("pwm_pb", pwm_pb, (phase == Hold || phase == Run) && !p);
        compare("pwm_nb", pwm_nb, (phase == Hold || phase == Run) && !n);
        compare("rst", rst, phase != Run);
    end

    // hold length from en_a rising to rst falling
    realtime en_a_rise = 0;
    int holds = 0;
    always @(posedge en_a) en_a_rise = $realtime;
    always @(negedge rst) begin
        holds++;
        if ($realtime - en_a_rise != HoldClocks * 2.0 * HalfClock)
            fail($sformatf("hold of %0.3f ns, expected %0d clocks", $realtime - en_a_rise, HoldClocks));
    end

    initial begin
        en = 1'b0;
        #1400.0;
        en = 1'b1;
        wait (periods == RunPeriods);

        // power-down in the middle of a period, then a second hold and run
        #(5.0 * 2.0 * HalfClock + 10.0);
        en = 1'b0;
        #(7.0 * 2.0 * HalfClock);
        en = 1'b1;
        wait (periods == 2 * RunPeriods);
        @(posedge clk);

        if (holds != 2) fail($sformatf("%0d holds ended, expected 2", holds));
        for (int q = -4; q <= 4; q++)
            if (played[q + 4] == 0) fail($sformatf("code %0d never played", q));
        if (checks == 0) fail("no output was checked");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // stop a hung run
    initial begin
        #(4.0 * RunPeriods * 500.0 + 20000.0);
        fail("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
