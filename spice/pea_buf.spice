* low-power output buffer, one-stage amplifier driving an NMOS follower, with a wake boost
* The feedback input fb has its own port, so the loop bench can open the loop at a gate.
* Junctions for one finger of width W: as=ad=W*0.34u, ps=pd=2*(W+0.34u).
.subckt pea_buf vdda vss vin vout fb ibias boost boostb en enb

* bias diode, 100 nA from pea_bias
XNd ibias ibias vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail, 0.27 uA, the same in hold and boost
XNt t1 ibias vss vss sg13_hv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNte tail en t1 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, 196 um2 a device for offset
XNa vm vin tail vss sg13_hv_nmos w=14u l=14u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
XNb vg fb tail vss sg13_hv_nmos w=14u l=14u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

* mirror load, long and narrow so its gm stays low against the pair
XPa vm vm vdda vdda sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPb vg vm vdda vdda sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dominant pole on the follower gate
XCc vg vss cap_cmim w=26u l=26u

* follower
XNf vdda vg vout vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* follower sink, 0.63 uA
XNs s1 ibias vss vss sg13_hv_nmos w=7u l=2u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XNse vout en s1 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost reference, 0.1 uA, always on
* It runs in hold too, so switching the boost never disturbs the ibias node of the hold mirrors.
XNbr pboost ibias vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPbr pboost pboost vdda vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* auxiliary pair, 4 uA, boost only
* A PMOS pair works from vin = 0 and, in strong inversion, gives slew current with moderate gm.
* Turning it off kicks the hold node by up to 9 mV, so the boost must end at least 0.25 us
* before the switches open, while the core can still remove the kick.
XPt2 at1 pboost vdda vdda sg13_hv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
XPt2s atail boostb at1 vdda sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPp ax vin atail atail sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPq az fb atail atail sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNatc atail boostb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* auxiliary mirrors onto vg, cut at their gates in hold
XNxd ax ax vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNxm vg ax vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNzd az az vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNzm aw az vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPwd aw aw vdda vdda sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPwm vg aw vdda vdda sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNxc ax boostb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNzc az boostb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPwc aw boost vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* boost follower, four copies of the follower
* The extra sink is four times the hold sink plus four times the 1 Mohm load (250 kohm), so the
* copies run at the follower's current density at every corner and vg stays put when the boost
* ends. Their gates are switched rather than their drains, so no drain charge lands on vout.
XSg ng boostb vg vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSo ng boostb vout vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNf2a vdda ng vout vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNf2b vdda ng vout vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNf2c vdda ng vout vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNf2d vdda ng vout vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPn2 n1 pboost vdda vdda sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPn2s nb2 boostb n1 vdda sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNn2d nb2 nb2 vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XNn2c nb2 boostb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNs2 vout nb2 vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRl2 vout rl2 vss rppd w=0.5u l=480u b=0
XNl2 rl2 boost vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down clamps
* The tail goes to vdda, not to ground, because the input device's gate stays on the
* held value and would conduct from the vm clamp into a grounded tail.
XPct tail en vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPcm vm en vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNcg vg enb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNco vout enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XWvg vg vss cparasitic c=5f
XWvm vm vss cparasitic c=5f
XWtail tail vss cparasitic c=5f
XWout vout vss cparasitic c=5f
XWatail atail vss cparasitic c=5f
XWng ng vss cparasitic c=5f
XWaw aw vss cparasitic c=5f
.ends pea_buf
