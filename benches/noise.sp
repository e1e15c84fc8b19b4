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

* controls while the core tracks onto the hold capacitor
* With bypass_level 0 this is the last clock before every opening: core on, switches
* closed, guard open, buffer on in hold, hold filter in. With bypass_level 1 it is the
* first wake's clock between the boost's end and the bypass's end.
.param bypass_level=0

* the sequencer's clock and the clocks from the bypass's end to the first opening
.param tclk=0.5u bypass_lead=2
.csparam tclk={tclk}
.csparam bypass_lead={bypass_lead}
Vcore core_on 0 {vddd}
Vcoreb core_onb 0 0
Vsamp samp 0 {vddd}
Vsampb sampb 0 0
Vgopen gopen 0 {vddd}
Vgopenb gopenb 0 0
Vboost boost 0 0
Vboostb boostb 0 {vddd}
Vbypass bypass 0 {bypass_level * vddd}
Vbypassb bypassb 0 {vddd - bypass_level * vddd}
Vbufen bufen 0 {vddd}
Vbufenb bufenb 0 0
Cpor por_n 0 20f

Xdut vdda vddd 0 vref por_n core_on core_onb samp sampb gopen gopenb boost boostb bypass bypassb
+ bufen bufenb peahold
Rload vref 0 1Meg
Cload vref 0 5p

* tracking state, from which the operating point converges without stepping
.nodeset v(xdut.vbg)=1.16 v(xdut.vhold)=1.16 v(vref)=1.16
.nodeset v(xdut.xcore.a)=0.62 v(xdut.xcore.b)=0.62 v(xdut.xcore.c)=0.56 v(xdut.xcore.top)=0.88
.nodeset v(xdut.tail)=1.33 v(xdut.dp)=0.9 v(xdut.dn)=0.9

* A refresh freezes the stationary noise of the tracking state behind the hold filter.
* The first wake freezes what is left of the bypassed state's noise after bypass_lead
* clocks behind the filter, plus what the filter lets in over that time, which
* benches/noise_budget.py works out from both runs and the filter's own noise spectrum.
* Each run's integrated noise is written for the per-device budget. The figures stay at
* -1 unless an analysis completes, and each run's plots are destroyed after it. A separate
* operating point checks that the core is up and the hold node tracks it.
.control
set filetype=ascii
setplot const
let hold_refresh_mv = -1
let bypass_mv = -1
let filter_density_nv = -1
let tracking_mv = 0
let core_up = 1
let lead = tclk * bypass_lead * 1e6
echo "bypass_lead_us = $&lead"

foreach level 0 1
  if $level = 0
    set case = refresh
  else
    set case = bypass
  end
  alterparam bypass_level=$level
  reset
  op
  set operating = $curplot
  let error_mv = abs(v(xdut.vhold) - v(xdut.vbg)) * 1e3
  let up = (v(xdut.vbg) gt 1.0) & (v(xdut.vbg) lt 1.4)
  noise v(xdut.vhold) Vdda dec 20 10 1g 1
  set integrated = $curplot
  let total_mv = onoise_total * 1e3
  write noise_{$case}.raw all
  setplot previous
  set spectral = $curplot
  let density = onoise_n.xdut.xsh.xrfilter.nr1 * 1e9
  setplot const
  let tracking_mv = max(tracking_mv, {$operating}.error_mv)
  let core_up = core_up & {$operating}.up
  if $level = 0
    let hold_refresh_mv = {$integrated}.total_mv
    let filter_density_nv = {$spectral}.density[80]
    setplot $spectral
    wrdata noise_refresh_filter.txt density
    setplot const
  else
    let bypass_mv = {$integrated}.total_mv
  end
  destroy all
end

setplot const
let valid = (hold_refresh_mv gt 0) & (hold_refresh_mv lt 1e3) & (bypass_mv gt 0) & (bypass_mv lt 1e3)
let valid = valid & (filter_density_nv gt 0) & (filter_density_nv lt 1e3)
if valid & core_up & (tracking_mv lt 1)
  echo "hold_noise_mv = $&hold_refresh_mv"
  echo "bypass_noise_mv = $&bypass_mv"
  echo "filter_density_nv = $&filter_density_nv"
else
  echo "noise: an analysis failed, or the core was not up and tracking"
end
.endc
.end
