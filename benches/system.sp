Yerlin system testbench: trim from reset, then power and efficiency
.include benches/harness.inc
.include circuits/yerlin.sp
.include $ROOT/build/stress/yerlin.save
* Give CODE the clock-to-output of a slow-library flip-flop (sg13g2_dfrbp_1 into a code input and 20 fF)
.model trim_search_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_search_cosim"] delay=0.39n

* Supplies through 0.2 nH and 0.1 ohm
vvddh vddh_src 0 {vdd}
lvddh vddh_src vddh_r 0.2n
rvddh vddh_r vddh_ip 0.1
vvmid vmid_src 0 {vmid}
lvmid vmid_src vmid_r 0.2n
rvmid vmid_r vmid_ip 0.1
vdrive drive 0 {vmid}

* Carrier, 2.4 GHz
* The source sits at VMID/2 in the operating point, but the bench driver takes RFIN to a rail there, so
* the AC-coupled receivers settle from the operating point over their 1 ns bias time constants.
vcarrier carrier 0 pwl(0 {vmid/2} 0.1n {vmid/2} 0.13n {vmid} 0.30833n {vmid} 0.33833n 0
+ 0.51667n 0 0.54667n {vmid} 0.725n {vmid} 0.755n 0 0.93333n 0) r=0.51667n
xdrive_rf carrier rfin drive 0 bench_drive

* Trim clock, 600 MHz
* CLK rises 0.56 of a carrier period after RFIN, where a new code reaches the detectors latest.
vclock clock 0 pulse(0 {vmid} 0.33333n 30p 30p 803.33p 1.66667n)
xdrive_clk clock clk drive 0 bench_drive

* Enable at 0.5 ns, reset released at 5.5 ns, search started at 6.5 ns, six tap time constants after EN
* EN rises after the operating point rather than being high in it, because the operating point leaves
* the enable latches and level shifters in an arbitrary state that is not an operating condition.
ven en_level 0 pwl(0 0 0.5n 0 0.53n {vmid})
xdrive_en en_level en drive 0 bench_drive
vmode mode_level 0 0
xdrive_mode mode_level mode drive 0 bench_drive
vreset reset_level 0 pwl(0 0 5.5n 0 5.53n {vmid})
xdrive_reset reset_level rst_n drive 0 bench_drive
vstart start_level 0 pwl(0 0 6.5n 0 6.53n {vmid})
xdrive_start start_level trim_start drive 0 bench_drive

* IP
xdut vddh_ip vmid_ip 0 rfin en mode clk rst_n trim_start 0 0 0 0 0 0
+ code4 code3 code2 code1 code0 trim_done trim_range out yerlin
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
cdone trim_done 0 5f
crange trim_range 0 5f
xload out load 0 bench_load

.save v(load) v(out) v(vddh_ip) v(vmid_ip) i(vvddh) i(vvmid) v(rfin) v(en) v(trim_start)
.save v(trim_done) v(trim_range) v(code0) v(code1) v(code2) v(code3) v(code4)
.save v(clk) v(xdut.pd_a) v(xdut.pd_b)
.option method=trap
* Give every node 1 Tohm to ground. The level shifters' cascode gates are held only by diodes and a
* reset PMOS, all off in one state, and one slow_cold mismatch sample found no operating point without it.
.option rshunt=1e12
* Seed the operating point at the rails; without it the mode testbench diverged at slow_cold.
.nodeset v(vddh_ip)={vdd} v(vmid_ip)={vmid} v(vddh_r)={vdd} v(vmid_r)={vmid}
* Hold the level shifters in their EN-low state for the operating point, as the mode testbench does
.ic v(xdut.xshift_high.pb)={vmid} v(xdut.xshift_clear.pb)={vmid}
.ic v(xdut.xshift_low.pb)=0 v(xdut.xshift_clear_low.pb)=0
.tran 5p 85n

.control
set filetype=binary
* Keep the default truncation tolerance, which ngspice lowers from 7 to 1 for any circuit with
* XSPICE devices; the logic is event-driven and needs no tighter analog steps.
set xtrtol=7
run
write system.raw
.endc
.end
