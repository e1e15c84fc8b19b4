Peahold clock_stop: the clock stops in WAKE and in HOLD with en high, then returns
.include spice/peahold.spice

Vdda vdda_source 0 pwl(0 0 1u {vdd})
Rdda vdda_source vdda 2
Cdda vdda 0 100p
Vddd vddd_source 0 pwl(0 0 1u {vddd})
Rddd vddd_source vddd 2
Cddd vddd 0 100p

* clock stopped from 32.6 to 72.6 us (a requested refresh is in WAKE) and from
* 90 to 190 us (HOLD)
Vclock_control clock_control 0 pwl(0 0 32.6u 0 32.61u 1 72.6u 1 72.61u 0 90u 0 90.01u 1 190u 1
+ 190.01u 0)
Ven en_source 0 pwl(0 0 12.1u 0 12.11u {vddd})
Ren en_source en 1k
Cen en 0 20f
Vreq req_source 0 pwl(0 0 30.1u 0 30.11u {vddd} 31.5u {vddd} 31.51u 0 200.1u 0 200.11u {vddd} 201.5u
+ {vddd} 201.51u 0)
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

* 20 ns maximum step: once the clock has stopped and restarted, its edges no longer
* follow the breakpoints of the sequencer include
.param steps_from=0
.include benches/sequencer.inc
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/peahold_seq.vvp"]

.control
save v(vref) v(ready) v(xdut.samp_hv) v(xdut.core_on_hv) i(vdda)
tran 20n 210u uic
meas tran wake_stop_current avg i(vdda) from=40u to=70u
let stopped_wake_ua = -wake_stop_current * 1e6
meas tran core_during_wake_stop min v(xdut.core_on_hv) from=40u to=70u
meas tran ready_during_hold_stop min v(ready) from=95u to=185u
meas tran vref_before_hold_stop find v(vref) at=89u
meas tran vref_end_hold_stop find v(vref) at=189u
let hold_stop_change_mv = abs(vref_end_hold_stop - vref_before_hold_stop) * 1e3
meas tran t_recovered when v(xdut.samp_hv)=1.5 fall=3
let t_read = t_recovered + 2u
meas tran vref_recovered find v(vref) at=t_read
echo "stopped_wake_ua = $&stopped_wake_ua"
echo "core_on_during_stop_v = $&core_during_wake_stop"
echo "ready_during_hold_stop_v = $&ready_during_hold_stop"
echo "hold_stop_change_mv = $&hold_stop_change_mv"
echo "vref_v = $&vref_recovered"
.endc
.end
