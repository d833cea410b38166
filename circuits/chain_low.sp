* Low carrier chain
.subckt chain_low in out vdd vss
* three stages tapered toward the carrier load (about 25 fF)
xn1 n1 in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp1 n1 in vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
xn2 n2 n1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp2 n2 n1 vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
xn3 out n2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp3 out n2 vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
.ends chain_low
