* Receivers, delay lines and carrier chains at code 10000
.option method=gear reltol=1e-4
.param per=416.67p icl=0.3 ich=1.5
vhi vddh 0 {vdd}
vmd vmid 0 {vmid}

* code 10000
vc4 c4 0 {vmid}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0

* RFIN driver, 25 ps source edges
vsrc src 0 pulse({vmid} 0 0.5n 25p 25p {per/2-25p} {per})
xdn rfin src 0 0 sg13_lv_nmos w=6u l=0.13u ng=4 as=1.53p ad=1.14p ps=8.84u pd=6.76u
xdp rfin src vmid vmid sg13_lv_pmos w=12u l=0.13u ng=4 as=3.06p ad=2.28p ps=14.84u pd=12.76u

* low path
xrxl rfin rxl vmid 0 rx_low
xdl rxl dl c0 c1 c2 c3 c4 vmid 0 delay_line
xchl dl car_low vmid 0 chain_low

* high path
xdf rfin df vmid 0 delay_fixed
xrxh df rxh vddh vmid 0 rx_high
xchh rxh car_high vddh vmid 0 chain_high

* carrier loads: gate input, flip-flop and latch clocks, wire
xlln ll car_low 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xllp ll car_low vmid vmid sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xllc car_low 0 cparasitic c=15f
xlhn lh car_high vmid 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlhp lh car_high vddh vddh sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xlhc car_high vmid cparasitic c=15f

* receiver copies at rest for the bias time constant and the replica current
vql ql 0 0
vqh qh 0 0
vsl sl 0 {vmid}
vsh sh 0 {vdd}
xqrl ql qlo sl 0 rx_low
xqrh qh qho sh vmid 0 rx_high

* start each input node half a swing below its trip point, so the running carrier is centred
.ic v(xrxl.x)={icl} v(xrxh.x)={ich} v(xqrl.x)={icl-0.1} v(xqrh.x)={ich-0.1}
.tran 2p 6.1n

* path delays, from RFIN at VMID/2
.meas tran t_in_r when v(rfin)='vmid/2' rise=12
.meas tran t_in_f when v(rfin)='vmid/2' fall=12
.meas tran t_lo_r when v(car_low)='vmid/2' rise=12
.meas tran t_lo_f when v(car_low)='vmid/2' fall=12
.meas tran t_hi_r when v(car_high)='(vdd+vmid)/2' rise=12
.meas tran t_hi_f when v(car_high)='(vdd+vmid)/2' fall=12
.meas tran t_lo_r2 when v(car_low)='vmid/2' rise=13
.meas tran t_hi_r2 when v(car_high)='(vdd+vmid)/2' rise=13
.meas tran low_rise_ps param='(t_lo_r-t_in_r)*1e12'
.meas tran low_fall_ps param='(t_lo_f-t_in_f)*1e12'
.meas tran high_rise_ps param='(t_hi_r-t_in_r)*1e12'
.meas tran high_fall_ps param='(t_hi_f-t_in_f)*1e12'
.meas tran skew_rise_ps param='high_rise_ps-low_rise_ps'
.meas tran skew_fall_ps param='high_fall_ps-low_fall_ps'
.meas tran duty_low_pct param='(t_lo_f-t_lo_r)/(t_lo_r2-t_lo_r)*100'
.meas tran duty_high_pct param='(t_hi_f-t_hi_r)/(t_hi_r2-t_hi_r)*100'
.meas tran duty_diff_ps param='(duty_high_pct-duty_low_pct)*per*1e10'
.meas tran rfin_rise trig v(rfin) val='0.2*vmid' rise=12 targ v(rfin) val='0.8*vmid' rise=12
.meas tran rfin_fall trig v(rfin) val='0.8*vmid' fall=12 targ v(rfin) val='0.2*vmid' fall=12
.meas tran car_low_rise trig v(car_low) val='0.2*vmid' rise=12 targ v(car_low) val='0.8*vmid' rise=12
.meas tran car_high_rise trig v(car_high) val='vmid*1.2' rise=12 targ v(car_high) val='vmid*1.8' rise=12
.meas tran rfin_rise_ps param='rfin_rise*1e12'
.meas tran rfin_fall_ps param='rfin_fall*1e12'
.meas tran car_low_rise_ps param='car_low_rise*1e12'
.meas tran car_high_rise_ps param='car_high_rise*1e12'

* receiver input swing while running
.meas tran xl_swing_v pp v(xrxl.x) from=4.8n to=6.1n
.meas tran xh_swing_v pp v(xrxh.x) from=4.8n to=6.1n

* bias settling of the resting copies from 100 mV below the trip point
* (measured in the control block)

* replica current: receiver and replica idle at the same point, 8 fingers to 1
* (measured in the control block)
.save v(rfin) v(car_low) v(car_high) v(xrxl.x) v(xrxh.x) v(xrxl.r) v(xrxh.r) v(vmid) v(xqrl.x) v(xqrh.x) v(xqrl.r) v(xqrh.r) i(vsl) i(vsh)

.control
op
let icl = v(xrxl.r) - 0.21 * v(vmid)
let ich = v(xrxh.r) - 0.21 * v(vmid)
alterparam icl = $&icl
alterparam ich = $&ich
reset
run
let ql0 = v(xqrl.x)[0]
let qh0 = v(xqrh.x)[0]
let qlt = v(xqrl.r)[length(time) - 1] - (v(xqrl.r)[length(time) - 1] - ql0) * 0.3679
let qht = v(xqrh.r)[length(time) - 1] - (v(xqrh.r)[length(time) - 1] - qh0) * 0.3679
meas tran ql_tau when v(xqrl.x)=$&qlt rise=1
meas tran qh_tau when v(xqrh.x)=$&qht rise=1
* (tau figures in ns below)
let taul = ql_tau * 1e9
let tauh = qh_tau * 1e9
echo "rx_low_tau_ns = $&taul"
echo "rx_high_tau_ns = $&tauh"
let rl = -i(vsl)[length(time) - 1] / 9 * 1e6
let rh = -i(vsh)[length(time) - 1] / 9 * 1e6
echo "replica_low_ua = $&rl"
echo "replica_high_ua = $&rh"
quit
.endc
.end
