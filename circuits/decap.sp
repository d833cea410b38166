* Supply decoupling
.subckt decap vddh vmid vss

* upper rail, direct
* 100 units of 30u x 30u, about 135 pF, carry the carrier-rate drive current
XC1 vddh vmid cap_cmim w=30e-6 l=30e-6 m=100

* upper rail, damped
* Another 135 pF behind about 1.3 ohm, near sqrt(L/C) of the 0.2 nH supply lead, damps the 1 GHz ring
* that an enable step excites.
XC3 vddh damp_high cap_cmim w=30e-6 l=30e-6 m=100
XR3 damp_high vmid vss rppd w=150e-6 l=0.46e-6

* lower rail, direct
* 100 units of 30u x 30u, about 135 pF
XC2 vmid vss cap_cmim w=30e-6 l=30e-6 m=100

* lower rail, damped
XC4 vmid damp_low cap_cmim w=30e-6 l=30e-6 m=100
XR4 damp_low vss vss rppd w=150e-6 l=0.46e-6
.ends decap
