* Low-domain receiver
.subckt rx_low in out vdd vss
* coupling and shunt MIM, equal, so a first edge from rest moves x by under half the rail
xcc in x cap_cmim w=6u l=6u
xcs x vss cap_cmim w=6u l=6u

* receiver, 8 fingers of the replica unit, wide enough to switch its load within a half
* period at slow_cold on a swing of about 0.45 V
xmn out x vss vss sg13_lv_nmos w=4u l=0.13u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
xmp out x vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* replica, one finger, sets the trip point at a few uA
xrn r rg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp r rg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrf r rg vss rhigh w=0.5u l=4u

* bias resistor, about 3 ns with the input node capacitance at tt
xrb r x vss rhigh w=0.5u l=6.5u

* replica decoupling against the carrier fed back through the bias resistor
xcd r vss cap_cmim w=3u l=3u
.ends rx_low
