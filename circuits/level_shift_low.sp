* Low-side level shifter
.subckt level_shift_low in out vdd vss

* Same inverter, stacks and pull-ups as level_shift_high for a matched delay, with an NMOS at vdd in
* place of each PMOS cascode, so each node is pulled to vss and no cascode gate needs holding.

* invert the input
xni inb in vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpi inb in vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* pull through stacks driven at their sources
xnca ma vdd inb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnpa out vdd ma vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xncb mb vdd in vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnpb pb vdd mb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-couple the pull-ups
xpla out pb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xplb pb out vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* keep out low
xnla out pb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends level_shift_low
