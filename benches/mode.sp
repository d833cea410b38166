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

* Carrier, 2.4 GHz, stopped four times, low and high, to test EN low without it
* The carrier sits at VMID/2 in the operating point, its mean once running, so the AC-coupled
* receivers start at their running bias instead of settling for several of their 2 to 5 ns time constants.
vcarrier carrier 0 pwl(0 {vmid/2} 0.1n {vmid/2} 0.13n {vmid} 0.30833n {vmid} 0.33833n 0
+ 0.51667n 0 0.54667n {vmid} 0.725n {vmid} 0.755n 0 0.93333n 0) r=0.51667n
vrun run 0 pwl(0 {vmid} 57.9084n {vmid} 57.9384n 0 63.3251n 0 63.3551n {vmid} 64.7934n {vmid} 64.8234n 0
+ 70.2101n 0 70.2401n {vmid} 72.4917n {vmid} 72.5217n 0 77.9084n 0 77.9384n {vmid} 79.3767n {vmid}
+ 79.4067n 0 84.7934n 0 84.8234n {vmid})
vstop stop_level 0 pwl(0 0 57.8084n 0 57.8384n 0 64.6934n 0 64.7234n {vmid} 72.3917n {vmid} 72.4217n 0 79.2767n 0
+ 79.3067n {vmid})
* Gate the carrier ahead of the driver; a gated driver stage stopped the operating point at slow_cold.
* run switches only while the carrier already sits at the stop level, so no edge is cut short.
bgate carrier_run 0 v = (v(carrier) * v(run) + v(stop_level) * ({vmid} - v(run))) / {vmid}
xdrive_rf carrier_run rfin drive 0 bench_drive

* Trim logic held in reset with CLK still, so CODE stays 10000
xdrive_clk 0 clk drive 0 bench_drive
xdrive_reset 0 rst_n drive 0 bench_drive
xdrive_start 0 trim_start drive 0 bench_drive

* EN falls at the end of a high half in MODE 0 (6.54 ns) and in MODE 1 (18.16 ns), at six phases across
* one carrier cycle in MODE 0, the first at the end of a low half (26.75 to 53.77 ns), and with the
* carrier stopped low and high in MODE 0 (58.22, 65.11 ns) and in MODE 1 (72.81, 79.69 ns).
ven en_level 0 pwl(0 0 1.5800n 0 1.6100n {vmid} 6.5283n {vmid} 6.5583n 0 13.3783n 0 13.4083n {vmid} 18.1467n {vmid}
+ 18.1767n 0 24.9967n 0 25.0267n {vmid} 26.7367n {vmid} 26.7667n 0 33.1867n 0 33.2167n {vmid}
+ 35.1395n {vmid} 35.1695n 0 37.7395n 0 37.7695n {vmid} 39.7923n {vmid} 39.8223n 0 42.3923n 0
+ 42.4223n {vmid} 44.4450n {vmid} 44.4750n 0 47.0450n 0 47.0750n {vmid} 49.0978n {vmid} 49.1278n 0
+ 51.6978n 0 51.7278n {vmid} 53.7506n {vmid} 53.7806n 0 56.3506n 0 56.3806n {vmid} 58.2084n {vmid}
+ 58.2384n 0 63.5084n 0 63.5384n {vmid} 65.0934n {vmid} 65.1234n 0 70.6934n 0 70.7234n {vmid}
+ 72.7917n {vmid} 72.8217n 0 78.0917n 0 78.1217n {vmid} 79.6767n {vmid} 79.7067n 0)
xdrive_en en_level en drive 0 bench_drive
vmode mode_level 0 pwl(0 0 12.9783n 0 13.0083n {vmid} 24.5967n {vmid} 24.6267n 0 70.3934n 0 70.4234n {vmid})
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
.option method=trap
* Seed the operating point at the rails; without it the mode testbench diverged at slow_cold.
.nodeset v(vddh_ip)={vdd} v(vmid_ip)={vmid} v(vddh_r)={vdd} v(vmid_r)={vmid}
.tran 5p 84.99n

.control
set filetype=binary
run
write mode.raw
.endc
.end
