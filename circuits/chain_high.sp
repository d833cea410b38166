* High carrier chain
.subckt chain_high in out vtop vbot vsub
* same taper as chain_low; NMOS about 1.4x wider against the body effect, last NMOS trimmed
* so car_high has the duty of car_low
xn1 n1 in vbot vsub sg13_lv_nmos w=0.85u l=0.13u ng=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u
xp1 n1 in vtop vtop sg13_lv_pmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
xn2 n2 n1 vbot vsub sg13_lv_nmos w=2.1u l=0.13u ng=1 as=0.714p ad=0.714p ps=4.88u pd=4.88u
xp2 n2 n1 vtop vtop sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u
xn3 out n2 vbot vsub sg13_lv_nmos w=4.4u l=0.13u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u
xp3 out n2 vtop vtop sg13_lv_pmos w=5.4u l=0.13u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
.ends chain_high
