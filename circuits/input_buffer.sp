* Carrier input buffer
.subckt input_buffer in out vdd vss

* input stage
* A second stage puts an even number of stages between each receiver input and its gate driver output,
* so the rise-fall imbalance of every stage in a domain cancels with its neighbour's. Its own imbalance is
* common to both paths.
xn1 mid in vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp1 mid in vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=2 as=2.21p ad=1.235p ps=14.36u pd=7.26u

* output stage, drives both delay lines
xn2 out mid vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=2.385p ad=1.71p ps=15.62u pd=10.52u
xp2 out mid vdd vdd sg13_lv_pmos w=19.5u l=0.13u ng=4 as=5.1675p ad=3.705p ps=31.37u pd=21.02u
.ends input_buffer
