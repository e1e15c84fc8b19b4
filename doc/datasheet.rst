Peahold datasheet
=================

Peahold is a sampled bandgap reference on IHP SG13G2 for always-on circuits that need a
reference of about 1.16 V but cannot afford a bandgap running all the time. A bandgap
core wakes for a few microseconds, its output is tracked onto a MIM hold capacitor and
sampled, and the core is switched off again. An always-on low-power buffer drives the held
value onto ``vref`` until the next refresh, 1000 to 8000 clock cycles later (500 us to
4 ms at 2 MHz, as ``period[1:0]`` sets it) or at once on a request. The core runs about
1 % of the time at 500 us, so the average current is set by the load, the buffer, the
always-on bias and the sequencer.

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
   * - period[1:0]
     - input
     - vddd
     - asynchronous; refresh period of 1000 x 2^period clocks (500 us to 4 ms at 2 MHz),
       taken at the next opening. Tie low for 500 us.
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
   * - Supply order
     - One supply within its range before the other starts to ramp. If both ramp together,
       the power-on reset can release the sequencer while vdda is far below its range, and
       the first sample is then wrong with ready high.

Characteristics
---------------

Every figure below comes from ``signoff run signoff/peahold.toml`` at commit 4a23fee, run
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
     - 1 us ramp, vddd up
     - at most 1.2 mV
     - 0.089 mV
     - 0.196 mV
     - 0.223 mV
     - extracted core
     - powerup
   * - First sample after a vdda ramp with en high
     - 1 ms ramp, vddd up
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
     - timed and requested, en just after a clock edge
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
   * - The model's droop from the hold node's leakage, 4 ms setting
     - 85 C
     - at most 2 mV
     - 0.0042 mV
     - 0.0002 mV
     - 0.0118 mV
     - model
     - model
   * - The model's first refresh step after a hold of 4 ms
     - en just after a clock edge
     - at most 0.3 mV
     - 0.262 mV
     - 0.176 mV
     - 0.216 mV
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
     - typical Liberty, period 00
     - at most 1.0 uA
     - 0.868 uA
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

With en just before a clock edge, the first refresh's step at the slow corner fails the
row "Net step of vref across a refresh".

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
     - 0.868 uA
     - estimate from the flow's power report (flow bench)
   * - Total
     - 4.39 uA
     - sum of the two, against the plan's budget of 4.5 uA

The analog figure is judged at tt, as the specification gives it. The same bench prints
2.84 uA at slow and 4.52 uA at fast. The sequencer runs as RTL in the
transistor benches and draws nothing there, so its share is the flow's estimate, with the
activity of a gate-level run over one period. Of the analog current, about 1.16 uA is the
load itself. The figures above are for the 500 us period, and the next section gives
every setting.

Refresh period
--------------

``period[1:0]`` sets the time from one sample to the next to 1000 x 2^period clocks.
Only the HOLD count changes with it, so the first wake and every refresh look exactly as
they do at 500 us. The current falls with the period because the core's charge per
refresh is spread over a longer time, and what the hold node loses to leakage grows with
it. Every signed-off row runs at period 00. The longer settings are judged by the model,
which takes the hold state's current, a refresh's charge above it (482 pC at tt, 347 pC at
slow, 681 pC at fast) and the hold node's leakage from transistor runs at each corner.
The table gives tt for the current and the worst corner for the rest, from the model,
flow and transistor benches of the CI run at 4a23fee.

.. list-table::
   :header-rows: 1
   :widths: 8 8 20 14 10 16 14 10

   * - period[1:0]
     - Period
     - Analog current, tt
     - Sequencer, tt
     - Total, tt
     - Droop at 85 C
     - First refresh step, en just after a clock edge
     - Held-noise step, rms
   * - 00
     - 500 us
     - 3.52 uA, transistors (model 3.52)
     - 0.868 uA, flow estimate
     - 4.39 uA
     - 0.023 mV, transistors at fast (model's leakage 0.0015 mV)
     - 0.262 mV, transistors at tt (model 0.261)
     - 0.85 mV, model at fast
   * - 01
     - 1 ms
     - 3.04 uA, model (transistors 3.04)
     - 0.837 uA, flow estimate
     - 3.87 uA
     - 0.0030 mV, model at fast
     - 0.261 mV, model at tt
     - 0.85 mV, model at fast
   * - 10
     - 2 ms
     - 2.80 uA, model
     - 0.820 uA, flow estimate
     - 3.62 uA
     - 0.0059 mV, model at fast
     - 0.261 mV, model at tt
     - 0.85 mV, model at fast
   * - 11
     - 4 ms
     - 2.67 uA, model
     - 0.813 uA, flow estimate
     - 3.49 uA
     - 0.0118 mV, model at fast
     - 0.262 mV, model at tt
     - 0.85 mV, model at fast

The model's current is 2.84, 2.49, 2.32 and 2.23 uA at slow and 4.52, 3.84, 3.50 and
3.33 uA at fast for the four settings. At 500 us it meets the cycle bench to within
0.01 uA at every corner, and one run of the cycle bench at 1 ms, outside CI
(``make cycle-1ms`` at 2084ed7, ``runs/cycle_1ms_2084ed7.txt``), gave 3.04 uA at tt
against the model's 3.04 uA.

The transistor droop bench reads 0.023 mV over 500 us at fast, far more than the model's
leakage droop, so most of it is not leakage (the clock_stop bench at tt, ``signoff sim``
at 3c8463b, read the held value the same to within 1 uV over 100 us of hold with the
clock stopped). Scaled with the period it would still be only 0.19 mV at 4 ms. The first refresh's step barely moves with the period,
because it is mostly the first wake's sample error, which depends on where en falls in
the clock. Later refreshes step by the droop alone. The held-noise step is the noise that
each opening freezes, from one refresh to the next over the model's 1000 periods, and
the period does not change it.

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
clock later and the core one clock later. The timed refresh turns the core on
1000 x 2^period - 7 clocks after the previous opening (993 clocks with period tied low),
so openings are exactly 1000 x 2^period clocks apart (500 us to 4 ms at 2 MHz).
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

period[1:0] has no clock relation. Each bit passes its own two-flop synchroniser, and a
word is taken once it has read the same on two clocks, so bits that resolve on different
clocks never pass a setting between the old one and the new. The opening of every sample
(samp falling) loads the taken word for the HOLD that follows, so a new setting first
changes the time to the next refresh, never a wake, a track or the core's settle count.
The synchroniser runs on the gated control clock, which passes every edge from a
refresh's turn-on to its opening but, in HOLD, only the first eight clocks and the last
one. A setting on the pins by the fourth rising edge before an opening is loaded there,
so a change during HOLD's gated stretch is seen at the refresh's turn-on and loaded seven
clocks later at its opening. One that arrives later than that is loaded at the opening
after. Bits that change a clock apart near an opening load the old setting or the new
one there. On the first wake, a setting on the pins when en rises is loaded at the first
opening. A request still starts a refresh at once, and its opening loads the setting too.

A change from period 00 to 01 during HOLD (not to scale):

.. code-block:: text

   samp        _/-\____________________ ... _______/-\___________ ... ____________/-\_____
   period      ==00=======X==01=========================================================
   loaded      ==00=================================|==01===============================
               opening n                         opening n+1                   opening n+2
               |<------- 1000 clocks ------------->|<--------- 2000 clocks ---------->|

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
The refresh period is counted in clocks, so a slower clock lengthens it and the droop over
it grows in proportion (the droop row allows 2 mV over 500 us, and the droop bench shows
0.023 mV at the worst corner). The sequencer's own current grows in proportion to
the clock.

Choose the refresh period from the current that the system can spend. The longest
setting (11, 4 ms) saves about 0.9 uA at tt against the specification's 500 us, most of
it the core's charge per refresh, and the droop from the hold node's leakage stays far
below a millivolt at every setting. What the longer period costs is the time that vref
takes to follow a change of the core's value. A refresh comes only once a period, so a
move of the core's value with temperature or supply reaches vref only at the next
refresh, up to 4 ms later, or at once after a request on refresh_req. Each refresh also
moves vref by the noise that its opening freezes (0.62 mV rms at tt), whatever the
period, so a longer period means fewer of those steps a second. Tie period[1:0] low to
get the specification's 500 us. A setting may be changed at any time with en high, and
the new one takes effect from the next opening as described under Timing.

ready rises three clocks after the first sample, once vref is within the wake-up row's
1.2 mV of its final value, and stays high until en or the power-on reset falls. It does
not fall during refreshes. The first refresh after a wake can move vref by more than the
glitch row's 0.5 mV, at the slow corner with en just before a clock edge, because the
first sample may lie up to the wake-up row's 1.2 mV from the final value. A request on
refresh_req starts a refresh at once, within two to three clocks, and a new sample is
held from its opening (3.5 us after the core turns on at 2 MHz). A request during a
refresh is absorbed by it.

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
benches cannot. The figures come from the model bench of the same CI run at 4a23fee.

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
whose nominal TC is the highest, is where parts come nearest the 60 ppm/C limit among
the locked corners.

The passives and the npn need not follow the transistors' corner, and the widest TC
comes at ss transistors with bcs resistors and capacitors and a wcs npn (3.0 V). The
model was run there once outside CI (``make model-crossing`` at 0978b1b), and the tc
bench with 8 fixed seeds beside it (``runs/tc_crossing_8_seeds_6718b25.csv``, the command
of ``make tc-crossing`` at 6718b25):

.. list-table::
   :header-rows: 1

   * - Corner
     - Box TC, nominal
     - Model over 10,000 parts, mean / standard deviation / 99th percentile
     - Model's yield against 60 ppm/C
     - tc bench, 8 seeds
   * - tt
     - 10.5 ppm/C
     - 13.3 / 7.2 / 35.1 ppm/C
     - 100 %
     - (30 seeds: 4.2 to 27.9 ppm/C, mean 10.1)
   * - slow
     - 28.4 ppm/C
     - 28.6 / 10.3 / 53.3 ppm/C
     - 99.89 %
     -
   * - fast
     - 5.5 ppm/C
     - 10.5 / 5.4 / 28.2 ppm/C
     - 100 %
     -
   * - ss, bcs passives, wcs npn
     - 46.0 ppm/C
     - 46.0 / 10.5 / 70.6 ppm/C
     - 90.96 %
     - 38.5 to 59.5 ppm/C, mean 48.2, standard deviation 7.3

At that crossing about one part in eleven would miss 60 ppm/C. The 8 seeds lie inside the
model's spread (their mean is within its 95 % range for 8 parts, 38.7 to 53.3 ppm/C, and
their standard deviation within 5.2 to 15.9 ppm/C), so the model does not understate
it. The crossing's nominal TC is the cause, and centring the core for the worst corner
rather than for tt is the fix, at the core's next redraw.

The sequencer
-------------

The sequencer is synthesisable SystemVerilog on vddd (``rtl/peahold_seq.sv``), placed
and routed by the kit's stock OpenROAD flow (``flow/flow.py``). Every control leaves one
flop, set in reset and ANDed with en and the power-on reset, so no decoding glitch reaches
a switch or the core, and power-down clears every control at once. Four clock gates keep
every flop but the request synchroniser and the count's lowest bit off the clock for most
of HOLD. The HOLD count has 13 bits, enough for the 4 ms setting's 7992 clocks. The
figures come from the flow bench of the CI run at 4a23fee.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells and area
     - 226 cells (41 flops, 4 clock gates), 3738 um2
   * - Setup slack, slow (1.08 V, 125 C) and fast (1.32 V, -40 C), 5 % derate
     - 18.533 ns and 19.395 ns
   * - Hold slack, slow and fast, 5 % derate
     - 0.298 ns and 0.125 ns
   * - Routing and antenna violations
     - 0
   * - Current at 2 MHz, period 00, estimate (clock tree, flops, logic, leakage)
     - 0.868 uA (0.177, 0.601, 0.054, 0.036 uA)
   * - Current at 2 MHz, periods 01, 10 and 11, estimate
     - 0.837, 0.820 and 0.813 uA

The current is an estimate from OpenSTA's power report at the typical Liberty corner
(1.2 V, 25 C) with the routed parasitics and the activity of a gate-level run over one
period of each setting with no request. The flow's own DRC and LVS of the routed block were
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

The model's average current (analog part) and leakage droop at 85 C against the refresh
period at each corner (``signoff sim signoff/peahold.toml model`` at 0b9e29e, the same
figures as the CI run at 4a23fee):

.. image:: model_periods.png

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
