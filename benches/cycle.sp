Peahold cycle: first sample, timed refresh and requested refresh, whole circuit with the sequencer in RTL
.include spice/peahold.spice

* supplies
Vdda vdda_source 0 pwl(0 0 1u {vdd})
Rdda vdda_source vdda 2
Cdda vdda 0 100p
Vddd vddd_source 0 pwl(0 0 1u {vddd})
Rddd vddd_source vddd 2
Cddd vddd 0 100p

* clock running
Vclock_control clock_control 0 0

* Supplies rise from zero (no operating point), enable follows once the bias and
* reset have settled, just after a clock edge, and the request comes 2.1 us after
* the timed refresh.
Ven en_source 0 pwl(0 0 12.1u 0 12.11u {vddd})
Ren en_source en 1k
Cen en 0 20f
Vreq req_source 0 pwl(0 0 517.1u 0 517.11u {vddd} 519u {vddd} 519.01u 0)
Rreq req_source refresh_req 1k
Creq refresh_req 0 20f

* sequencer and device under test
.include benches/sequencer.inc
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/peahold_seq.vvp"]

.control
save v(vref) v(xdut.vbg) v(xdut.samp_hv) v(ready) i(vdda) i(vddd)
tran 20n 526u uic

* sample instants: falling edges of the switch control
meas tran t_first when v(xdut.samp_hv)=1.5 fall=1
meas tran t_timed when v(xdut.samp_hv)=1.5 fall=2
meas tran t_requested when v(xdut.samp_hv)=1.5 fall=3
meas tran t_ready when v(ready)=0.5 rise=1

* held output 1.5 us after each sample
let t_first_read = t_first + 1.5u
let t_timed_read = t_timed + 1.5u
let t_requested_read = t_requested + 1.5u
meas tran vref_first find v(vref) at=t_first_read
meas tran vref_timed find v(vref) at=t_timed_read
meas tran vref_requested find v(vref) at=t_requested_read

* average supply current over the period between the first two samples
meas tran i_vdda avg i(vdda) from=t_first to=t_timed
meas tran i_vddd avg i(vddd) from=t_first to=t_timed
let i_avg_ua = -(i_vdda + i_vddd) * 1e6
let period_us = (t_timed - t_first) * 1e6

* core just before the timed sample and half a clock later, while it is still on
let t_timed_early = t_timed - 20n
let t_timed_late = t_timed + 0.45u
meas tran vbg_at_timed find v(xdut.vbg) at=t_timed_early
meas tran vbg_after_timed find v(xdut.vbg) at=t_timed_late
let core_motion_mv = abs(vbg_after_timed - vbg_at_timed) * 1e3

* peak change of vref across the timed refresh
let t_window_start = t_timed - 3.5u
let t_window_end = t_timed + 2u
meas tran vref_high max v(vref) from=t_window_start to=t_window_end
meas tran vref_low min v(vref) from=t_window_start to=t_window_end
let refresh_step_mv = (vref_high - vref_low) * 1e3

echo "vref_v = $&vref_first"
echo "vref_v = $&vref_timed"
echo "vref_v = $&vref_requested"
echo "i_avg_ua = $&i_avg_ua"
echo "period_us = $&period_us"
echo "core_motion_mv = $&core_motion_mv"
echo "refresh_step_mv = $&refresh_step_mv"
let ready_after_sample_us = (t_ready - t_first) * 1e6
echo "ready_after_sample_us = $&ready_after_sample_us"
.endc
.end
