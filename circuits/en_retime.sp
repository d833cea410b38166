* Enable retiming flip-flop
.subckt en_retime d clk clr_n en_f q vdd vss

* inverted clocks
* The slave PMOS takes its own inverted clock, so that it opens one light stage after clk.
xpck clk_n clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnck clk_n clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcs clk_s clk vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xncs clk_s clk vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* clear, NOR of clr_n and the filtered EN
* en_f lifts the clear about 0.2 ns before en_late rises at slow_cold, so a rising EN needs that much
* less setup. A falling EN still waits for en_late, because the clear is only needed with the clock
* stopped. The 2u series PMOS assert the clear on en_late's fall as quickly as the 1u inverter did.
xpcl clr_stack clr_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpcf clr en_f clr_stack vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncl clr clr_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xncf clr en_f vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcb clr_b clr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xncb clr_b clr vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* master, open while clk is low
* 3u, so the master node settles within the low half of the carrier at slow_cold.
xnm1 d clk_n m vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpm1 d clk m vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* master inverter, drives the output inverter's gate through the slave
* The clear pulls the master node itself, so no clear edge is coupled onto it while only its keeper
* holds it. The 6u pull-up keeps mn from sagging when the slave opens onto s.
xnmc m clr vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpm2 mn m vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xnm2 mn m vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* master keeper, overridden through the input gate
xpm4 m mn vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnm4 m mn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slave, open while clk is high
* The NMOS takes clk itself and is the wider side, so a rising s reaches the output's threshold
* before the PMOS opens.
xns1 mn clk s vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xps1 mn clk_s s vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* slave keeper, overridden through the slave gate and the clear
* 0.3u, so the charge that the closing slave gate leaves on s is taken away at once
xps4 s q vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xns4 s q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* clear of the slave, wins over its keeper
xpsc s clr_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverter, drives four level shifters
* 7u NMOS against 5u PMOS lowers the threshold, so the falling output does not wait for s to reach
* mid-rail, and both edges take about 80 ps at tt.
xpq q s vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xnq q s vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xwq q vss cparasitic c=5f
.ends en_retime
