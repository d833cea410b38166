* High-domain receiver
.subckt rx_high in out vtop vbot vsub

* coupling and shunt MIM
* The shunt MIM is smaller than in rx_low by the larger receiver gate, so both inputs swing alike.
xcc in x cap_cmim w=5u l=5u
xcs x vbot cap_cmim w=3.2u l=3.2u

* receiver
* NMOS at L = 0.18 um, as in gate_nand, sized for the duty cycle of rx_low at tt
xmn out x vbot vsub sg13_lv_nmos w=12.6u l=0.18u ng=2 as=4.284p ad=2.394p ps=26.56u pd=13.36u
xmp out x vtop vtop sg13_lv_pmos w=12.8u l=0.13u ng=2 as=4.352p ad=2.432p ps=26.96u pd=13.56u

* bias from its own output
* About 16 kohm, 1.6 times rx_low's. With the carrier stopped high, car_low must turn high before
* car_high does, or MN1 and MP4 conduct together for the time between.
xrb out x vsub rhigh w=0.5u l=6.4u
.ends rx_high
