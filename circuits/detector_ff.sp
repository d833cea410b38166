* Edge detector flip-flop
.subckt detector_ff d clk q vdd vss

* sense stage, races the rising d against the rising clock
* Neither input pair has a tail device: a tail node floats while d and the clock switch together, and
* their edges kicked it 0.4 V past the rails. The precharge devices are the only clocked ones.
* 3u inputs and cross-coupled NMOS: a tie resolves in under 100 ps at slow_cold
XMN2 x_s d vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN3 x_r clk vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN4 s_n r_n x_s vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN5 r_n s_n x_r vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP4 s_n r_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP5 r_n s_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* precharge while the clock is low
* x_s and x_r are left to charge through the cross-coupled NMOS, so they stay a threshold below VMID.
* Precharged to VMID, the input edges kicked them up to 290 mV above it.
XMP6 s_n clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP7 r_n clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* output latch, holds through the precharge
XMN10 q_set s_n q_set_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN11 q_set_mid q_reset vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP10 q_set s_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP11 q_set q_reset vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN12 q_reset r_n q_reset_mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN13 q_reset_mid q_set vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP12 q_reset r_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP13 q_reset q_set vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffer
* The synchroniser load stays off the latch, which both sense outputs load alike.
XMN14 q q_reset vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP14 q q_reset vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends detector_ff
