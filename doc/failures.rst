Design failures
===============

Each entry is a failure met while designing, with its cause and the fix now in the
design. Failures of the benches and the simulator come after those of the circuit.

Circuit
-------

Bandgap output below the function window
   The model cards put the core's zero-TC point at 1.041 V (R1/R2 = 7.4), not near
   1.09 V as planned, while the held output must lie between 1.05 and 1.30 V.
   An output divider now scales the bandgap. The amplifier drives vbg, Ra runs from vbg
   to the core's top node and Rb from there to ground (1 and 9 units of a 15 kohm rppd
   unit, gain 1.11), and R1 was retrimmed for zero TC. The held output is now 1.158 V at
   the typical corner.

Amplifier offset at the fast corner
   The core came out 27 mV high at the fast corner. The NMOS load's gate voltage left
   the input pair only 0.15 V from its tail, so the pair ran out of headroom. The load
   was made W/L = 1, which lowers its gate voltage.

False ok from the amplifier with the bias absent
   With pea_bias not running, the detector node fed by iok floated and ok read 2.65 V.
   A small capacitor lifts the node with vdda and a leakage keeper holds it, and pea_por
   also requires the bias's own ok.

Core mismatch over budget
   The first core gave 9.5 mV sigma over ten seeds. A larger load and a doubled
   resistor unit brought it to 8.8 mV, still over the 7 mV core budget. With the output
   divider the same core would give about 9.5 mV. The input pair grew to 800 um2 a side
   and the load to 20u/28u, which brought the core to 7.6 mV over 20 seeds. The npn array
   alone gives 6.9 mV at this gain, so the 7 mV core budget is not reachable with 16 and
   128 units.

npn self-heating stalls
   With the default self-heating, some mismatch seeds returned NaN and the transient
   stopped when the core switched off at the fast corner. Every npn unit now has
   selft = 0. A unit carries well under 1 uA, so it warms by millikelvin.

First wake and refresh too short for the scaled core
   The larger pair and the divider slowed the core loop. With 2.5 us of tracking the
   core was still 1.2 mV from its settled value at the sample at the typical corner, and
   on a refresh the closing switches pulled it 0.9 mV down with 0.5 us left to recover.
   The first wake now tracks for 5 cycles after the reset release (3.0 to 3.5 us after
   en), and a refresh turns the core on 3.5 us before the opening with the switches
   closed for the last 1.0 us. Part of the refresh error came from the bench's own reference, as the
   entry on the wake-up reference below describes.

Core loop too slow to take back the boost-end kick
   Ending the buffer's boost kicks the hold node by about 7 mV and vbg by about 5 mV,
   0.5 us before the first-wake sample. The core loop rang back from it for about a
   microsecond, so every first-wake sample was about 0.4 mV off at the slow corner and
   the first refresh would have stepped vref by that much. The second-stage sink's gate
   (0.57 pF, near the Miller capacitor) held the output pole near 2.4 MHz, and the long
   mirror load left a second ringing hump. The sink is now short (11u/1u), the pull-up
   larger (72 um), the Miller capacitor 0.7 pF and the load 11u/15.5u. A larger tail
   current and a nulling resistor were tried and made the ringing worse.

Slow bias start-up
   The reference settled 8.6 us after the supply ramp, because its PMOS gate node carried
   180 um2 of gate and the start-up kick discharged slowly. The gate area was cut to
   about 25 um2 and the kick's pull-down strengthened, giving 0.9 us.

Early bias ok
   ok rose at 185 nA, before the reference had settled, because a copy of the current
   charged the sense node directly. ok now comes from a delay node that the start-up
   kick presets and an 8 nA copy discharges, into its own diode so the reference is
   not disturbed.

Slow lsoff at the slow corner
   pea_por's vddd detector starved its pull-up stack to picoamps, so lsoff did not rise
   within 10 us of losing vddd. One diode in the stack, not two, fixed it.

Buffer tail boost moved the hold node
   Raising the buffer's tail current for the first wake changed the large input pair's
   gate-source voltage, and its gate charge moved the hold node by 21 mV after the
   sample. The big pair now keeps its bias in both modes.

Buffer slew enhancer overshoot
   A pull-up on the follower gate, enabled from the mirror node, overshot vref by about
   90 mV, and the pair's rebalancing moved the hold node by 3.5 mV when the boost ended.
   It was replaced by a small auxiliary PMOS pair with its own tail, used only in boost,
   and four boost copies of the follower switched at their gates.

Boost end kicked vref and the hold node
   A boost sink hung on the ibias node disturbed the hold mirrors for 2 us (vref rose
   20 mV). All boost mirrors now hang on their own always-on 0.1 uA reference. Switching
   the auxiliary pair off still kicks the hold node by 6 to 9 mV, so the boost ends one
   clock before the switches open and the core removes the kick through the closed
   switches.

Buffer supply rejection fell to 47.8 dB
   The auxiliary pair's n-well on vdda coupled into the hold node. The well now sits on
   the pair's own tail.

Mismatch over the stretch goal with 16 and 128 units
   With mismatch on in one group of devices at a time (``doc/mismatch.rst``), the npn
   array gave 6.3 mV, the pair's load 3.8 mV and the pair 2.5 mV of 8.9 mV, because an
   offset at the pair reaches vbg about ten times larger. The array went to 64 and 512
   units at about 11 uA a branch (half the old current density), the pair to twice its
   area, and the load was degenerated with 47 kohm of rppd. The core now gives 3.84 mV.

Unsettled seeds in the mismatch runs
   Before the turn-on repair, the resized core's loop sat near 0.55 V for up to 2 us after
   turn-on, so some seeds were still settling at their sample and the sigma read 5.05 to
   8.50 mV (``runs/mismatch_attempt*.csv``). The same sizes give 3.84 mV with the repaired
   turn-on.

Re-centring the resized core
   At half the current density a and b sit about 18 mV lower and the untrimmed core gave
   1.136 V with a falling TC. R1 went from 38 to 41 units of the new 4u unit, which gives
   1.160 V, and the pull-up went to 108 um and the sink to 16 um for the doubled core
   current, which keeps dp within about 10 mV of dn.

Filtered bias leg kicked at every wake
   An RC on the leg's gate cut the core's noise at the hold node from 1.1 to 0.57 mV, but
   the leg's drain swings by about 2.2 V when the core turns on, and its gate-drain
   capacitance kicked the filtered gate by 63 mV at tt. The kick decayed with the filter's
   time constant, so the core had not settled at the opening. With a 2 pF filter
   capacitor, charged only by the 105 nA bias, the amplifier also reported its bias
   good 18 us after the supply ramp. A 13.5 fF capacitor from the inverted enable
   cancelled most of the kick, but the core was still 0.37 mV off at the opening, so the
   leg is unfiltered and the hold-node noise row stays open (``runs/hold_noise_attempts.txt``).

Sampled core noise
   Each opening froze the core's wideband noise on the hold capacitor, 1.10 mV rms at tt
   in a .noise run of the tracking state. A 50 kohm rppd filter now sits in series with
   the hold capacitor and the boost bypasses it while the first wake charges the
   capacitor, and the boost ends three clocks before the opening. On the resized core this
   gave 0.79 mV at tt, and most of what remained came from the bias chain (the next
   entries and ``runs/hold_noise_redesign.txt`` carry it on).

First sample on a slow vdda ramp
   pea_por released the sequencer once the bias and the amplifier reported good, at vdda
   of 1.09 to 1.49 V, so on a 1 ms ramp the core was sampled far below its range. A vdda
   level detector now holds the reset until about 2.7 V and asserts it again below about
   2.55 V.

Buffer tail floating in power-down
   With its enable switch off, the buffer's tail was held only through the input device,
   whose gate sits on the floating hold node, and only in one direction. A PMOS clamps it
   to vdda in power-down. A clamp to ground would let the input device draw about 14 uA
   from the mirror clamp.

Core turn-on overshoot
   At every turn-on vbg ran to about 3.1 V and then fell to 0.3 V. The pull-up came on at
   full strength while the start-up follower held the sink off, and vbg's rise kicked
   icore and nbias up through the follower, so the leg pulled pbias 0.7 V past its level.
   The pull-up's gate now follows pbias through about 0.26 Mohm of rppd, with its own
   power-down clamp, so the tail and pair are on before the pull-up, and the start-up
   cell no longer touches icore. The overshoot is now 39, 22 and 90 mV at tt, slow and
   fast.

Bias line kicked at every refresh
   The start-up follower's gate was icore. When vbg was clamped at turn-off the follower
   turned fully on and took its channel charge from icore, which dropped 0.6 V, and
   XPcore's drain-gate capacitance carried this onto vp, which feeds the buffer's bias,
   so vref moved about 0.5 mV. The follower is replaced by a switch from dp to vbg that a
   sensor on vbg drives against a weak PMOS load. A smaller term from the leg's drain
   discharging at turn-off remains (vp moves 0.8 mV), and about 0.3 mV of the glitch
   comes from the hold node tracking out the last sample's pedestal.

Narrow hold filter left the first wake high
   A 260 kohm hold filter with its bypass ending, as before, with the boost three clocks
   before the first opening left the first wake at the slow corner 8 mV high with six
   clocks of tracking, because the bypass let go while vbg was at its turn-on overshoot
   and the filter could not take that back in 1.5 us. The filter is now about 130 kohm
   (time constant 0.47 to 0.68 us), and its bypass ends a clock after the boost.

Boost-end kick through the hold filter
   With the bypass on the boost's own control, the buffer's auxiliary pair turning off
   kicked the hold node down by 10.7 mV at the fast corner, and two clocks through a
   130 kohm filter left 1.3 mV of it at the opening, so the first refresh stepped vref by
   1.6 mV against the 0.3 mV row. The bypass now has its own control from the sequencer,
   ending a clock after the boost, so the core takes the kick back through the bypass and
   only the bypass's own 0.4 mV goes through the filter (refresh step 0.21 mV at fast,
   ``signoff sim ... cycle --corner fast``).

Filtered amplifier bias
   5 pF on nbias took pea_bias's share of the held noise at fast from 0.54 to
   0.09 mV, but icore alone charges it, and a booster that stops itself at a level check
   still left nbias 17 us from arrival at the slow corner, where the benches raise en at
   8 us, so the first wake there was 9.9 to 110 mV off. A faster booster moved pea_bias's
   mirror gate through the icore pin and broke the start-up row. vbg also followed the
   slope of the leg current, about 0.7 mV per %/us, so the leg's turn-on kick on the
   filtered node put 0.68 to 0.86 mV on the core at every opening until an 11 fF
   capacitor from onb took its charge back. The filter is not in the circuit (attempt 5 in
   ``runs/hold_noise_redesign.txt``).

Shunt capacitor on the bias's mirror gate
   0.3 pF on pea_bias's vp took the held noise at fast to 0.42 mV. Tied to vdda it held vp
   at vdda through the supply ramp and the bias never started. Tied to vss the bias
   started, but its currents reached 1 % only 5.7 to 7.8 us after the ramp against the
   2.5 us of the start-up row. The capacitor is not in the circuit (attempt 6).

Wake-up at 2.5 MHz with the narrower filter
   With the clock at 2.5 MHz the bypass ends 0.8 us before the first opening, while the
   core is still settling from its turn-on at tt and slow, and the 130 kohm filter left
   the first wake outside 1.2 mV of its final value (``runs/clock_study_3e17f7e.txt``).
   The circuit is unchanged for it, and the datasheet now gives the clock as 1.6 to
   2 MHz.

Turn-on overshoot on the extracted core
   The drawn array puts about 0.35 pF more wiring on c than on a (0.83 against 0.48 pF
   in the extraction), on top of the junctions that the balance capacitor was sized for.
   The turn-on overshoot at the fast corner rose from 89.7 mV on the schematic to 93.7 mV
   (``signoff sim ... cycle --corner fast`` on the first extraction, a working copy
   before 5e20612). The balance capacitor grew from 34 to 40 um a side, which brought it
   back to 89.8 mV, against 91.8 mV with 37 um (the same bench on copies with each size).

Layout
------

Coupling between the a and c tracks
   The first array ran an a track and a c track 0.25 um apart in every column, and the
   extraction gave 0.94 pF between a and c. The c tracks now lie on the units' straps and
   the a tracks 3.6 um away, in the eight columns that hold Q1 units only. The whole core
   now extracts 59 fF between a and c.

Strap jog beside the emitter
   A Q1 unit's Metal2 jog from its strap to the a track ran 0.23 um above the emitter
   pad, and both are wider than 0.195 um over more than 1 um, so M2.e asks 0.24 um. The
   jog was raised by 0.05 um.

Substrate ring across the dummy row
   When the c bus moved, the substrate ring was drawn through the bottom row of dummies
   and DRC reported contact-bar spacing errors (CntB.b2, CntB.h1) in every unit of that
   row. The ring and both buses now lie outside the dummy ring.

Input pair wells and ties
   The well enclosed the ntap1 columns by 0.5 um, where NW.e1 asks 0.62 um inside
   ThickGateOx, and PCell fingers 0.6 um apart left their pSD 0.24 um apart (pSD.b asks
   0.31 um). The well and ThickGateOx are now 0.7 um round the ties, and the fingers 0.7 um
   apart. The four ptap1 pieces of the pair's ring left Metal1 notches at the corners
   (M1.b), so the ring is closed in Metal1.

Balance capacitor's top-plate tab
   The cmim PCell's TopMetal1 overlaps the MIM by only 0.01 um, so a tab joined straight
   onto it failed MIM.e and TM1.b at its inner corners. TopMetal1 is widened to 1 um past
   the MIM along that side before the tab joins it.

Logic
-----

Decoded controls
   In a generic Yosys synthesis of the first sequencer, boost came out of a cone of 12
   flops (the count, the state and the first-wake flag), and every other control out of
   two, so skew at a clock edge could pulse a switch or the core while holding. Each
   control now comes from one flop, set in reset and ANDed with en and por_n, and the logic
   bench traces every control in the synthesised netlist to exactly that flop, en and por_n.

Unconstrained synchroniser input
   The first constraints bounded en, por_n and refresh_req with set_max_delay alone, and
   OpenSTA's check_setup reported the first flop of refresh_req's synchroniser as an
   unconstrained endpoint, because an input with no input delay starts no timed path.
   The three inputs now have a zero input delay on clk, which the max delay overrides, and
   the flow script fails when check_setup reports anything at either corner.

Sequencer current over its budget
   The first routed sequencer, 23 registers on the 2 MHz clock, came out at an estimated
   3.24 uA against its 1.0 uA budget (``flow/flow.py`` at bb1d435). A clock tree of
   sg13g2_buf_1 in place of the flow's sg13g2_buf_4 brought it to 2.99 uA (flow bench at
   f80c004), and the registered controls to 3.20 uA. The registers took 2.39 uA, about
   0.09 uA each from the internal power of their clock pins, drawn whether or not their
   data changes. Three clock gates now keep every flop but the request synchroniser and
   the count's bit 0 off the clock for most of HOLD, and the estimate is 0.861 uA (flow
   bench at 15ace0c).

Clock tree on the free-running clock
   With the gates in, the stock tree matched the gated clocks' latency with four delay
   buffers and a register tree on the free-running clock, 0.44 uA. The tree is now built
   on clk_control alone.

Hold buffer on the count's fastest bit
   Control flops read count bit 0 about 0.5 ns behind it, so the flow added a hold buffer
   that switched on every clock (0.039 uA). The terminal count now reads the upper bits
   only, and ready comes from the step count.

Simulation
----------

No reset edge at time zero
   A logic testbench that drove en and por_n low from time zero left ready unknown until
   the first clock, because the asynchronous reset of the RTL's flops acts on an edge and
   saw none. The logic testbenches now start en and por_n unknown and then drive them low.

Power-down probes on nets the extraction renames
   The probe list was typed out from the schematics, so it named the core's inner nets
   (r1a_5, rb_2 and so on). The extraction merges the resistor strings and names those
   nets by place, so each probe made a new, floating node, and the bench's own test of
   known positives reported 95 undriven nets beyond its two. The list is now built with the
   extraction (``make pex``), from the extracted core's own nets. Magic gives each rppd
   body a net joined to no device, which signoff ties to ground through 1e15 ohm. Those are
   no circuit nodes, and the list leaves them out.

Time step too small on the supply node
   A supply fed through 2 ohm with only device capacitance made a picosecond node, and
   the transient stopped at the first large current step. Every bench supply now has
   100 pF of decoupling behind its source resistance.

Time step too small at logic edges
   The sequencer's outputs entered the shifters with 1 ns ramps, and the run stopped
   at the boost's falling edge. The logic outputs now ramp in 5 ns.

The RTL runs once a process
   Icarus in d_cosim cannot run a second analysis in the same ngspice process, nor a
   second instance. Benches that need several runs replay the sequencer's timing from
   sources (benches/sequence.inc), and every bench that runs the RTL runs one transient.

Time reversal in the RTL
   With a maximum step of 0.5 us, ngspice rejected steps after a clock edge that the RTL
   had already passed, and the run stopped. The RTL benches then kept a 20 ns maximum step.

Run time of the resized core
   With 676 npn units every time step costs several times as much, and the 20 ns maximum
   step alone forced 26000 steps on each 500 us bench. CI at ac0c755 took 53 min. A longer
   maximum step brought the time reversal back, which signoff counts as a failed run: at
   tt, 0.1 us gave two reversals in the cycle bench and 0.25 us five, each just after a
   clock edge that changed the outputs, reaching up to 90 ns behind the RTL's 10 ns tick.
   Fix: a sawtooth source in benches/sequencer.inc puts a breakpoint 16 ns before every
   clock edge, so no rejected step reaches back past one tick, and the RTL benches that
   rows use (cycle, droop, mismatch, powerup, powerdown) take a 0.25 us maximum step.
   clock_stop, whose clock restarts off the breakpoints' phase, and vddd_ramp keep 20 ns.
   The breakpoints start where the RTL can leave reset (12 us, just before en rises, and
   half the vdda ramp in the powerup bench), since each costs about three steps. Single
   runs at tt of the cycle, droop, mismatch (one seed), powerup (1 us ramp) and powerdown
   decks with the breakpoints and the longer step had no reversal. Against the 20 ns runs
   of the CI run at 8b8ac8c, the turn-on overshoot moved by at most 0.5 mV, every other
   voltage figure by at most 3 uV and the average current by 0.01 nA, and the cycle bench
   took 15929 steps against 32646. The benches without the RTL take a 20 ns (startup) and
   50 ns (tc, wakeup) maximum step: tc's held values moved by at most 6 uV and the wake-up
   time by 24 ns (2.882 against 2.859 us). The start-up figure is now the last 1 %
   crossing interpolated between steps, not the last step outside. CI then took 23 min 18
   s (ab4c4a2), with no reversal in any run at any corner.

Run time of the extracted core
   With the drawn core, CI at 5885b6f took 33 min 23 s, over its 30 minutes. A run of the
   cycle bench took 571 to 593 s and one of tc 630 s, against 383 to 406 s and 427 to
   439 s on the schematic core, and core_tc at tt took 123 s against 92 s on the
   schematic, with or without Magic's floating resistor-body nets. XSPICE sets ngspice's
   truncation tolerance trtol to 1 wherever a d_cosim device is present, against
   ngspice's own default of 7, which the benches without the RTL (tc, wakeup, psrr) use.
   Fix: ``set xtrtol=7`` in benches/peahold_benches.toml gives the benches that run the
   RTL the default too. A mismatch seed then takes 1708 steps instead of 3097, a cycle run at fast
   12557 instead of 15424 and a droop run 11079 instead of 12946. The figures moved by
   little: two mismatch seeds by 0.01 mV at most, and at fast the turn-on overshoot from
   89.8 to 90.3 mV, the refresh glitch from 0.365 to 0.381 mV, the refresh step from
   0.023 to 0.024 mV and the droop from 0.018 to 0.019 mV (``signoff sim`` runs on a copy
   of 5885b6f).

Extraction refused for want of its own output
   With the extracted key set, ``signoff extract signoff/pea_core.toml`` stopped because
   build/pex/pea_core.spice did not exist yet, though that file is made from its output.
   The key now reads the variable own_extraction, and the Makefile extracts with
   ``-D own_extraction=``, which takes the key away for that one command.

Saved vectors dropped by reset
   The psrr, startup, tc and wakeup benches gave their save command in the control section
   and then ran reset, which drops it, so every run kept all 1733 vectors: a tc run held
   529 MB, and a wakeup run's waveforms came to 1.45 GB written out. The saves are now
   .save cards, which reset keeps. A tc run at tt then held 40 MB, with the same seven
   held values, and psrr and startup printed the same figures at tt.

Wake-up reference read inside the boost-end kick
   The wakeup bench first read its settled core 10 ns before the reference sample, which
   is 0.49 us after the boost ends, while vbg was still recovering from the kick. The
   refresh, which has no boost, then showed the whole offset as its own error (0.45 mV at
   the slow corner). The settled core is now read 1 us before the reference sample,
   ahead of the boost's end.

Loop bench operating point
   The hold node floats while the switches are open, and the operating point failed.
   1 Gohm to the guard side sets it, far below the loop's frequencies.

Operating point at the fast corner
   The supply-rejection bench took its operating point with the hold node set through
   1 Gohm, and at the fast corner gmin and source stepping both failed, leaving ngspice
   in a slow pseudo-transient. Every transient bench now starts with its supplies at zero
   and ramps them (uic), so the bias and reset start as on the chip, and the rejection is
   measured on a 10 kHz tone in that transient.

Bias detector current in the start-up figure
   At the fast corner the three bias currents together reached 1 % only 2.4 us after the
   supply ramp. ibuf and icore were there after 1.1 us, and iok was late because its
   node, the amplifier's bias detector, sits high until the mirror gates arrive. The
   start-up figure counts ibuf and icore, and the bench prints iok's settling apart.

Time step too small in the cold tc run at the fast corner
   After a 2 fF wire load was added to the start-up cell, the tc bench at ff and bcs
   stopped at -20 C during power-up with the core off, on an npn unit at zero current.
   The same deck ran with any small change of the tolerances, so it was a marginal
   step. The charge tolerance is now 1e-15 C instead of ngspice's 1e-14 C, which is
   tighter, and the run passes.

Probed nets running away
   Under 1 nA a floating net met only ngspice's gmin and ran towards volts. Diode clamps
   in the power-down bench stop it just outside the rails.

Noise bench operating point
   Without node sets the operating point of the tracking state sometimes failed gmin and
   source stepping and fell back to a transient operating point, and with the resized core
   it did not converge at the slow corner at all. The bench sets vbg, the hold node, vref
   and the core and amplifier nodes near their typical values. On the extracted core at
   the slow corner, gmin and source stepping fail again and ngspice falls back to a
   transient operating point, which converges but takes 358 s against 44 s at tt (CI at
   94751e1). This is open.

Per-device noise totals
   ngspice 45's integrated per-device totals are wrong for OSDI devices (0.05 V for one
   core rppd unit against a 1.1 mV total), while its integrated entries for each noise
   source of a device add up to the total. The noise bench's budget sums the sources and
   fails when they miss the total by more than 1 %.

Noise bench with the boost on
   A first run of the first wake's bypassed state with the buffer's boost also on found no
   operating point at tt (a singular matrix at an npn collector, then source stepping
   failed) and ran for ten minutes before it was stopped. The state that the first
   opening sees last has the boost off and only the bypass on, which converges like the
   tracking state.

DC temperature sweep of the resized core
   A DC sweep of the core loop from -20 to 85 C, used to trim R1 on an earlier cut of the
   resize, stalled in gmin stepping at the cold end once the load was degenerated. The
   trim was checked with the tc bench instead, which powers up from zero at each
   temperature (10.4, 28.5 and 4.9 ppm/C at tt, slow and fast).

Wake-up reference at another clock
   The wakeup bench read its settled reference at a fixed 46.49 us, just before the boost
   ends at 2 MHz. With the replay moved to 1.6 MHz the boost ends at 46.13 us, so the
   reference was read inside the boost-end kick and every first wake showed 0.08 mV of
   false error at the slow corner. The reference is now read three clocks of tclk before
   its opening, which is the same 46.49 us at 2 MHz.

Waveform file names in the control language
   ``wrdata wake-$start-$tracking.txt`` stopped the wakeup bench, because ngspice reads a
   hyphen and a dot as part of a variable's name. The names are now built with braces,
   ``wake_{$start}_{$cycles}.txt``.

Hold node read at the last time point
   The power-down bench's first reading of the hold node, a measure at the run's last
   time point, failed in ngspice as out of interval, and a failed measure that other
   lines use voids the run. The hold node is now read 1 us before the end.

Model
-----

Diode law with a constant emission coefficient
   A first fit of IS, NF, EA and XTI to one npn13G2 unit's current at five temperatures
   left 2 % of the current unexplained, and the model's vbg came out 0.68 mV above the
   core loop's at tt. The kit gives NF a temperature coefficient (tnf), and a
   diode-connected unit's base current adds its own law. The fit now carries
   n(T) = NF (1 + TNF (T - T0)), leaves 0.14 %, and the model meets the transistors
   within 0.05 mV at every corner.

Starved root of the core equations
   With a positive amplifier offset the core's equations also have a root at starved
   currents, where Q2's current is only the offset over R1b, and a root search bracketed
   from near zero found no sign change for a 0.1 mV offset step. The search now starts
   at the first decade of current above that root.

Layout slip refused by the extraction
   The first circuit fault for the model strapped one R2 unit in the layout alone, and
   ``make pex`` stopped because signoff's extraction found the layout no longer matching
   its schematic (R2 of 68.6 um against 78.4 um). A slip in the layout alone therefore
   never reaches a bench. The fault now shorts the same unit in the generator as well, so
   LVS passes and the extracted core carries the slip.
