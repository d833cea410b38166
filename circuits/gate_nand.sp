* Enable gate, high domain
.subckt gate_nand b e z vtop vbot vsub

* carrier input next to the output, 3 um against the body effect
xnb z b stack vsub sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* enable input off the carrier path, wider to speed the stack
xne stack e vbot vsub sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* carrier input, load seen by car_high
xpb z b vtop vtop sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* holds z high while EN is low
xpe z e vtop vtop sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends gate_nand
