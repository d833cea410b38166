* High-side level shifter
.subckt level_shift_high in out vtop vbot vsub
* input inverter
* 1.5u/3u: drives the b-side pull-down and two kick capacitors
xni inb in vsub vsub sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpi inb in vbot vbot sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* input pull-downs
* 1u: the pull-down stack must clearly beat the latch PMOS for a unique DC state
xnia da in vsub vsub sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnib db inb vsub vsub sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NMOS cascodes, gate at vbot
* 1u in two fingers: shared drain keeps the cascode node light
xnca ca vbot da vsub sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
xncb cb vbot db vsub sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u

* PMOS cascodes, gate at vbot
* 1.5u in two fingers: about five times the latch PMOS, shared diffusion on the latch node
xpca la vbot ca vtop sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
xpcb lb vbot cb vtop sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u

* cross-coupled latch
* 0.3u/0.3u: weak enough that the stack pulls a fully-on latch PMOS well below vtop
xpla la lb vtop vtop sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xplb lb la vtop vtop sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* edge kicks
* The weak latch PMOS cannot lift a rising node and its cascode node in time, so each
* input edge moves both nodes of each side capacitively. The DC state does not depend on them.
* 24 fF on the latch node, 9 fF on the cascode node: a rising node must pass the output
* trip point from the kick alone at slow_cold.
xka inb la cap_cmim w=4u l=4u
xkb in lb cap_cmim w=4u l=4u
xkca inb ca cap_cmim w=2.5u l=2.5u
xkcb in cb cap_cmim w=2.5u l=2.5u

* output inverter and matching load on lb
* 1.5u/2u: drives an enable latch input gate; a pulled-down latch node stops one PMOS
* threshold above vbot, which the body-biased NMOS reads as low
xno out la vbot vsub sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpo out la vtop vtop sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnd dummy lb vbot vsub sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpd dummy lb vtop vtop sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends level_shift_high
