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

Xdut vdda vddd 0 vref por_n core_on core_onb samp sampb gopen gopenb boost boostb bufen bufenb
+ peahold
Rload vref 0 1Meg
Cload vref 0 5p

* The final value comes from the same circuit left tracking for 40 us before its
* sample. Its settled core is read 1.5 us before that sample, just before the boost
* ends, ahead of the kick that the end of the boost leaves on the hold node. en just
* before a clock edge gives 3.0 us of tracking, en just after one gives 3.5 us. Each
* wake prints the core's error at the switch opening as well.
* saved vectors, as a card: reset drops a save command
.save v(vref) v(xdut.vbg)
.control

* reference: core left on until settled
alterparam t_en=8u
alterparam t_open=48u
alterparam vhold_start=0
reset
tran 10n 63u 0 50n uic
meas tran vbg_settled find v(xdut.vbg) at=46.49u
meas tran vref_final find v(vref) at=63u
echo "vref_final_v = $&vref_final"
set final = $&vref_final
set settled = $&vbg_settled

foreach start 0 1.3
  foreach tracking 3.0 3.5
    let t_open_case = 8u + $tracking * 1u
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
      echo "wakeup: not within 1.2 mV by 20 us (start $start V, tracking $tracking us)"
      let t_out = 20u
    end
    let t_wake_us = (t_out - 8u) * 1e6
    echo "t_wake_us = $&t_wake_us"
    meas tran vbg_open find v(xdut.vbg) at=$before_open
    let sample_error_mv = abs(vbg_open - $settled) * 1e3
    echo "sample_error_mv = $&sample_error_mv"
    wrdata wake_{$start}_{$tracking}.txt v(vref) v(xdut.vbg)
  end
end

* refresh 20 us after a first wake, core on 3.5 us before the switches open
alterparam t_open=11u
alterparam t_refresh=31u
alterparam vhold_start=0
reset
tran 10n 37u 0 50n uic
meas tran vbg_refresh find v(xdut.vbg) at=34.49u
let sample_error_mv = abs(vbg_refresh - $settled) * 1e3
echo "sample_error_mv = $&sample_error_mv"
.endc
.end
