Design review
=============

The plan was reviewed twice before design work: once against the
specification as a whole (R1 to R10), and once more by reading the plan and
the specification for sequencing and timing faults (S1 to S5). It was reviewed
again at the first whole-macro landing, with the transistor netlists, the dc
waveforms and a behavioural model of the loop at hand (L1 to L12), and once more at
the whole-specification landing, against the supplies a car's power-up can make
and the cost of CI (M1 to M5, M12, M17 and M18 so far). Each row
below is a failing case that held for the plan, with the fix and the test or
run that covers it. A covering run that is not built yet is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - In a plain CIFB loop int1 holds the DC term, x1 = 1.5 vin differential,
       which needs an ota1 output below ground at vin = 1 V and fast_hot.
     - high
     - Input feed-in Rin2 = Rfb2/G into int2, so x1 carries only the loop
       error.
     - dc bench prints ``x1_max_v`` and ``x2_max_v`` at every corner and input.
   * - R2
     - One code in a 16-period window is 1.92 % of full scale, so the literal
       window average misses 1 % at some window positions.
     - high
     - G exactly 65/64, and the main-function rows judge ``transfer_pct``,
       the window plus the C1 charge term. The literal ``dc`` row stays.
     - dc bench prints ``err_pct`` beside ``transfer_pct`` at ±1 V and 0 V
       (window identity in the design notes).
   * - R3
     - RC spread of ×0.83 to ×1.24 takes SNDR to 82 dB or overloads the loop.
     - high
     - 3-bit C1 and C2 banks trimmed by a replica SAR during the hold
       (krimo_rctune, krimo_cmpt, the SAR in krimo_pwm).
     - tune bench at every corner and over 8 mismatch samples (rows
       ``tune_residual`` and ``tune_residual_mismatch``); the model bench's
       ``sndr`` row at four corners with the measured rc1 and rc2 factors.
   * - R4
     - Real offsets above about 0.25 mV make the idle loop toggle in ±1 pairs,
       so the 1 % wake criterion may never settle.
     - medium
     - None inside the corner rows, which are symmetric. A chopped ota1 is
       later work.
     - ``wake_pop_mismatch`` row (8 samples); ``make wake-mismatch`` per
       sample (design notes); ``make model-idle`` (idle tones at the twelve
       measured offsets).
   * - R5
     - Quantization noise (about 30 µVrms in band) exceeds the thermal floor.
     - medium
     - The datasheet gives the .noise figure and the model's idle noise apart.
     - noise bench; model bench (``idle_uvrms``, ``minus60_uvrms``).
   * - R6
     - About 60 whole-macro runs would take CI far past 30 minutes.
     - medium
     - Faults aimed at short benches, a 26 µs wake record, the model split
       from the transistor points.
     - CI prints its time; the README records one 16 µs transient.
   * - R7
     - A symmetric comparator latch can sit at mid-rail in power-down and draw
       hundreds of µA.
     - high
     - Every latch and level shifter has a defined disabled state.
     - pd bench at fast_hot.
   * - R8
     - A short low pulse on en turns the bias off while the logic stays in
       run.
     - high
     - en clears the logic asynchronously and every analog enable comes from
       the logic's en_a.
     - cosim bench (power-down after en falls, full hold after it rises);
       logic bench glitch case (``tb_krimo_pwm``).
   * - R9
     - In power-down the input source feeds the grounded drivers through Rin
       and Rfb, about 62 µA.
     - high
     - Enable switches at the virtual-ground end of Rin and Rin2, matched
       dummies in the feedback legs.
     - pd bench prints ``iin_ua``.
   * - R10
     - The tabled 2 × 40.6 kΩ did not give 65/64.
     - low
     - Each feedback leg is 40.625 kΩ including its dummy switch.
     - dc bench at 0 and ±1 V.
   * - S1
     - The RC-tune SAR would decide its top bit 0.75 µs after enable, before
       VCM from the bias has settled, and lock a wrong code.
     - high
     - First fix: the SAR after VCM and a 104-clock hold. Replaced by L3: the
       tune comparator samples the replica against a ladder tap, and neither
       needs the bias or VCM, so the SAR runs from clock 2 of a 48-clock
       hold.
     - tune bench; dc and wake benches print the trim code.
   * - S2
     - With en tied high at power-on the logic is never cleared, and the
       simulator's zero start hides it.
     - high
     - krimo_por holds the logic's en low until DVDD is valid and for at
       least 330 ns after, and again after a dip, so every power-up starts
       with a hold.
     - por bench at tt, slow_cold, fast_hot; the dc bench powers up with en
       tied high through it.
   * - S3
     - Pulses of odd codes have edges on half slots, which one clock edge
       cannot place, so odd codes carry a Ts/16 delay error.
     - high
     - Odd-code edges launch from the falling clock edge; the flow times
       these half-cycle paths, with no exception.
     - cosim bench prints the worst centring error of every code; flow
       bench (``flow_slack_slow``, ``flow_slack_fast``).
   * - S4
     - Rise/fall skew of 0.3 ns leaves a differential error at codes ±4 that
       the complementary feedback cancels, so the loop never corrects it.
     - medium
     - The rise/fall delay difference from the logic to outp and outn is
       held to 0.1 ns; the model takes the measured rise and fall delays.
     - drv bench prints the rise/fall difference through lsref and drv; the
       model bench measures ``rise_ns`` and ``fall_ns`` at each corner.
   * - S5
     - The tuning comparator had no block, and its only clock is off during
       the hold, so the SAR would end at code 0 or 7.
     - high
     - krimo_cmpt, a sampled StrongARM of its own, clocked by the logic's
       clk_t half a clock after each charge ends.
     - cosim bench (``chg_err_clocks``, ``clkt_err_clocks``,
       ``dis_err_clocks``, ``trim_code``); RTL bench for all eight codes;
       tune bench.
   * - L1
     - The resonator Rg feeds x2/Rg into C1 at DC, so 16 to 52 % of
       16-period windows read one code off over RC ×0.82 to ×1.24.
     - high
     - No resonator: Rg is gone from int1 and the top level.
     - ``make loop`` (window share with and without Rg); dc bench at every
       corner and sign.
   * - L2
     - The planned SQNR was 6 dB too high; the code overloads at ±4 and SNDR
       falls to 81.6 dB at RC ×1.24.
     - high
     - No resonator, operating point at nominal RC, trim within ±5 %.
     - ``make loop`` (SNDR against RC); ``tune_residual`` rows; the model's
       ``sndr`` row at every corner; ``make model-sweep`` (SNDR against RC).
   * - L3
     - A SAR from clock 48 and a 104-clock hold start the loop 7.8 µs after
       power-on, so the 8 µs window holds the start-up.
     - high
     - SAR from clock 2, 48-clock hold; the tune comparator needs no bias.
     - dc bench prints ``start_us`` at every corner.
   * - L4
     - The trim bits at 1.2 V cannot turn on the thick-oxide bank switches at
       the 1.25 V virtual grounds.
     - high
     - Three lsup take trim to AVDD.
     - dc and wake benches print ``trim_code`` read at the bank gates.
   * - L5
     - The bias start-up needs an edge on en33; a slow AVDD ramp or a dip
       with en high leaves no kick.
     - medium
     - A static start-up that injects current whenever the core is off.
     - bias bench with a 100 µs AVDD ramp and a 2 µs dip to 1.0 V, en high
       (``bias_start``).
   * - L6
     - Two of twelve offset samples stop with 'timestep too small'.
     - medium
     - Found at its cause: the Newton solve fails at a comparator strobe on
       nodes that hold no charge; every node now carries a small shunt
       capacitance (design notes).
     - ``offset`` row, all 12 samples.
   * - L7
     - One 16 µs transient took 7.3 minutes and CI 61 minutes.
     - medium
     - Profiled (design notes); fewer transistors, a longer step limit, the
       extraction folded back into multi-finger devices.
     - CI prints its time; the README records one 16 µs transient.
   * - L8
     - No design makes every 16-period window exact; 15 to 25 % of positions
       read 1.92 % off with a 0.05 % static error.
     - high
     - The literal ``dc`` row is reported as it comes; ``transfer_pct``
       judges the main function.
     - dc bench at every corner; ``make loop`` window shares; the model bench
       prints ``window_share_pct`` at each corner's measured parameters.
   * - L9
     - With en tied high and a 100 µs AVDD ramp the SAR runs on a dead AVDD
       and keeps code 000 or 111.
     - high
     - krimo_por holds en_q low until AVDD is valid too, and after a dip of
       either supply.
     - por bench AVDD ramps and dips; ``make dc-ramp`` (trim code and
       ``err_pct`` after the ramp).
   * - L10
     - Below nominal RC an offset is released in 1, -2, 2, -1 groups, and a
       window holding two unpaired codes reads 3.85 %.
     - medium
     - Operating point at nominal RC; the pop claim below 2 % is withdrawn.
     - ``wake_pop_mismatch`` row; ``make wake-mismatch`` per sample.
   * - L11
     - The 80-clock hold left 3.4 periods before the window; the loop needs
       4.4 to 12.
     - high
     - 48-clock hold, so the loop runs at least five periods before 8 µs.
     - dc bench prints ``start_us`` at every corner.
   * - L12
     - A 15 mV tune comparator adds 4.9 to 6.8 % to the trim at 3σ.
     - medium
     - krimo_cmpt samples its inputs before it fires, with offset σ well
       under 5 mV.
     - cmpt bench over 8 samples; ``tune_residual_mismatch`` row.
   * - M1
     - The power-on reset's AVDD trip follows DVDD: 2.42 V at ff, 125 °C, bcs with
       DVDD at 1.08 V, and no release at all at ss, -40 °C, AVDD 3.0 V with DVDD
       1.32 V.
     - high
     - Not mended yet. A reset with an HBT reference and AVDD-only dividers was
       drawn and run at tt; its comparators cannot read "bad" with their supply at
       0, so it stays out of the macro (design notes).
     - ``por_supplies`` and ``por_avdd_fast_low`` in ``signoff/pending``.
   * - M2
     - en_q is undefined while DVDD ramps with AVDD off (0.55 V at ss, -40 °C,
       bcs), a figure the 10 fF shunt decided.
     - medium
     - Not mended yet, and the shunt that decides the figure is still there (M5).
     - ``por_cold_bcs`` and ``por_supplies`` in ``signoff/pending``.
   * - M3
     - Losing DVDD leaves every lsup high, so en33 stays high and the OTAs draw
       about 1.75 mA.
     - high
     - Not mended yet. A ten-transistor lsup with a dok33 reset is drawn and waits
       for a reset that gives dok33.
     - ``dok33`` and ``lsup_dvdd_loss`` in ``signoff/pending``.
   * - M4
     - One supply alone draws current: the armed DVDD detector 9 to 19 µA with AVDD
       off, and the VCM divider 2.5 µA from VREF alone.
     - medium
     - The VCM divider has an NMOS foot on en33 (VREF alone 0.0006 µA at
       fast_hot). The DVDD detector waits for the new reset.
     - bias bench ``i_vref_alone_ua``; ``one_supply`` in ``signoff/pending``.
   * - M5
     - A 10 fF shunt on every node stood in for a fix of 'timestep too small' at
       a comparator strobe.
     - medium
     - Not mended yet. th and tune are registered in XSPICE flip-flops on the
       falling clock edge before the co-simulated logic (5 ns after the edge,
       because the shim drops inputs in a step it truncates), and both
       comparators carry 1 fF of estimated wiring on their internal nets, which
       ended the stops at tt -1 V (10.709 µs) and fast_hot +1 V (2.123 µs). A
       third stop (slow_cold +1 V, 4.96 µs) remained, so the shunt stays until
       its cause is found.
     - cosim bench (unchanged duty and centring figures); ``shunt`` in
       ``signoff/pending``.
   * - M12
     - The input common-mode range of 1.0 to 1.5 V is claimed but was simulated
       at 1.25 V only.
     - medium
     - The datasheet gives 1.25 V until the ends are recorded.
     - ``make dc-common-mode``; ``input_common_mode`` in ``signoff/pending``.
   * - M17
     - The power-on reset does not watch VREF, so a soft-started VREF can leave
       the trim at 000 or 111.
     - high
     - Not mended yet (see M1). The datasheet asks for VREF before en.
     - ``por_supplies`` in ``signoff/pending``.
   * - M18
     - CI failed on a slower machine of the same kind: 7446 s, 744 core-minutes,
       the match bench's three serial whole-macro runs timed out.
     - high
     - CI prints its core-minutes by bench. The match bench takes its three
       inputs from one stepped run beside its block benches. The 40 % target is
       not met.
     - ``.ci/run`` report; ``run_time`` in ``signoff/pending``.
