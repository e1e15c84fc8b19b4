* start-up of the bandgap loop

.subckt pea_startup vdda vss vbg on onb icore dp

* junction areas: as=ad=W*0.34u, ps=pd=2*(W+0.34u)

* release follower
* While vbg sits below about one Vgs above the amplifier's nbias, this follower pulls the second
* stage gate (dp) down and puts that current into vbg, so the output rises whatever the input
* pair's offset. It is wide and short so that it lets go close to the level where the core's own
* signal takes over. Above that it stays in subthreshold, under 0.2 nA at the cold corner, and it
* acts again if vbg falls.
Xfollow drain icore vbg vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xswitch dp on drain vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
Xwd drain vss cparasitic c=2f

.ends pea_startup
