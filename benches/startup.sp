Peahold startup: the bias on a vdda ramp and the core on its enable, to within 1 %
* The leaves are wired as in the top, with zero-volt sources in the bias lines so
* that the bias currents can be read.

.param track=1 t_on=30u

* supply: a 1 us ramp from 0.1 us, every run starting from zero
Vdda vdda_source 0 pwl(0 0 0.1u 0 1.1u {vdd})
Rdda vdda_source vdda 2
Cdda vdda 0 100p

* core enable and the switches, at vdda levels as the shifters give them
Von on 0 pwl(0 0 {t_on} 0 {t_on+2n} {vdd})
Vonb onb 0 pwl(0 {vdd} {t_on} {vdd} {t_on+2n} 0)
Vs s 0 pwl(0 0 {t_on} 0 {t_on+2n} {track*vdd})
Vsb sb 0 pwl(0 {vdd} {t_on} {vdd} {t_on+2n} {vdd-track*vdd})
Vg g 0 pwl(0 {vdd} {t_on} {vdd} {t_on+2n} {vdd-track*vdd})
Vgb gb 0 pwl(0 0 {t_on} 0 {t_on+2n} {track*vdd})
Vbufen bufen 0 pwl(0 0 {t_on} 0 {t_on+2n} {vdd})
Vbufenb bufenb 0 pwl(0 {vdd} {t_on} {vdd} {t_on+2n} 0)

* bias with its loads behind ammeters
Xbias vdda 0 ibuf_out icore_out iok_out bias_ok pea_bias
Vibuf ibuf_out ibuf 0
Vicore icore_out icore 0
Viok iok_out iok 0

* core loop, hold path and buffer
Xcore vbg 0 tail dp dn pea_core
Xamp vdda 0 vbg tail dp dn icore iok on onb amp_ok pea_amp
Xstart vdda 0 vbg on onb dp pea_startup
Xsh vbg vhold vref s sb g gb s sb vdda 0 pea_sh
Xbuf vdda 0 vhold vref vref ibuf 0 vdda bufen bufenb pea_buf
Rload vref 0 1Meg
Cload vref 0 5p
XWvbg vbg 0 cparasitic c=20f

* saved vectors, as a card: reset drops a save command
.save v(vbg) i(vibuf) i(vicore) i(viok) v(amp_ok) @n.xamp.xdiode.nsg13_hv_nmos[ids]
.control

* bias on the vdda ramp, core off
alterparam t_on=30u
reset
tran 5n 25u 0 20n uic
let n = length(time) - 1
let ibuf_end = i(vibuf)[n]
let icore_end = i(vicore)[n]
let iok_end = i(viok)[n]
* the larger of the two relative errors, its last crossing of 1 % interpolated between steps
* A failed meas keeps its old value, so each starts from a value that fails the check.
let error_buf = abs(i(vibuf) / ibuf_end - 1)
let error_core = abs(i(vicore) / icore_end - 1)
let deviation = (error_buf + error_core + abs(error_buf - error_core)) / 2
let t_last = 1
meas tran t_last when deviation=0.01 cross=last
let start_us = (t_last - 1.1u) * 1e6
echo "start_us = $&start_us"

* iok feeds the amplifier's bias detector, whose node sits high until the mirror
* gates arrive, so its current settles with the detector, not with the reference.
let error_iok = abs(i(viok) / iok_end - 1)
let t_iok = 1
meas tran t_iok when error_iok=0.01 cross=last
let iok_settle_us = (t_iok - 1.1u) * 1e6
echo "iok_settle_us = $&iok_settle_us"
let bias_na = icore_end * 1e9
echo "icore_na = $&bias_na"

* nbias through the diode that the leg mirrors, and the bias detector's last rise
let diode = @n.xamp.xdiode.nsg13_hv_nmos[ids]
let diode_end = diode[n]
let error_nbias = abs(diode / diode_end - 1)
let t_nbias = 1
meas tran t_nbias when error_nbias=0.01 cross=last
let nbias_settle_us = (t_nbias - 1.1u) * 1e6
echo "nbias_settle_us = $&nbias_settle_us"
let ok_level = v(amp_ok) / v(amp_ok)[n]
let t_ok = 1
meas tran t_ok when ok_level=0.5 rise=last
let amp_ok_us = (t_ok - 1.1u) * 1e6
meas tran diode_ok find diode at=t_ok
let ok_leg_ratio = diode_ok / diode_end
echo "amp_ok_us = $&amp_ok_us"
echo "ok_leg_ratio = $&ok_leg_ratio"

* core on its enable, tracking the hold capacitor and alone
foreach tracking 1 0
  alterparam t_on=12u
  alterparam track=$tracking
  reset
  tran 2n 24u 0 20n uic
  let n = length(time) - 1
  let vbg_end = v(vbg)[n]
  let deviation = abs(v(vbg) / vbg_end - 1)
  let t_last = 1
  meas tran t_last when deviation=0.01 cross=last
  let start_us = (t_last - 12u) * 1e6
  echo "start_us = $&start_us"
end
.endc
.end
