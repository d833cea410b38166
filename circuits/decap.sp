* Supply decoupling
.subckt decap vddh vmid vss

* upper rail, 100 units of 30u x 30u, about 135 pF
XC1 vddh vmid cap_cmim w=30e-6 l=30e-6 m=100

* lower rail, 100 units of 30u x 30u, about 135 pF
XC2 vmid vss cap_cmim w=30e-6 l=30e-6 m=100
.ends decap
