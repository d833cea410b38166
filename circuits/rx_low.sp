* Low-domain receiver
.subckt rx_low in out vdd vss

* coupling and shunt MIM
* With the receiver's gate the divider stays under one half, so a first edge from rest moves x by less
* than half the domain.
xcc in x cap_cmim w=5u l=5u
xcs x vss cap_cmim w=4.5u l=4.5u

* receiver
xmn out x vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp out x vdd vdd sg13_lv_pmos w=8.8u l=0.13u ng=2 as=2.992p ad=1.672p ps=18.96u pd=9.56u

* bias from its own output
* The resistor holds x at the receiver's own trip point, so no replica mismatch reaches the duty cycle.
* About 10 kohm gives a bias time constant near 1 ns, so the input settles from the carrier's start well
* before the search. A stopped carrier still leaves the path in a defined state, because chain_low's
* first stage trips below the receiver, and this receiver settles before rx_high, whose resistor is longer.
xrb out x vss rhigh w=0.5u l=4u
.ends rx_low
