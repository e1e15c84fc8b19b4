Peahold powerup: vdda ramps with en already high, first held value when ready rises
.include spice/peahold.spice

* vdda ramps from 1 us over ramp, vddd and en are up from the start
.param ramp=1u
Vdda vdda_source 0 pwl(0 0 1u 0 {1u+ramp} {vdd})
Rdda vdda_source vdda 2
Cdda vdda 0 100p
Vddd vddd_source 0 {vddd}
Rddd vddd_source vddd 2
Cddd vddd 0 100p

Vclock_control clock_control 0 0
Ren vddd en 1k
Cen en 0 20f
Vreq req_source 0 pwl(0 0 {ramp+39.1u} 0 {ramp+39.11u} {vddd} {ramp+41u} {vddd} {ramp+41.01u} 0)
Rreq req_source refresh_req 1k
Creq refresh_req 0 20f

* period setting, tied through 1k like en (bit 0 on period0)
.param period_setting=0
Vperiod0 period0_source 0 {vddd*(period_setting-2*floor(period_setting/2))}
Rperiod0 period0_source period0 1k
Cperiod0 period0 0 20f
Vperiod1 period1_source 0 {vddd*floor(period_setting/2)}
Rperiod1 period1_source period1 1k
Cperiod1 period1 0 20f

* pea_por holds the RTL in reset until vdda is well past half its level
.param steps_from={0.5u*floor(ramp/1u)}
.include benches/sequencer.inc
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/peahold_seq.vvp"]

* maximum step: half a clock period
.tran 20n {ramp+47u} 0 0.25u uic

* The value held when ready rises is compared with the value a requested refresh
* holds once vdda is up, from a core whose bias has long settled.
.control
save v(vref) v(ready) v(xdut.samp_hv) v(por_n) v(vdda) v(xdut.core_on_hv)
save @n.xdut.xamp.xleg.nsg13_hv_nmos[ids]
run
meas tran t_ready when v(ready)=0.5 rise=1
meas tran t_first when v(xdut.samp_hv)=1.5 fall=1
meas tran t_refresh when v(xdut.samp_hv)=1.5 fall=2
meas tran t_release when v(por_n)=0.6 rise=1
meas tran vdda_release find v(vdda) at=t_release
let t_ready_read = t_ready + 0.5u
let t_refresh_read = t_refresh + 2u
meas tran vref_at_ready find v(vref) at=t_ready_read
meas tran vref_refreshed find v(vref) at=t_refresh_read
meas tran vdda_refreshed find v(vdda) at=t_refresh_read
let vref_error_mv = abs(vref_at_ready - vref_refreshed) * 1e3
let ready_us = t_ready * 1e6
let first_sample_us = t_first * 1e6
echo "vref_error_mv = $&vref_error_mv"
echo "ready_us = $&ready_us"
echo "first_sample_us = $&first_sample_us"
echo "release_vdda_v = $&vdda_release"

* The leg is read one clock after por_n releases the core and one clock after the requested
* refresh turns it on, so both readings fall at the same point of a wake.
meas tran t_refresh_on when v(xdut.core_on_hv)=1.5 rise=2
let t_leg_release = t_release + 0.5u
let t_leg_final = t_refresh_on + 0.5u
let leg = @n.xdut.xamp.xleg.nsg13_hv_nmos[ids]
meas tran leg_release find leg at=t_leg_release
meas tran leg_final find leg at=t_leg_final
let leg_release_ratio = leg_release / leg_final
let leg_release_ua = leg_release * 1e6
let leg_final_ua = leg_final * 1e6
echo "leg_release_ratio = $&leg_release_ratio"
echo "leg_release_ua = $&leg_release_ua"
echo "leg_final_ua = $&leg_final_ua"
.endc
.end
