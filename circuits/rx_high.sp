* High-domain receiver
.subckt rx_high in out vtop vbot vsub
* coupling and shunt MIM, equal, so a first edge from rest moves x by under half the rail
xcc in x cap_cmim w=5.3u l=5.3u
xcs x vbot cap_cmim w=5.3u l=5.3u

* receiver, 8 fingers of the replica unit, wide enough to switch its load within a half
* period at slow_cold on a swing of about 0.45 V
* NMOS at 0.2 um: the lower threshold of the longer channel offsets the body effect
xmn out x vbot vsub sg13_lv_nmos w=5.6u l=0.2u ng=8 as=1.274p ad=1.064p ps=10.64u pd=8.64u
xmp out x vtop vtop sg13_lv_pmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* replica, one finger, sets the trip point at a few uA
xrn r rg vbot vsub sg13_lv_nmos w=0.7u l=0.2u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xrp r rg vtop vtop sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrf r rg vsub rhigh w=0.5u l=4u

* bias resistor, about 3 ns with the input node capacitance at tt
xrb r x vsub rhigh w=0.5u l=6.5u

* replica decoupling against the carrier fed back through the bias resistor
xcd r vbot cap_cmim w=3u l=3u
.ends rx_high
