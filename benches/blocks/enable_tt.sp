* Enable logic block bench

* bench drivers, kit inverters fed from ideal sources
.subckt bench_inv in out vtop vbot vsub
XMP out in vtop vtop sg13_lv_pmos w=4u l=0.13u
XMN out in vbot vsub sg13_lv_nmos w=2u l=0.13u
.ends bench_inv

* supplies
VDDH vddh 0 {vdd}
VMID vmid 0 {vmid}
.csparam rail_mid={vmid}
.csparam rail_top={vdd}

* carrier at 2.4 GHz, held high from 13.5 ns to show the clear with a stopped carrier
VPLS pulse_src 0 PULSE(0 {vmid} 0 20p 20p 188.3p 416.67p)
BCAR car_src 0 V = time < 13.5n ? v(pulse_src) : 0
BCARH car_src_h 0 V = v(car_src) + {vmid}
XDCL car_src car_low vmid 0 0 bench_inv
XDCH car_src_h car_high vddh vmid 0 bench_inv
* carrier loads, gate and wire
CCL car_low 0 10f
CCH car_high vmid 10f

* EN, asynchronous to the carrier
VEN en_src 0 PWL(0 {vmid} 2.13n {vmid} 2.15n 0 6.07n 0 6.09n {vmid}
+ 11.05n {vmid} 11.07n 0 14.05n 0 14.07n {vmid})
XDEN en_src en vmid 0 0 bench_inv

* blocks under test
XREL en en_late vmid 0 release_delay
XRET en car_low en_late en_r vmid 0 en_retime

* level shifter stand-ins: ideal shift and an RC, about 150 ps in all, then kit inverters
EUP en_up vmid en_r 0 1
RUP en_up en_up_d 3k
CUP en_up_d vmid 10f
XSH1 en_up_d en_h_n vddh vmid 0 bench_inv
XSH2 en_h_n en_h vddh vmid 0 bench_inv
ELO en_lo 0 en_r 0 1
RLO en_lo en_lo_d 3k
CLO en_lo_d 0 10f
XSL1 en_lo_d en_l_n vmid 0 0 bench_inv
XSL2 en_l_n en_l vmid 0 0 bench_inv
ELATE late_up vmid en_late 0 1
XSLT1 late_up late_h_n vddh vmid 0 bench_inv
XSLT2 late_h_n late_h vddh vmid 0 bench_inv
* level shifter input, close copy
XLDR en_r load_r vmid 0 0 bench_inv
CLDR en_r 0 3f

XLATL en_l car_low en_late en_lq vmid 0 0 enable_latch
XLATH en_h car_high late_h en_hq vddh vmid 0 enable_latch
* e inputs of gate_nor and gate_nand, a few um of gate
XLDL en_lq load_l vmid 0 0 bench_inv
XLDH en_hq load_h vddh vmid 0 bench_inv

.option method=gear reltol=1e-4
.tran 1p 20n
.save v(en) v(en_late) v(car_low) v(car_high) v(en_r) v(en_l) v(en_h) v(en_lq) v(en_hq) v(late_h)

.control
run
let thl = rail_mid/2
let thh = (rail_top+rail_mid)/2

* release delay, rise and fall
meas tran t_en_r1 when v(en)=$&thl rise=1
meas tran t_late_r1 when v(en_late)=$&thl rise=1
meas tran t_en_f1 when v(en)=$&thl fall=1
meas tran t_late_f1 when v(en_late)=$&thl fall=1
let release_rise_ps = (t_late_r1 - t_en_r1)/1p
let release_fall_ns = (t_late_f1 - t_en_f1)/1n
print release_rise_ps release_fall_ns

* retime clock to q, first rise and first fall of en_r
meas tran t_q_r when v(en_r)=$&thl rise=1
let t_from_r = t_q_r - 400p
meas tran t_c_r when v(car_low)=$&thl rise=1 from=$&t_from_r
meas tran t_q_f when v(en_r)=$&thl fall=1
let t_from_f = t_q_f - 400p
meas tran t_c_f when v(car_low)=$&thl rise=1 from=$&t_from_f
let retime_clk_q_rise_ps = (t_q_r - t_c_r)/1p
let retime_clk_q_fall_ps = (t_q_f - t_c_f)/1p
meas tran retime_q_min min v(en_r) from=7n to=10n
meas tran retime_q_max max v(en_r) from=4n to=5n
print retime_clk_q_rise_ps retime_clk_q_fall_ps retime_q_min retime_q_max

* latches, from d or from the opening, whichever is later
meas tran t_dl_r when v(en_l)=$&thl rise=1
meas tran t_ql_r when v(en_lq)=$&thl rise=1
meas tran t_dl_f when v(en_l)=$&thl fall=1
meas tran t_ql_f when v(en_lq)=$&thl fall=1
meas tran t_dh_r when v(en_h)=$&thh rise=1
meas tran t_qh_r when v(en_hq)=$&thh rise=1
meas tran t_dh_f when v(en_h)=$&thh fall=1
meas tran t_qh_f when v(en_hq)=$&thh fall=1
meas tran t_cl_r when v(car_low)=$&thl fall=1 from=$&t_q_r
meas tran t_ch_r when v(car_high)=$&thh fall=1 from=$&t_q_r
meas tran t_cl_f when v(car_low)=$&thl fall=1 from=$&t_q_f
meas tran t_ch_f when v(car_high)=$&thh fall=1 from=$&t_q_f
let ref_l_r = (t_dl_r gt t_cl_r)*t_dl_r + (t_dl_r le t_cl_r)*t_cl_r
let ref_l_f = (t_dl_f gt t_cl_f)*t_dl_f + (t_dl_f le t_cl_f)*t_cl_f
let ref_h_r = (t_dh_r gt t_ch_r)*t_dh_r + (t_dh_r le t_ch_r)*t_ch_r
let ref_h_f = (t_dh_f gt t_ch_f)*t_dh_f + (t_dh_f le t_ch_f)*t_ch_f
let latch_low_q_rise_ps = (t_ql_r - ref_l_r)/1p
let latch_low_q_fall_ps = (t_ql_f - ref_l_f)/1p
let latch_high_q_rise_ps = (t_qh_r - ref_h_r)/1p
let latch_high_q_fall_ps = (t_qh_f - ref_h_f)/1p
let latch_skew_rise_ps = (t_qh_r - t_ql_r)/1p
let latch_skew_fall_ps = (t_qh_f - t_ql_f)/1p
print latch_low_q_rise_ps latch_low_q_fall_ps latch_high_q_rise_ps latch_high_q_fall_ps
print latch_skew_rise_ps latch_skew_fall_ps

* states: enabled while running, off after the clear with the carrier stopped
meas tran on_r find v(en_r) at=13n
meas tran on_l find v(en_lq) at=13n
meas tran on_h find v(en_hq) at=13n
meas tran off_r find v(en_r) at=19.8n
meas tran off_l find v(en_lq) at=19.8n
meas tran off_h find v(en_hq) at=19.8n
meas tran held_l find v(en_lq) at=15.5n
let enabled_ok = (on_r gt 0.9*rail_mid) and (on_l gt 0.9*rail_mid) and (on_h gt 1.9*rail_mid)
let stopped_hold_ok = held_l gt 0.9*rail_mid
let stopped_clear_ok = (off_r lt 0.1*rail_mid) and (off_l lt 0.1*rail_mid) and (off_h lt 1.1*rail_mid)
print enabled_ok stopped_hold_ok stopped_clear_ok

* clear delay from EN fall with the carrier stopped
meas tran t_en_f3 when v(en)=$&thl fall=2
meas tran t_late_f3 when v(en_late)=$&thl fall=2
meas tran t_rclr when v(en_r)=$&thl fall=2
meas tran t_lclr when v(en_lq)=$&thl fall=2
meas tran t_hclr when v(en_hq)=$&thh fall=2
let stopped_release_ns = (t_late_f3 - t_en_f3)/1n
let stopped_clear_r_ps = (t_rclr - t_late_f3)/1p
let stopped_clear_l_ps = (t_lclr - t_late_f3)/1p
let stopped_clear_h_ps = (t_hclr - t_late_f3)/1p
* overshoot above the rails
meas tran max_en_r max v(en_r)
meas tran max_en_lq max v(en_lq)
meas tran max_en_hq max v(en_hq)
meas tran max_en_late max v(en_late)
let overshoot_en_r_mv = (max_en_r - rail_mid)/1m
let overshoot_en_lq_mv = (max_en_lq - rail_mid)/1m
let overshoot_en_hq_mv = (max_en_hq - rail_top)/1m
let overshoot_en_late_mv = (max_en_late - rail_mid)/1m
print overshoot_en_r_mv overshoot_en_lq_mv overshoot_en_hq_mv overshoot_en_late_mv
print stopped_release_ns stopped_clear_r_ps stopped_clear_l_ps stopped_clear_h_ps
.endc
.end
