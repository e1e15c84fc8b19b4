Peahold powerdown: en falls after the first sample, and every net but the hold node is probed for a driver
.include spice/peahold.spice

* supplies
Vdda vdda_source 0 pwl(0 0 1u {vdd})
Rdda vdda_source vdda 2
Cdda vdda 0 100p
Vddd vddd_source 0 pwl(0 0 1u {vddd})
Rddd vddd_source vddd 2
Cddd vddd 0 100p

* en high for the first sample, low from t_off
* The clock stops once the sequencer is in reset, since no analog node sees it.
.param t_off=20.1u
Vclock_control clock_control 0 pwl(0 0 {t_off+2u} 0 {t_off+2.01u} 1)
Ven en_source 0 pwl(0 0 12.1u 0 12.11u {vddd} {t_off} {vddd} {t_off+10n} 0)
Ren en_source en 1k
Cen en 0 20f
Vreq refresh_req 0 0

* period setting, tied through 1k like en (bit 0 on period0)
.param period_setting=0
Vperiod0 period0_source 0 pwl(0 0 1u {vddd*(period_setting-2*floor(period_setting/2))})
Rperiod0 period0_source period0 1k
Cperiod0 period0 0 20f
Vperiod1 period1_source 0 pwl(0 0 1u {vddd*floor(period_setting/2)})
Rperiod1 period1_source period1 1k
Cperiod1 period1 0 20f

* en, low until 12.1 us, holds the RTL in reset
.param steps_from=12u
.include benches/sequencer.inc
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/peahold_seq.vvp"]

* probes
* Each window pushes probe_current into a few nets, then pulls it out. The clamps stop a floating
* net at a diode drop outside the rails, where ngspice's gmin would otherwise take it to volts.
.param probe_current=1n probe_start={t_off+50u} probe_step=35u probe_edge=0.1u
.param probe_period={2*probe_step+1u}
.include build/powerdown_probes.inc

* reference nets on the first window
* A floating 1 pF net must be found and a 5 Mohm one must not, or the windows prove nothing.
* The largest capacitor off the hold node is the buffer's 1 pF on vg.
Cfloating floating_reference 0 1p
Gfloating 0 floating_reference window_0 0 {probe_current}
Dfloating_high floating_reference vdda probe_clamp
Dfloating_low 0 floating_reference probe_clamp
Rdriven driven_reference 0 5Meg
Cdriven driven_reference 0 1p
Gdriven 0 driven_reference window_0 0 {probe_current}

* maximum step: half a clock period
.tran 20n {probe_start+probe_windows*probe_period} 0 0.25u uic

.control
save v(por_n) v(ready) v(xdut.samp_hv) v(xdut.bias_ok) v(vddd) v(vdda) v(en) v(xdut.vhold)
save v(floating_reference) v(driven_reference) $probe_marks $probe_nodes
run
let valid = 1

* first sample before en falls, probes after
let t_first = 1
meas tran t_first when v(xdut.samp_hv)=1.5 fall=1
let t_en_low = 1
meas tran t_en_low when v(en)=0.6 fall=1
let t_begin = 1
meas tran t_begin when v(window_0)=0.5 rise=1
let n = length(time) - 1
let t_end = time[n]
if t_first ge t_en_low
  echo "no first sample before en fell"
  let valid = 0
end

* bias ok and por_n steady through the probing
let por_low = 0
let bias_low = 0
let vddd_level = 1e3
let vdda_level = 1e3
meas tran por_low min v(por_n) from=t_begin to=t_end
meas tran bias_low min v(xdut.bias_ok) from=t_begin to=t_end
meas tran vddd_level find v(vddd) at=t_begin
meas tran vdda_level find v(vdda) at=t_begin
if por_low lt 0.9 * vddd_level
  echo "por_n fell during the probing"
  let valid = 0
end
if bias_low lt 0.9 * vdda_level
  echo "bias ok fell during the probing"
  let valid = 0
end

* A driven net moves less than 30 mV under 1 nA. The weakest drive in power-down is the
* reset's diode stack on sense, about 17 Mohm at the slow corner, and a floating 1 pF net
* reads 35 Mohm after one window.
let probe_current = @gprobe_0[gain]
let impedance_limit = 30e6

* impedance of a net over its window, from the step up and the step down
let undriven = 0
let index = 1
let count = $probe_count
let last = count + 2
set probe_nodes = ( $probe_nodes floating_reference driven_reference )
set probe_marks = ( $probe_marks window_0 window_0 )
let found_floating = 0
let found_driven = 0
while index le last
  let v_start = 1e6
  let v_high = -1e6
  let v_low = 1e6
  let t_up = 1
  let t_flip = 1
  let t_done = 1
  meas tran t_up when v($probe_marks[$&index])=0.5 rise=1
  meas tran t_flip when v($probe_marks[$&index])=-0.5 fall=1
  meas tran t_done when v($probe_marks[$&index])=-0.5 rise=1
  let t_read_start = t_up - 0.2u
  let t_read_high = t_flip - 0.1u
  let t_read_low = t_done - 0.1u
  meas tran v_start find v($probe_nodes[$&index]) at=t_read_start
  meas tran v_high find v($probe_nodes[$&index]) at=t_read_high
  meas tran v_low find v($probe_nodes[$&index]) at=t_read_low
  let z_up = abs(v_high - v_start) / probe_current
  let z_down = abs(v_high - v_low) / (2 * probe_current)
  let z = (z_up gt z_down) * z_up + (z_up le z_down) * z_down
  let z_mohm = z * 1e-6
  echo "probe $probe_nodes[$&index] from $&v_start V, $&z_mohm Mohm"
  if index le count
    if z gt impedance_limit
      echo "undriven $probe_nodes[$&index] at $&z_mohm Mohm"
      let undriven = undriven + 1
    end
  end
  if index eq count + 1
    let found_floating = z gt impedance_limit
  end
  if index eq last
    let found_driven = z gt impedance_limit
  end
  let index = index + 1
end
if found_floating eq 0
  echo "the floating reference net was not found"
  let valid = 0
end
if found_driven eq 1
  echo "the driven reference net was taken for floating"
  let valid = 0
end

if valid eq 1
  echo "undriven_nodes = $&undriven"
end

* what power-down leaves on the hold capacitor, for the datasheet
let hold_at_off = -1
let hold_at_end = -1
meas tran hold_at_off find v(xdut.vhold) at=t_en_low
let t_hold_end = t_end - 1u
meas tran hold_at_end find v(xdut.vhold) at=t_hold_end
let hold_off_v = hold_at_off
let hold_end_v = hold_at_end
let hold_after_us = (t_hold_end - t_en_low) * 1e6
echo "hold_off_v = $&hold_off_v"
echo "hold_end_v = $&hold_end_v"
echo "hold_after_us = $&hold_after_us"
.endc
.end
