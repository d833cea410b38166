* Testbench harness

* Bench inverter
.subckt bench_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends bench_inverter

* Input driver, non-inverting, 20 to 30 ps edges into an IP input
.subckt bench_drive in out vdd vss
x1 in mid vdd vss bench_inverter
xn out mid vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xp out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
.ends bench_drive

* Output load
* The kit's bond pad model is an empty placeholder, so 100 fF stands in for the pad itself.
.subckt bench_load out load vss cs=0.663p
xpad out bondpad
xcpad out vss cparasitic c=100f
lbond out bond_r 1n
rbond bond_r wire 0.50
lseries wire series_r 5.63n
rseries series_r tank 5.66
cseries tank load {cs}
rload load vss 50
.ends bench_load
