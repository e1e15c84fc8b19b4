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

* vdda detector, rises near 2.7 V and falls near 2.55 V
* Two long diodes from vdda run at the sink's current, so sense rises only once vdda passes
* two of their drops. The sink mirrors a reference from a long PMOS on vddd, whose current
* falls at the slow corner as the diode drops grow, so the threshold moves little over the
* corners. While vdda is under the threshold an extra sink raises it, for hysteresis.
XPa1 stack stack vdda vdda sg13_hv_pmos w=0.9u l=60u ng=1 as=0.31p ad=0.31p ps=2.48u pd=2.48u
XPa2 sense sense stack stack sg13_hv_pmos w=0.9u l=60u ng=1 as=0.31p ad=0.31p ps=2.48u pd=2.48u
XPref ref vss vddd vddd sg13_hv_pmos w=0.3u l=150u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNref ref ref vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The sink is three times the reference so that sense stays well under 30 Mohm.
XNsink sense ref vss vss sg13_hv_nmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNextra sense ref extra vss sg13_hv_nmos w=0.6u l=4u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XNswitch extra under vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* The keeper lifts extra to vdda once the switch is off, so the extra sink is off and extra is
* still driven. It is long to limit the current while both change.
XPkeep extra under vdda vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* sense against a third of the reference
XNcopy pbias ref vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPbias pbias pbias vdda vdda sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPu under pbias vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNu under sense vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPv above under vdda vdda sg13_hv_pmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNv above under vss vss sg13_hv_nmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* hold while any input is low
XPh1 hold good vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPh2 hold oka vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPh3 hold okb vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPh4 hold above vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNh1 hold good h1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNh2 h1 oka h2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNh3 h2 okb h3 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNh4 h3 above vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
XWsense sense vss cparasitic c=2f
XWpor por_n vss cparasitic c=5f
XWls lsoff vss cparasitic c=5f
.ends pea_por
