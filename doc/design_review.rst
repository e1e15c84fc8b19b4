Design review
=============

The plan was reviewed before any design work by working concrete cases through it:
headroom, range, stability and start-up at the worst corner, the sequencer's orderings,
and the run time of the longest bench. The findings R1 to R10 came from that review.
A second reading of the plan and the specification gave the cases C1 to C3, which were
then run as the shortest simulation that shows each.

Status words: *fixed* means the fix is in the circuit or logic and the named bench shows
it; *open* means the case still fails or is not yet shown, and it stands on
``signoff/pending``. The figures come from ``signoff run signoff/peahold.toml`` at
commit 9b12f3a, and for vddd_ramp, clock_stop and the fast corner at 3.0 V from
``signoff sim`` of those benches at commit f63df24, whose circuit differs only by a
2 fF wire load.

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
     - fixed. Wake-up 3.3 to 4.3 us from an empty and from a stale 1.3 V hold node, at every corner.
   * - R2
     - The core had too little time before a refresh sample, and the settle count did
       not guarantee 0.1 mV at the sample.
     - serious
     - First wake tracks from en (sample 2.5 to 3.0 us after en). A refresh turns the
       core on 3.0 us before the switches open.
     - wakeup (en before and after a clock edge, refresh), cycle (core_error_mv)
     - fixed. The scaled core needed more time than planned, so the first wake tracks 3.0 to 3.5 us and a refresh turns the core on 3.5 us before the opening, switches closed for the last 1.0 us. Core error at every opening 0.056 mV or less (row core_settled). The cycle bench carries no settled reference, because it would double its run time.
   * - R3
     - The bias was off in power-down, so every wake waited for a 100 nA reference to
       start and charge the amplifier's mirror gates.
     - serious
     - pea_bias runs whenever vdda is up. The amplifier keeps its mirror gates biased
       and cuts its current at the drains.
     - startup (bias on a vdda ramp), wakeup
     - fixed. Bias start-up 1.05 to 1.53 us after a 1 us ramp.
   * - R4
     - Switching every buffer current between boost and hold kicks vref at every
       refresh, and the hold loop takes microseconds to recover.
     - serious
     - The boost is used on the first wake only. Refreshes keep the buffer in hold.
     - cycle (refresh_step_mv)
     - fixed for the boost, since refreshes never touch it. vref still moves by 1.0 to 1.1 mV peak to peak across a refresh in the cycle bench (refresh_step_mv), which is open and listed.
   * - R5
     - vddd ramps with en already high. The reset never asserts, and the sequencer can
       start in HOLD with ready high, or sample an unsettled core.
     - serious
     - pea_por holds the sequencer in reset until vddd, the bias and the amplifier's
       mirror gates are good. Unused state codes decode to OFF. The shifters go to
       their safe state while vddd is low.
     - vddd_ramp bench
     - fixed. While vddd ramps with en high, no 3.3 V control rises above 0.29 V before por_n releases, ready follows a normal first wake, and vref is 1.152 to 1.163 V (vddd_ramp at tt, slow and fast, no row).
   * - R6
     - With a PTAT bias the buffer's pull-up sources less than the load at the slow
       corner, or the rejection at 10 kHz falls to about 37 dB.
     - moderate
     - The buffer is sized for the slow corner, with 1.2 uA in hold and 46 dB at
       10 kHz as its own target.
     - psrr, function
     - fixed. 55.2 to 55.5 dB at every corner, 54.3 dB at the fast corner with 3.0 V.
   * - R7
     - The mismatch budget was 7.6 mV against 10 mV, and a 30-sample estimate spreads
       by about 13 %.
     - moderate
     - Input pair of at least 400 um2 a device, buffer offset budget 1.2 mV.
     - mismatch, 30 seeds
     - met, 8.9 mV over 30 seeds. The output divider (gain 1.11) raised the npn term to about 6.9 mV, so the budget no longer holds with 16 and 128 units, and the margin is small.
   * - R8
     - The average current counted only vdda, so the sequencer drew nothing.
     - moderate
     - The cycle figure counts vdda and vddd. The sequencer's switching current comes
       from the routed netlist's power report, with a goal on the sum.
     - cycle (i_avg_ua); flow power figure
     - partly. The cycle figure counts both supplies (3.28 uA at tt). The flow's power figure and the goal on the sum are not built and are listed.
   * - R9
     - An analog clock makes the 1.1 ms whole-circuit run far too slow.
     - moderate
     - The clock is a digital source. The timed refresh comes first, so runs end near
       0.52 ms. A 50 us slice is timed first.
     - cycle run time (README)
     - fixed. 50 us slice 17 s, whole cycle run 1 min 42 s at tt on one thread (f63df24). With the 676-unit core a cycle run took 383 to 406 s a corner with every core busy, and the whole CI 23 min 18 s (ab4c4a2).
   * - R10
     - The clock stops with en high. In HOLD the held value droops without limit and
       ready stays high. In WAKE the core stays on.
     - moderate
     - None in the circuit. The clock is a required input while en is high.
     - clock_stop bench
     - as planned. With the clock stopped in WAKE the core stays on (62 to 120 uA). Stopped in HOLD for 100 us, ready stays high and vref moves by less than 1 uV at every corner. When the clock returns, the next sample restores vref. The datasheet statement is not written yet.
   * - C1
     - vdda ramps with en high. The bias reports ok on its own state while the
       amplifier's mirror gates are still charging, so the first sample is taken from a
       starved core and ready rises.
     - serious
     - pea_amp raises its own ok once a replica on its mirror gate sinks twice iok, and pea_por needs it as well as the bias's ok before releasing the sequencer.
     - powerup (vref_error_mv at every corner)
     - fixed. The value held when ready rises is within 0.114 mV of a later refresh at every corner (row powerup_sample).
   * - C2
     - The core turns off on the same clock edge that opens the switches, so any skew
       between the two shifters discharges the hold capacitor through the core.
     - serious
     - The core stays on one clock after the switches open, on every sample.
     - cycle and the logic bench
     - fixed in the logic. The logic bench checks on every opening that the core stays on at least one clock past it, and the planted logic fault (``tests/cases/core_off_at_opening.patch``) is this same slip, caught by the row logic_bench.
   * - C3
     - The wake-up figure takes the held output as its own final value, so a sample of
       an unsettled core passes. One en phase cannot show both the longest wake and the
       shortest settling.
     - serious
     - The final value comes from the same circuit left tracking for 40 us. en is
       placed before and after a clock edge. The core's error at the switch opening is
       a row of its own (0.1 mV), for refreshes too.
     - wakeup (t_wake_us, sample_error_mv)
     - fixed. Rows wakeup and core_settled, every corner.

Review of the first landing and of the resize
---------------------------------------------

The first landing was reviewed as a whole circuit, every leaf netlist, the sequencer, the
benches and the waveforms of a cycle run, which gave V1 to V10. The plan for the core's
resize was then read against the specification, the netlists and the benches, which gave
W1 to W5. Status words are as above. The figures come from ``signoff sim`` runs named in
each row and in ``doc/mismatch.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - At every core turn-on vbg ran to about 3.1 V, then dipped to 0.4 V and took about
       0.8 us to recover, because the sink was held off while the pull-up turned on at
       full strength.
     - serious
     - The pull-up's gate now follows pbias through about 0.26 Mohm of rppd, so its current builds over about 100 ns while the tail is already on, and the start-up cell ties dp to vbg below one threshold instead of pulling dp down from icore.
     - row turn_on_overshoot (cycle), every corner
     - fixed. Peak 39, 22 and 90 mV above the settled value at tt, slow and fast on the first wake, at most 31, 15 and 80 mV on the refreshes (signoff sim cycle on the resized core).
   * - V2
     - vref moved 1.0 to 1.1 mV peak to peak across every refresh.
     - serious
     - The request now comes 6.5 us after the timed refresh's turn-off, and the cycle bench
       judges the deviation from the levels before and after each refresh apart from the
       net step. The start-up cell no longer has a gate on icore, which the always-on bias shares with the buffer, so the core's turn-on and turn-off no longer kick the buffer's bias.
     - rows refresh_glitch (0.5 mV) and refresh_step (0.3 mV), cycle, every corner
     - fixed. Glitch 0.37 to 0.38, 0.35 to 0.39 and 0.36 mV at tt, slow and fast (signoff sim cycle on the resized core). About 0.3 mV of what remains is the hold node tracking out the last sample's pedestal.
   * - V3
     - The wakeup, tc and psrr benches replay the sequencer's timing instead of running
       its RTL, so a change of the RTL's counts would go unseen.
     - serious
     - A test that runs the RTL in Icarus and compares the replay's instants.
     - ``tests/test_sequence_replay.py``
     - fixed. The test runs the RTL in Icarus and fails when the replay in
       ``benches/sequence.inc`` differs from it: en to the opening with en just before and
       just after a clock edge (the wakeup bench's 6 and 7 clocks, and the tracking of tc
       and psrr), every core, switch, guard and boost edge of the first wake and of a timed
       and a requested refresh, and the wakeup bench's two read instants. The replay counts
       in clocks of ``tclk``, so the same bench runs a clock study.
   * - V4
     - No bench showed that every node but the hold node is driven in power-down.
     - serious
     - benches/powerdown.sp probes each net with 1 nA of both signs from 50 us after en
       falls and judges it against 30 Mohm, checking that por_n and the bias stay put.
       The buffer tail, which only the floating hold node held, is now clamped to vdda.
     - row undriven_nodes, every corner; tests/test_powerdown.py on two planted floating nets
     - fixed. No undriven net at tt, slow or fast (signoff sim powerdown), and the test finds both planted nets.
   * - V5
     - Mismatch 8.9 mV against 10 mV, and the npn array alone gave 6.9 mV.
     - moderate
     - The contribution table (``doc/mismatch.rst``) showed the npn array (6.3 mV), the pair's
       load (3.8 mV) and the pair (2.5 mV). The array went to 64 and 512 units, the pair to
       twice its area and the load was degenerated with rppd.
     - rows mismatch and mismatch_stretch
     - fixed. 3.84 mV over 30 seeds (signoff run at 8b8ac8c), which meets the 5 mV stretch
       row as well. Runs before the turn-on repair read 5.05 to 8.50 mV, because some seeds
       had not settled at their sample (``doc/mismatch.rst``).
   * - V6
     - The sequencer's controls are combinational decodes ANDed with en and por_n, which a
       synthesised netlist can glitch.
     - moderate
     - Register every control.
     - row logic_bench
     - fixed. Each control of the core, the switches, the guard and the boost is one flop,
       set in reset and ANDed with en and por_n, so the first wake still starts from en.
       The logic bench traces every control in a Yosys synthesis to exactly one flop, en and
       por_n (the first RTL fails that for 8 outputs), and checks that no output moves
       between its intended edges. The cycle bench at tt printed the same figures to the
       last digit before and after (``signoff sim`` cycle at 7c77648 and on the registered RTL).
   * - V7
     - The average current counts the sequencer as drawing nothing.
     - moderate
     - The routed sequencer's power from the flow, with a goal on the sum.
     - row sequencer_current (1.0 uA) and the goal total_current_ua (4.5 uA)
     - fixed. The flow bench estimates the routed sequencer at 0.861 uA at 2 MHz from
       OpenSTA's power report with a gate-level activity run over one period (flow bench at
       15ace0c), after three clock gates took most flops off the clock in HOLD (2.99 uA
       before). With the cycle bench's 3.52 uA the total is about 4.38 uA. The
       sequencer's part is an estimate.
   * - V8
     - Each opening froze about 1.1 mV rms of the core's wideband noise on the hold
       capacitor.
     - serious
     - A 50 kohm filter in series with the hold capacitor, bypassed by the boost while the
       first wake charges it, and benches/noise.sp, a .noise run of the tracking state.
     - row hold_noise (0.4 mV), every corner
     - open. 0.79 mV at tt on the resized core (signoff run at 8b8ac8c). The rest comes from the bias chain through the amplifier's leg, and three attempts to filter it are recorded in runs/hold_noise_attempts.txt. Listed on signoff/pending.
   * - V9
     - On a 1 ms vdda ramp with en high the reset released at 1.09 to 1.49 V and the first
       sample was taken far below the core's range.
     - serious
     - A vdda level detector in pea_por with hysteresis holds the reset until about 2.7 V.
     - row powerup_sample with 1 us and 1 ms ramps, every corner
     - fixed. The first sample after a 1 ms ramp is within 0.30, 0.03 and 0.52 mV of a later refresh at tt, slow and fast, and the reset releases at 2.70 to 2.73 V (signoff sim powerup with ramp=1m, circuit before the resize).
   * - V10
     - The npn array's mismatch is a PTAT error and spreads each part's TC (6.3 to
       45.5 ppm/C over 16 seeds).
     - moderate
     - The resize halves the npn term. The model's yield covers each part's TC as well as
       its level.
     - tc with 30 seeds at tt, run once outside CI
     - fixed. 4.2 to 27.9 ppm/C over 30 seeds at tt, mean 10.1 ppm/C (doc/mismatch.rst).
       The model draws the npn array's area error through the core equations at every
       temperature over 10,000 parts, so each part's PTAT error moves its TC as well as its
       level. At tt its box TC has mean 13.3 ppm/C and standard deviation 7.2 (largest
       50.5), against the 30-seed record's 10.1 and 5.6. The model is somewhat wider, and
       its level sigma (4.35 mV) is above the mismatch row's 3.97 mV, so it errs on the
       safe side. Yield against 60 ppm/C is 100 % at tt and fast and 99.89 % at slow
       (``make model`` at 1a2e544, doc/model.rst).
   * - W1
     - With 64 and 512 units c carries about 1.75 pF more than a, so at turn-on a leads b
       and the pair steers vbg high.
     - serious
     - A 1.73 pF capacitor on a (Xbal in pea_core) balances the two nodes. V1 is repaired
       on the resized netlist.
     - row turn_on_overshoot, core_settled and wakeup, on the extracted core
     - fixed on the extracted core. The drawn array adds about 0.35 pF more wiring on c than
       on a, and the capacitor grew to 40 um a side (2.4 pF). The overshoot at fast was
       89.8 mV on the extracted core against 93.7 mV with the schematic's 34 um
       (``signoff sim ... cycle --corner fast``), and is 90.3 mV in CI at 94751e1, with
       core_settled at most 0.008 mV and wake-up at most 3.61 us.
   * - W2
     - The extracted netlist gives every npn unit the kit's default self-heating.
     - serious
     - Sign off on the project's own extraction, signoff's netlist with selft=0 added by
       ``scripts/no_self_heating.py``. A unit carries at most 0.2 uA, so it warms by under
       2 mK.
     - every extracted run; core_tc at tt with self-heating
     - fixed. With self-heating on, no run stalled: 30 mismatch seeds on the schematic gave
       3.84 mV, as with selft=0. On signoff's own netlist at tt, core_tc gave the same
       10.428 ppm/C as the project's in 180 s against 151 s, and wakeup 2.913 us against
       2.914 us in 595 s against 512 s. The project's extraction is signed off because the
       thermal nodes cost about a sixth more run time, which CI does not have.
   * - W3
     - The V2 window overlapped the requested refresh, and the peak-to-peak counted the
       legitimate level correction.
     - serious
     - Request moved to 521.1 us, run lengthened to 532 us, glitch judged against the levels
       before and after, step bounded apart.
     - rows refresh_glitch and refresh_step
     - fixed in the bench.
   * - W4
     - A power-down probe can fail falsely on the weak bias nodes or pass falsely on a
       floating node with picofarads.
     - serious
     - 1 nA probes of both signs from 50 us after en falls, 35 us windows, a 30 Mohm limit
       between the weakest real drive and a floating 1 pF net, checks of por_n and the bias,
       and a test on known positives.
     - tests/test_powerdown.py, row undriven_nodes
     - fixed. The detector's own nodes read 19 and 21 Mohm at the slow corner, so the margin
       to the limit is small there.
   * - W5
     - Four times the buffer's mirror area would cost about 10 degrees of its margin for a
       1 mV share.
     - moderate
     - The table decided. The buffer's share is 1.09 mV and it was left as it is. The core
       amplifier's load was degenerated with rppd rather than enlarged.
     - buffer_stability and wakeup at fast
     - fixed. Core phase margin at least 53.6 degrees and buffer 59.4 degrees at fast, wake-up 3.39 us at fast (signoff sim loop and wakeup on the resized core with its turn-on repair).

Review of the drawn core and of the plan beyond the specification
-----------------------------------------------------------------

The drawn core was read as a design review (its netlists, layout script and plot, the
extraction's capacitances, the cycle waveforms at the fast corner, the sign-off logs and
the pending list), which gave X1 to X5. The plan for a programmable refresh period and a
quieter held value was then read against the specification, the netlists, the RTL and the
noise attempts on record, which gave Y1 to Y5. Status words are as above, and *later*
means the finding belongs to a piece of work not yet built, named in the row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - X1
     - ``make``, the README's first command, stopped in a fresh clone, because every bench
       reads the extracted core and the main target built only the RTL and the netlist.
     - serious
     - The main target builds the layout and its extraction first.
     - ``make`` in a fresh clone with an empty HOME
     - fixed. ``make`` in a fresh clone with an empty HOME built the RTL, the layout and its
       extraction and ran the cycle bench at tt in 2 min 27 s at 52037c0.
   * - X2
     - R2's 8 units sit together at the end of the last string row while R1's span all four
       rows, so a gradient of sheet resistance across the block moves R1/R2 (about 0.2 mV
       and a few ppm/C for 1 %/mm), which a random mismatch run cannot show.
     - moderate
     - Spread R2's units over the rows, symmetric about the block's centre.
     - LVS and core_tc on the redrawn core
     - later, at the next redraw of the core. The drawn core is unchanged.
   * - X3
     - The held value's noise, 0.81, 0.62 and 1.06 mV rms at tt, slow and fast, made vref step
       by about 1.15 mV rms from one refresh to the next, as wide as the whole TC allowance.
     - serious
     - A budget of each device's share first, then a narrower hold filter, whose bypass has
       its own control, and a filtered amplifier bias with a booster that stops at a level
       check (Y2, Y3).
     - row hold_noise at every corner, the model's 1000 refreshes
     - open. The hold filter is now about 130 kohm with its bypass on its own control, which
       brought the held noise from 0.81, 0.62 and 1.06 mV to 0.53, 0.44 and 0.65 mV at tt,
       slow and fast (the first wake, ``signoff sim ... noise`` at 15f49f0). The bias chain
       still gives most of it. A filtered amplifier bias reached 0.28 mV at fast but failed
       wake-up at slow. The three attempts, each with its budget, are in
       ``runs/hold_noise_redesign.txt``, and the row stands on ``signoff/pending``.
   * - X4
     - With mismatch the TC leaves little room at the worst passives crossing (ss
       transistors, bcs resistors and capacitors, a wcs npn): 8 fixed seeds gave 25.9 to
       53.5 ppm/C.
     - moderate
     - The model's TC yield at every locked corner and at that crossing, in the datasheet.
     - the model's TC yield figures
     - done as the fix says, and the room is as small as the review found. The model's TC
       yield against 60 ppm/C is 100, 99.89 and 100 % at tt, slow and fast (the model bench
       of the CI run at 4a23fee) and 90.96 % at the crossing (mean 46.0, standard deviation 10.5 ppm/C,
       ``make model-crossing`` at 0978b1b). The tc bench with 8 fixed seeds there gave 38.5
       to 59.5 ppm/C (mean 48.2, standard deviation 7.3, the command of ``make tc-crossing`` at 6718b25,
       ``runs/tc_crossing_8_seeds_6718b25.csv``), inside the model's spread. Raising the
       yield there needs the core centred for the worst corner (X5).
   * - X5
     - The zero-TC temperature is centred for tt, so the slow side carries the worst box TC
       (28.4 ppm/C at the locked corners, 46.0 at the worst crossing), and one R1 unit of 41
       is too coarse a step to centre with.
     - moderate
     - Centre for the worst corner with finer ratio steps.
     - box TC at every locked corner and crossing
     - later, at the next redraw of the core.
   * - Y1
     - The 4 ms setting needs HOLD to count to 7992, and a 12-bit count would wrap to a
       shorter period than the 2 ms setting.
     - serious
     - A 13-bit count, sized from the longest period.
     - the logic bench counting each setting over two periods
     - fixed. The HOLD count has 13 bits, sized from the longest setting, and every
       setting's terminal is checked at elaboration to start a block of eight. The logic
       bench timed 29, 50, 31 and 12 periods at the four settings (``signoff sim ...
       logic`` at eee92ce), and the planted 12-bit count
       (``tests/cases/period_count_12_bits.patch``) fails it.
   * - Y2
     - A shunt capacitor on the always-on bias slows its start, and the amplifier's detector
       tripped at half the leg's final current, so the reset could release with the leg far
       from its current.
     - serious
     - A filter large enough to matter gets a bypass held closed until a level check shows
       that the filtered node has arrived, and the reset waits for that check.
     - row startup at every corner, powerup at 1 us and 1 ms ramps printing the leg current
       at the reset's release against its final value
     - open with the filtered bias, which is not in the circuit. Attempt 5 put 5 pF on nbias
       with a booster that stops itself at a level check, and the reset waited for it, but
       nbias needed 17 us at slow and the first wake failed there. The guards are printed
       on the circuit as it stands: start-up 1.20, 1.60 and 1.19 us at tt, slow and fast, and
       the leg at the reset's release 1.005 and 0.963 of its final current at slow and 1.001
       and 0.907 at fast after 1 us and 1 ms ramps (``signoff sim ... startup`` and
       ``powerup`` at 3e17f7e). At the 1 ms ramp the release comes at 2.70 V, so that ratio carries the
       supply's own step as well.
   * - Y3
     - Filtering the bias alone cannot reach 0.4 mV at fast, since the pair, the mirrors and
       the core's own devices left about 0.39 mV in the third attempt.
     - serious
     - A budget first. The noise bench prints each device's share, and the hold filter is
       narrowed, which acts on every source at once.
     - noise at fast, row hold_noise
     - fixed in the bench. The noise bench's post script prints each device's share of the
       refresh and the bypassed state at every corner, and the narrower hold filter acts on
       every source at once. The row itself stays open (X3).
   * - Y4
     - A change of period inside a clock's setup window can load a setting that nobody asked
       for, since each bit's synchroniser resolves on its own.
     - moderate
     - Load a word only once it has been the same for two clocks.
     - the logic bench skewing the two bits across each opening
     - fixed. Each bit has its own two-flop synchroniser, and the word is taken only once
       it has read the same on two control clocks. The logic bench changed the two bits a
       clock apart, both orders, at offsets of -8 to +1 clocks around first-wake, timed and
       requested openings, and the next period was always the old setting's or the new
       one's (``signoff sim ... logic`` at eee92ce). A stable word that follows the
       synchroniser on every clock (``tests/cases/period_word_unfiltered.patch``) fails
       it.
   * - Y5
     - Raising icore for less noise moves everything ratioed to it (tail, load headroom,
       pull-up, replica).
     - moderate
     - Rescale every block ratioed to icore with it.
     - loop and wakeup printing the pair's source-drain voltage, powerup printing the leg
       current at the reset's release
     - not needed. icore and everything ratioed to it are unchanged, since neither kept
       change raised it. The guards are printed: the pair's smaller source-drain voltage,
       0.226 V at fast in loop and wakeup, 0.559 V at slow (``signoff sim`` at 7dadbda),
       and the leg current at the reset's release (Y2).

Crossings
---------

Besides the locked corners, the shortest benches were run once with ``signoff sim`` at
the crossings of the supply range with the process corners, at commit f63df24.

.. list-table::
   :header-rows: 1

   * - Crossing
     - wakeup
     - core error at opening
     - core / buffer phase margin
     - supply rejection
   * - ff, bcs, 85 C, vdda 3.0 V
     - 3.95 us
     - 0.049 mV
     - 66.7 / 59.8 deg
     - 54.3 dB
   * - ss, wcs, -20 C, vdda 3.6 V
     - 4.02 us
     - 0.045 mV
     - 68.1 / 68.2 deg
     - not run

Passives against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The locked corners tie the resistors, capacitors and npn to the transistor corner, so
``crossings/peahold_crossings.toml``, a configuration outside ``signoff/`` that CI does
not run, holds corners that cross them. The short benches and tc were run there once
with ``signoff sim`` on the drawn and extracted core at 5e20612. The tc figure in
brackets is the same run on the schematic core at aa0e8e8.

.. list-table::
   :header-rows: 1

   * - Crossing (MOS, res and cap, npn, vdda, temperature)
     - start-up
     - core / buffer phase margin
     - supply rejection
     - box TC
   * - ff, wcs, bcs, 3.6 V, 85 C
     - 1.20 us
     - 57.5 / 66.0 deg
     - 56.2 dB
     - 19.9 ppm/C (20.0)
   * - ff, wcs, bcs, 3.0 V, 85 C
     - 1.29 us
     - 58.7 / 66.4 deg
     - 55.2 dB
     - 19.4 ppm/C (19.3)
   * - ss, bcs, wcs, 3.0 V, -20 C
     - 1.30 us
     - 55.6 / 63.7 deg
     - 54.5 dB
     - 45.6 ppm/C (45.6)
   * - ss, bcs, wcs, 3.0 V, 85 C
     - 1.18 us
     - 55.6 / 60.8 deg
     - 54.2 dB
     - 45.6 ppm/C (45.6)
   * - ff, bcs, wcs, 3.6 V, 85 C
     - 1.18 us
     - 52.7 / 59.4 deg
     - 55.5 dB
     - 44.7 ppm/C (44.7)
   * - ss, wcs, bcs, 3.0 V, -20 C
     - 1.59 us
     - 60.0 / 68.6 deg
     - 55.2 dB
     - 19.0 ppm/C (18.8)

Every crossing meets its rows. The box TC follows the passives and the npn, not the
transistors: bcs resistors with a wcs npn give the largest figure anywhere, 45.6 ppm/C
against the specification's 60, with vref rising from 1.169 V at -20 C to 1.175 V at
85 C. The tc bench sweeps temperature itself, so its two ss rows are one case. The
lowest phase margin is the core loop's 52.7 deg with fast transistors, bcs passives and a
wcs npn.
