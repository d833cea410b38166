* Fixed delay
.subckt delay_fixed in out vdd vss

* three stages as in delay_line
* The high path's receiver and chain lag the low ones by about 30 ps, so this copy holds code 00000.
xn1 a in vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xp1 a in vdd vdd sg13_lv_pmos w=17.3u l=0.13u ng=4 as=4.5845p ad=3.287p ps=28.07u pd=18.82u
xn2 b a vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xp2 b a vdd vdd sg13_lv_pmos w=17.3u l=0.13u ng=4 as=4.5845p ad=3.287p ps=28.07u pd=18.82u
xn3 out b vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xp3 out b vdd vdd sg13_lv_pmos w=17.3u l=0.13u ng=4 as=4.5845p ad=3.287p ps=28.07u pd=18.82u

* switched units, all off
* Only the off switches' junctions load the stages, so each is drawn as one instance of the 31 units on
* its node with its far side at vss, where the unit's own hold device keeps it.
xsna vss vss a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=31
xspa vss vdd a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=31
xsnb vss vss b vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=31
xspb vss vdd b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=31
.ends delay_fixed
