* Fixed delay
.subckt delay_fixed in out vdd vss

* three stages as in delay_line
* The high path's receiver and chain lag the low ones by about 25 ps, so this copy holds code 00011,
* 13 steps short of the trimmed line's 10000.
xn1 a in vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xp1 a in vdd vdd sg13_lv_pmos w=17.3u l=0.13u ng=4 as=4.5845p ad=3.287p ps=28.07u pd=18.82u
xn2 b a vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xp2 b a vdd vdd sg13_lv_pmos w=17.3u l=0.13u ng=4 as=4.5845p ad=3.287p ps=28.07u pd=18.82u
xn3 out b vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xp3 out b vdd vdd sg13_lv_pmos w=17.3u l=0.13u ng=4 as=4.5845p ad=3.287p ps=28.07u pd=18.82u

* switched units
* Each node carries its three on units and its 28 off ones, each group as one instance. Code buffers are
* left out: the switch gates sit at the rails, and an off unit's far side at vss, where its own hold
* device keeps it.
xcona ua vss cap_cmim w=1.14u l=1.14u m=3
xsnona ua vdd a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=3
xspona ua vss a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=3
xsgona ua vss vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=3
xsnoffa vss vss a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=28
xspoffa vss vdd a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=28
xconb ub vss cap_cmim w=1.14u l=1.14u m=3
xsnonb ub vdd b vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=3
xsponb ub vss b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=3
xsgonb ub vss vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=3
xsnoffb vss vss b vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=28
xspoffb vss vdd b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=28
.ends delay_fixed
