* Enable latch
.subckt enable_latch d car clr_n q vtop vbot vsub

* local inverted carrier
* NMOS bulk stays at vsub, so the high domain runs with body effect
XMP0 car_n car vtop vtop sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN0 car_n car vbot vsub sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* local clear, active high
XMP1 clr clr_n vtop vtop sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 clr clr_n vbot vsub sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input gate, open while car is low
* 3u against the hold node load
XMP2 d car hold vtop sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN2 d car_n hold vsub sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* inverter
* drives the output NOR, fanout about two
XMP3 hold_n hold vtop vtop sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN3 hold_n hold vbot vsub sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* output NOR with the clear
* 6u series pull-up, 2u pull-down: drives the e input of a gate, a few um
XMP4 q hold_n stack vtop sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMP5 stack clr vtop vtop sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMN4 q hold_n vbot vsub sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* clear pull-down
XMN5 q clr vbot vsub sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* keeper from the inverter, closed while car is high
* taps hold_n so the loop closes after one gate, which keeps the setup short
XMP6 keep_up hold_n vtop vtop sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP7 hold car_n keep_up vtop sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN6 hold car keep_down vsub sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN7 keep_down hold_n vbot vsub sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clear also empties the hold node, so q stays low after clr_n returns
* 1.5u wins over the keeper
XMN8 hold clr vbot vsub sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends enable_latch
