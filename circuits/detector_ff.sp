* Edge detector flip-flop
.subckt detector_ff d clk q vdd vss

* sense stage, races the rising d against the rising clock
* Neither input has a tail device: a tail node floats while d and the clock switch together, and their
* edges kicked it 0.4 V past the rails. The first input to rise pulls its side down first.
* 3u inputs and cross-coupled NMOS: a tie regenerates with a time constant of 100 ps at slow_cold, 130 ps
* at half the width
XMN1 x_s d vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN2 x_r clk vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN3 s_n r_n x_s vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN4 r_n s_n x_r vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP3 s_n r_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP4 r_n s_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* precharge while the clock is low
* The equaliser removes what the last decision leaves on s_n and r_n at the end of the low phase. Without
* it the charge left over moved the next decision by more than 0.5 ps toward the last one at tt.
XMP5 s_n clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP6 r_n clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP7 s_n clk r_n vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* d load to match the clock's
* Gate of the precharge devices' size, so both inputs load their edge inverters alike and the offset is
* near zero.
XMP8 vdd d vdd vdd sg13_lv_pmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u

* sense outputs
* They load the sense stage alike whatever the output latch holds.
XMN9 set s_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP9 set s_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN10 reset r_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP10 reset r_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output latch, holds through the precharge
* 1.5u set and reset devices overcome the 1u latch at slow_cold
XMN11 hold_n set vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN12 hold reset vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN13 hold hold_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP13 hold hold_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN14 hold_n hold vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP14 hold_n hold vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffer
XMN15 q hold_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP15 q hold_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends detector_ff
