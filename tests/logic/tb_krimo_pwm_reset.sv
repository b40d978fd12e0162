// Reset test of krimo_pwm: no output may be unknown once en has been low
`timescale 1ps / 1ps

module tb_krimo_pwm_reset;

    localparam time HalfClock = 31250;
    localparam time Clock     = 2 * HalfClock;

    // Every flop starts unknown here, th stays unknown until run and tune outside
    // the SAR's decisions, so an unknown that the clear misses or the hold lets
    // through shows up.
    logic        clk = 1'b0;
    logic        en;
    logic        tune;
    logic [7:0]  th;
    logic [12:0] out;

    krimo_pwm dut (.in({tune, th, en, clk}), .out(out));

    always #HalfClock clk = ~clk;

    int unknowns = 0;
    int samples = 0;
    bit cleared = 0;

    task automatic sample();
        samples++;
        if ($isunknown(out)) begin
            unknowns++;
            if (unknowns <= 10) $display("unknown output %b at %0t ps", out, $time);
        end
    endtask

    // sample 1 ns before every clock edge once the clear has been applied
    initial begin
        #(HalfClock - 1000);
        forever begin
            if (cleared) sample();
            #HalfClock;
        end
    end

    // tune is known only around each SAR decision, two clocks after clk_t rises
    bit decision = 0;
    always @(posedge out[7]) begin
        #20000;
        tune = decision;
        decision = ~decision;
        @(posedge clk);
        @(posedge clk);
        #5000;
        tune = 1'bx;
    end

    initial begin
        #(3 * Clock + 7000);
        en = 1'b0;
        #1000;
        cleared = 1;
        sample();

        #(4 * Clock);
        en = 1'b1;
        @(negedge out[5]);

        // codes in run
        for (int period = 0; period < 6; period++) begin
            @(posedge out[4]);
            #20000;
            th = period % 2 ? 8'b0011_1111 : 8'b0000_0111;
        end
        @(posedge out[4]);
        #(2 * Clock);

        // power-down from run
        en = 1'b0;
        #1000;
        sample();
        #(3 * Clock);

        if (samples < 200) begin
            $display("only %0d samples", samples);
            unknowns++;
        end
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #(400 * Clock);
        $display("time-out");
        $display("reset_unknowns = %0d", unknowns + 1);
        $finish;
    end

endmodule
