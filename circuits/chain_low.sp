* Low carrier chain
.subckt chain_low in out vdd vss
* one stage at the receiver's ratio
xn1 out in vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xp1 out in vdd vdd sg13_lv_pmos w=13.2u l=0.13u ng=2 as=4.49p ad=2.51p ps=27.76u pd=13.96u
.ends chain_low
