Peahold datasheet
=================

Peahold is a sampled bandgap reference on IHP SG13G2 for always-on circuits that need a
reference of about 1.16 V but cannot afford a bandgap running all the time. A bandgap
core wakes for a few microseconds, its output is tracked onto a MIM hold capacitor and
sampled, and the core is switched off again. An always-on low-power buffer drives the held
value onto ``vref`` until the next refresh, 1000 clock cycles (500 us at 2 MHz) later or
at once on a request. The core runs about 1 % of the time, so the average current is set
by the load, the buffer, the always-on bias and the sequencer.

The IP contains the core (an npn array with N = 8 built from 64 and 512 diode-connected
npn13G2 units, rppd strings and the amplifier's input pair, drawn in
``layout/pea_core.py``), a two-stage amplifier with its start-up cell, the sample-and-hold
path with its guard switch, the output buffer, an always-on bias with a power-on reset,
level shifters, and a synthesisable sequencer on the 1.2 V supply.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdda
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - logic supply
   * - vss
     - supply
     - 0 V
     - ground
   * - clk
     - input
     - vddd
     - 2 MHz clock, which must run while en is high
   * - en
     - input
     - vddd
     - enable, asynchronous; low powers down everything but the bias and the reset
   * - refresh_req
     - input
     - vddd
     - asynchronous; a rising edge starts a refresh at once
   * - vref
     - output
     - about 1.16 V
     - held reference, for 1 Mohm in parallel with 5 pF
   * - ready
     - output
     - vddd
     - high once vref has settled after the first sample

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - vdda
     - 3.0 to 3.6 V, ramped in 1 us to 1 ms
   * - vddd
     - 1.08 to 1.32 V
   * - Junction temperature
     - -20 to 85 C
   * - clk
     - 2 MHz nominal, 1.6 to 2 MHz (see the usage notes)
   * - Load on vref
     - 1 Mohm in parallel with 5 pF

Characteristics
---------------

Every figure below comes from ``signoff run signoff/peahold.toml`` at commit cf89e24, run
by ``.ci/run`` on a clean clone, at tt (tt, 3.3 V, 27 C), slow (ss, wcs passives and npn,
3.0 V, -20 C) and fast (ff, bcs passives and npn, 3.6 V, 85 C), with vddd at 1.2, 1.08
and 1.32 V. The source column says what was simulated. "Extracted core" means that the
bench ran the drawn core's extraction (``build/pex/pea_core.spice``) with every other
block as its schematic, junction areas and estimated wire loads included. The buffer's
stability runs the buffer alone, so it is marked schematic. "Model" is the Python model
with its parameters fitted to block runs at the same corner in the same bench, and
"routed sequencer" is the kit's OpenROAD flow on the RTL. The current at slow and fast
is printed by the same bench but judged at tt only, as the specification gives it.

.. list-table::
   :header-rows: 1
   :widths: 30 18 13 10 10 10 12 8

   * - Parameter
     - Conditions
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Bench
   * - Held output after the first, the timed and the requested sample
     -
     - 1.05 to 1.30 V
     - 1.161 V
     - 1.165 V
     - 1.156 V
     - extracted core
     - cycle
   * - Temperature coefficient, box method
     - -20 to 85 C
     - at most 60 ppm/C
     - 10.7
     - 33.0
     - 5.4
     - extracted core
     - tc
   * - Mismatch sigma of the output
     - 27 C, 30 fixed seeds
     - at most 10 mV
     - 4.01 mV
     -
     -
     - extracted core
     - mismatch
   * - Wake-up, en to vref within 1.2 mV of its final value
     - hold capacitor empty or at 1.3 V, en on either side of a clock edge
     - at most 5 us
     - 2.97 us
     - 3.90 us
     - 3.57 us
     - extracted core
     - wakeup
   * - Droop of the held output over one 500 us period
     - 85 C
     - at most 2 mV
     - 0.012 mV
     - 0.018 mV
     - 0.023 mV
     - extracted core
     - droop
   * - Supply rejection while holding
     - 10 kHz on vdda
     - at least 40 dB
     - 55.4 dB
     - 55.2 dB
     - 55.5 dB
     - extracted core
     - psrr
   * - Average supply current, 1 Mohm load included
     - 500 us period, vdda and vddd
     - at most 6 uA
     - 3.52 uA
     - (2.84 uA)
     - (4.52 uA)
     - extracted core
     - cycle
   * - Model against transistors on the held reference
     - same corner
     - at most 2 mV
     - 0.045 mV
     - 0.028 mV
     - 0.016 mV
     - model and extracted core
     - model
   * - Core loop phase margin, with and without the hold capacitor
     -
     - at least 45 deg
     - 56.6 deg
     - 59.9 deg
     - 52.9 deg
     - extracted core
     - loop
   * - Buffer phase margin into 1 Mohm and 5 pF, each bias mode
     -
     - at least 45 deg
     - 65.1 deg
     - 68.6 deg
     - 59.4 deg
     - schematic
     - loop
   * - Start-up of each self-biased block to within 1 %
     - from its enable or supply ramp
     - at most 2.5 us
     - 1.20 us
     - 1.60 us
     - 1.19 us
     - extracted core
     - startup
   * - Core error at every switch opening
     - first wakes and a refresh
     - at most 0.1 mV
     - 0.003 mV
     - 0.007 mV
     - 0.009 mV
     - extracted core
     - wakeup
   * - First sample after a vdda ramp with en high
     - 1 us ramp
     - at most 1.2 mV
     - 0.089 mV
     - 0.196 mV
     - 0.223 mV
     - extracted core
     - powerup
   * - First sample after a vdda ramp with en high
     - 1 ms ramp
     - at most 1.2 mV
     - 0.464 mV
     - 0.766 mV
     - 0.557 mV
     - extracted core
     - powerup
   * - Nets not driven in power-down, hold node excepted
     - 1 nA of both signs against 30 Mohm
     - 0
     - 0
     - 0
     - 0
     - extracted core
     - powerdown
   * - vbg above its settled value after each core turn-on
     - first wake and both refreshes
     - at most 100 mV
     - 40.6 mV
     - 23.3 mV
     - 90.3 mV
     - extracted core
     - cycle
   * - vref outside its levels across a refresh
     - timed and requested
     - at most 0.5 mV
     - 0.290 mV
     - 0.303 mV
     - 0.311 mV
     - extracted core
     - cycle
   * - Net step of vref across a refresh
     - timed and requested
     - at most 0.3 mV
     - 0.262 mV
     - 0.178 mV
     - 0.207 mV
     - extracted core
     - cycle
   * - Noise on the hold node before an opening, estimate
     - 10 Hz to 1 GHz, from .noise
     - at most 0.4 mV
     - 0.53 mV, missed
     - 0.44 mV, missed
     - 0.65 mV, missed
     - extracted core
     - noise
   * - Box TC of the model's held reference
     - 1 C steps, -20 to 85 C
     - at most 60 ppm/C
     - 10.5
     - 28.4
     - 5.5
     - model
     - model
   * - Failed checks of the sequencer's testbench and reset test
     - RTL
     - 0
     - 0
     -
     -
     - RTL
     - logic
   * - Worst setup or hold slack of the routed sequencer
     - slow and fast Liberty, 5 % derate
     - at least 0 ns
     - 0.125 ns
     -
     -
     - routed sequencer
     - flow
   * - Routing and antenna violations of the routed sequencer
     -
     - 0
     - 0
     -
     -
     - routed sequencer
     - flow
   * - Sequencer current at 2 MHz, estimate
     - typical Liberty
     - at most 1.0 uA
     - 0.870 uA
     -
     -
     - routed sequencer
     - flow
   * - Stretch: box TC at tt
     -
     - at most 30 ppm/C
     - 10.7
     -
     -
     - extracted core
     - tc
   * - Stretch: mismatch sigma
     -
     - at most 5 mV
     - 4.01 mV
     -
     -
     - extracted core
     - mismatch

The noise row is the project's own and stands unmet on ``signoff/pending``. Each opening
freezes the core's noise behind the hold filter, about 0.5 mV rms at tt, and a refresh
keeps part of the old value because its two clocks are short against the filter, so vref
steps by about 0.62 mV rms from one refresh to the next at tt (0.45 and 0.85 mV at slow
and fast), against 1.15 mV before the filter's redesign (the model's 1000-period run
below). The attempts, each with its budget of every device's share, are recorded in
``runs/hold_noise_redesign.txt`` and ``runs/hold_noise_attempts.txt``. The core's own
row, the box TC of the core loop alone on the extracted core, gave 10.4, 28.4 and 5.4 ppm/C in
``signoff run signoff/pea_core.toml`` of the same CI run, with DRC and LVS clean.

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - Part
     - Current at tt, 2 MHz
     - Source
   * - Analog circuit, vdda and vddd, 1 Mohm load included, averaged over one 500 us period
     - 3.52 uA
     - transistors, extracted core (cycle bench)
   * - Sequencer, routed, at 2 MHz
     - 0.87 uA
     - estimate from the flow's power report (flow bench)
   * - Total
     - 4.39 uA
     - sum of the two, against the plan's budget of 4.5 uA

The analog figure is judged at tt, as the specification gives it. The same bench prints
2.84 uA at slow and 4.52 uA at fast. The sequencer runs as RTL in the
transistor benches and draws nothing there, so its share is the flow's estimate, with the
activity of a gate-level run over one period. Of the analog current, about 1.16 uA is the
load itself.

Timing
------

The sequencer runs on the rising edge of clk. en and por_n (the internal power-on reset)
reset it asynchronously, and a two-flop synchroniser releases the reset on the second
rising edge after en rises. The first wake does not wait for that release: the core, the
switches, the guard, the boost and the hold filter's bypass turn on with en, so the hold
capacitor tracks the core from the start. The sample is taken when the switches open (samp falls), five clocks
after the release, which is 3.0 to 3.5 us after en at 2 MHz depending on en's phase
against the clock. The boost ends three clocks before the opening and the hold filter's
bypass two clocks before it, the guard closes half a clock after the opening and the core
turns off one clock after it. ready rises three clocks after
the first opening, once vref has settled, and stays high until en falls.

First wake, with en just before rising edge 0 (each column is a quarter clock):

.. code-block:: text

   clk         ---\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__
   en          ______/-----------------------------------------------------------------
   core_on     ______/-----------------------------------------\_______________________
   gopen       ______/--------------------------------------\__________________________
   samp        ______/-----------------------------------\_____________________________
   boost       ______/-----------------\_______________________________________________
   bypass      ______/-----------------------\_________________________________________
   ready       ____________________________________________________________/-----------
               -1    0     1     2     3     4     5     6     7     8     9     10

Edge 1 releases the reset, and the opening is on edge 6.

A refresh turns the core on seven clocks before its opening and leaves the hold capacitor
off the core for the first four and a half of them, so the held value is never disturbed
while the core starts. The guard opens half a clock before the switches close, the
switches close for the last two clocks, and after the opening the guard closes half a
clock later and the core one clock later. The timed refresh turns the core on 993 clocks
after the previous opening, so openings are exactly 1000 clocks (500 us at 2 MHz) apart.
A rising edge on refresh_req, first sampled high on rising edge k while holding, turns the
core on at edge k + 2, and the timed count starts again from that refresh's opening. A
request that arrives during the first wake or during a refresh, up to its opening, is
absorbed by it.

Refresh, with the core turned on at rising edge 0:

.. code-block:: text

   clk         ---\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__
   core_on     ______/-----------------------------------------------\_________________
   gopen       _________________________________/-----------------\____________________
   samp        ____________________________________/-----------\_______________________
   boost       ________________________________________________________________________
   bypass      ________________________________________________________________________
               -1    0     1     2     3     4     5     6     7     8     9     10

en low or por_n low drops every control, bufen and ready at once, without waiting for a
clock.

Usage notes
-----------

The clock must run while en is high. The sequencer counts every settle time and the
refresh period in clocks, and it has no time base of its own, so a clock stopped in HOLD
leaves ready high while the held value droops without bound, and a clock stopped in a wake
leaves the core on (about 60 uA) until it returns. Stop the clock only after en has
fallen. The clock_stop bench stops it in WAKE and in HOLD and shows the circuit recover
when it returns.

Every row is judged with a 2 MHz clock. The wake-up time and the core's settling at the
opening are the rows that the clock sets, because the first wake tracks for six or seven
clocks, its hold filter's bypass ends two clocks before the opening, and a refresh turns
the core on seven clocks before its opening. The wakeup bench was run with its replay
moved to 1.6 and 2.5 MHz at every corner (``runs/clock_study_3e17f7e.txt``):

.. list-table::
   :header-rows: 1

   * - Clock
     - Wake-up, tt / slow / fast
     - Core error at the opening, tt / slow / fast
   * - 1.6 MHz
     - 3.46 / 2.79 / 4.13 us
     - 0.003 / 0.001 / 0.006 mV
   * - 2 MHz (the signed-off rows)
     - 2.97 / 3.90 / 3.57 us
     - 0.003 / 0.007 / 0.009 mV
   * - 2.5 MHz
     - not within 1.2 mV / not within 1.2 mV / 3.19 us
     - 0.079 / 0.060 / 0.046 mV
   * - limit
     - 5 us
     - 0.1 mV

So the clock may lie between 1.6 and 2 MHz. At 2.5 MHz the bypass lets go only 0.8 us
before the opening, while the core is still settling from its turn-on at tt and slow,
and the 130 kohm filter cannot bring the hold node within 1.2 mV in that time; an
earlier circuit with a 52 kohm filter ran to 2.5 MHz (``runs/clock_study_bd93629.txt``).
Below 1.6 MHz the boost ends later, and the wake-up time grows with it (4.13 us at the
fast corner at 1.6 MHz).
The whole-circuit benches (cycle, droop, power-up and power-down) were run at 2 MHz only.
The refresh period is 1000 clocks, so a slower clock lengthens it and the droop over it
grows in proportion (the droop row allows 2 mV over 500 us, and the droop bench shows
0.024 mV at the worst corner). The sequencer's own current grows in proportion to
the clock.

ready rises three clocks after the first sample, once vref is within the wake-up row's
1.2 mV of its final value, and stays high until en or the power-on reset falls. It does
not fall during refreshes, because a refresh never moves vref by more than the refresh
glitch row allows (0.5 mV). A request on refresh_req starts a refresh at once, within
two to three clocks, and a new sample is held from its opening (3.5 us after the core
turns on at 2 MHz). A request during a refresh is absorbed by it.

In power-down (en low) the core, amplifier, buffer and switches are off, vref is pulled
to vss, and every node but the hold capacitor is driven. The hold capacitor is left
floating behind the open switches, with the guard tying the node between them to vref,
so it does not keep its last sample. At the fast corner it fell from 1.156 V to 0.60 V
within 1 us of en falling and then slowly, to 0.50 V at 20 us and 0.388 V at 688 us (a
run of the powerdown bench's deck at the fast corner at a5d2f63 with the hold node
written out). The cause of the fast first step was not traced. At 617 us the powerdown
bench of the CI run at cf89e24 read 0.560 V at tt, 0.669 V at slow and 0.392 V at fast,
with its 1 nA probes on the nets around the hold node. The next first wake does not rely
on it, because the hold capacitor tracks the core from en, and the wake-up row is met
from an empty and from a stale 1.3 V hold capacitor.

The model
---------

The Python model (``model/``, described in ``doc/model.rst``) solves the core's own
equations with every parameter taken from short block runs at the corner: a diode fit of
one npn13G2 unit (IS with its temperature law and the emission coefficient), the unit
counts and resistor strings read from the simulated netlist, the amplifier's offset and
gain to vbg, the buffer's offset, the hold node's leakage and capacitance, and .noise of
the core loop and the buffer. It agrees with a transistor run of the whole circuit in the
same bench to within 0.045 mV (row model_agreement), and carries what the transistor
benches cannot. The figures come from the model bench of the same CI run at cf89e24.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Held reference, model
     - 1.16026 V
     - 1.16443 V
     - 1.15554 V
   * - Box TC in 1 C steps, -20 to 85 C
     - 10.5 ppm/C
     - 28.4 ppm/C
     - 5.5 ppm/C
   * - Hold capacitance and kT/C
     - 4.29 pF, 31 uV
     - 4.69 pF, 27 uV
     - 3.89 pF, 36 uV
   * - Droop from the hold node's leakage over 500 us at 85 C
     - 0.0005 mV
     - below 0.0001 mV
     - 0.0015 mV
   * - Noise frozen at each opening, estimate
     - 0.48 mV
     - 0.36 mV
     - 0.64 mV
   * - Buffer noise at vref, estimate
     - 0.18 mV
     - 0.14 mV
     - 0.21 mV
   * - Step of vref from one refresh to the next over 1000 periods, rms and largest
     - 0.62 / 2.45 mV
     - 0.45 / 1.77 mV
     - 0.85 / 3.34 mV
   * - The same before the hold filter's redesign (52 kohm, CI at 2c79145)
     - 1.15 / 4.54 mV
     - 0.86 / 3.41 mV
     - 1.51 / 5.96 mV
   * - Mismatch sigma of the level
     - 4.35 mV
     - 3.89 mV
     - 4.97 mV
   * - Box TC over 10,000 parts with mismatch, mean / standard deviation / 99th percentile
     - 13.3 / 7.2 / 35.1 ppm/C
     - 28.6 / 10.3 / 53.3 ppm/C
     - 10.5 / 5.4 / 28.2 ppm/C
   * - Yield against 60 ppm/C
     - 100 %
     - 99.89 %
     - 100 %
   * - Yield of the level against 1.05 to 1.30 V, and of the 10 mV sigma row
     - 100 %, 100 %
     - 100 %, 100 %
     - 100 %, 100 %

The leakage droop is far below the droop bench's 0.006 to 0.024 mV, so most of what the
droop bench shows is not leakage. The noise figures are estimates from .noise of a
stationary state, because ngspice has no periodic noise analysis. The mismatch draws
take the kit's figures for the npn array, the resistor strings, the amplifier and the
buffer. The model's level sigma is above the mismatch row's 4.01 mV, and its TC spread
a little wider than the 30-seed tc run at tt (4.2 to 27.9 ppm/C, mean 10.1, in
``runs/tc_30_seeds_31be0b4.csv``), so the yields err on the safe side. The slow corner,
whose nominal TC is the highest, is where parts come nearest the 60 ppm/C limit.

The sequencer
-------------

The sequencer is synthesisable SystemVerilog on vddd (``rtl/peahold_seq.sv``), placed
and routed by the kit's stock OpenROAD flow (``flow/flow.py``). Every control leaves one
flop, set in reset and ANDed with en and the power-on reset, so no decoding glitch reaches
a switch or the core, and power-down clears every control at once. Three clock gates keep
every flop but the request synchroniser and the count's lowest bit off the clock for most
of HOLD. The figures come from the flow bench of the CI run at cf89e24.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells and area
     - 173 cells (28 flops, 3 clock gates), 2723 um2
   * - Setup slack, slow (1.08 V, 125 C) and fast (1.32 V, -40 C), 5 % derate
     - 18.643 ns and 19.440 ns
   * - Hold slack, slow and fast, 5 % derate
     - 0.297 ns and 0.125 ns
   * - Routing and antenna violations
     - 0
   * - Current at 2 MHz, estimate (clock tree, flops, logic, leakage)
     - 0.870 uA (0.171, 0.622, 0.050, 0.027 uA)

The current is an estimate from OpenSTA's power report at the typical Liberty corner
(1.2 V, 25 C) with the routed parasitics and the activity of a gate-level run over one
1000-clock period with no request. The flow's own DRC and LVS of the routed block were
not run.

Plots
-----

The held reference over temperature, from the model's 1 C sweep at each corner, with the
transistor runs of the core loop at -20, 27 and 85 C on it (model bench at cf89e24):

.. image:: model_vref_temperature.png

The first wake at tt, from an empty and from a stale 1.3 V hold capacitor, with en just
before a clock edge (wakeup bench at cf89e24). The boost ends at 1.5 us, the hold filter's
bypass at 2.0 us, and the sample is taken at 3.0 us:

.. image:: wakeup.png

The mismatch of the held output over the 30 seeds of the mismatch row at tt (mismatch
bench at cf89e24):

.. image:: mismatch.png

The model's spread of the level and of the box TC over 10,000 parts at tt, with the
30-seed tc run on it:

.. image:: model_mismatch.png

The held value over 1000 refresh periods at tt, each opening keeping 16 % of the old
value and taking the rest from the core with the tracking state's noise, with droop
between the openings (``make model`` at 3e17f7e, the same figures as the CI run at cf89e24):

.. image:: model_refreshes.png

The supply rejection while holding: a 20 mV peak-to-peak tone at 10 kHz on vdda and what
reaches vref (psrr bench at tt, cf89e24):

.. image:: psrr.png

Layout
------

The core (the npn array, the resistor strings, the balance capacitor and the amplifier's
input pair) is drawn by ``layout/pea_core.py`` in 535 by 215 um. The npn array is 24 by 24
units in 3 by 3 tiles, Q1 at each tile's centre with Q2 around it and a ring of dummies.
R1a and R1b are interleaved, and the input pair is drawn A B B A over B A A B with dummy
fingers. The other blocks are schematics and are not drawn yet.

.. image:: pea_core_layout.png
