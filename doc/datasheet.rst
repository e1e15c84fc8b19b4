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
     - 2 MHz nominal, 1.6 to 2.5 MHz (see the usage notes)
   * - Load on vref
     - 1 Mohm in parallel with 5 pF

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - Part
     - Current at tt, 2 MHz
     - Source
   * - Analog circuit, vdda and vddd, 1 Mohm load included, averaged over one 500 us period
     - @@I_AVG@@
     - transistors, extracted core (cycle bench)
   * - Sequencer, routed, at 2 MHz
     - @@I_SEQ@@
     - estimate from the flow's power report (flow bench)
   * - Total
     - @@I_TOTAL@@
     - sum of the two, against the plan's budget of 4.5 uA

The analog figure is judged at tt, as the specification gives it. The same bench prints
@@I_AVG_SLOW@@ at slow and @@I_AVG_FAST@@ at fast. The sequencer runs as RTL in the
transistor benches and draws nothing there, so its share is the flow's estimate, with the
activity of a gate-level run over one period. Of the analog current, about 1.16 uA is the
load itself.

Timing
------

The sequencer runs on the rising edge of clk. en and por_n (the internal power-on reset)
reset it asynchronously, and a two-flop synchroniser releases the reset on the second
rising edge after en rises. The first wake does not wait for that release: the core, the
switches, the guard and the boost turn on with en, so the hold capacitor tracks the core
from the start. The sample is taken when the switches open (samp falls), five clocks
after the release, which is 3.0 to 3.5 us after en at 2 MHz depending on en's phase
against the clock. The boost ends three clocks before the opening, the guard closes half a
clock after it and the core turns off one clock after it. ready rises three clocks after
the first opening, once vref has settled, and stays high until en falls.

First wake, with en just before rising edge 0 (each column is a quarter clock):

.. code-block:: text

   clk         ---\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__
   en          ______/-----------------------------------------------------------------
   core_on     ______/-----------------------------------------\_______________________
   gopen       ______/--------------------------------------\__________________________
   samp        ______/-----------------------------------\_____________________________
   boost       ______/-----------------\_______________________________________________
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
clocks and a refresh turns the core on seven clocks before its opening. The wakeup bench
was run with its replay moved to 1.6 and 2.5 MHz at every corner
(``runs/clock_study_bd93629.txt``):

.. list-table::
   :header-rows: 1

   * - Clock
     - Wake-up, tt / slow / fast
     - Core error at the opening, tt / slow / fast
   * - 1.6 MHz
     - 3.05 / 3.67 / 3.91 us
     - 0.003 / 0.002 / 0.005 mV
   * - 2.5 MHz
     - 3.08 / 3.46 / 3.09 us
     - 0.073 / 0.050 / 0.053 mV
   * - limit
     - 5 us
     - 0.1 mV

So the clock may lie between 1.6 and 2.5 MHz. Above 2.5 MHz the core has too little time
to settle before the opening (0.073 mV of the 0.1 mV allowed at tt already). Below
1.6 MHz the boost ends later, up to four clocks after en, and the wake-up time grows with
it (3.91 us at the fast corner at 1.6 MHz).
The whole-circuit benches (cycle, droop, power-up and power-down) were run at 2 MHz only.
The refresh period is 1000 clocks, so a slower clock lengthens it and the droop over it
grows in proportion (the droop row allows 2 mV over 500 us, and the droop bench shows
@@DROOP@@ mV at the worst corner). The sequencer's own current grows in proportion to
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
so it keeps its last sample only as long as leakage allows. At the fast corner (85 C) it
fell from 1.156 V to 0.388 V within 688 us of en falling (``signoff sim`` of the
powerdown bench at the fast corner, at a5d2f63). The next first wake does not rely on it: the hold
capacitor tracks the core from en, and the wake-up row is met from an empty and from a
stale 1.3 V hold capacitor.
