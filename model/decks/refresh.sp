Peahold model: the whole circuit through a first wake, a hold and one refresh, for the hold current and a refresh's charge
.include spice/peahold.spice
.include benches/sequence.inc

Vdda vdda_source 0 pwl(0 0 1u {vdd})
Rdda vdda_source vdda 2
Cdda vdda 0 100p
Vddd vddd_source 0 pwl(0 0 1u {vddd})
Rddd vddd_source vddd 2
Cddd vddd 0 100p

Xdut vdda vddd 0 vref por_n core_on core_onb samp sampb gopen gopenb boost boostb bypass bypassb
+ bufen bufenb peahold
Rload vref 0 1Meg
Cload vref 0 5p

* The first refresh's step is mostly the first wake's sample error, which depends on
* where en falls in the clock. The first wake therefore replays the cycle bench's, with
* en 0.11 us after a clock edge, so the core tracks for 7 clocks less 0.11 us. The
* refresh comes at 26 us and the run ends 12 us later, which gives the supply current 8 us
* to return to the hold level after the core turns off.
.param t_en=8.11u t_open=11.5u t_refresh=26u

.save v(vref) v(xdut.core_on_hv) v(xdut.samp_hv) i(Vdda) i(Vddd)
.control
set wr_singlescale
set wr_vecnames
tran 10n 38u 0 50n uic
let supply = -(i(Vdda) + i(Vddd))
wrdata refresh.txt v(vref) v(xdut.core_on_hv) v(xdut.samp_hv) supply
.endc
.end
