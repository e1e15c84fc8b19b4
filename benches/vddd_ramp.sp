Peahold vddd_ramp: vddd ramps while en is tied high and vdda is up
.include spice/peahold.spice

Vdda vdda_source 0 pwl(0 0 1u {vdd})
Rdda vdda_source vdda 2
Cdda vdda 0 100p
Vddd vddd_source 0 pwl(0 0 12u 0 22u {vddd})
Rddd vddd_source vddd 2
Cddd vddd 0 100p

Vclock_control clock_control 0 0
Ren vddd en 1k
Cen en 0 20f
Vreq refresh_req 0 0

* period setting, tied through 1k like en (bit 0 on period0)
.param period_setting=0
Vperiod0 period0_source 0 pwl(0 0 12u 0 22u {vddd*(period_setting-2*floor(period_setting/2))})
Rperiod0 period0_source period0 1k
Cperiod0 period0 0 20f
Vperiod1 period1_source 0 pwl(0 0 12u 0 22u {vddd*floor(period_setting/2)})
Rperiod1 period1_source period1 1k
Cperiod1 period1 0 20f

* 20 ns maximum step: the RTL runs while vddd ramps
.param steps_from=0
.include benches/sequencer.inc
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/peahold_seq.vvp"]

* Every 3.3 V control must stay low until por_n releases the sequencer, and the
* first sample must come from a normal first wake.
.control
save v(vref) v(ready) v(por_n) v(xdut.samp_hv) v(xdut.core_on_hv) v(xdut.bufen_hv) v(xdut.boost_hv)
tran 20n 34u uic
meas tran t_release when v(por_n)=0.5 rise=1
meas tran t_ready when v(ready)=0.5 rise=1
meas tran samp_early max v(xdut.samp_hv) from=0 to=t_release
meas tran core_early max v(xdut.core_on_hv) from=0 to=t_release
meas tran bufen_early max v(xdut.bufen_hv) from=0 to=t_release
let early_control_v = max(max(samp_early, core_early), bufen_early)
let t_read = t_ready + 1u
meas tran vref_ready find v(vref) at=t_read
let release_us = t_release * 1e6
let ready_us = t_ready * 1e6
echo "early_control_v = $&early_control_v"
echo "release_us = $&release_us"
echo "ready_us = $&ready_us"
echo "vref_v = $&vref_ready"
.endc
.end
