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

Results
-------

Every figure below comes from `signoff run signoff/peahold.toml` at commit 9b12f3a,
on the schematics with junction areas and estimated wire loads (transistors, no
extracted layout yet), at the locked corners: tt (tt, 3.3 V, 27 C), slow (ss, wcs,
3.0 V, -20 C) and fast (ff, bcs, 3.6 V, 85 C). The verdict of that run was SIGNOFF OPEN:
every row that has a bench was met, and the four rows whose parts are not built yet
(model, logic bench, flow) stand on `signoff/pending`.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Held output after each of three samples | 1.05 to 1.30 V | 1.158 V | 1.163 V | 1.153 V | cycle |
| Average current, load included | at most 6 uA | 3.28 uA | (2.71 uA) | (4.12 uA) | cycle |
| Box TC, -20 to 85 C | at most 60 ppm/C | 5.5 | 20.8 | 10.3 | tc |
| Mismatch sigma, 30 seeds at 27 C | at most 10 mV | 8.9 mV | | | mismatch |
| Wake-up, enable to within 1.2 mV | at most 5 us | 4.03 us | 3.76 us | 4.31 us | wakeup |
| Droop over 500 us at 85 C | at most 2 mV | 0.126 mV | 0.034 mV | 0.156 mV | droop |
| Supply rejection at 10 kHz, holding | at least 40 dB | 55.4 dB | 55.2 dB | 55.5 dB | psrr |
| Core loop phase margin, worst case | at least 45 deg | 67.6 | 68.7 | 66.1 | loop |
| Buffer phase margin, worst mode | at least 45 deg | 65.1 | 68.6 | 59.4 | loop |
| Start-up to 1 %, worst block | at most 2.5 us | 1.14 us | 1.53 us | 1.17 us | startup |
| Core error at every switch opening | at most 0.1 mV | 0.053 mV | 0.046 mV | 0.056 mV | wakeup |
| First sample after a vdda ramp with en high | at most 1.2 mV | 0.091 mV | 0.014 mV | 0.114 mV | powerup |
| Model against transistors | at most 2 mV | not built | | | model |
| Stretch: box TC at tt | at most 30 ppm/C | 5.5 | | | tc |
| Stretch: mismatch sigma | at most 5 mV | 8.9 mV, missed | | | mismatch |

The average current is judged at tt only, and the slow and fast values in parentheses
are printed by the same bench. It counts vdda and vddd of the transistors. The
sequencer runs as RTL and draws nothing in the simulation, and its switching current
from the routed netlist is not estimated yet. The rows on the core error at every
switch opening and on the first sample after a vdda ramp are the project's own. The
rows on TC and wake-up hold the extracted core in the specification, and the core is
not drawn yet. The wake-up figure is the worst of four first wakes, from an
empty and from a stale 1.3 V hold capacitor, with en just before and just after a
clock edge.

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
| vref | output | about 1.16 V | held reference, drives 1 Mohm in parallel with 5 pF |
| ready | output | vddd | high once vref has settled after the first sample |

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

Run times
---------

The cycle bench simulates 526 us of the whole circuit with the sequencer's RTL. On one
thread at tt, a 50 us slice of it took 17 s and the whole run 1 min 42 s (ngspice 45,
commit f63df24, with other simulations on the remaining cores). At commit 9b12f3a the
whole of `.ci/run` on a fresh clone took 5 min 9 s on 8 cores, of which the
specification check took 305 s.

Documents
---------

- `doc/design_review.rst`: the review of the plan, each case with its fix and status.
- `doc/failures.rst`: design failures met so far, with cause and fix.
