* Clear delay
.subckt clear_delay in out vdd vss

* delay chain
* Narrow inverters, each loaded by a MIM to vss, of about 70 ps each at tt. The low latch's clear then
* lands after gate_nand has turned GP off through its enable input, about 500 ps after the high latch
* clears. Long channels gave the same delay but kicked each node 140 mV past its rails, and larger
* MIMs delay MN1's turn-on in MODE 1 past 4.5 ns at the slow corners.
xp1 d1 in vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1 d1 in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2 d2 d1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2 d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp3 d3 d2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn3 d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp4 d4 d3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn4 d4 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1 d1 vss cap_cmim w=2u l=2u
xc2 d2 vss cap_cmim w=2u l=2u
xc3 d3 vss cap_cmim w=2u l=2u
xc4 d4 vss cap_cmim w=2u l=2u

* AND of in and its delayed copy, so the clear rises late and falls at once
xpa both_n in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb both_n d4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna both_n in nand_stack vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb nand_stack d4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpo out both_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xno out both_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends clear_delay
