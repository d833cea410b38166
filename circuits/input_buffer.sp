* Carrier input buffer
.subckt input_buffer in out vdd vss
* drives the first stages of both delay lines
xn out in vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xp out in vdd vdd sg13_lv_pmos w=19.5u l=0.13u ng=4 as=5.168p ad=3.705p ps=31.37u pd=21.02u
.ends input_buffer
