Peahold model: the whole circuit in its tracking state, the transistor run that the model must meet
.include spice/peahold.spice

Vdda vdda_source 0 pwl(0 0 1u {vdd})
Rdda vdda_source vdda 2
Cdda vdda 0 100p
Vddd vddd_source 0 pwl(0 0 1u {vddd})
Rddd vddd_source vddd 2
Cddd vddd 0 100p

* A first wake held open: the core turns on at 4 us and the switches close with it, the
* boost charges the hold capacitor until 9 us, the filter's bypass ends half a microsecond
* later, and the core then tracks through the filter. The sequencer's own timing plays no
* part in the held value.
Vcore core_on_s 0 pwl(0 0 4u 0 4.005u {vddd})
Vcoreb core_onb_s 0 pwl(0 {vddd} 4u {vddd} 4.005u 0)
Vsamp samp_s 0 pwl(0 0 4u 0 4.005u {vddd})
Vsampb sampb_s 0 pwl(0 {vddd} 4u {vddd} 4.005u 0)
Vgopen gopen_s 0 pwl(0 0 4u 0 4.005u {vddd})
Vgopenb gopenb_s 0 pwl(0 {vddd} 4u {vddd} 4.005u 0)
Vboost boost_s 0 pwl(0 0 4u 0 4.005u {vddd} 9u {vddd} 9.005u 0)
Vboostb boostb_s 0 pwl(0 {vddd} 4u {vddd} 4.005u 0 9u 0 9.005u {vddd})
Vbypass bypass_s 0 pwl(0 0 4u 0 4.005u {vddd} 9.5u {vddd} 9.505u 0)
Vbypassb bypassb_s 0 pwl(0 {vddd} 4u {vddd} 4.005u 0 9.5u 0 9.505u {vddd})
Vbufen bufen_s 0 {vddd}
Vbufenb bufenb_s 0 0

* logic output drive, about 2 kohm a cell
Rcore core_on_s core_on 2k
Rcoreb core_onb_s core_onb 2k
Rsamp samp_s samp 2k
Rsampb sampb_s sampb 2k
Rgopen gopen_s gopen 2k
Rgopenb gopenb_s gopenb 2k
Rboost boost_s boost 2k
Rboostb boostb_s boostb 2k
Rbypass bypass_s bypass 2k
Rbypassb bypassb_s bypassb 2k
Rbufen bufen_s bufen 2k
Rbufenb bufenb_s bufenb 2k
Cpor por_n 0 20f

Xdut vdda vddd 0 vref por_n core_on core_onb samp sampb gopen gopenb boost boostb bypass bypassb
+ bufen bufenb peahold
Rload vref 0 1Meg
Cload vref 0 5p

.save v(vref) v(xdut.vhold) v(xdut.vbg)
.control
set wr_singlescale
set wr_vecnames
tran 10n 14u 0 50n uic
wrdata whole.txt v(vref) v(xdut.vhold) v(xdut.vbg)
.endc
.end
