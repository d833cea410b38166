* High-side level shifter
.subckt level_shift_high in out vtop vbot vsub
* input inverter in the low rails, sized for the two kick MIMs on inb
xni inb in vsub vsub sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi inb in vbot vbot sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pull-down pair, small: it holds the state, the kicks below make the edges
xnina da in vsub vsub sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xninb db inb vsub vsub sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* NMOS cascodes keep the input pair below the low rail; two fingers halve the drain junction
xnca ca vbot da vsub sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
xncb cb vbot db vsub sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u

* PMOS cascodes stop the latch nodes above the bottom rail; two fingers as above
xpca ca vbot la vtop sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
xpcb cb vbot lb vtop sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u

* latch: PMOS pull-ups weak enough that a cascode near threshold still holds a node low; no
* NMOS keepers, because a pulled node stops one PMOS threshold above the bottom rail and a
* keeper there would hold the other side down
xpla la lb vtop vtop sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xplb lb la vtop vtop sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* edge kicks: each input edge moves both latch nodes and both cascode nodes the way they
* must go, because the rising side otherwise charges its cascode node through the weak pull-up
xka inb la cap_cmim w=3u l=3u
xkb in lb cap_cmim w=3u l=3u
xkca inb ca cap_cmim w=2u l=2u
xkcb in cb cap_cmim w=2u l=2u

* output inverter, PMOS-heavy so a node one threshold above the bottom rail reads as low,
* and a matching load on the other node
xno out la vbot vsub sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpo out la vtop vtop sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnd dummy lb vbot vsub sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd dummy lb vtop vtop sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends level_shift_high
