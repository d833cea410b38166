Yerlin mode testbench: enable and mode changes at code 10000
.include benches/harness.inc
.include circuits/yerlin.sp
.include $ROOT/build/stress/yerlin.save
.model trim_search_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_search_cosim"] delay=1e-12

* Supplies through 0.2 nH and 0.1 ohm
vvddh vddh_src 0 {vdd}
lvddh vddh_src vddh_r 0.2n
rvddh vddh_r vddh_ip 0.1
vvmid vmid_src 0 {vmid}
lvmid vmid_src vmid_r 0.2n
rvmid vmid_r vmid_ip 0.1
vdrive drive 0 {vmid}

* Carrier, 2.4 GHz, stopped twice to test EN low without it
* The carrier sits at VMID/2 in the operating point, its mean once running, so the AC-coupled
* receivers start at their running bias instead of settling for several of their 2 to 5 ns time constants.
vcarrier carrier 0 pwl(0 {vmid/2} 0.1n {vmid/2} 0.13n {vmid} 0.30833n {vmid} 0.33833n 0
+ 0.51667n 0 0.54667n {vmid} 0.725n {vmid} 0.755n 0 0.93333n 0) r=0.51667n
vrun run 0 pwl(0 {vmid} 69n {vmid} 69.03n 0 76.6n 0 76.63n {vmid} 79.5n {vmid} 79.53n 0)
* Gate the carrier ahead of the driver; a gated driver stage stopped the operating point at slow_cold.
bgate carrier_run 0 v = v(carrier) * v(run) / {vmid}
xdrive_rf carrier_run rfin drive 0 bench_drive

* Trim logic held in reset, so CODE stays 10000
vclock clock 0 pulse(0 {vmid} 0.37n 30p 30p 803.33p 1.66667n)
xdrive_clk clock clk drive 0 bench_drive
xdrive_reset 0 rst_n drive 0 bench_drive
xdrive_start 0 trim_start drive 0 bench_drive

* EN falls at the end of a high half (9.86 ns), in MODE 1 (22.70 ns), at the end of a low half (35.49 ns),
* at six phases across one carrier cycle (44.27 to 64.61 ns) and twice with the carrier stopped.
ven en_level 0 pwl(0 0
+ 4n 0 4.03n {vmid} 9.8617n {vmid} 9.8917n 0
+ 17n 0 17.03n {vmid} 22.7042n {vmid} 22.7342n 0
+ 30n 0 30.03n {vmid} 35.4867n {vmid} 35.5167n 0
+ 42.6n 0 42.63n {vmid} 44.2667n {vmid} 44.2967n 0
+ 46.6n 0 46.63n {vmid} 48.5028n {vmid} 48.5328n 0
+ 50.6n 0 50.63n {vmid} 52.3222n {vmid} 52.3522n 0
+ 54.6n 0 54.63n {vmid} 56.5583n {vmid} 56.5883n 0
+ 58.6n 0 58.63n {vmid} 60.3778n {vmid} 60.4078n 0
+ 62.6n 0 62.63n {vmid} 64.6139n {vmid} 64.6439n 0
+ 66.6n 0 66.63n {vmid} 70n {vmid} 70.03n 0
+ 77n 0 77.03n {vmid} 80.5n {vmid} 80.53n 0)
xdrive_en en_level en drive 0 bench_drive
vmode mode_level 0 pwl(0 0 16.6n 0 16.63n {vmid} 29.6n {vmid} 29.63n 0 76.5n 0 76.53n {vmid})
xdrive_mode mode_level mode drive 0 bench_drive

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

.save v(load) v(out) v(vddh_ip) v(vmid_ip) i(vvddh) i(vvmid) v(rfin) v(en) v(mode)
.option method=gear
* Seed the operating point at the rails; without it the mode testbench diverged at slow_cold.
.nodeset v(vddh_ip)={vdd} v(vmid_ip)={vmid} v(vddh_r)={vdd} v(vmid_r)={vmid}
.tran 5p 87.2n

.control
set filetype=binary
run
write mode.raw
.endc
.end
