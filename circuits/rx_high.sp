* High-domain receiver
.subckt rx_high in out vtop vbot vsub
* coupling and shunt MIM
* The shunt MIM is smaller than in rx_low by the larger receiver gate, so both inputs swing alike.
xcc in x cap_cmim w=5u l=5u
xcs x vbot cap_cmim w=3.2u l=3.2u

* receiver
* 1.45 times rx_low, so the high path keeps pace with the low one despite the body effect
* NMOS a further 2.05 times wider at L = 0.2 um, which puts its trip point near rx_low's despite the
* body effect; the longer channel's lower threshold does part of it
xmn out x vbot vsub sg13_lv_nmos w=11.9u l=0.2u ng=2 as=4.046p ad=2.261p ps=25.16u pd=12.66u
xmp out x vtop vtop sg13_lv_pmos w=12.8u l=0.13u ng=2 as=4.352p ad=2.432p ps=26.96u pd=13.56u

* bias from its own output
* About 50 kohm, a bias time constant near 4 ns with the input node. A shorter one let a stopped
* carrier drift the input to the trip point within a nanosecond while EN was still high, which left
* GN and GP mid-rail and both stacks on until the clear.
xrb out x vsub rhigh w=0.5u l=20u
.ends rx_high
