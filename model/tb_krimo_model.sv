// Testbench of the Krimo model: a DC or sine input, and a record a period a line
`timescale 1ns / 1fs

module tb_krimo_model;

    localparam real HalfClock = 31.25;
    localparam real Period = 500.0;
    localparam real FullScale = 2.0;

    // en rises 1.4 us after power-on, so the loop leaves the hold at 4.5 us and a
    // period starts at 8 us, where the dc window opens
    localparam real EnableNs = 1400.0;

    // the loop must be running by then
    localparam real StartLimitNs = 20000.0;

    // parameters
    real vref_v, rc1_factor, rc2_factor, gain_error, ota1_a0_db, ota1_ugb_mhz, ota2_a0_db, ota2_ugb_mhz;
    real swing1_v, swing2_v, th0_v, th1_v, th2_v, th3_v, th4_v, th5_v, th6_v, th7_v, hyst_v;
    real ron_ohm, rise_ns, fall_ns, noise_nv;

    // stimulus
    string stimulus, record_path;
    real   vin_v, amplitude_dbfs, frequency_hz, phase_rad;
    int    seed, periods;

    task automatic number(string key, output real value);
        if (!$value$plusargs({key, "=%f"}, value)) $fatal(1, "tb_krimo_model: no +%s", key);
    endtask

    task automatic count(string key, output int value);
        if (!$value$plusargs({key, "=%d"}, value)) $fatal(1, "tb_krimo_model: no +%s", key);
    endtask

    initial begin
        number("vref_v", vref_v);
        number("rc1_factor", rc1_factor);
        number("rc2_factor", rc2_factor);
        number("gain_error", gain_error);
        number("ota1_a0_db", ota1_a0_db);
        number("ota1_ugb_mhz", ota1_ugb_mhz);
        number("ota2_a0_db", ota2_a0_db);
        number("ota2_ugb_mhz", ota2_ugb_mhz);
        number("swing1_v", swing1_v);
        number("swing2_v", swing2_v);
        number("th0_v", th0_v);
        number("th1_v", th1_v);
        number("th2_v", th2_v);
        number("th3_v", th3_v);
        number("th4_v", th4_v);
        number("th5_v", th5_v);
        number("th6_v", th6_v);
        number("th7_v", th7_v);
        number("hyst_v", hyst_v);
        number("ron_ohm", ron_ohm);
        number("rise_ns", rise_ns);
        number("fall_ns", fall_ns);
        number("noise_nv", noise_nv);

        count("seed", seed);
        count("periods", periods);
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "tb_krimo_model: no +record");
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "tb_krimo_model: no +stimulus");
        if (stimulus == "dc") begin
            number("vin_v", vin_v);
            amplitude_dbfs = 0.0;
            frequency_hz = 0.0;
            phase_rad = 0.0;
        end else if (stimulus == "sine") begin
            vin_v = 0.0;
            number("amplitude_dbfs", amplitude_dbfs);
            number("frequency_hz", frequency_hz);
            number("phase_rad", phase_rad);
        end else begin
            $fatal(1, "tb_krimo_model: stimulus '%s' is neither dc nor sine", stimulus);
        end
        if (periods < 1) $fatal(1, "tb_krimo_model: %0d periods", periods);
    end

    // clock, rising every 62.5 ns from 62.5 ns on
    logic clk = 1'b1;
    always #(HalfClock) clk = ~clk;

    logic en;
    initial begin
        en = 1'b0;
        #(EnableNs);
        en = 1'b1;
    end

    // input, held over each half slot at its value in the middle of the half slot
    real vin = 0.0;
    real amplitude = 0.0;

    always @(clk) begin
        if (stimulus == "sine") begin
            amplitude = FullScale * 10.0 ** (amplitude_dbfs / 20.0);
            vin = amplitude * $sin(2.0 * 3.14159265358979323846 * frequency_hz * ($realtime + HalfClock / 2.0) * 1e-9
                                   + phase_rad);
        end else begin
            vin = vin_v;
        end
    end

    logic pwm_p, pwm_n, pwm_pb, pwm_nb, clk_q, rst, en_a;
    logic [7:0] th;
    real x1, x1_time, x2, x2_time, outp, outn, outp_b, outn_b, y_area, y_time;

    krimo_model dut (
        .clk(clk), .en(en), .vin(vin), .seed(seed),
        .vref_v(vref_v), .rc1_factor(rc1_factor), .rc2_factor(rc2_factor), .gain_error(gain_error),
        .ota1_a0_db(ota1_a0_db), .ota1_ugb_mhz(ota1_ugb_mhz), .ota2_a0_db(ota2_a0_db), .ota2_ugb_mhz(ota2_ugb_mhz),
        .swing1_v(swing1_v), .swing2_v(swing2_v),
        .th0_v(th0_v), .th1_v(th1_v), .th2_v(th2_v), .th3_v(th3_v),
        .th4_v(th4_v), .th5_v(th5_v), .th6_v(th6_v), .th7_v(th7_v),
        .hyst_v(hyst_v), .ron_ohm(ron_ohm), .rise_ns(rise_ns), .fall_ns(fall_ns), .noise_nv(noise_nv),
        .pwm_p(pwm_p), .pwm_n(pwm_n), .pwm_pb(pwm_pb), .pwm_nb(pwm_nb), .clk_q(clk_q), .rst(rst), .en_a(en_a),
        .th(th), .x1(x1), .x1_time(x1_time), .x2(x2), .x2_time(x2_time),
        .outp(outp), .outn(outn), .outp_b(outp_b), .outn_b(outn_b), .y_area(y_area), .y_time(y_time));

    // half slots high on pwm_p and pwm_n, sampled in the middle of each
    int high_p = 0;
    int high_n = 0;

    always @(clk) begin
        #(HalfClock / 2.0);
        high_p += pwm_p;
        high_n += pwm_n;
    end

    // integral of outp - outn from power-on to now, in V ns
    function real area_now();
        area_now = y_area + (outp - outn) * ($realtime - y_time);
    endfunction

    // record
    int handle;
    initial begin
        #(StartLimitNs);
        if (rst) $fatal(1, "tb_krimo_model: the loop has not started %0.1f ns after power-on", StartLimitNs);
    end

    initial begin
        real start, x1_start, x2_start, area_start;
        int code, difference;

        @(negedge rst);
        handle = $fopen(record_path, "w");
        if (handle == 0) $fatal(1, "tb_krimo_model: cannot write %s", record_path);
        $fdisplay(handle, "# krimo_model record: period start_ns code x1_v x2_v y_v");

        wait (x1_time == $realtime && x2_time == $realtime);
        start = $realtime;
        x1_start = x1;
        x2_start = x2;
        area_start = area_now();
        high_p = 0;
        high_n = 0;
        for (int n = 0; n < periods; n++) begin
            repeat (8) @(posedge clk);
            wait (x1_time == $realtime && x2_time == $realtime);

            // pwm_p holds 4 + q slots and pwm_n 4 - q, 4 q half slots apart
            difference = high_p - high_n;
            code = difference / 4;
            if (difference != 4 * code || high_p + high_n != 16)
                $fatal(1, "tb_krimo_model: period %0d played %0d and %0d half slots", n, high_p, high_n);
            $fdisplay(handle, "%0d %.3f %0d %.9e %.9e %.9e", n, start, code, x1_start, x2_start,
                      (area_now() - area_start) / Period);
            start = $realtime;
            x1_start = x1;
            x2_start = x2;
            area_start = area_now();
            high_p = 0;
            high_n = 0;
        end
        $fdisplay(handle, "%0d %.3f end %.9e %.9e", periods, start, x1_start, x2_start);
        $fdisplay(handle, "# end of %0d periods", periods);
        $fclose(handle);
        $finish;
    end

endmodule
