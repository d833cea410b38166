Yerlin drawn core testbench: output power into the bench load
.include benches/harness.inc
.include circuits/core.sp
.include circuits/decap.sp
* skew delays the low-side carrier so that GN and GP cross mid-swing together, as the trimmed delay line does on chip
* dead is the time from one side turning off to the other turning on, on both edges
* stress=1 saves the schematic's inner nodes and device currents; the extracted core has other device names
.param period=416.667p edge=25p skew=23p dead=0 cs=0.663p stress=0
* EN rises in the low half of the first carrier cycle, as the enable latches pass it
.param enable=0.28n
.csparam stress={stress}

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
vcarrier_low carrier_low 0 pulse(0 {vmid} {skew-dead/2} {edge} {edge} {period/2-edge+dead} {period})
xdrive_low carrier_low car_low drive_low 0 bench_drive
vcarrier_high carrier_high 0 pulse({vmid} {vdd} {dead/2} {edge} {edge} {period/2-edge-dead} {period})
xdrive_high carrier_high car_high drive_high drive_mid bench_drive

* Raise EN through bench inverters, MODE low
venable_low enable_low 0 pulse({vmid} 0 {enable} {edge} {edge} 1 2)
xen_low enable_low en_low drive_low 0 bench_inverter
xen_late enable_low en_late drive_low 0 bench_inverter
vmode_level mode_level 0 {vmid}
xmode mode_level mode drive_low 0 bench_inverter
venable_high enable_high 0 pulse({vdd} {vmid} {enable} {edge} {edge} 1 2)
xen_high enable_high en_high drive_high drive_mid bench_inverter

* Drawn core and load
xcore car_low en_low en_late mode car_high en_high gn gp out vddh_ip vmid_ip 0 core
xload out load 0 bench_load cs={cs}

.save v(load) v(out) v(gn) v(gp) v(vddh_ip) v(vmid_ip) i(vvddh) i(vvmid)
.save v(car_low) v(car_high) v(en_low) v(en_late) v(en_high) v(mode)
.option method=gear
.nodeset v(vddh_ip)={vdd} v(vmid_ip)={vmid} v(vddh_r)={vdd} v(vmid_r)={vmid}
.tran 2p 5n

.control
set filetype=binary
if stress gt 0
  save v(xcore.xfinal_high.n1)
  save v(xcore.xfinal_high.n2)
  save v(xcore.xfinal_high.n3)
  save v(xcore.xfinal_low.n1)
  save v(xcore.xfinal_low.n2)
  save v(xcore.xfinal_low.n3)
  save v(xcore.xgate_nand.stack)
  save v(xcore.xgate_nor.hold)
  save v(xcore.xgate_nor.latef)
  save v(xcore.xgate_nor.m)
  save v(xcore.xgate_nor.stack)
  save v(xcore.xgate_nor.up)
  save v(xcore.xoutput.midn)
  save v(xcore.xoutput.midp)
  save v(xcore.y)
  save v(xcore.z)
  save @n.xcore.xgate_nor.xpl.nsg13_lv_pmos[ids]
  save @n.xcore.xgate_nor.xpm.nsg13_lv_pmos[ids]
  save @n.xcore.xgate_nor.xna.nsg13_lv_nmos[ids]
  save @n.xcore.xgate_nor.xne.nsg13_lv_nmos[ids]
  save @n.xcore.xgate_nor.xnh.nsg13_lv_nmos[ids]
  save @n.xcore.xgate_nor.xpa.nsg13_lv_pmos[ids]
  save @n.xcore.xgate_nor.xpe.nsg13_lv_pmos[ids]
  save @n.xcore.xgate_nor.xph.nsg13_lv_pmos[ids]
  save @n.xcore.xfinal_low.xn1.nsg13_lv_nmos[ids]
  save @n.xcore.xfinal_low.xp1.nsg13_lv_pmos[ids]
  save @n.xcore.xfinal_low.xn2.nsg13_lv_nmos[ids]
  save @n.xcore.xfinal_low.xp2.nsg13_lv_pmos[ids]
  save @n.xcore.xfinal_low.xn3.nsg13_lv_nmos[ids]
  save @n.xcore.xfinal_low.xp3.nsg13_lv_pmos[ids]
  save @n.xcore.xfinal_low.xn4.nsg13_lv_nmos[ids]
  save @n.xcore.xfinal_low.xp4.nsg13_lv_pmos[ids]
  save @n.xcore.xgate_nand.xnb.nsg13_lv_nmos[ids]
  save @n.xcore.xgate_nand.xne.nsg13_lv_nmos[ids]
  save @n.xcore.xgate_nand.xpb.nsg13_lv_pmos[ids]
  save @n.xcore.xgate_nand.xpe.nsg13_lv_pmos[ids]
  save @n.xcore.xfinal_high.xn1.nsg13_lv_nmos[ids]
  save @n.xcore.xfinal_high.xp1.nsg13_lv_pmos[ids]
  save @n.xcore.xfinal_high.xn2.nsg13_lv_nmos[ids]
  save @n.xcore.xfinal_high.xp2.nsg13_lv_pmos[ids]
  save @n.xcore.xfinal_high.xn3.nsg13_lv_nmos[ids]
  save @n.xcore.xfinal_high.xp3.nsg13_lv_pmos[ids]
  save @n.xcore.xfinal_high.xn4.nsg13_lv_nmos[ids]
  save @n.xcore.xfinal_high.xp4.nsg13_lv_pmos[ids]
  save @n.xcore.xoutput.xmn1.nsg13_lv_nmos[ids]
  save @n.xcore.xoutput.xmn2.nsg13_lv_nmos[ids]
  save @n.xcore.xoutput.xmp3.nsg13_lv_pmos[ids]
  save @n.xcore.xoutput.xmp4.nsg13_lv_pmos[ids]
end
run
write core.raw
.endc
.end
