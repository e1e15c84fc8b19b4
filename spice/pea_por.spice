* power-on reset and level shifter disable
* Junctions for one finger of width W: as=ad=W*0.34u, ps=pd=2*(W+0.34u).
.subckt pea_por vdda vddd vss oka okb por_n lsoff

* vddd detector, trips near 0.9 V
* The pull-up stack has vddd on its last gate, so its current falls once vddd is up
* and only a few nA stand. The long pull-down sets the threshold above one Vth.
XPs1 s1 s1 vdda vdda sg13_hv_pmos w=0.3u l=20u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPs2 det vddd s1 vdda sg13_hv_pmos w=0.3u l=20u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNs det vddd vss vss sg13_hv_nmos w=0.3u l=15u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* good and lsoff, long first stage against crossover current
XPg good det vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNg good det vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPl lsoff good vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNl lsoff good vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold while any input is low
XPh1 hold good vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPh2 hold oka vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPh3 hold okb vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNh1 hold good h1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNh2 h1 oka h2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNh3 h2 okb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPr release hold vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNr release hold vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vddd-domain output
* A second hold term comes from the vddd side, so that por_n is pulled low when
* vdda is absent and the vdda-domain nodes sit at 0.
XPz absent release vddd vddd sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNz absent release vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPo1 o1 absent vddd vddd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPo2 por_n hold o1 vddd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNo1 por_n absent vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNo2 por_n hold vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
XWdet det vss cparasitic c=2f
XWpor por_n vss cparasitic c=5f
XWls lsoff vss cparasitic c=5f
.ends pea_por
