* Low carrier chain
.subckt chain_low in out vdd vss

* first stage
* Its trip point lies about 40 mV below the receiver's. With the carrier stopped the receiver settles at
* its own trip point, so this stage and the next still give a definite level and car_low ends high.
xn1 mid in vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u
xp1 mid in vdd vdd sg13_lv_pmos w=11.7u l=0.13u ng=3 as=2.808p ad=2.808p ps=17.04u pd=17.04u

* second stage, drives the gate and the enable clock inputs
xn2 out mid vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xp2 out mid vdd vdd sg13_lv_pmos w=27.3u l=0.13u ng=6 as=6.552p ad=5.187p ps=39.28u pd=29.58u
.ends chain_low
