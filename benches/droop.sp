Peahold droop: change of the held output over one refresh period
.include spice/peahold.spice

Vdda vdda_source 0 pwl(0 0 1u {vdd})
Rdda vdda_source vdda 2
Cdda vdda 0 100p
Vddd vddd_source 0 pwl(0 0 1u {vddd})
Rddd vddd_source vddd 2
Cddd vddd 0 100p

Vclock_control clock_control 0 0

Ven en_source 0 pwl(0 0 12.1u 0 12.11u {vddd})
Ren en_source en 1k
Cen en 0 20f
Vreq refresh_req 0 0

* en, low until 12.1 us, holds the RTL in reset
.param steps_from=12u
.include benches/sequencer.inc
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/peahold_seq.vvp"]

* The held output is read 2 us after the first sample and again at the timed
* refresh's sample instant, 500 us later, before that sample corrects it.
.control
save v(vref) v(xdut.samp_hv)
tran 20n 516u 0 0.25u uic
meas tran t_first when v(xdut.samp_hv)=1.5 fall=1
meas tran t_refresh_close when v(xdut.samp_hv)=1.5 rise=2
let t_start = t_first + 2u
let t_end = t_refresh_close - 1n
meas tran vref_start find v(vref) at=t_start
meas tran vref_end find v(vref) at=t_end
let droop_mv = abs(vref_end - vref_start) * 1e3
let held_us = (t_end - t_first) * 1e6
echo "droop_mv = $&droop_mv"
echo "held_us = $&held_us"
.endc
.end
