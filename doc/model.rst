The Python model
================

The model (``model/``, numpy and scipy) predicts the held reference from the core's own
equations, with every parameter taken from short block simulations at the same corner.
It then carries what transistor runs are too long for: the temperature sweep in 1 C
steps, a thousand refresh periods, the longer refresh periods, and the spread of 10,000 parts. ``python3
model/bench.py`` is the command bench ``model`` in ``benches/peahold_benches.toml``, and
``make model`` runs it at tt, slow and fast through ``signoff sim`` and draws the plots
below.

Equations
---------

One diode-connected npn13G2 unit follows

.. code-block:: text

   I = IS(T) exp(Vbe / (n(T) Vt))
   IS(T) = IS (T/T0)^(XTI/n) exp(-EA (1 - T/T0) / (n Vt)),   n(T) = NF (1 + TNF (T - T0))

with T0 = 27 C. The emission coefficient needs its own temperature law, because the
kit's model gives NF a coefficient (tnf) and the unit's base current adds to the current
that a diode-connected unit carries. A fit with a constant n, tried on the tt curves
while the model was written, left 2 % of the current unexplained, and the bench's fit
with n(T) leaves 0.14 % (diode_residual_pct).

Q1 (n1 units on a) carries i1 and Q2 (n2 units on c) carries i2. The amplifier holds
a - b at its input offset Vos, R1a runs from top to a, R1b from top to b and R2 from b
to c, and the divider's Ra carries both branch currents and Rb's on to vbg:

.. code-block:: text

   a = Vbe(i1 / n1),   top = a + i1 R1a,   b = a - Vos,   i2 = (top - b) / R1b
   b = Vbe(i2 / n2) + i2 R2                  (solved for i1)
   vbg = top + Ra (i1 + i2 + top / Rb),      vref = vbg + Vbuf

With Vos = 0 and R1a = R1b this is the familiar
vbg = (1 + Ra/Rb)(Vbe1 + (R1/R2) n Vt ln N) + 2 Ra n Vt ln N / R2, with N = n2/n1.
``model/core.py`` solves the general form with one root search on i1. A positive offset
also has a root at starved currents, so the search starts one decade of current above it.

Parameters
----------

Every parameter comes from the run's own decks (``model/decks/``), which include the
corner's models and the cells that signoff supplies, so the core is the drawn and
extracted one. Nothing is read from another bench or an earlier run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - IS, NF, TNF, EA, XTI
     - devices.sp: current of one unit against Vbe at -20, 0, 27, 50 and 85 C, fitted
       from 5 nA to 0.5 uA
   * - unit resistances
     - devices.sp: one rppd unit of each string's geometry from -20 to 85 C in 5 C steps
   * - unit counts and strings
     - the simulated netlist: npn units on a and c, and the rppd units between the named
       nets, solved as a network, so a strapped or added unit counts as drawn
   * - Vos and its temperature law
     - loop.sp: operating point of the core loop tracking the hold capacitor at -20, 27
       and 85 C, a quadratic through the three
   * - Vbuf and the hold node
     - hold.sp: the buffer, hold path and bias in the holding state with the hold node
       driven, at -20, 27 and 85 C, its current, and its capacitance at 1 kHz
   * - mismatch sensitivities
     - loop.sp and hold.sp again, with 1 mV on the threshold of each device of the
       amplifier's load and of the buffer's pair and mirror
   * - noise estimates
     - .noise of the core loop at the hold node and of the buffer at vref, 10 Hz to 1 GHz
   * - the transistor run
     - whole.sp: the whole circuit in its tracking state for 14 us, vref averaged over the
       last microsecond and required to lie within 20 uV of the one before
   * - hold current, a refresh's charge and its step
     - refresh.sp: the whole circuit through a first wake, 14 us of hold and one refresh,
       driven by the sequencer's replay in ``benches/sequence.inc``

The held reference of the transistor run is the whole circuit's vref with the switches
closed, so the comparison leaves out the sampling pedestal. The offsets between -20 and
85 C follow their quadratic, and the mismatch of the rest of the amplifier and of the
switches is left out, since it gave 0.06 and 0.01 mV in the contribution table of
``doc/mismatch.rst``.

The mismatch draws use the kit's figures: 10 % of area for each npn13G2 instance, an
smm_rsh of 1.5 % um on rppd over the square root of a unit's area, and 7 and 4.5 mV um
on the threshold of sg13_hv_nmos and sg13_hv_pmos. The
npn and string terms enter through the equations at every temperature, so their PTAT
error spreads each part's TC as well as its level. The offsets enter through the loop's
gain to vbg, which the equations give as -11.5 at every corner and which the transistor
loop shows as well (1 mV on the load's diode side moved vbg by 2.45 mV and a - b by
-0.214 mV at tt).

Results
-------

The figures below come from ``make model`` at commit 1a2e544 (``signoff sim
signoff/peahold.toml model --out build/model -j 2``), on the extracted core, and the
agreement and the hold filter's rows from ``make model`` at 3e17f7e, after the filter's
redesign. Every other figure of the second run is the same, and the model bench of the
CI run at cf89e24 printed the second run's figures. Noise figures are estimates from .noise of a
stationary state, since ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - held reference, model (V)
     - 1.16026
     - 1.16443
     - 1.15554
   * - held reference, transistors in the same run (V)
     - 1.16022
     - 1.16440
     - 1.15553
   * - agreement, model_agreement row, at most 2 mV
     - 0.045 mV
     - 0.028 mV
     - 0.016 mV
   * - model against the core loop at -20, 27 and 85 C, worst
     - 0.044 mV
     - 0.046 mV
     - 0.036 mV
   * - box TC, 1 C steps, model_tc row, at most 60 ppm/C
     - 10.47
     - 28.39
     - 5.48
   * - IS of one unit at 27 C, NF, TNF
     - 1.22e-17 A, 1.0235, 167 ppm/C
     - 9.03e-18 A, 1.0236, 167 ppm/C
     - 1.53e-17 A, 1.0234, 167 ppm/C
   * - EA, XTI (fitted together), largest residual of the fit
     - 0.948 eV, 6.69, 0.14 %
     - 0.948 eV, 6.70, 0.14 %
     - 0.948 eV, 6.70, 0.13 %
   * - Vbe of Q1, delta Vbe
     - 617.6, 55.05 mV
     - 691.0, 46.07 mV
     - 525.9, 66.32 mV
   * - ratio term at vbg, vbg less (1 + Ra/Rb) Vbe
     - 473.9 mV
     - 396.8 mV
     - 570.9 mV
   * - emitter ratio the transistors show, against 512/64
     - 7.9988
     - 7.9983
     - 7.9999
   * - amplifier offset, gain to vbg
     - -16.2 uV, -11.50
     - -14.0 uV, -11.50
     - -34.3 uV, -11.49
   * - buffer offset
     - 0.110 mV
     - -0.075 mV
     - 0.302 mV
   * - hold capacitance, kT/C
     - 4.29 pF, 31 uV
     - 4.69 pF, 27 uV
     - 3.89 pF, 36 uV
   * - hold node current, droop over 500 us at the corner
     - 0.8 fA, 0.0001 mV
     - -1.6 fA, -0.0002 mV
     - 11.5 fA, 0.0015 mV
   * - noise frozen at each opening, estimate
     - 0.48 mV
     - 0.36 mV
     - 0.64 mV
   * - hold filter's time constant, fraction of the old value a refresh keeps
     - 0.54 us, 0.16
     - 0.65 us, 0.22
     - 0.45 us, 0.11
   * - buffer noise at vref, estimate
     - 0.18 mV
     - 0.14 mV
     - 0.21 mV
   * - step at a refresh over 1000 periods, rms and largest
     - 0.62, 2.45 mV
     - 0.45, 1.77 mV
     - 0.85, 3.34 mV
   * - mismatch sigma of the held reference
     - 4.35 mV
     - 3.89 mV
     - 4.97 mV
   * - of which npn array, strings, amplifier, buffer
     - 3.56, 0.54, 2.25, 0.94 mV
     - 2.98, 0.46, 2.25, 0.97 mV
     - 4.28, 0.65, 2.26, 0.92 mV
   * - box TC of the parts, mean, sd, 99th percentile
     - 13.3, 7.2, 35.1 ppm/C
     - 28.6, 10.3, 53.3 ppm/C
     - 10.5, 5.4, 28.2 ppm/C
   * - parts within 60 ppm/C
     - 100 %
     - 99.89 %
     - 100 %
   * - parts within 1.05 to 1.30 V
     - 100 %
     - 100 %
     - 100 %
   * - chance that a 30-seed run meets the 10 mV sigma row
     - 100 %
     - 100 %
     - 100 %

The transistor TC rows give 10.5, 27.8 and 5.2 ppm/C for the sampled output and core_tc
gives 10.4, 28.4 and 5.4 ppm/C for vbg (CI at 94751e1), against 10.5, 28.4 and 5.5 ppm/C
from the model. The hold node's current comes out at a few femtoamps of either sign, which
is the resolution of an operating point, so the droop figure only says that leakage
moves the held value by under 0.002 mV a period. The droop bench's 0.006 to 0.024 mV is
larger and is mostly not leakage, as the clock_stop bench showed.

The switches close for two clocks on a refresh, against the hold filter's time constant,
so each opening keeps a fraction exp(-1 us / tau) of the old held value and takes the rest
from the core. The model takes tau from the filter's own noise density at the hold node,
where it has fallen by 3 dB, and draws each opening's noise so that the held value's
spread stays the estimate. The steps' rms is then about sqrt(2 (1 - kept)) times the
estimate: 0.62, 0.45 and 0.85 mV at tt, slow and fast, against 1.15, 0.86 and 1.51 mV
with the earlier 52 kohm filter, whose openings each froze a fresh draw (1a2e544).

.. image:: model_vref_temperature.png

The transistor points are the core loop's vbg plus the buffer's offset, from the same run.

.. image:: model_refreshes.png

.. image:: model_mismatch.png

Refresh period
--------------

The sequencer's input period[1:0] sets the sample-to-sample period P to 1000 x 2^period
clocks, which is 500 us, 1 ms, 2 ms and 4 ms at 2 MHz. A transistor run that holds for
4 ms is far too long for CI, so the model carries the period from one short run of the
whole circuit at each corner (``model/decks/refresh.sp``, 38 us of transient). The run
replays a first wake and one refresh with the sequencer's timing at period 0, and gives
three numbers:

- the hold current, vdda and vddd together, averaged from 4 us after the first wake's core
  turns off to 1 us before the refresh, and required to agree within 0.1 % between the two
  halves of that window
- the charge of a refresh above the hold current, from just before the core's turn-on to
  where the supply current is back within 1 % of the hold level, which must happen at least
  2 us before the run ends
- the first refresh's step of vref, with the levels averaged over the microsecond before
  the core's turn-on and from 4 to 5 us after its turn-off, as in the cycle bench

The law in ``model/period.py`` is then

.. code-block:: text

   I(P)     = I_hold + Q_refresh / P
   droop(P) = I_leak P / C_hold
   step(P)  = step_run + (1 - kept) (droop(P) - droop_run)

with I_leak and C_hold from hold.sp at the corner's temperature, and at 85 C for the row
below. A refresh keeps the fraction kept of the drooped held value and takes the rest from
the core, so only (1 - kept) of a longer droop reaches the step. The rest of the first
refresh's step is the first wake's sample error, which the run measures (step_run, after
its own 17 us hold with droop_run). Later refreshes settle to a step of droop(P) itself.
The noise step is the rms step of the 1000-period draw above with droop(P) in place of the
500 us droop. The current counts the transistors only, so the sequencer's estimate from
the flow bench must be added to it.

The first wake's sample error depends on where en falls in the clock. The deck therefore
replays the cycle bench's first wake, in which en comes 0.11 us after a clock edge and the
core tracks for 7 clocks less 0.11 us. The same deck with a first wake of exactly 6 clocks
(t_en=8u and t_open=11u, as in the tc bench), run by ngspice with the tt models, gave a
step of 0.064 mV at tt against 0.261 mV with the cycle bench's timing.

The figures below come from ``signoff sim signoff/peahold.toml model --out
build/model_check -j 2`` at commit 0b9e29e. The droop is signed, positive when the held
value falls.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - hold current (uA)
     - 2.554
     - 2.145
     - 3.160
   * - charge of a refresh (pC)
     - 482
     - 347
     - 681
   * - average current at 500 us, 1, 2, 4 ms (uA)
     - 3.518, 3.036, 2.795, 2.675
     - 2.840, 2.493, 2.319, 2.232
     - 4.522, 3.841, 3.500, 3.330
   * - droop at the corner's temperature (uV)
     - 0.10, 0.19, 0.38, 0.76
     - -0.17, -0.34, -0.69, -1.37
     - 1.48, 2.96, 5.92, 11.83
   * - droop at 85 C (uV)
     - 0.53, 1.05, 2.11, 4.21
     - 0.02, 0.04, 0.08, 0.17
     - 1.48, 2.96, 5.92, 11.83
   * - first refresh's step (mV)
     - 0.261, 0.261, 0.261, 0.262
     - 0.177, 0.177, 0.177, 0.176
     - 0.207, 0.208, 0.211, 0.216
   * - noise step at a refresh, rms (mV)
     - 0.62 at every period
     - 0.45 at every period
     - 0.85 at every period

At 500 us the law meets the cycle bench, which runs the RTL through a whole period:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - average current, model at 500 us (uA)
     - 3.518
     - 2.840
     - 4.522
   * - average current, cycle bench i_avg_ua (uA)
     - 3.52
     - 2.84
     - 4.52
   * - refresh step, model at 500 us (mV)
     - 0.261
     - 0.177
     - 0.207
   * - refresh step, cycle bench refresh_step (mV)
     - 0.262
     - 0.178
     - 0.207

The cycle bench's figures are those of the CI run at cf89e24, and ``signoff sim
signoff/peahold.toml cycle --corner tt`` at 6718b25 gave 3.5178 uA and 0.262 mV again. The
cycle bench averages from the first opening to the timed one, so its window holds the
first wake's last clock and the refresh's first seven in place of one refresh, and the two
agree to well under 1 %. One run of the cycle bench at the 1 ms setting, outside CI
(``make cycle-1ms`` at 2084ed7, ``runs/cycle_1ms_2084ed7.txt``), gave 3.0367 uA at tt
against the model's 3.036 uA, a period of 1000.01 us and a first refresh step of 0.26 mV
against the model's 0.261 mV.

The leakage moves the held value by at most 12 uV over 4 ms at 85 C (fast), far inside the
2 mV of row model_droop_4ms. The droop bench's 0.024 mV over 500 us is larger and is mostly
not leakage, so scaling it by the period overstates the droop at the longer settings. A
longer period saves current but leaves the refresh step and the noise step where they are,
since both are set by the first wake and the frozen noise rather than by the droop.

.. image:: model_periods.png

Spread of the TC against the 30-seed record
-------------------------------------------

At tt the model's parts give a box TC of 13.3 ppm/C on average (median 11.3, standard
deviation 7.2, largest of 10,000 parts 50.5). The tc bench with 30 seeds at 31be0b4 gave
a mean of 10.1 ppm/C (median 9.4, standard deviation 5.6, 4.2 to 27.9). The model is
somewhat wider. The mean of 30 of its parts lies between 10.7 and 15.8 ppm/C in 95 % of
draws, so the record's 10.1 lies just below, while the record's standard deviation lies
inside the model's 4.9 to 9.2. The model's level sigma at tt (4.35 mV) is also above the
mismatch row's 3.97 mV on the extracted core, so the npn term that drives both is
probably taken somewhat large. The model therefore errs on the safe side for the yield.
At slow, where the nominal TC is 28.4 ppm/C, 0.11 % of parts exceed 60 ppm/C. At the
crossing of ss transistors with bcs resistors and capacitors and a wcs npn, where the
review found the widest TC, the model gives a nominal 46.0 ppm/C, a mean of 46.0 and a
standard deviation of 10.5 ppm/C over its 10,000 parts, and a yield of 90.96 % against
60 ppm/C (``make model-crossing`` at 0978b1b). The tc bench with 8 fixed seeds there gave
38.5 to 59.5 ppm/C, mean 48.2 and standard deviation 7.3 ppm/C
(``runs/tc_crossing_8_seeds_6718b25.csv``). Their mean lies inside the model's 95 % range
for 8 parts (38.7 to 53.3 ppm/C), and their standard deviation inside its 5.2 to
15.9 ppm/C, so the model agrees with the transistors there too.

Circuit fault
-------------

``tests/cases/r2_unit_strapped.patch`` straps one R2 unit in the layout and shorts the
same unit in the generator, so LVS still passes and ``make netlist pex`` extracts a core
whose R2 has 7 of its 8 units. signoff's extraction refuses a layout that fails LVS, so a
slip in the layout alone would never reach the benches. The row model_tc catches it.
``signoff sim signoff/peahold.toml model -j 2`` on a copy of commit 202d45b with the
patch applied printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - model_tc with the fault
     - 212.5 ppm/C
     - 229.1 ppm/C
     - 201.9 ppm/C
   * - R1/R2 the model counted
     - 5.857
     - 5.857
     - 5.857
   * - held reference, transistors
     - 1.2317 V
     - 1.2243 V
     - 1.2415 V
   * - agreement
     - 0.044 mV
     - 0.028 mV
     - 0.013 mV

The held output stays inside the function window, so only a TC row sees the slip.
signoff's own planting of the fault (``signoff run signoff/peahold.toml --only faults``
at 0e4efc5, its fault run alone, since the clean run of every row was stopped) built the
copy with ``make netlist pex`` and failed model_tc with the same 201.9 to 229.1 ppm/C.
