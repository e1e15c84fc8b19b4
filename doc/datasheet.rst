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
     - @@CLOCK_RANGE@@
   * - Load on vref
     - 1 Mohm in parallel with 5 pF
