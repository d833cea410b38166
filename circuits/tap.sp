* Gate edge tap
.subckt tap in out vdd vss

* capacitive divider of about one third with the receiver gate
* A larger coupling kicks the receiver output past its rail through its gate-drain capacitance.
XC1 in sense cap_cmim w=8e-6 l=8e-6
XC2 sense vss cap_cmim w=10e-6 l=10e-6

* receiver
* 0.5u channels: trip mismatch under 2 mV, so tap skew stays under 0.5 ps at 3 sigma
XMN1 sharp sense vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMP1 sharp sense vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* replica at its trip point biases the receiver input
* same size as the receiver so the trip points track
XMN2 bias bias vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMP2 bias bias vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
* rppd 1u x 10u, about 2.6k: bias time constant near 1 ns
XR1 bias sense vss rppd w=1e-6 l=10e-6

* output inverter, restores the phase of in
* drives one flip-flop data and one clock input
XMN3 out sharp vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3 out sharp vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* operating point guess
* At rest the output sits near its trip point and the inverters and flip-flops behind it have no clear
* level, so the whole-circuit operating point failed at slow_cold; the guess lets it converge.
.nodeset v(out)=0
.ends tap
