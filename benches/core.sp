Yerlin drawn core testbench: output power into the bench load
.include benches/harness.inc
.include circuits/core.sp
.include circuits/decap.sp
* skew delays the low-side carrier so that GN and GP cross mid-swing together, as the trimmed delay line does on chip
.param period=416.667p edge=25p skew=23p

* Supplies through 0.2 nH and 0.1 ohm
vvddh vddh_src 0 {vdd}
lvddh vddh_src vddh_r 0.2n
rvddh vddh_r vddh_ip 0.1
vvmid vmid_src 0 {vmid}
lvmid vmid_src vmid_r 0.2n
rvmid vmid_r vmid_ip 0.1
xdecap vddh_ip vmid_ip 0 decap

* Keep the bench drivers on their own rails
vdrive_low drive_low 0 {vmid}
vdrive_high drive_high 0 {vdd}
vdrive_mid drive_mid 0 {vmid}

* Carriers, 2.4 GHz, each through a kit-inverter driver in its own domain
vcarrier_low carrier_low 0 pulse(0 {vmid} {skew} {edge} {edge} {period/2-edge} {period})
xdrive_low carrier_low car_low drive_low 0 bench_drive
vcarrier_high carrier_high 0 pulse({vmid} {vdd} 0 {edge} {edge} {period/2-edge} {period})
xdrive_high carrier_high car_high drive_high drive_mid bench_drive

* Hold EN high and MODE low through bench inverters
xen_low 0 en_low drive_low 0 bench_inverter
xen_late 0 en_late drive_low 0 bench_inverter
vmode_level mode_level 0 {vmid}
xmode mode_level mode drive_low 0 bench_inverter
vlevel_high level_high 0 {vmid}
xen_high level_high en_high drive_high drive_mid bench_inverter

* Drawn core and load
xcore car_low en_low en_late mode car_high en_high gn gp out vddh_ip vmid_ip 0 core
xload out load 0 bench_load

.save v(load) v(out) v(gn) v(gp) v(vddh_ip) v(vmid_ip) i(vvddh) i(vvmid)
.option method=gear
.nodeset v(vddh_ip)={vdd} v(vmid_ip)={vmid} v(vddh_r)={vdd} v(vmid_r)={vmid}
.tran 2p 5n

.control
set filetype=binary
run
write core.raw
.endc
.end
