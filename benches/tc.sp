Peahold tc: sampled output from -20 to 85 C, box method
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

* At each temperature the circuit powers up from zero, the first wake is replayed,
* and the output is read 2.5 us after the switches open. tc_box.py takes the points from tc_points.txt. A measure that
* fails leaves the 1e9 marker, which tc_box.py refuses.
* saved vectors, as a card: reset drops a save command
.save v(vref)
.control
alterparam t_en=8u
alterparam t_open=11u
reset
shell rm -f tc_points.txt
foreach temperature -20 0 15 27 45 65 85
  option temp=$temperature
  tran 10n 13.5u 0 50n uic
  let held = 1e9
  meas tran held find v(vref) at=13.5u
  echo "$temperature $&held" >> tc_points.txt
end
.endc
.end
