Peahold noise: rms noise on the hold node just before the switches open, first wake and refresh
.include spice/peahold.spice

* ngspice has no periodic noise analysis, so the stationary noise of the tracking state
* stands for what each opening freezes, and the figure is an estimate.

* vdda is the analysis's input source
Vdda vdda_source 0 dc {vdd} ac 1
Rdda vdda_source vdda 2
Cdda vdda 0 100p
Vddd vddd_source 0 {vddd}
Rddd vddd_source vddd 2
Cddd vddd 0 100p

* controls as the sequencer leaves them in the last clock before an opening
* The operating point is then the tracking state: core on, switches closed, guard open,
* buffer on. The boost, which also bypasses the noise filter, has ended by then on the
* first wake and never runs on a refresh, so boost_level is 0 for both openings.
.param boost_level=0
Vcore core_on 0 {vddd}
Vcoreb core_onb 0 0
Vsamp samp 0 {vddd}
Vsampb sampb 0 0
Vgopen gopen 0 {vddd}
Vgopenb gopenb 0 0
Vboost boost 0 {boost_level * vddd}
Vboostb boostb 0 {vddd - boost_level * vddd}
Vbufen bufen 0 {vddd}
Vbufenb bufenb 0 0
Cpor por_n 0 20f

Xdut vdda vddd 0 vref por_n core_on core_onb samp sampb gopen gopenb boost boostb bufen bufenb
+ peahold
Rload vref 0 1Meg
Cload vref 0 5p

* tracking state, from which the operating point converges without stepping
.nodeset v(xdut.vbg)=1.16 v(xdut.vhold)=1.16 v(vref)=1.16
.nodeset v(xdut.xcore.a)=0.62 v(xdut.xcore.b)=0.62 v(xdut.xcore.c)=0.56 v(xdut.xcore.top)=0.88
.nodeset v(xdut.tail)=1.33 v(xdut.dp)=0.9 v(xdut.dn)=0.9

* The figures stay at -1 unless an analysis completes, and only positive finite ones
* are printed. Each run's plots are destroyed after it, so a failed run cannot read
* the last one's. A separate operating point checks that the core is up and the hold
* node tracks it. The filter resistor's density at 100 kHz shows that rppd makes noise.
.control
setplot const
let hold_first_mv = -1
let hold_refresh_mv = -1
let filter_density_nv = -1
let tracking_mv = 1e3
let core_up = 0

* first wake
alterparam boost_level=0
reset
op
set operating = $curplot
let error_mv = abs(v(xdut.vhold) - v(xdut.vbg)) * 1e3
let up = (v(xdut.vbg) gt 1.0) & (v(xdut.vbg) lt 1.4)
noise v(xdut.vhold) Vdda dec 20 10 1g 1
set integrated = $curplot
let total_mv = onoise_total * 1e3
setplot previous
set spectral = $curplot
let density = onoise_n.xdut.xsh.xrfilter.nr1[80] * 1e9
setplot const
let hold_first_mv = {$integrated}.total_mv
let filter_density_nv = {$spectral}.density
let tracking_mv = {$operating}.error_mv
let core_up = {$operating}.up
destroy all

* refresh
alterparam boost_level=0
reset
op
set operating = $curplot
let error_mv = abs(v(xdut.vhold) - v(xdut.vbg)) * 1e3
let up = (v(xdut.vbg) gt 1.0) & (v(xdut.vbg) lt 1.4)
noise v(xdut.vhold) Vdda dec 20 10 1g 1
set integrated = $curplot
let total_mv = onoise_total * 1e3
setplot const
let hold_refresh_mv = {$integrated}.total_mv
let tracking_mv = max(tracking_mv, {$operating}.error_mv)
let core_up = core_up & {$operating}.up
destroy all

setplot const
let worst = hold_first_mv
if hold_refresh_mv < worst
  let worst = hold_refresh_mv
end
let valid = (worst gt 0) & (worst lt 1e3) & (filter_density_nv gt 0) & (filter_density_nv lt 1e3)
if valid & core_up & (tracking_mv lt 1)
  echo "hold_noise_mv = $&hold_first_mv"
  echo "hold_noise_mv = $&hold_refresh_mv"
  echo "filter_density_nv = $&filter_density_nv"
else
  echo "noise: an analysis failed, or the core was not up and tracking"
end
.endc
.end
