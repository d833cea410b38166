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
* The source sits at VMID/2 in the operating point, but the bench driver takes RFIN to a rail there, so
* the AC-coupled receivers settle from the operating point over their 1 ns bias time constants.
vcarrier carrier 0 pwl(0 {vmid/2} 0.1n {vmid/2} 0.13n {vmid} 0.30833n {vmid} 0.33833n 0
+ 0.51667n 0 0.54667n {vmid} 0.725n {vmid} 0.755n 0 0.93333n 0) r=0.51667n
vrun run 0 pwl(0 {vmid} 64.1584n {vmid} 64.1884n 0 69.5751n 0 69.6051n {vmid} 71.0434n {vmid} 71.0734n 0
+ 76.4601n 0 76.4901n {vmid} 78.7417n {vmid} 78.7717n 0 84.1584n 0 84.1884n {vmid} 85.6267n {vmid}
+ 85.6567n 0 91.0434n 0 91.0734n {vmid})
vstop stop_level 0 pwl(0 0 64.0584n 0 64.0884n 0 70.9434n 0 70.9734n {vmid} 78.6417n {vmid} 78.6717n 0 85.5267n 0
+ 85.5567n {vmid})
* Gate the carrier ahead of the driver; a gated driver stage stopped the operating point at slow_cold.
* run switches only while the carrier already sits at the stop level, so no edge is cut short.
bgate carrier_run 0 v = (v(carrier) * v(run) + v(stop_level) * ({vmid} - v(run))) / {vmid}
xdrive_rf carrier_run rfin drive 0 bench_drive

* Trim logic held in reset with CLK still, so CODE stays 10000
xdrive_clk 0 clk drive 0 bench_drive
xdrive_reset 0 rst_n drive 0 bench_drive
xdrive_start 0 trim_start drive 0 bench_drive

* EN first rises at 7.9 ns, after the low carrier path has started at the slow corners. It falls at the
* end of a high half in MODE 0 (12.79 ns) and in MODE 1 (24.41 ns), at six phases across one carrier
* cycle in MODE 0, the first at the end of a low half (33.00 to 60.02 ns), and with the carrier stopped
* low and high in MODE 0 (64.47, 71.36 ns) and in MODE 1 (79.06, 85.94 ns). From 94.3 ns it rises three
* more times from MODE 1 and from MODE 0, 0.118, 0.243 and 0.368 (MODE 1) and 0.052, 0.177 and 0.302
* (MODE 0) of a carrier period after an RFIN rise, after 5 ns low each time. With the first two rises
* (0.552 and 0.868) that gives four phases of EN against the carrier from each MODE.
ven en_level 0 pwl(0 0 7.8300n 0 7.8600n {vmid} 12.7783n {vmid} 12.8083n 0 19.6283n 0 19.6583n {vmid} 24.3967n {vmid}
+ 24.4267n 0 31.2467n 0 31.2767n {vmid} 32.9867n {vmid} 33.0167n 0 39.4367n 0 39.4667n {vmid}
+ 41.3895n {vmid} 41.4195n 0 43.9895n 0 44.0195n {vmid} 46.0423n {vmid} 46.0723n 0 48.6423n 0
+ 48.6723n {vmid} 50.6950n {vmid} 50.7250n 0 53.2950n 0 53.3250n {vmid} 55.3478n {vmid} 55.3778n 0
+ 57.9478n 0 57.9778n {vmid} 60.0006n {vmid} 60.0306n 0 62.6006n 0 62.6306n {vmid} 64.4584n {vmid}
+ 64.4884n 0 69.7584n 0 69.7884n {vmid} 71.3434n {vmid} 71.3734n 0 76.9434n 0 76.9734n {vmid}
+ 79.0417n {vmid} 79.0717n 0 84.3417n 0 84.3717n {vmid} 85.9267n {vmid} 85.9567n 0
+ 94.3159n 0 94.3459n {vmid} 99.4113n {vmid} 99.4413n 0
+ 104.7847n 0 104.8147n {vmid} 109.8280n {vmid} 109.8580n 0
+ 114.8368n 0 114.8668n {vmid} 119.8280n {vmid} 119.8580n 0
+ 125.1218n 0 125.1518n {vmid} 130.2784n {vmid} 130.3084n 0
+ 135.5905n 0 135.6205n {vmid} 140.6951n {vmid} 140.7251n 0
+ 146.0593n 0 146.0893n {vmid} 151.1118n {vmid} 151.1418n 0)
xdrive_en en_level en drive 0 bench_drive
vmode mode_level 0 pwl(0 0 19.2283n 0 19.2583n {vmid} 30.8467n {vmid} 30.8767n 0 76.6434n 0 76.6734n {vmid}
+ 124.7218n {vmid} 124.7518n 0)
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
* Give every node 1 Tohm to ground. The level shifters' cascode gates are held only by diodes and a
* reset PMOS, all off in one state, and one slow_cold mismatch sample found no operating point without it.
.option rshunt=1e12
* Seed the operating point at the rails; without it the mode testbench diverged at slow_cold.
.nodeset v(vddh_ip)={vdd} v(vmid_ip)={vmid} v(vddh_r)={vdd} v(vmid_r)={vmid}
* Hold the level shifters in their EN-low state for the operating point; with seeds alone the search
* for it failed at tt.
.ic v(xdut.xshift_high.pb)={vmid} v(xdut.xshift_clear.pb)={vmid}
.ic v(xdut.xshift_low.pb)=0 v(xdut.xshift_clear_low.pb)=0
.tran 5p 155.12n

.control
set filetype=binary
* Keep the default truncation tolerance, which ngspice lowers from 7 to 1 for any circuit with
* XSPICE devices; the logic is event-driven and needs no tighter analog steps.
set xtrtol=7
run
write mode.raw
.endc
.end
