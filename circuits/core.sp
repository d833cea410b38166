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
* static term, drives two small gates
xnl m latef vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnm m mode vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* series pair, twice the NMOS width
xpl hold latef vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpm m mode hold vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* AOI21, y = NOT(a AND e OR m)
* carrier input next to the output, load seen by car_low
xna y a stack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* same width as the carrier input
xne stack e vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* holds y low while m is high
xnh y m vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* carrier input, 3 um as seen by car_low
xpa y a up vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* same width as the carrier input
xpe y e up vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* series with the carrier pull-up, wider
xph up m vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends gate_nor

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

.subckt final_low in out vdd vss

* stage 1, small input to spare the gate_nor output
xn1 n1 in vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* PMOS twice the NMOS, two fingers to fit the 5 um row
xp1 n1 in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* stage 2, taper of about three
xn2 n2 n1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* PMOS twice the NMOS
xp2 n2 n1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* stage 3, taper of about three
xn3 n3 n2 vss vss sg13_lv_nmos w=34u l=0.13u ng=8 as=7.735p ad=6.46p ps=46.14u pd=37.04u
* PMOS twice the NMOS
xp3 n3 n2 vdd vdd sg13_lv_pmos w=68u l=0.13u ng=14 as=14.38p ad=12.92p ps=83.63u pd=73.32u

* stage 4, drives the MN1 gate with 20 to 30 ps edges
xn4 out n3 vss vss sg13_lv_nmos w=86u l=0.13u ng=18 as=17.77p ad=16.34p ps=103u pd=92.84u
* PMOS ratio 2.2, sets GN duty to 50 % at tt
xp4 out n3 vdd vdd sg13_lv_pmos w=190u l=0.13u ng=38 as=37.6p ad=36.1p ps=215u pd=204.4u

.ends final_low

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
