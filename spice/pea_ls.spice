* level shifter, 1.2 V logic to vdda, with a safe-state override
* Junctions for one finger of width W: as=ad=W*0.34u, ps=pd=2*(W+0.34u).
.subckt pea_ls vddd vdda vss in inb out outb off

* override inverter
XPo offb off vdda vdda sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNo offb off vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* latch
* The pull-ups are long and narrow so that the input NMOS, with only vddd on their
* gates, still win at the slow corner with vddd at 1.08 V.
XPa a b vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPb b a vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNa a in mid vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNe mid offb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb b inb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNf b off vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output drivers, about 100 fF each
XPout out a vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNout out a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPoutb outb b vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutb outb b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XWa a vss cparasitic c=2f
XWb b vss cparasitic c=2f
.ends pea_ls
