Peahold
=======

Peahold is a duty-cycled, sampled bandgap reference on IHP SG13G2 for an always-on
image-sensor wake-up channel. A bandgap core wakes for a few microseconds, is tracked
onto a MIM hold capacitor and sampled, and is then switched off. An always-on
low-power buffer drives the held value onto `vref` until the next refresh, 500 us
later or on request. The core is on for about 1 % of the time, so the average current
is set by the load, the buffer, the always-on bias and the sequencer.

```
 vdda 3.0-3.6 V                                                      vref
   |   +----------+   +-------------+   +------------+   +---------+    |
   +-->| pea_bias |-->| pea_amp     |-->| pea_sh     |-->| pea_buf |----+--> 1 Mohm || 5 pF
       +----------+   | pea_core    |   | TG1, TG2,  |   +---------+    |
            |         | pea_startup |   | guard,     |                  |
            v         +-------------+   | cap_cmim   |<-----------------+ (guard from vref)
       +---------+          |           +------------+
       | pea_por |<--amp ok-+                 ^
       +---------+                            |
            | por_n       +-------------+  +--------+
            +------------>| peahold_seq |->| pea_ls |--> core_on, samp, guard, boost, bufen (3.3 V)
 clk, en, refresh_req --->|  (vddd)     |--> ready
                          +-------------+
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices in
`spice/`, except `pea_core.spice`, which `spice/gen_pea_core.py` types out from its
array plan. `spice/peahold.spice` wires them. The sequencer is synthesisable
SystemVerilog in `rtl/`, and the benches run it as Icarus RTL inside ngspice's
d_cosim.

Ports
-----

| Port | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | logic supply |
| vss | supply | 0 V | ground |
| clk | input | vddd | 2 MHz clock, must run while en is high |
| en | input | vddd | enable; low powers down everything but the bias and reset |
| refresh_req | input | vddd | a rising edge starts a refresh at once |
| vref | output | about 1.04 V | held reference, drives 1 Mohm in parallel with 5 pF |
| ready | output | vddd | high once vref has settled after the first sample |

Results
-------

RESULTS_TABLE

Commands
--------

`make` builds the RTL and runs the whole circuit at the typical corner (the cycle
bench), printing its figures. `make check` is the test command: it runs the
measurement code's tests and `signoff run` on each configuration in `signoff/`, then
prints the open items of `signoff/pending`.

The project needs `signoff`, the sign-off command installed on the design machines,
besides ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit in `$PDK_ROOT`, Python 3
with numpy, scipy, matplotlib and pytest, and make. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
`signoff/pending`, which lists every figure not yet met and every part not yet built.

RUN_TIMES

Documents
---------

- `doc/design_review.rst`: the review of the plan, each case with its fix and status.
- `doc/failures.rst`: design failures met so far, with cause and fix.
