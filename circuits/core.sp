* Drawn core

* The layout carries the wiring, so no wire loads are estimated here.
.subckt core car_low en_low en_late mode car_high en_high gn gp out vddh vmid vss
xgate_nor car_low en_low en_late mode y vmid vss gate_nor
xfinal_low y gn vmid vss final_low
xgate_nand car_high en_high z vddh vmid vss gate_nand
xfinal_high z gp vddh vmid vss final_high
xoutput gn gp out vddh vmid vss output_stage
.ends core

.subckt output_stage gn gp out vddh vmid vss

* low side
* MN1, width for 3.3 ohm across MN1 and MN2 at tt, low side carries the width
xmn1 midn gn vss vss sg13_lv_nmos w=380u l=0.13u ng=76 as=73.7p ad=72.2p ps=419.5u pd=408.9u
* MN2 cascode, same width as MN1
xmn2 out vmid midn vss sg13_lv_nmos w=380u l=0.13u ng=76 as=73.7p ad=72.2p ps=419.5u pd=408.9u

* high side
* MP3 cascode, same width as MP4
xmp3 out vmid midp vddh sg13_lv_pmos w=600u l=0.13u ng=120 as=115.5p ad=114p ps=656.2u pd=645.6u
* MP4, smallest width that keeps MP3 and MP4 under 10 ohm at slow_hot (7 ohm at tt)
xmp4 midp gp vddh vddh sg13_lv_pmos w=600u l=0.13u ng=120 as=115.5p ad=114p ps=656.2u pd=645.6u

.ends output_stage

.subckt gate_nor a e late mode y vdd vss

* input resistor
* 5.4k slows the late edge, which kicked hold 120 mV past VMID through xpl at fast_cold; the hold term is static
xrl late latef vss rppd w=0.5e-6 l=10e-6

* hold term m = NOR(late, mode)
xnl m latef vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnm m mode vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpl hold latef vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpm m mode hold vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* AOI21, y = NOT(a AND e OR m)
* The enable NMOS and the hold PMOS stay on while the carrier runs. They are three and two times the
* carrier devices, so the series node stays near its rail and y switches like an inverter at every corner.
xna y a stack vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xne stack e vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xnh y m vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpa y a up vdd sg13_lv_pmos w=8.8u l=0.13u ng=2 as=2.992p ad=1.672p ps=18.96u pd=9.56u
xpe y e up vdd sg13_lv_pmos w=8.8u l=0.13u ng=2 as=2.992p ad=1.672p ps=18.96u pd=9.56u
xph up m vdd vdd sg13_lv_pmos w=17.6u l=0.13u ng=4 as=4.664p ad=3.344p ps=28.52u pd=19.12u
.ends gate_nor

.subckt gate_nand b e z vtop vbot vsub

* carrier pair
* The carrier NMOS is L = 0.16 um. Its falling z edge then loses less against the low path at the slow
* corners than at tt, which offsets the carrier paths' own duty difference (about 3 ps at slow_cold).
xnb z b stack vsub sg13_lv_nmos w=12.8u l=0.16u ng=3 as=3.072p ad=3.072p ps=18.507u pd=18.507u
xpb z b vtop vtop sg13_lv_pmos w=10.8u l=0.13u ng=3 as=2.592p ad=2.592p ps=15.84u pd=15.84u

* enable
* The enable NMOS is over twice the carrier NMOS, so the series node stays near VMID.
xne stack e vbot vsub sg13_lv_nmos w=28.8u l=0.13u ng=6 as=6.912p ad=5.472p ps=41.28u pd=31.08u
xpe z e vtop vtop sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends gate_nand

.subckt final_low in out vdd vss

* stage 1
* Every stage has a fanout of about 2.5, tuned with the high chain so that GN and GP keep equal duty
* cycles with their edges aligned.
xn1 n1 in vss vss sg13_lv_nmos w=6.5u l=0.13u ng=2 as=2.21p ad=1.235p ps=14.36u pd=7.26u
xp1 n1 in vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* stage 2
xn2 n2 n1 vss vss sg13_lv_nmos w=15u l=0.13u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u
xp2 n2 n1 vdd vdd sg13_lv_pmos w=43.2u l=0.13u ng=9 as=8.928p ad=8.928p ps=51.72u pd=51.72u

* stage 3
xn3 n3 n2 vss vss sg13_lv_nmos w=34.3u l=0.13u ng=7 as=7.252p ad=7.252p ps=42.16u pd=42.16u
xp3 n3 n2 vdd vdd sg13_lv_pmos w=93.1u l=0.13u ng=19 as=18.424p ad=18.424p ps=105.52u pd=105.52u

* stage 4, MN1 gate
* PMOS ratio near 2.2, because the drawn GN wiring slows the rise more than the fall. The NMOS sets the
* duty difference at every corner, about 0.25 ps for each percent of its width at tt.
xn4 out n3 vss vss sg13_lv_nmos w=75u l=0.13u ng=15 as=15p ad=15p ps=86u pd=86u
xp4 out n3 vdd vdd sg13_lv_pmos w=163u l=0.13u ng=33 as=31.711p ad=31.711p ps=180.78u pd=180.78u

.ends final_low

.subckt final_high in out vtop vbot vsub

* stage 1
* The NMOS of stages 1 and 2 are L = 0.18 um and about as wide as the PMOS, which balances them against
* the body effect. Stages 3 and 4 keep L = 0.13 um to spare gate charge paid at VDDH. They form a pair whose
* imbalance cancels, so their body effect moves both edges alike.
xn1 n1 in vbot vsub sg13_lv_nmos w=23.4u l=0.18u ng=5 as=5.148p ad=5.148p ps=30.28u pd=30.28u
xp1 n1 in vtop vtop sg13_lv_pmos w=27u l=0.13u ng=6 as=6.48p ad=5.13p ps=38.88u pd=29.28u

* stage 2
xn2 n2 n1 vbot vsub sg13_lv_nmos w=42.3u l=0.18u ng=9 as=8.742p ad=8.742p ps=50.72u pd=50.72u
xp2 n2 n1 vtop vtop sg13_lv_pmos w=49u l=0.13u ng=10 as=10.78p ad=9.31p ps=63.2u pd=52.8u

* stage 3
xn3 n3 n2 vbot vsub sg13_lv_nmos w=91.2u l=0.13u ng=19 as=18.048p ad=18.048p ps=103.52u pd=103.52u
xp3 n3 n2 vtop vtop sg13_lv_pmos w=108.9u l=0.13u ng=22 as=22.176p ad=20.691p ps=127.76u pd=117.26u

* stage 4, MP4 gate
xn4 out n3 vbot vsub sg13_lv_nmos w=191.1u l=0.13u ng=39 as=37.044p ad=37.044p ps=211.12u pd=211.12u
xp4 out n3 vtop vtop sg13_lv_pmos w=300u l=0.13u ng=60 as=58.5p ad=57p ps=333.4u pd=322.8u

.ends final_high
