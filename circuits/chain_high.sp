* High carrier chain
.subckt chain_high in out vtop vbot vsub

* first stage
* Its trip point lies below the receiver's, as in chain_low. NMOS at L = 0.18 um, as in the whole high path.
xn1 mid in vbot vsub sg13_lv_nmos w=30.7u l=0.18u ng=7 as=6.4909p ad=6.4909p ps=38.0457u pd=38.0457u
xp1 mid in vtop vtop sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* second stage, drives gate_nand
xn2 out mid vbot vsub sg13_lv_nmos w=38.5u l=0.18u ng=8 as=8.7588p ad=7.315p ps=51.765u pd=41.54u
xp2 out mid vtop vtop sg13_lv_pmos w=42u l=0.13u ng=9 as=8.68p ad=8.68p ps=50.3867u pd=50.3867u

* load matching car_low's
* car_low also clocks en_retime, so car_high carries kit gates of the same widths at its own rails.
xdummy_n vbot out vbot vsub sg13_lv_nmos w=10.3u l=0.13u ng=2 as=3.5p ad=1.96p ps=21.96u pd=11.06u
xdummy_p vtop out vtop vtop sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
.ends chain_high
