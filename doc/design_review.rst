Design review
=============

The plan was reviewed twice before design work: once against the
specification as a whole (R1 to R10), and once more by reading the plan and
the specification for sequencing and timing faults (S1 to S5). Each row below
is a failing case that held for the plan, with the fix and the test or run
that covers it. A covering run that is not built yet is listed in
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
     - 3-bit C1 and C2 banks trimmed by a replica SAR during the hold; Rg is
       in the first cut. The banks are held at mid-scale until the replica
       exists.
     - model bench at four corners and a tune bench (not built yet, pending).
   * - R4
     - Real offsets above about 0.25 mV make the idle loop toggle in ±1 pairs,
       so the 1 % wake criterion may never settle.
     - medium
     - None inside the corner rows, which are symmetric. A chopped ota1 is
       later work.
     - ``wake_pop_mismatch`` row (8 samples), and a recorded mismatch sweep
       of the wake bench (pending).
   * - R5
     - Quantization noise (about 30 µVrms in band) exceeds the thermal floor.
     - medium
     - The datasheet gives the .noise figure and the model's idle noise apart.
     - noise bench; model bench (pending).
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
       logic bench glitch case (pending).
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
     - The SAR starts 48 clocks after enable and the hold grows to
       104 clocks; the bias bench times VCM settling with the reference
       current. The SAR is not built yet.
     - bias bench (``start_us`` includes VCM); wake bench trim check
       (pending with the replica).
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
     - Odd-code edges launch from the falling clock edge; the flow must time
       these half-cycle paths.
     - cosim bench prints the worst centring error of every code.
   * - S4
     - Rise/fall skew of 0.3 ns leaves a differential error at codes ±4 that
       the complementary feedback cancels, so the loop never corrects it.
     - medium
     - The rise/fall delay difference from the logic to outp and outn is
       held to 0.1 ns; the model takes the measured delays (later work).
     - drv bench prints the rise/fall difference through lsref and drv.
   * - S5
     - The tuning comparator had no block, and its only clock is off during
       the hold, so the SAR would end at code 0 or 7.
     - high
     - krimo_rctune gets its own comparator with supply, VCM, clock and
       decision ports, clocked by a logic output at the 12th clock of chg.
       Not built yet.
     - pending (``rctune``).
