* start-up of the bandgap loop

.subckt pea_startup vdda vss vbg on onb dp

* junction areas: as=ad=W*0.34u, ps=pd=2*(W+0.34u)

* release switch
* While vbg sits below about one NMOS threshold, the sensor lets the weak load lift x, and the
* switch ties the second stage gate (dp) to vbg, so the sink stays off and the output rises
* whatever the input pair's offset. Above that x sits near ground and the switch is off, and it
* acts again if vbg falls. The load is 20 um long so that it draws about 1.5 uA, and only while
* the core is on.
* No device here is on the core's bias line icore. It is shared with the always-on bias, and a
* gate on it that switches with the core kicks the buffer's bias at every refresh.
Xsense x vbg vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xload x vss on vdda sg13_hv_pmos w=0.3u l=20u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xrelease dp x vbg vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xclear x onb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
Xwx x vss cparasitic c=2f

.ends pea_startup
