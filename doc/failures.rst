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

Simulation
----------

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
   had already passed, and the run stopped. The RTL benches keep a 20 ns maximum step.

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
