* Enable latch
.subckt enable_latch d_n car clr q vtop vbot vsub

* local inverted carrier
* NMOS bulk stays at vsub, so the high domain runs with body effect
XMP0 car_n car vtop vtop sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN0 car_n car vbot vsub sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 3.6 fF, so the carrier's rising edge kicks car_n less than 0.1 V past vtop
XCC car_n vbot cap_cmim w=1.5u l=1.5u

* input inverter
* d_n is the shifter's latch node, so it sees only these two gates. 3u/4u, so d settles early in the
* open half of the carrier at slow_cold, the NMOS wider against the body effect of the high domain.
* Wider input devices load the shifter past its 250 ps budget at slow_cold.
XMP1 d d_n vtop vtop sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN1 d d_n vbot vsub sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 3.6 fF, so the shifter's fast falling edge kicks d less than 60 mV past vbot
XCD d vbot cap_cmim w=1.5u l=1.5u

* input gate, open while car is low
* The 3u PMOS passes a rising d and the 2u NMOS a falling one. hold carries 3.6 fF of its own, because
* car_n lags car by one stage and its falling edge alone would otherwise kick hold past vbot as the
* gate closes.
XMP2 d car hold vtop sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN2 d car_n hold vsub sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCH hold vbot cap_cmim w=1.5u l=1.5u

* inverter, kept light so the loop closes early and the setup time stays short
* The 1u NMOS lowers the switching threshold, which the body effect raises in the high domain.
XMP3 hold_n hold vtop vtop sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XMN3 hold_n hold vbot vsub sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1.7 fF, to halve the kick that the clear's fast edge on hold puts on hold_n
XCN hold_n vbot cap_cmim w=1u l=1u

* keeper, a weak inverter that every driver of hold overrides
* It has no clocked devices, so no floating inner node is kicked past a rail by the carrier.
XMP4 hold hold_n vtop vtop sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMN4 hold hold_n vbot vsub sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* clear, through the hold node only, so the clear shifter sees one gate
* 3u wins over the open input inverter
XMN6 hold clr vbot vsub sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* output buffer, drives the e input of a gate, a few um
* 3u/2u first stage, so the 12u second stage does not add a slow edge.
XMP6 hold_b hold vtop vtop sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN7 hold_b hold vbot vsub sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP7 q hold_b vtop vtop sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMN8 q hold_b vbot vsub sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends enable_latch
