Peahold model: the core loop tracking the hold capacitor

Vdda vdda 0 dc {vdd} ac 1

* core on, switches closed, guard open, filter in
Von on 0 {vdd}
Vonb onb 0 0
Vs s 0 {vdd}
Vsb sb 0 0
Vbypass bypass 0 0
Vbypassb bypassb 0 {vdd}
Vguard guard 0 1.16

Xbias vdda 0 ibuf icore iok bias_ok pea_bias
Xcore vbg 0 tail dp dn pea_core
Xamp vdda 0 vbg tail dp dn icore iok on onb amp_ok pea_amp
Xstart vdda 0 vbg on onb dp pea_startup
Xsh vbg vhold guard s sb 0 vdda bypass bypassb vdda 0 pea_sh
Cibuf ibuf 0 1p

.nodeset v(vbg)=1.16 v(vhold)=1.16 v(xcore.a)=0.62 v(xcore.b)=0.62 v(xcore.c)=0.56 v(xcore.top)=0.88
.nodeset v(tail)=1.33 v(dp)=0.9 v(dn)=0.9

* Each analysis writes its own table. A case is 1 mV on the threshold of the load's diode
* (load_diode) or output side (load_output), which gives the load's share of the input
* offset, and then the nominal loop at each end of the temperature range.
.control
set wr_singlescale
set wr_vecnames

op
let offset = v(xcore.a) - v(xcore.b)
wrdata loop_nominal.txt v(vbg) v(xcore.top) v(xcore.a) v(xcore.b) v(xcore.c) offset v(xamp.sn)

noise v(vhold) Vdda dec 20 10 1g 1
wrdata loop_noise.txt onoise_total
setplot previous
let filter_density = onoise_n.xsh.xrfilter.nr1
wrdata loop_filter.txt filter_density

alter @n.xamp.xloadn.nsg13_hv_nmos[delvto]=1m
op
let offset = v(xcore.a) - v(xcore.b)
wrdata loop_load_diode.txt v(vbg) offset
alter @n.xamp.xloadn.nsg13_hv_nmos[delvto]=0

alter @n.xamp.xloadp.nsg13_hv_nmos[delvto]=1m
op
let offset = v(xcore.a) - v(xcore.b)
wrdata loop_load_output.txt v(vbg) offset
alter @n.xamp.xloadp.nsg13_hv_nmos[delvto]=0

foreach temperature -20 27 85
  option temp=$temperature
  op
  let offset = v(xcore.a) - v(xcore.b)
  wrdata loop_{$temperature}.txt v(vbg) v(xcore.top) v(xcore.a) v(xcore.b) v(xcore.c) offset
end
.endc
.end
