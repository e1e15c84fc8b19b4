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
* reset have settled, just after a clock edge, and the request comes 5.1 us after
* the timed refresh's core turns off, so the requested refresh starts 6.5 us after it,
* once the timed refresh's window has closed. The timed refresh comes one period
* after the first sample, 500 us with period tied low.
.param refresh_period={500u*pow(2,period_setting)}
Ven en_source 0 pwl(0 0 12.1u 0 12.11u {vddd})
Ren en_source en 1k
Cen en 0 20f
Vreq req_source 0 pwl(0 0 {refresh_period+21.1u} 0 {refresh_period+21.11u} {vddd}
+ {refresh_period+23u} {vddd} {refresh_period+23.01u} 0)
Rreq req_source refresh_req 1k
Creq refresh_req 0 20f

* period setting, tied through 1k like en (bit 0 on period0)
.param period_setting=0
Vperiod0 period0_source 0 pwl(0 0 1u {vddd*(period_setting-2*floor(period_setting/2))})
Rperiod0 period0_source period0 1k
Cperiod0 period0 0 20f
Vperiod1 period1_source 0 pwl(0 0 1u {vddd*floor(period_setting/2)})
Rperiod1 period1_source period1 1k
Cperiod1 period1 0 20f

* sequencer and device under test
* en, low until 12.1 us, holds the RTL in reset
.param steps_from=12u
.include benches/sequencer.inc
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/peahold_seq.vvp"]

.tran 20n {refresh_period+32u} 0 0.25u uic

.control
save v(vref) v(xdut.vbg) v(xdut.samp_hv) v(xdut.core_on_hv) v(ready) i(vdda) i(vddd)
run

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

* refresh glitch and step, timed and requested refresh
* The window runs from the core's turn-on to 5 us after its turn-off. The glitch is how far
* vref leaves the span between its levels before and after the window, and the step is
* the distance between those levels, the correction that the refresh was for.
* A failed meas keeps its old value, so each starts from a value that fails the check.
foreach refresh 2 3
  let t_on = -1
  let t_off = -1
  let level_before = -1
  let level_after = -1
  let window_high = -1
  let window_low = -1
  meas tran t_on when v(xdut.core_on_hv)=1.5 rise=$refresh
  meas tran t_off when v(xdut.core_on_hv)=1.5 fall=$refresh
  let t_before = t_on - 1u
  let t_end = t_off + 5u
  let t_after = t_off + 4u
  meas tran level_before avg v(vref) from=t_before to=t_on
  meas tran level_after avg v(vref) from=t_after to=t_end
  meas tran window_high max v(vref) from=t_on to=t_end
  meas tran window_low min v(vref) from=t_on to=t_end
  let level_high = level_before
  let level_low = level_after
  if level_after > level_before
    let level_high = level_after
    let level_low = level_before
  end
  let glitch = 0
  if window_high - level_high > glitch
    let glitch = window_high - level_high
  end
  if level_low - window_low > glitch
    let glitch = level_low - window_low
  end
  let refresh_glitch_mv = glitch * 1e3
  let refresh_step_mv = (level_high - level_low) * 1e3
  if (t_on > 0) & (t_off > t_on) & (level_low > 0) & (window_low > 0)
    echo "refresh_glitch_mv = $&refresh_glitch_mv"
    echo "refresh_step_mv = $&refresh_step_mv"
  else
    echo "cycle: refresh $refresh not found in the run"
  end
end

* turn-on overshoot, first wake, timed and requested refresh
* vbg's peak from the core's turn-on to the switch opening, against vbg just before that opening.
* A failed meas keeps its old value, so the peak starts far above any settled value.
foreach wake 1 2 3
  let t_wake = -1
  let t_wake_open = -1
  let vbg_peak = 1e3
  let vbg_open = 0
  meas tran t_wake when v(xdut.core_on_hv)=1.5 rise=$wake
  meas tran t_wake_open when v(xdut.samp_hv)=1.5 fall=$wake
  let t_wake_settled = t_wake_open - 20n
  if (t_wake > 0) & (t_wake_settled > t_wake)
    meas tran vbg_peak max v(xdut.vbg) from=t_wake to=t_wake_settled
    meas tran vbg_open find v(xdut.vbg) at=t_wake_settled
  else
    echo "cycle: turn-on $wake not found in the run"
  end
  let turn_on_overshoot_mv = (vbg_peak - vbg_open) * 1e3
  echo "turn_on_overshoot_mv = $&turn_on_overshoot_mv"
end

echo "vref_v = $&vref_first"
echo "vref_v = $&vref_timed"
echo "vref_v = $&vref_requested"
echo "i_avg_ua = $&i_avg_ua"
echo "period_us = $&period_us"
echo "core_motion_mv = $&core_motion_mv"
let ready_after_sample_us = (t_ready - t_first) * 1e6
echo "ready_after_sample_us = $&ready_after_sample_us"
.endc
.end
