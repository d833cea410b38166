* High carrier chain
.subckt chain_high in out vtop vbot vsub
* one stage, 1.45 times chain_low and its NMOS scaled as in rx_high
xn1 out in vbot vsub sg13_lv_nmos w=17.8u l=0.2u ng=4 as=4.717p ad=3.382p ps=28.82u pd=19.32u
xp1 out in vtop vtop sg13_lv_pmos w=19.1u l=0.13u ng=4 as=5.062p ad=3.629p ps=30.77u pd=20.62u

* load matching car_low's
* car_low also clocks en_retime, so car_high carries kit gates of the same widths at its own rails.
xdummy_n vbot out vbot vsub sg13_lv_nmos w=10.3u l=0.13u ng=2 as=3.5p ad=1.96p ps=21.96u pd=11.06u
xdummy_p vtop out vtop vtop sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
.ends chain_high
