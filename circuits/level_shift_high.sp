* High-side level shifter
.subckt level_shift_high in out vtop vbot vsub

* input inverter, low domain
xni inb in vsub vsub sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpi inb in vbot vbot sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* cascoded pull-downs
* The PMOS cascodes sit in their own n-wells tied to their sources, so no body effect lifts the level
* that they leave on a pulled node (one PMOS threshold above vbot).
xnia da in vsub vsub sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnib db inb vsub vsub sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnca ca vbot da vsub sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xncb cb vbot db vsub sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpca pa vbot ca pa sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpcb pb vbot cb pb sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* weak pull-ups, so a released node has one DC level
xpka pa vbot vtop vtop sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpkb pb vbot vtop vtop sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ratioed readers
* At slow_cold a pulled node leaves a PMOS only about 0.55 V of gate drive, so an NMOS reads it and a
* standing current (about 40 uA at tt, only while the node is high) lifts the reader once that NMOS
* turns off.
xnra ra pa vbot vsub sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpwa ra vbot vtop vtop sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpga ra sa vtop vtop sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnrb rb pb vbot vsub sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpwb rb vbot vtop vtop sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpgb rb sb vtop vtop sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* restored reader outputs
xnsa sa ra vbot vsub sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpsa sa ra vtop vtop sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnsb sb rb vbot vsub sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpsb sb rb vtop vtop sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xntb tb sb vbot vsub sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xptb tb sb vtop vtop sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* settled state: set once pa reads low and pb high, cleared once pb reads low and pa high
xpc1 c1 sa vtop vtop sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc2 st tb c1 vtop sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc2 st tb c2 vsub sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc1 c2 sa vbot vsub sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnsi stn st vbot vsub sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpsi stn st vtop vtop sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnsk st stn vbot vsub sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsk st stn vtop vtop sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsp stp stn vbot vsub sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpsp stp stn vtop vtop sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* regenerative pull-ups
* While both nodes read low, the settled state says which one was pulled first, and only that one is
* lifted, so no pull-up ever fights a pull-down. The device next to each node is the one that opens
* first, so the state's later edge kicks only the inner nodes.
xpla1 la1 stn vtop vtop sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpla2 la2 sb la1 vtop sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpla3 pa sa la2 vtop sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xplb1 lb1 stp vtop vtop sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xplb2 lb2 sa lb1 vtop sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xplb3 pb sb lb2 vtop sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* output, the inverse of in
* Ratioed NOT(pb reads low) AND NOT(pa reads low AND the state is cleared), so each edge of in reaches it
* from the first node pulled, without waiting for the other node to be lifted.
xnob out pb vbot vsub sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnoa out ra o1 vsub sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnos o1 stn vbot vsub sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpwo out vbot vtop vtop sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xwout out vsub cparasitic c=2f
.ends level_shift_high
