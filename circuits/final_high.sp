* Final gate driver, high domain
.subckt final_high in out vtop vbot vsub

* stage 1, small input to spare the gate_nand output
xn1 n1 in vbot vsub sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* NMOS weakened by body effect, so PMOS only 1.8 times wider
xp1 n1 in vtop vtop sg13_lv_pmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u

* stage 2, taper of about three
xn2 n2 n1 vbot vsub sg13_lv_nmos w=17u l=0.13u ng=4 as=4.505p ad=3.23p ps=27.62u pd=18.52u
* PMOS 1.8 times the NMOS
xp2 n2 n1 vtop vtop sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* stage 3, taper of about three
xn3 n3 n2 vbot vsub sg13_lv_nmos w=67u l=0.13u ng=14 as=14.17p ad=12.73p ps=82.49u pd=72.32u
* PMOS ratio 1.4, sets GP duty equal to GN duty at tt
xp3 n3 n2 vtop vtop sg13_lv_pmos w=96u l=0.13u ng=20 as=19.68p ad=18.24p ps=113.8u pd=103.6u

* stage 4, drives the MP4 gate with 20 to 30 ps edges
xn4 out n3 vbot vsub sg13_lv_nmos w=220u l=0.13u ng=44 as=43.3p ad=41.8p ps=247.3u pd=236.7u
* PMOS ratio 1.4 for equal GP edges
xp4 out n3 vtop vtop sg13_lv_pmos w=312u l=0.13u ng=62 as=60.79p ad=59.28p ps=346.2u pd=335.6u

.ends final_high
