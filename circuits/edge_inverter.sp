* Detector input inverter
.subckt edge_inverter in out vdd vss
* the size of the tap's output stage, so pd_b's inputs switch like pd_a's
xn out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends edge_inverter
