Peahold model: the hold node between refreshes, its buffer and its leakage

* The held value, held, is set ahead of this deck to the core loop's vbg.
Vdda vdda 0 {vdd}

* holding: core off with vbg clamped, switches open, guard closed, buffer in hold mode
Vcore core 0 0
Vhold vhold 0 dc {held} ac 1
Vs s 0 0
Vsb sb 0 {vdd}
Vg g 0 {vdd}
Vgb gb 0 0
Vboost boost 0 0
Vboostb boostb 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0

Xbias vdda 0 ibuf icore iok bias_ok pea_bias
Xsh core vhold vref s sb g gb boost boostb vdda 0 pea_sh
Xbuf vdda 0 vhold vref vref ibuf boost boostb en enb pea_buf
Rload vref 0 1Meg
Cload vref 0 5p
Cicore icore 0 1p
Ciok iok 0 1p

.nodeset v(vref)={held}

* leakage is what the hold node draws from the source, capacitance from 1 kHz, and the
* buffer cases put 1 mV on the threshold of its input pair (input, feedback) and of its
* mirror (diode, output)
.control
set wr_singlescale
set wr_vecnames

op
let offset = v(vref) - v(vhold)
let leakage = -i(Vhold)
wrdata hold_nominal.txt offset leakage

ac lin 1 1k 1k
let capacitance = imag(-i(Vhold)) / (2 * pi * 1k)
wrdata hold_capacitance.txt capacitance

noise v(vref) Vhold dec 20 10 1g 1
wrdata hold_noise.txt onoise_total

foreach device xna xnb
  alter @n.xbuf.{$device}.nsg13_hv_nmos[delvto]=1m
  op
  let offset = v(vref) - v(vhold)
  wrdata hold_{$device}.txt offset
  alter @n.xbuf.{$device}.nsg13_hv_nmos[delvto]=0
end
foreach device xpa xpb
  alter @n.xbuf.{$device}.nsg13_hv_pmos[delvto]=1m
  op
  let offset = v(vref) - v(vhold)
  wrdata hold_{$device}.txt offset
  alter @n.xbuf.{$device}.nsg13_hv_pmos[delvto]=0
end

foreach temperature -20 27 85
  option temp=$temperature
  op
  let offset = v(vref) - v(vhold)
  let leakage = -i(Vhold)
  wrdata hold_{$temperature}.txt offset leakage
end
.endc
.end
