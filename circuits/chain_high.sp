* High carrier chain
.subckt chain_high in out vtop vbot vsub

* first stage
* Its trip point lies below the receiver's, as in chain_low. NMOS at L = 0.18 um, as in rx_high.
xn1 mid in vbot vsub sg13_lv_nmos w=23.9u l=0.18u ng=5 as=5.258p ad=5.258p ps=30.88u pd=30.88u
xp1 mid in vtop vtop sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* second stage, drives gate_nand
xn2 out mid vbot vsub sg13_lv_nmos w=20.9u l=0.18u ng=5 as=4.598p ad=4.598p ps=27.28u pd=27.28u
xp2 out mid vtop vtop sg13_lv_pmos w=24u l=0.13u ng=5 as=5.28p ad=5.28p ps=31u pd=31u

* load matching car_low's
* car_low also clocks en_retime, so car_high carries kit gates of the same widths at its own rails.
xdummy_n vbot out vbot vsub sg13_lv_nmos w=10.3u l=0.13u ng=2 as=3.5p ad=1.96p ps=21.96u pd=11.06u
xdummy_p vtop out vtop vtop sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
.ends chain_high
