* Low-side level shifter copy
.subckt level_shift_low in out vdd vss
* input inverter in the low rails, sized for the two kick MIMs on inb
xni inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi inb in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pull-down pair, small: it holds the state, the kicks below make the edges
xnina da in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xninb db inb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* NMOS cascodes keep the input pair below the low rail; two fingers halve the drain junction
xnca ca vdd da vss sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
xncb cb vdd db vss sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u

* PMOS cascodes stop the latch nodes above the bottom rail; two fingers as above
xpca ca vss la vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
xpcb cb vss lb vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u

* latch: PMOS pull-ups weak enough that a cascode near threshold still holds a node low; no
* NMOS keepers, because a pulled node stops one PMOS threshold above the bottom rail and a
* keeper there would hold the other side down
xpla la lb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xplb lb la vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* edge kicks: each input edge moves both latch nodes and both cascode nodes the way they
* must go, because the rising side otherwise charges its cascode node through the weak pull-up
xka inb la cap_cmim w=3u l=3u
xkb in lb cap_cmim w=3u l=3u
xkca inb ca cap_cmim w=2u l=2u
xkcb in cb cap_cmim w=2u l=2u

* output inverter, PMOS-heavy so a node one threshold above the bottom rail reads as low,
* and a matching load on the other node
xno out la vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpo out la vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnd dummy lb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xpd dummy lb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends level_shift_low
