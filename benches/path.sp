Yerlin carrier path testbench: duty difference, code steps and drift
.include benches/harness.inc

* Supplies
vvddh vddh 0 {vdd}
vvmid vmid 0 {vmid}

* Carrier, 2.4 GHz from VMID/2, as in the system testbench
vcarrier carrier 0 pwl(0 {vmid/2} 0.1n {vmid/2} 0.13n {vmid} 0.30833n {vmid} 0.33833n 0
+ 0.51667n 0 0.54667n {vmid} 0.725n {vmid} 0.755n 0 0.93333n 0) r=0.51667n
xdrive_rf carrier rfin vmid 0 bench_drive

* Code schedule
* Two carrier cycles each of 00000, 00001, 00010, 00100, 01000 and 11111 from 1.5 ns, then 10000 from
* 6.5 ns on. Each source gives the inverted level, because a kit inverter drives the code input.
* The receivers settle from the carrier's start within about 1 ns. A code-00000 window inside that time
* put 0.16 ps of their settling into every step as a rising-falling difference.
vcode4 code4_inverted 0 pwl(0 0 1.5n 0 1.53n {vmid} 5.6667n {vmid} 5.6967n 0)
vcode3 code3_inverted 0 pwl(0 {vmid} 4.8333n {vmid} 4.8633n 0 6.5n 0 6.53n {vmid})
vcode2 code2_inverted 0 pwl(0 {vmid} 4n {vmid} 4.03n 0 4.8333n 0 4.8633n {vmid} 5.6667n {vmid} 5.6967n 0 6.5n 0 6.53n {vmid})
vcode1 code1_inverted 0 pwl(0 {vmid} 3.1667n {vmid} 3.1967n 0 4n 0 4.03n {vmid} 5.6667n {vmid} 5.6967n 0 6.5n 0 6.53n {vmid})
vcode0 code0_inverted 0 pwl(0 {vmid} 2.3333n {vmid} 2.3633n 0 3.1667n 0 3.1967n {vmid} 5.6667n {vmid} 5.6967n 0 6.5n 0 6.53n {vmid})
xdrive_c4 code4_inverted code4 vmid 0 bench_inverter
xdrive_c3 code3_inverted code3 vmid 0 bench_inverter
xdrive_c2 code2_inverted code2 vmid 0 bench_inverter
xdrive_c1 code1_inverted code1 vmid 0 bench_inverter
xdrive_c0 code0_inverted code0 vmid 0 bench_inverter

* Carrier paths
xbuffer rfin buffered vmid 0 input_buffer
xdelay_line buffered delay_out code0 code1 code2 code3 code4 vmid 0 delay_line
xrx_low delay_out rx_low_out vmid 0 rx_low
xchain_low rx_low_out car_low vmid 0 chain_low
xdelay_fixed buffered fixed_out vmid 0 delay_fixed
xrx_high fixed_out rx_high_out vddh vmid 0 rx_high
xchain_high rx_high_out car_high vddh vmid 0 chain_high

* Enable clock loads
* The retiming flip-flop's and the low latch's clock inputs on car_low, the high latch's on car_high, drawn
* as kit gates with drain and source at a rail, so the enable blocks' ports don't tie this testbench.
xload_retime_n 0 car_low 0 0 sg13_lv_nmos w=10.3u l=0.13u ng=2 as=3.5p ad=1.96p ps=21.96u pd=11.06u
xload_retime_p vmid car_low vmid vmid sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xload_latch_low_n 0 car_low 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xload_latch_low_p vmid car_low vmid vmid sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xload_latch_high_n vmid car_high vmid 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xload_latch_high_p vddh car_high vddh vddh sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Drawn core, enabled, into the bench load
* The output stage switches too, so GN and GP carry their real load, gate-drain coupling included.
xcore car_low vmid vmid 0 car_high vddh gn gp out vddh vmid 0 core
xload out load 0 bench_load

* A print step of 5 ps moves a single edge by under 0.3 ps against 2 ps, and skews by under 0.05 ps, at a
* third less CPU.
.tran 5p 10.3n
.save v(rfin) v(buffered) v(delay_out) v(fixed_out) v(rx_low_out) v(rx_high_out) v(car_low) v(car_high)
+ v(gn) v(gp) v(xrx_low.x) v(xrx_high.x)
.csparam rail_mid={vmid}
.csparam rail_top={vdd}
.csparam period=416.667p

.control
run
let low = rail_mid/2
let high = (rail_top + rail_mid)/2

* Measurement windows
* Six code windows, each 0.2 ns after its code change, when the switch gates have settled, then three at
* code 10000, 0.5, 1.5 and 2.4 ns after the last change. Each window follows one falling and one rising
* RFIN edge through both paths stage by stage, so no edge is paired with the wrong cycle.
compose starts values 1.7n 2.5333n 3.3667n 4.2n 5.0333n 5.8667n 7n 8n 8.9n
let windows = length(starts)
let line_rise = vector(windows)
let line_fall = vector(windows)
let skew_rise = vector(windows)
let skew_fall = vector(windows)
let car_skew_rise = vector(windows)
let car_skew_fall = vector(windows)
let missed = 0
let i = 0
while i < windows
  let start = starts[i]

  * Clear the edges, so a failed measure shows
  let rf_fall = -1
  let rf_rise = -1
  let buf_rise = -1
  let buf_fall = -1
  let dl_fall = -1
  let dl_rise = -1
  let df_fall = -1
  let df_rise = -1
  let rxl_rise = -1
  let rxl_fall = -1
  let rxh_rise = -1
  let rxh_fall = -1
  let cl_fall = -1
  let cl_rise = -1
  let ch_fall = -1
  let ch_rise = -1
  let gn_rise = -1
  let gn_fall = -1
  let gp_rise = -1
  let gp_fall = -1

  * Follow the falling RFIN edge
  * The buffer and each chain have two stages, so buffered follows RFIN and car_low follows rx_low_out.
  meas tran rf_fall when v(rfin)=$&low fall=1 from=$&start
  meas tran buf_fall when v(buffered)=$&low fall=1 from=$&rf_fall
  meas tran dl_rise when v(delay_out)=$&low rise=1 from=$&buf_fall
  meas tran df_rise when v(fixed_out)=$&low rise=1 from=$&buf_fall
  meas tran rxl_fall when v(rx_low_out)=$&low fall=1 from=$&dl_rise
  meas tran rxh_fall when v(rx_high_out)=$&high fall=1 from=$&df_rise
  meas tran cl_fall when v(car_low)=$&low fall=1 from=$&rxl_fall
  meas tran ch_fall when v(car_high)=$&high fall=1 from=$&rxh_fall
  meas tran gn_rise when v(gn)=$&low rise=1 from=$&cl_fall
  meas tran gp_rise when v(gp)=$&high rise=1 from=$&ch_fall

  * Follow the rising RFIN edge
  meas tran rf_rise when v(rfin)=$&low rise=1 from=$&start
  meas tran buf_rise when v(buffered)=$&low rise=1 from=$&rf_rise
  meas tran dl_fall when v(delay_out)=$&low fall=1 from=$&buf_rise
  meas tran df_fall when v(fixed_out)=$&low fall=1 from=$&buf_rise
  meas tran rxl_rise when v(rx_low_out)=$&low rise=1 from=$&dl_fall
  meas tran rxh_rise when v(rx_high_out)=$&high rise=1 from=$&df_fall
  meas tran cl_rise when v(car_low)=$&low rise=1 from=$&rxl_rise
  meas tran ch_rise when v(car_high)=$&high rise=1 from=$&rxh_rise
  meas tran gn_fall when v(gn)=$&low fall=1 from=$&cl_rise
  meas tran gp_fall when v(gp)=$&high fall=1 from=$&ch_rise

  if gn_rise < 0 | gp_rise < 0 | gn_fall < 0 | gp_fall < 0
    let missed = missed + 1
  end
  let line_rise[i] = (dl_rise - df_rise)/1p
  let line_fall[i] = (dl_fall - df_fall)/1p
  let skew_rise[i] = (gp_rise - gn_rise)/1p
  let skew_fall[i] = (gp_fall - gn_fall)/1p
  let car_skew_rise[i] = (ch_fall - cl_fall)/1p
  let car_skew_fall[i] = (ch_rise - cl_rise)/1p
  let rise = skew_rise[i]
  let fall = skew_fall[i]
  let low_rise = (dl_rise - buf_fall)/1p
  let low_fall = (dl_fall - buf_rise)/1p
  echo "window $&i: GN to GP $&rise ps rising, $&fall ps falling; delay line $&low_rise ps rising, $&low_fall ps falling"
  let i = i + 1
end
echo "missed_edges = $&missed"

* Code steps of the delay line into its receiver, each bit against code 00000, with the fixed line as
* the time reference
let asymmetry_pct = 0
let lower_rise = 0
let lower_fall = 0
let monotonic_margin_ps = 100
let bit = 0
while bit < 5
  let window = bit + 1
  if bit = 4
    let window = 6
  end
  let rise = line_rise[window] - line_rise[0]
  let fall = line_fall[window] - line_fall[0]
  let asymmetry = abs(rise - fall)/abs((rise + fall)/2)*100
  echo "bit $&bit: $&rise ps rising, $&fall ps falling, asymmetry $&asymmetry %"
  if bit = 0
    let lsb_ps = (rise + fall)/2
  end
  let asymmetry_pct = max(asymmetry_pct, asymmetry)
  let monotonic_margin_ps = min(monotonic_margin_ps, min(rise - lower_rise, fall - lower_fall))
  let lower_rise = lower_rise + rise
  let lower_fall = lower_fall + fall
  let bit = bit + 1
end
let range_ps = (line_rise[5] - line_rise[0] + line_fall[5] - line_fall[0])/2
let monotonic = 0
if monotonic_margin_ps > 0
  let monotonic = 1
end
echo "step_asymmetry_pct = $&asymmetry_pct"
echo "lsb_ps = $&lsb_ps"
echo "range_ps = $&range_ps"
echo "monotonic_margin_ps = $&monotonic_margin_ps"
echo "monotonic = $&monotonic"

* Skew at code 10000, duty difference and drift
let final = windows - 1
let final_rise = skew_rise[final]
let final_fall = skew_fall[final]
let skew_code16_ps = max(abs(final_rise), abs(final_fall))
let duty_offset_ps = final_rise - final_fall
let duty_difference_ps = abs(duty_offset_ps)
let skew_drift_ps = max(abs(final_rise - skew_rise[7]), abs(final_fall - skew_fall[7]))
let car_rise = car_skew_rise[final]
let car_fall = car_skew_fall[final]
let car_skew_ps = max(abs(car_rise), abs(car_fall))
let car_duty_difference_ps = abs(car_rise - car_fall)
let early_rise = skew_rise[6] - final_rise
let early_fall = skew_fall[6] - final_fall
echo "skew 0.5 ns after the last code step: $&early_rise ps rising, $&early_fall ps falling from final"
echo "skew_rise_code16_ps = $&final_rise"
echo "skew_fall_code16_ps = $&final_fall"
echo "skew_code16_ps = $&skew_code16_ps"
echo "duty_offset_ps = $&duty_offset_ps"
echo "duty_difference_ps = $&duty_difference_ps"
echo "skew_drift_ps = $&skew_drift_ps"
echo "car_skew_rise_ps = $&car_rise"
echo "car_skew_fall_ps = $&car_fall"
echo "car_skew_ps = $&car_skew_ps"
echo "car_duty_difference_ps = $&car_duty_difference_ps"

* Gate swing over the last two cycles, in percent of each domain
let swing_from = 8.9n
let swing_to = 8.9n + 2*period
meas tran gn_top max v(gn) from=$&swing_from to=$&swing_to
meas tran gn_bottom min v(gn) from=$&swing_from to=$&swing_to
meas tran gp_top max v(gp) from=$&swing_from to=$&swing_to
meas tran gp_bottom min v(gp) from=$&swing_from to=$&swing_to
let swing_pct = min((gn_top - gn_bottom)/rail_mid, (gp_top - gp_bottom)/(rail_top - rail_mid))*100
echo "swing_pct = $&swing_pct"

* Receiver input slope over 40 mV around its mean, the receiver's trip point
let cycle_to = 8.9n + period
meas tran low_mean avg v(xrx_low.x) from=$&swing_from to=$&cycle_to
meas tran high_mean avg v(xrx_high.x) from=$&swing_from to=$&cycle_to
let low_below = low_mean - 20m
let low_above = low_mean + 20m
let high_below = high_mean - 20m
let high_above = high_mean + 20m
meas tran low_rise_time trig v(xrx_low.x) val=$&low_below rise=1 targ v(xrx_low.x) val=$&low_above rise=1 from=$&swing_from
meas tran low_fall_time trig v(xrx_low.x) val=$&low_above fall=1 targ v(xrx_low.x) val=$&low_below fall=1 from=$&swing_from
meas tran high_rise_time trig v(xrx_high.x) val=$&high_below rise=1 targ v(xrx_high.x) val=$&high_above rise=1 from=$&swing_from
meas tran high_fall_time trig v(xrx_high.x) val=$&high_above fall=1 targ v(xrx_high.x) val=$&high_below fall=1 from=$&swing_from
let input_slope_mv_ps = 40/(max(max(low_rise_time, low_fall_time), max(high_rise_time, high_fall_time))/1p)
echo "input_slope_mv_ps = $&input_slope_mv_ps"
.endc
.end
