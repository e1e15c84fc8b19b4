Peahold loop: phase margin of the core loop with and without the hold capacitor, and of the buffer in hold and boost
* The core loop is opened between the amplifier output and everything it drives,
* with Tian's voltage and current injection. The buffer loop is opened at its
* feedback gate, where one voltage injection is exact.

.param hold=0 boost_on=0 bypass=0

Vdda vdda 0 {vdd}

* bias, shared as in the top
Xbias vdda 0 ibuf icore iok bias_ok pea_bias

* core loop, opened at vbg
Xamp vdda 0 amp_out tail dp dn icore iok vdda 0 amp_ok pea_amp
Vinject vbg amp_out dc 0 ac 0
Iinject 0 vbg dc 0 ac 0
Xcore vbg 0 tail dp dn pea_core
Xstart vdda 0 vbg vdda 0 dp pea_startup
XWvbg vbg 0 cparasitic c=20f

* hold path on vbg: switches closed and guard open while tracking, else open.
* The guard side is vref, a low-impedance node, held here by a source. The hold
* node floats while the switches are open, so 1 Gohm to the guard side sets it.
Vs core_s 0 {hold * vdd}
Vsb core_sb 0 {vdd - hold * vdd}
Vg core_g 0 {vdd - hold * vdd}
Vgb core_gb 0 {hold * vdd}
Vbypass core_bypass 0 {bypass * vdd}
Vbypassb core_bypassb 0 {vdd - bypass * vdd}
Xsh vbg core_hold core_guard core_s core_sb core_g core_gb core_bypass core_bypassb vdda 0 pea_sh
Vguard core_guard 0 1.15
Rhold_set core_hold core_guard 1G

* buffer loop, opened at fb, driving 1 Mohm and 5 pF
Vboost boost 0 {boost_on * vdd}
Vboostb boostb 0 {vdd - boost_on * vdd}
Xbuf vdda 0 buf_in vref fb ibuf boost boostb vdda 0 pea_buf
Vfeedback fb vref dc 0 ac 0
Rload vref 0 1Meg
Cload vref 0 5p
Vbuf_in buf_in 0 1.15

.control
save all

* input pair's headroom, the smaller of its two source-drain voltages
op
let pair_a = v(tail) - v(dp)
let pair_b = v(tail) - v(dn)
let pair_vds_v = (pair_a + pair_b - abs(pair_a - pair_b)) / 2
echo "pair_vds_v = $&pair_vds_v"
destroy all

* core loop: two runs, voltage then current injection
foreach hold_case 0 1 2
  alterparam hold=1
  alterparam bypass=0
  if $hold_case = 0
    alterparam hold=0
  end
  if $hold_case = 1
    alterparam bypass=1
  end
  reset
  alter Vinject acmag=1
  alter Iinject acmag=0
  ac dec 40 100 1g
  let tv = -v(amp_out) / v(vbg)
  set voltage_plot = $curplot
  alter Vinject acmag=0
  alter Iinject acmag=1
  ac dec 40 100 1g
  let ti = i(Vinject) / (1 - i(Vinject))
  let loop_gain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  meas ac crossover when gain_db=0 fall=1
  meas ac phase_at_crossover find phase_deg when gain_db=0 fall=1
  let core_pm_deg = 180 + phase_at_crossover
  echo "core_pm_deg = $&core_pm_deg"
  let crossover_mhz = crossover / 1e6
  echo "core_crossover_mhz = $&crossover_mhz"
end
alter Iinject acmag=0

* buffer loop in hold and in boost
foreach boost_case 0 1
  alterparam boost_on=$boost_case
  reset
  alter Vfeedback acmag=1
  ac dec 40 100 1g
  let buffer_gain = -v(vref) / v(fb)
  let gain_db = db(buffer_gain)
  let phase_deg = 180 / pi * cph(buffer_gain)
  meas ac crossover when gain_db=0 fall=1
  meas ac phase_at_crossover find phase_deg when gain_db=0 fall=1
  let buffer_pm_deg = 180 + phase_at_crossover
  echo "buffer_pm_deg = $&buffer_pm_deg"
  let crossover_mhz = crossover / 1e6
  echo "buffer_crossover_mhz = $&crossover_mhz"
end
.endc
.end
