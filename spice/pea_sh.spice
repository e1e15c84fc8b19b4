* sample-and-hold, a noise filter, two series gates and a guard onto a MIM hold capacitor
* Junctions for one finger of width W: as=ad=W*0.34u, ps=pd=2*(W+0.34u).
.subckt pea_sh vin vhold vguard s sb g gb bypass bypassb vdda vss

* noise filter, about 130 kohm
* With the hold capacitor it makes a pole near 0.3 MHz, where the core's noise density is
* still flat, so the noise that an opening freezes falls with the square root of the pole.
* The time constant of about 0.53 us is still short against the two clocks between the
* bypass's end and the first opening, and the two clocks of a refresh.
XRfilter vin filtered vss rppd w=0.5u l=250u b=0

* filter bypass, closed while the first wake charges the capacitor from empty, on its own
* control so that it outlasts the buffer's boost by a clock
XNbypass filtered bypass vin vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPbypass filtered bypassb vin vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TG1, filter to middle node
XN1 mid s filtered vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1 mid sb filtered vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TG2, middle node to hold node
* The nwell of the TG2 PMOS and its dummy is tied to the middle node, which the guard holds at vref,
* so their junctions on the hold node sit near zero bias and carry neither leakage nor supply ripple.
XN2 vhold s mid vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP2 vhold sb mid mid sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* half-size dummies on the hold node
XN2d vhold sb vhold vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2d vhold s vhold mid sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* guard
XNg mid g vguard vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPg mid gb vguard vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* hold capacitor, 4.1 pF
XCh vhold vss cap_cmim w=52u l=52u

* wire loads
XWfiltered filtered vss cparasitic c=5f
XWmid mid vss cparasitic c=5f
XWhold vhold vss cparasitic c=5f
.ends pea_sh
