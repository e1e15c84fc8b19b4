* always-on PTAT current reference, beta multiplier
* Junctions for one finger of width W: as=ad=W*0.34u, ps=pd=2*(W+0.34u).
.subckt pea_bias vdda vss ibuf icore iok ok

* core, about 28 nA a branch, K = 4
XN1 vn vn vss vss sg13_hv_nmos w=1.5u l=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN2a vp vn rs vss sg13_hv_nmos w=1.5u l=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN2b vp vn rs vss sg13_hv_nmos w=1.5u l=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN2c vp vn rs vss sg13_hv_nmos w=1.5u l=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN2d vp vn rs vss sg13_hv_nmos w=1.5u l=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP3 vp vp vdda vdda sg13_hv_pmos w=0.75u l=3u ng=1 as=0.26p ad=0.26p ps=2.18u pd=2.18u
XP4 vn vp vdda vdda sg13_hv_pmos w=0.75u l=3u ng=1 as=0.26p ad=0.26p ps=2.18u pd=2.18u

* degeneration, Vt ln 4 over about 1.6 Mohm
XR1 rs r1 vss rppd w=0.5u l=760u b=0
XR2 r1 r2 vss rppd w=0.5u l=760u b=0
XR3 r2 r3 vss rppd w=0.5u l=760u b=0
XR4 r3 vss vss rppd w=0.5u l=760u b=0

* outputs
* The output widths were set in simulation, since the narrow core devices carry
* more current per width than the wide outputs.
XPbuf ibuf vp vdda vdda sg13_hv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPcore icore vp vdda vdda sg13_hv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPok iok vp vdda vdda sg13_hv_pmos w=0.65u l=3u ng=1 as=0.22p ad=0.22p ps=1.98u pd=1.98u

* start-up
* The kick node rises with vdda through the capacitor and is discharged once vn
* conducts, so no current stands after start. The off PMOS only re-arms it by leakage.
XCk vdda kick cap_cmim w=5u l=5u
XS vp kick vn vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD kick vn vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XK kick vdda vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* running flag
* The delay node is held at vdda while the kick is high and is then discharged by a
* 8 nA copy of the reference, so ok rises about 3 us after the core runs. The copy
* drains into its own diode to keep its drain voltage, and so vp, undisturbed.
XPk kickb kick vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNk kickb kick vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPr delay kickb vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPf flag vp vdda vdda sg13_hv_pmos w=0.3u l=6u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNf flag flag vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNd delay flag vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCd delay vss cap_cmim w=2u l=2u

* flag buffer, weak pull-up sets a low threshold and limits crossover current
XPa early delay vdda vdda sg13_hv_pmos w=0.3u l=8u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNa early delay vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPb late early vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XNb late early vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPc ok late vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNc ok late vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
XWvp vp vss cparasitic c=5f
XWvn vn vss cparasitic c=5f
.ends pea_bias
