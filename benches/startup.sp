Yerlin startup testbench: rails from zero, carrier at 90%, EN 10 ns later
.include benches/harness.inc
.include circuits/yerlin.sp
.include $ROOT/build/stress/yerlin.save
.model trim_search_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_search_cosim"] delay=1e-12

* Supplies ramp together in 100 ns, through 0.2 nH and 0.1 ohm
vvddh vddh_src 0 pwl(0 0 100n {vdd})
lvddh vddh_src vddh_r 0.2n
rvddh vddh_r vddh_ip 0.1
vvmid vmid_src 0 pwl(0 0 100n {vmid})
lvmid vmid_src vmid_r 0.2n
rvmid vmid_r vmid_ip 0.1
vdrive drive 0 pwl(0 0 100n {vmid})

* Carrier from 90 ns, when the rails reach 90%
vcarrier carrier 0 pulse(0 {vmid} 90n 30p 30p 178.33p 416.67p)
xdrive_rf carrier rfin drive 0 bench_drive

* Trim logic held in reset with its clock still, so CODE stays 10000
xdrive_clk 0 clk drive 0 bench_drive
xdrive_reset 0 rst_n drive 0 bench_drive
xdrive_start 0 trim_start drive 0 bench_drive

* EN rises 10 ns after the carrier starts
ven en_level 0 pwl(0 0 100n 0 100.03n {vmid})
xdrive_en en_level en drive 0 bench_drive
xdrive_mode 0 mode drive 0 bench_drive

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

.save v(load) v(out) v(vddh_ip) v(vmid_ip) i(vvddh) i(vvmid) v(rfin) v(en)
.option method=trap
* Let the step grow to 50 ps while the rails ramp with nothing switching; the edges set it after 90 ns.
* The run ends 35 ns after the rails reach 90%, so a start-up slower than that reads as not settled.
.tran 5p 125n 0 50p

.control
set filetype=binary
* Keep the default truncation tolerance, which ngspice lowers from 7 to 1 for any circuit with
* XSPICE devices; the logic is event-driven and needs no tighter analog steps.
set xtrtol=7
run
write startup.raw
.endc
.end
