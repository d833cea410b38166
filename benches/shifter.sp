Yerlin level shifter testbench: retimed enable delay into both latches, DC states, power-up stress
.include benches/harness.inc

* Enable path as placed at the top level, with the gate inputs as loads
.subckt enable_bench en car_low car_high en_r en_h_n en_l_n late_h_n clear_low en_hq en_lq
+ vddh vmid vss
xrelease en en_late en_f vmid vss release_delay
xretime en car_low en_late en_f en_r vmid vss en_retime
xshift_high en_r en_h_n vddh vmid vss level_shift_high
xshift_low en_r en_l_n vmid vss level_shift_low
xshift_clear en_late late_h_n vddh vmid vss level_shift_high
xshift_clear_low en_late late_l_n vmid vss level_shift_low
xclear_low late_l_n clear_low vmid vss clear_delay
xlatch_low en_l_n car_low clear_low en_lq vmid vss vss enable_latch
xlatch_high en_h_n car_high late_h_n en_hq vddh vmid vss enable_latch
xload_low en_lq vmid vss gate_load
xload_high en_hq vddh vmid gate_load
.ends enable_bench

* Enable input of a gate, 4 um of NMOS and 3 um of PMOS gate with its wire
.subckt gate_load in vtop vbot
xn sink in vbot vbot sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp sink in vtop vtop sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xwire in vbot cparasitic c=5f
.ends gate_load

* Rails ramp together from zero in 100 ns, through 0.2 nH and 0.1 ohm
vvddh vddh_src 0 pwl(0 0 100n {vdd})
lvddh vddh_src vddh_r 0.2n
rvddh vddh_r vddh 0.1
vvmid vmid_src 0 pwl(0 0 100n {vmid})
lvmid vmid_src vmid_r 0.2n
rvmid vmid_r vmid 0.1
vdrive drive 0 pwl(0 0 100n {vmid})

* Carrier from 100.5 ns, stopped high at 106.87 ns to test the clear order
vcarrier carrier 0 pulse(0 {vmid} 100.5n 25p 25p 183.33p 416.67p)
vrun run 0 pwl(0 {vmid} 106.84n {vmid} 106.89n 0)
bcar_low car_low_src 0 v = v(run) > {vmid/2} ? v(carrier) : {vmid}
bcar_high car_high_src 0 v = v(car_low_src) + v(vmid)
xdrive_low car_low_src car_low drive 0 bench_drive
xdrive_high car_high_src car_high vddh vmid bench_drive

* EN edges 150 ps after rising carrier edges, clear of the retiming setup time, then a fall with
* the carrier stopped
ven en_level 0 pwl(0 0 101.483n 0 101.513n {vmid} 102.733n {vmid} 102.763n 0 103.983n 0
+ 104.013n {vmid} 104.817n {vmid} 104.847n 0 105.650n 0 105.680n {vmid} 107.1n {vmid} 107.13n 0)
xdrive_en en_level en drive 0 bench_drive

* Circuit under test
xdut en car_low car_high en_r en_h_n en_l_n late_h_n clear_low en_hq en_lq vddh vmid 0 enable_bench

* DC states: each shifter with its input held, started from the opposite state on steady rails
vdc_top dc_top 0 {vdd}
vdc_mid dc_mid 0 {vmid}
xdc_high0 0 dc_high0 dc_top dc_mid 0 level_shift_high
xdc_high1 dc_mid dc_high1 dc_top dc_mid 0 level_shift_high
xdc_low0 0 dc_low0 dc_mid 0 level_shift_low
xdc_low1 dc_mid dc_low1 dc_mid 0 level_shift_low
* Each held shifter starts in the whole opposite state, its stack middle nodes included, because the
* stack that turns on first pulls its cascode gate down through the falling middle node.
.ic v(dc_high0)={vmid} v(xdc_high0.pb)={vdd} v(xdc_high0.ma)=0 v(xdc_high0.mb)={vdd}
.ic v(dc_high1)={vdd} v(xdc_high1.pb)={vmid} v(xdc_high1.ma)={vdd} v(xdc_high1.mb)=0
.ic v(dc_low0)=0 v(xdc_low0.pb)={vmid} v(xdc_low0.ma)=0 v(xdc_low0.mb)={vmid}
.ic v(dc_low1)={vmid} v(xdc_low1.pb)=0 v(xdc_low1.ma)={vmid} v(xdc_low1.mb)=0

.save all
.save @n.xdut.xshift_high.xnca.nsg13_lv_nmos[ids] @n.xdut.xshift_high.xpca.nsg13_lv_pmos[ids]
.save @n.xdut.xshift_high.xncb.nsg13_lv_nmos[ids] @n.xdut.xshift_high.xpcb.nsg13_lv_pmos[ids]
.save @n.xdut.xshift_clear.xnca.nsg13_lv_nmos[ids] @n.xdut.xshift_clear.xpca.nsg13_lv_pmos[ids]
.save @n.xdut.xshift_clear.xncb.nsg13_lv_nmos[ids] @n.xdut.xshift_clear.xpcb.nsg13_lv_pmos[ids]
.option method=trap
.tran 5p 112.5n 0 0.1n

.control
set filetype=binary
run
write shifter.raw
.endc
.end
