* Stress test hierarchy
.subckt pair a b vdd vss
xn1 b a vss vss sg13_lv_nmos w=4u l=0.13u as=1p ad=1p ps=5u pd=5u
xp1 b a vdd vdd sg13_lv_pmos
+ w=0.5u l=0.13u as=0.2p ad=0.2p ps=1.5u pd=1.5u
.ends pair
.subckt top in out vdd vss
xfirst in mid vdd vss pair
xsecond mid out vdd vss pair
c1 out vss 1f
.ends top
