* Final gate driver, low domain
.subckt final_low in out vdd vss

* stage 1, small input to spare the gate_nor output
xn1 n1 in vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* PMOS twice the NMOS
xp1 n1 in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* stage 2, taper of about three
xn2 n2 n1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* PMOS twice the NMOS
xp2 n2 n1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* stage 3, taper of about three
xn3 n3 n2 vss vss sg13_lv_nmos w=34u l=0.13u ng=8 as=7.735p ad=6.46p ps=46.14u pd=37.04u
* PMOS twice the NMOS
xp3 n3 n2 vdd vdd sg13_lv_pmos w=68u l=0.13u ng=14 as=14.38p ad=12.92p ps=83.63u pd=73.32u

* stage 4, drives the MN1 gate with 20 to 30 ps edges
xn4 out n3 vss vss sg13_lv_nmos w=86u l=0.13u ng=18 as=17.77p ad=16.34p ps=103u pd=92.84u
* PMOS ratio 2.2, sets GN duty to 50 % at tt
xp4 out n3 vdd vdd sg13_lv_pmos w=190u l=0.13u ng=38 as=37.6p ad=36.1p ps=215u pd=204.4u

.ends final_low
