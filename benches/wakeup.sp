Peahold wakeup: enable to sampled output within 1.2 mV, from an empty and a stale hold capacitor
.include spice/peahold.spice
.include benches/sequence.inc
.param vhold_start=0
.ic v(xdut.vhold)={vhold_start}

Vdda vdda_source 0 pwl(0 0 1u {vdd})
Rdda vdda_source vdda 2
Cdda vdda 0 100p
Vddd vddd_source 0 pwl(0 0 1u {vddd})
Rddd vddd_source vddd 2
Cddd vddd 0 100p

Xdut vdda vddd 0 vref por_n core_on core_onb samp sampb gopen gopenb boost boostb bypass bypassb
+ bufen bufenb peahold
Rload vref 0 1Meg
Cload vref 0 5p

* The final value comes from the same circuit left tracking for 40 us before its
* sample. Its settled core is read three clocks before that sample, just before the boost
* ends, ahead of the kick that the end of the boost leaves on the hold node. en just
* before a clock edge gives 6 clocks of tracking (3.0 us at 2 MHz), en just after one
* gives 7. Each wake prints the core's error at the switch opening as well, and the
* reference prints the input pair's smaller source-drain voltage once settled. The replay
* counts in clocks of tclk, so a clock study runs this bench with --at tclk=...
* saved vectors, as a card: reset drops a save command
.save v(vref) v(xdut.vbg) v(xdut.tail) v(xdut.dp) v(xdut.dn)
.csparam tclk={tclk}
.control

* reference: core left on until settled
alterparam t_en=8u
alterparam t_open=48u
alterparam vhold_start=0
reset
tran 10n 63u 0 50n uic
let t_settled = 48u - 3 * tclk - 10n
set settled_at = $&t_settled
meas tran vbg_settled find v(xdut.vbg) at=$settled_at
meas tran vref_final find v(vref) at=63u
meas tran tail_settled find v(xdut.tail) at=$settled_at
meas tran dp_settled find v(xdut.dp) at=$settled_at
meas tran dn_settled find v(xdut.dn) at=$settled_at
let pair_a = tail_settled - dp_settled
let pair_b = tail_settled - dn_settled
let pair_vds_v = (pair_a + pair_b - abs(pair_a - pair_b)) / 2
echo "pair_vds_v = $&pair_vds_v"
echo "vref_final_v = $&vref_final"
set final = $&vref_final
set settled = $&vbg_settled

foreach start 0 1.3
  foreach cycles 6 7
    let t_open_case = 8u + $cycles * tclk
    let t_before_open = t_open_case - 10n
    set before_open = $&t_before_open
    alterparam t_open=$&t_open_case
    alterparam vhold_start=$start
    reset
    tran 10n 20u 0 50n uic
    let deviation = abs(v(vref) - $final)
    let deviation_end = deviation[length(deviation) - 1]
    let t_out = 0
    meas tran t_out when deviation=1.2m cross=last
    if deviation_end > 1.2m
      echo "wakeup: not within 1.2 mV by 20 us (start $start V, $cycles cycles)"
      let t_out = 20u
    end
    let t_wake_us = (t_out - 8u) * 1e6
    echo "t_wake_us = $&t_wake_us"
    meas tran vbg_open find v(xdut.vbg) at=$before_open
    let sample_error_mv = abs(vbg_open - $settled) * 1e3
    echo "sample_error_mv = $&sample_error_mv"

    * waveforms for the datasheet
    set wr_vecnames
    set wr_singlescale
    wrdata wake_{$start}_{$cycles}.txt v(vref) v(xdut.vbg)
  end
end

* refresh 20 us after a first wake, core on 7 clocks before the switches open
let t_first_open = 8u + 6 * tclk
alterparam t_open=$&t_first_open
alterparam t_refresh=31u
alterparam vhold_start=0
reset
let t_refresh_end = 31u + 12 * tclk
let t_refresh_open = 31u + 7 * tclk - 10n
set refresh_end = $&t_refresh_end
set refresh_open = $&t_refresh_open
tran 10n $refresh_end 0 50n uic
meas tran vbg_refresh find v(xdut.vbg) at=$refresh_open
let sample_error_mv = abs(vbg_refresh - $settled) * 1e3
echo "sample_error_mv = $&sample_error_mv"
.endc
.end
