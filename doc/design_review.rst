Design review
=============

The plan was reviewed before any design work by working concrete cases through it:
headroom, range, stability and start-up at the worst corner, the sequencer's orderings,
and the run time of the longest bench. The findings R1 to R10 came from that review.
A second reading of the plan and the specification gave the cases C1 to C3, which were
then run as the shortest simulation that shows each.

Status words: *fixed* means the fix is in the circuit or logic and the named bench shows
it; *open* means the case still fails or is not yet shown, and it stands on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - First wake with the hold capacitor at 0 V. Closing the switches for one cycle
       shares 4 pF with the core output, which falls below Vbe and ends about 3 mV off.
     - serious
     - The switches close and the guard opens as soon as the core turns on, so the
       capacitor tracks the core through the settle count. The sample is the opening.
     - wakeup (0 V and 1.3 V starts)
     - STATUS_R1
   * - R2
     - The core had too little time before a refresh sample, and the settle count did
       not guarantee 0.1 mV at the sample.
     - serious
     - First wake tracks from en (sample 2.5 to 3.0 us after en). A refresh turns the
       core on 3.0 us before the switches open.
     - wakeup (en before and after a clock edge, refresh), cycle (core_error_mv)
     - STATUS_R2
   * - R3
     - The bias was off in power-down, so every wake waited for a 100 nA reference to
       start and charge the amplifier's mirror gates.
     - serious
     - pea_bias runs whenever vdda is up. The amplifier keeps its mirror gates biased
       and cuts its current at the drains.
     - startup (bias on a vdda ramp), wakeup
     - STATUS_R3
   * - R4
     - Switching every buffer current between boost and hold kicks vref at every
       refresh, and the hold loop takes microseconds to recover.
     - serious
     - The boost is used on the first wake only. Refreshes keep the buffer in hold.
     - cycle (refresh_step_mv)
     - STATUS_R4
   * - R5
     - vddd ramps with en already high. The reset never asserts, and the sequencer can
       start in HOLD with ready high, or sample an unsettled core.
     - serious
     - pea_por holds the sequencer in reset until vddd, the bias and the amplifier's
       mirror gates are good. Unused state codes decode to OFF. The shifters go to
       their safe state while vddd is low.
     - vddd_ramp bench
     - STATUS_R5
   * - R6
     - With a PTAT bias the buffer's pull-up sources less than the load at the slow
       corner, or the rejection at 10 kHz falls to about 37 dB.
     - moderate
     - The buffer is sized for the slow corner, with 1.2 uA in hold and 46 dB at
       10 kHz as its own target.
     - psrr, function
     - STATUS_R6
   * - R7
     - The mismatch budget was 7.6 mV against 10 mV, and a 30-sample estimate spreads
       by about 13 %.
     - moderate
     - Input pair of at least 400 um2 a device, buffer offset budget 1.2 mV.
     - mismatch, 30 seeds
     - STATUS_R7
   * - R8
     - The average current counted only vdda, so the sequencer drew nothing.
     - moderate
     - The cycle figure counts vdda and vddd. The sequencer's switching current comes
       from the routed netlist's power report, with a goal on the sum.
     - cycle (i_avg_ua); flow power figure
     - STATUS_R8
   * - R9
     - An analog clock makes the 1.1 ms whole-circuit run far too slow.
     - moderate
     - The clock is a digital source. The timed refresh comes first, so runs end near
       0.52 ms. A 50 us slice is timed first.
     - cycle run time (README)
     - STATUS_R9
   * - R10
     - The clock stops with en high. In HOLD the held value droops without limit and
       ready stays high. In WAKE the core stays on.
     - moderate
     - None in the circuit. The clock is a required input while en is high.
     - clock_stop bench
     - STATUS_R10
   * - C1
     - vdda ramps with en high. The bias reports ok on its own state while the
       amplifier's mirror gates are still charging, so the first sample is taken from a
       starved core and ready rises.
     - serious
     - STATUS_C1_FIX
     - powerup (vref_error_mv at every corner)
     - STATUS_C1
   * - C2
     - The core turns off on the same clock edge that opens the switches, so any skew
       between the two shifters discharges the hold capacitor through the core.
     - serious
     - The core stays on one clock after the switches open, on every sample.
     - cycle and the logic bench
     - STATUS_C2
   * - C3
     - The wake-up figure takes the held output as its own final value, so a sample of
       an unsettled core passes. One en phase cannot show both the longest wake and the
       shortest settling.
     - serious
     - The final value comes from the same circuit left tracking for 40 us. en is
       placed before and after a clock edge. The core's error at the switch opening is
       a row of its own (0.1 mV), for refreshes too.
     - wakeup (t_wake_us, sample_error_mv)
     - STATUS_C3
