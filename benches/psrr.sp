Peahold psrr: rejection of a 10 kHz tone on vdda while holding
.include spice/peahold.spice
.include benches/sequence.inc

* The circuit powers up from zero, makes its first wake and holds from 14 us. The
* tone starts at 20 us, and the rejection is read over its third and fourth periods.
Vdda vdda_ramp 0 pwl(0 0 1u {vdd})
Vtone vdda_source vdda_ramp sin(0 10m 10k 20u 0 0)
Rdda vdda_source vdda 2
Cdda vdda 0 100p
Vddd vddd_source 0 pwl(0 0 1u {vddd})
Rddd vddd_source vddd 2
Cddd vddd 0 100p

Xdut vdda vddd 0 vref por_n core_on core_onb samp sampb gopen gopenb boost boostb bypass bypassb
+ bufen bufenb peahold
Rload vref 0 1Meg
Cload vref 0 5p

* saved vectors, as a card: reset drops a save command
.save v(vref) v(vdda)
.control
alterparam t_en=8u
alterparam t_open=11u
reset
tran 0.2u 420u 0 0.2u uic
meas tran supply_pp pp v(vdda) from=220u to=420u
meas tran vref_pp pp v(vref) from=220u to=420u
meas tran vref_held avg v(vref) from=220u to=420u
let psrr_db = 20 * log10(supply_pp / vref_pp)
echo "vref_hold_v = $&vref_held"
echo "psrr_db = $&psrr_db"

* waveforms for the datasheet
set wr_vecnames
set wr_singlescale
wrdata psrr_wave.txt v(vdda) v(vref)
.endc
.end
