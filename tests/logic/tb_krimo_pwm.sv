// Self-checking testbench of krimo_pwm against a reference model of the PWM mapping
`timescale 1ps / 1ps

module tb_krimo_pwm;

    localparam time HalfClock = 31250;
    localparam time Clock     = 2 * HalfClock;
    localparam int  HoldClocks = 48;

    // RC-tune schedule: from hold clock 2, three bits of 4 discharge, 8 charge
    // and 2 compare clocks each
    localparam int  TuneStart = 2;
    localparam int  StepClocks = 14;
    localparam int  ChargeFirst = 4;
    localparam int  CompareStep = 12;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       tune = 1'b0;
    logic [7:0] th = 8'hff;
    logic [12:0] out;

    krimo_pwm dut (.in({tune, th, en, clk}), .out(out));

    wire       pwm_p  = out[0];
    wire       pwm_n  = out[1];
    wire       pwm_pb = out[2];
    wire       pwm_nb = out[3];
    wire       clk_q  = out[4];
    wire       rst    = out[5];
    wire       en_a   = out[6];
    wire       clk_t  = out[7];
    wire       dis    = out[8];
    wire       chg    = out[9];
    wire [2:0] trim   = out[12:10];

    always #HalfClock clk = ~clk;

    int failures = 0;
    int checks = 0;

    task automatic fail(string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0t ps: %s", $time, what);
    endtask

    // reference model
    // Phases follow the enable pin: two clocks of synchroniser, then the hold, then run.
    typedef enum {Down, Sync, Hold, Run} phase_t;
    phase_t phase = Down;
    int hold_edges = 0;
    int slot = 0;
    int code = 0;
    int played[9];

    // tune comparator model: the replica charges past its tap for every code up
    // to target, so the SAR must end on target
    int target = 5;
    int trim_model = 4;
    int tune_bit = 2;
    bit tuned = 0;
    bit tuned_before = 0;

    function automatic int ones(logic [7:0] bits);
        int count = 0;
        for (int k = 0; k < 8; k++) count += bits[k];
        return count;
    endfunction

    always @(negedge en) begin
        phase = Down;
        trim_model = 4;
        tuned = 0;
        tuned_before = 0;
    end

    // position in the SAR schedule of hold clock h, or -1 outside it
    function automatic int tune_step(int h);
        int step = h - TuneStart;
        if (phase != Hold || step < 0 || step >= 3 * StepClocks) return -1;
        return step % StepClocks;
    endfunction

    always @(posedge clk) begin
        tuned_before = tuned;
        if (!en) begin
            phase = Down;
            trim_model = 4;
            tuned = 0;
        end else begin
            case (phase)
                Down: phase = Sync;
                Sync: begin
                    phase = Hold;
                    hold_edges = 0;
                    trim_model = 4;
                    tuned = 0;
                end
                Hold: begin
                    if (tune_step(hold_edges) == StepClocks - 1) begin
                        tune_bit = 2 - (hold_edges - TuneStart) / StepClocks;
                        if (tune) trim_model |= 1 << tune_bit;
                        else      trim_model &= ~(1 << tune_bit);
                        if (tune_bit > 0) trim_model |= 1 << (tune_bit - 1);
                        else              tuned = 1;
                    end
                    if (hold_edges + 1 == TuneStart) trim_model = 4;
                    hold_edges++;
                    if (hold_edges == HoldClocks) begin
                        phase = Run;
                        slot = 0;
                        code = 0;
                        played[4]++;
                    end
                end
                Run: begin
                    if (slot == 7) begin
                        slot = 0;
                        code = ones(th) - 4;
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

    task automatic check_outputs(int half);
        logic p, n;
        int step;
        p = phase == Run && centred(2 * slot + half, 4 + code);
        n = phase == Run && centred(2 * slot + half, 4 - code);
        compare("pwm_p", pwm_p, p);
        compare("pwm_n", pwm_n, n);
        compare("pwm_pb", pwm_pb, (phase == Hold || phase == Run) && !p);
        compare("pwm_nb", pwm_nb, (phase == Hold || phase == Run) && !n);
        compare("clk_q", clk_q, phase == Run && slot == 7);
        compare("rst", rst, phase != Run);
        compare("en_a", en_a, phase == Hold || phase == Run);

        // replica switches, strobe and code
        step = tune_step(hold_edges);
        compare("chg", chg, step >= ChargeFirst && step < CompareStep);
        compare("dis", dis, !(step >= ChargeFirst));
        compare("clk_t", clk_t, half ? step == CompareStep || tuned : step == CompareStep + 1 || tuned_before);
        checks++;
        if (trim !== 3'(trim_model)) fail($sformatf("trim is %b, expected %0d (phase %s, hold clock %0d)",
                                                    trim, trim_model, phase.name(), hold_edges));
    endtask

    // every half slot, 1 ns before the next clock edge
    initial begin
        #(HalfClock - 1000);
        forever begin
            check_outputs(clk ? 0 : 1);
            #HalfClock;
        end
    end

    // power-down is asynchronous
    always @(negedge en) begin
        #1000;
        if (!en) check_outputs(0);
    end

    // hold length from en_a rising to rst falling
    time en_a_rise = 0;
    int holds = 0;
    always @(posedge en_a) en_a_rise = $time;
    always @(negedge rst) begin
        holds++;
        if ($time - en_a_rise != HoldClocks * Clock)
            fail($sformatf("hold of %0d ps, expected %0d clocks", $time - en_a_rise, HoldClocks));
    end

    // The comparator decides about 20 ns after clk_t rises. Between decisions tune
    // carries the wrong answer, so a sample taken at another time shows.
    always @(posedge clk_t) begin
        #20000;
        tune = trim <= 3'(target);
        @(posedge clk);
        @(posedge clk);
        #5000;
        tune = ~tune;
    end

    // thermometer codes, with bubbles that keep the count of ones
    function automatic logic [7:0] thermometer(int q, int bubble);
        logic [7:0] bits;
        int count = q + 4;
        bits = 8'((9'd1 << count) - 9'd1);
        if (bubble > 0 && count > bubble - 1 && count < 8) begin
            bits[count - bubble] = 1'b0;
            bits[count] = 1'b1;
        end
        return bits;
    endfunction

    // The comparators settle about 20 ns after the strobe rises.
    task automatic play(int q, int bubble);
        @(posedge clk_q);
        #20000;
        th = thermometer(q, bubble);
        if (ones(th) != q + 4) fail($sformatf("testbench code %0d has %0d ones", q, ones(th)));
    endtask

    task automatic play_all();
        int sequence_codes[] = '{1, 0, 4, 4, -4, -4, -3, 3, -1, 2, -2, 3, -3, 1, -1, 0};
        foreach (sequence_codes[i]) play(sequence_codes[i], 0);
        for (int q = -3; q <= 3; q++) begin
            play(q, 1);
            play(q, 2);
        end
    endtask

    initial begin
        #(10 * Clock + 10000);
        en = 1'b1;
        play_all();

        // power-down in the middle of a period, then a full hold
        @(posedge clk);
        #(3 * Clock + 5000);
        en = 1'b0;
        #(7 * Clock);
        en = 1'b1;
        play(2, 0);
        play(-2, 0);
        play(4, 0);

        // en glitch of 40 ns between two rising edges
        @(posedge clk);
        #10000;
        en = 1'b0;
        #40000;
        en = 1'b1;
        play(3, 0);
        play(-4, 0);
        @(posedge clk_q);
        #(2 * Clock);

        // every trim target, each after a power-down
        for (int code = 0; code < 8; code++) begin
            en = 1'b0;
            target = code;
            #(3 * Clock + 7000);
            en = 1'b1;

            // an en glitch in the middle of the SAR restarts it
            if (code == 3) begin
                #(20 * Clock);
                en = 1'b0;
                #40000;
                en = 1'b1;
            end
            play(code - 4, 0);
            if (trim !== 3'(code)) fail($sformatf("trim ended at %b, target %0d", trim, code));
        end

        if (holds != 11) fail($sformatf("%0d holds ended, expected 11", holds));
        for (int q = -4; q <= 4; q++)
            if (played[q + 4] == 0) fail($sformatf("code %0d never played", q));
        if (checks == 0) fail("no output was checked");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // stop a hung run
    initial begin
        #(4000 * Clock);
        fail("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
