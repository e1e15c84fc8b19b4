Peahold core_tc: the core loop's output vbg from -20 to 85 C, box method
* The amplifier, start-up and bias are the leaves' own netlists. Only the core
* comes from the configuration, so it is the drawn and extracted one.
.include spice/pea_bias.spice
.include spice/pea_amp.spice
.include spice/pea_startup.spice
.include spice/pea_sh.spice

Vdda vdda_source 0 pwl(0 0 0.1u 0 1.1u {vdd})
Rdda vdda_source vdda 2
Cdda vdda 0 100p

* core on once the bias has settled, switches tracking onto the hold capacitor
Von on 0 pwl(0 0 4u 0 4.002u {vdd})
Vonb onb 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
Vs s 0 pwl(0 0 4u 0 4.002u {vdd})
Vsb sb 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
Vbypass bypass 0 0
Vbypassb bypassb 0 {vdd}

Xbias vdda 0 ibuf icore iok bias_ok pea_bias
Xcore vbg 0 tail dp dn pea_core
Xamp vdda 0 vbg tail dp dn icore iok on onb amp_ok pea_amp
Xstart vdda 0 vbg on onb dp pea_startup
Xsh vbg vhold guard s sb 0 vdda bypass bypassb vdda 0 pea_sh
Vguard guard 0 1.15
Rguard vhold guard 1G
Cibuf ibuf 0 1p

* At each temperature the loop starts from zero, and vbg is averaged from 5 to 6 us
* after the core turns on, within 1 uV of its average 6 us later at slow and fast.
* A measure that fails leaves the 1e9 marker, which tc_box.py refuses.
.save v(vbg)
.control
shell rm -f tc_points.txt
foreach temperature -20 0 15 27 45 65 85
  option temp=$temperature
  tran 10n 10u 0 50n uic
  let vbg_end = 1e9
  meas tran vbg_end avg v(vbg) from=9u to=10u
  echo "$temperature $&vbg_end" >> tc_points.txt
end
.endc
.end
