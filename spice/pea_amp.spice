* bandgap error amplifier, two stages with Miller compensation

.subckt pea_amp vdda vss vbg tail dp dn icore iok on onb ok

* junction areas on every device: as=ad=W*0.34u, ps=pd=2*(W+0.34u)

* bias stack on icore
* icore runs through two diodes, so nbias stays at one Vgs for the mirrors.
Xstack icore icore nbias vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdiode nbias nbias vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS bias leg, 20 x icore, cut at the drain
* nbias stays biased while the core is off, so only pbias moves on a wake and it is small.
Xleg legd nbias vss vss sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
Xlegsw pbias on legd vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpdiode pbias pbias vdda vdda sg13_hv_pmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail source, 4 x leg
Xtail tail pbias vdda vdda sg13_hv_pmos w=8u l=0.6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* mirror load, degenerated
* The load's offset reaches vbg about ten times larger, so 0.19 V across each rppd takes its gm
* to about a quarter of the device's at the same headroom. W/L of 8 keeps dn near 0.9 V, so the
* pair has 0.24 V across it at the fast corner.
Xloadn dn dn sn vss sg13_hv_nmos w=56u l=7u ng=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u
Xloadp dp dn sp vss sg13_hv_nmos w=56u l=7u ng=1 as=19.04p ad=19.04p ps=112.7u pd=112.7u
XRsn sn vss vss rppd w=2u l=360u b=0
XRsp sp vss vss rppd w=2u l=360u b=0

* second stage, pull-up 54 x leg
* The core and its divider take about 35 uA, twice what a 16/128 core took, so the pull-up is 1.5
* times as wide and the sink keeps about 70 uA at typical. The sink's gm sets how fast the output
* takes back a charge kick on the hold node.
* The sink is short to keep its gate capacitance well below the Miller capacitor, and 16 um wide
* so that dp sits within about 10 mV of dn at tt and fast.
Xpull vbg pgate vdda vdda sg13_hv_pmos w=108u l=0.6u ng=1 as=36.72p ad=36.72p ps=216.7u pd=216.7u
Xsink vbg dp vss vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* pull-up ramp, about 0.26 Mohm
* The pull-up's gate follows pbias through this resistor, so its current builds over about 100 ns
* after a turn-on while the tail is already on. The pair then holds the sink by the time vbg nears
* its level, and vbg no longer runs to the rail.
XRramp pbias pgate vss rppd w=0.5u l=500u b=0

* Miller capacitor, 0.7 pF
Xcc vbg dp cap_cmim w=21.6u l=21.6u

* power-down clamps
Xoffp pbias on vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoffg pgate on vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoffv vbg onb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xofft tail onb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoffp2 dp onb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoffn dn onb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias detector
* The replica sinks 2 x iok once nbias has arrived, so iok falls only within about nVt ln 2 of the
* final gate voltage. With the bias absent iok has no driver, so a small capacitor lifts it with
* the vdda ramp and the keeper's off-state leakage holds it there, keeping ok low.
Xreplica iok nbias vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xkeeper iok vdda vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xlift vdda iok cap_cmim w=4.1u l=4.1u
Xokp ok iok vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xokn ok iok vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
Xwp pbias vss cparasitic c=5f
Xwg pgate vss cparasitic c=5f
Xwd dp vss cparasitic c=5f
Xwn dn vss cparasitic c=5f
Xwt tail vss cparasitic c=5f
Xwb nbias vss cparasitic c=5f
Xwk iok vss cparasitic c=5f

.ends pea_amp
