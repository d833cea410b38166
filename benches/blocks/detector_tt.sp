* Edge detector block bench

* bench drivers, kit inverters fed from ideal sources, sized for 20 to 30 ps edges
.subckt bench_drv in out vtop vbot vsub
XMP out in vtop vtop sg13_lv_pmos w=60u l=0.13u ng=12
XMN out in vbot vsub sg13_lv_nmos w=30u l=0.13u ng=6
.ends bench_drv

* supplies
VDDH vddh 0 {vdd}
VMID vmid 0 {vmid}
.csparam rail_mid={vmid}
.csparam rail_top={vdd}
.csparam period=416.667p
.csparam step=0.5p

* GN-like and GP-like squares; GP runs 0.5 ps per cycle slower, sweeping the skew from -22 ps up
VPN gn_src 0 PULSE({vmid} 0 0.1n 20p 20p 188.33p 416.667p)
VPP gp_src 0 PULSE({vdd} {vmid} 0.078n 20p 20p 188.58p 417.167p)
XDN gn_src gn vmid 0 0 bench_drv
XDP gp_src gp vddh vmid 0 bench_drv
* gate loads seen by the final drivers, lumped
CGN gn 0 0.5p
CGP gp vmid 0.5p

* taps and detectors as placed at the top level
XTN gn tn vmid 0 tap
XTP gp tp vmid 0 tap
XPA tn tp pd_a vmid 0 detector_ff
XPB tp tn pd_b vmid 0 detector_ff
* synchroniser inputs, close copy
XSA pd_a sync_a vmid 0 0 sync_in
XSB pd_b sync_b vmid 0 0 sync_in
.subckt sync_in in out vtop vbot vsub
XMP out in vtop vtop sg13_lv_pmos w=1u l=0.13u
XMN out in vbot vsub sg13_lv_nmos w=0.5u l=0.13u
.ends sync_in

.option method=gear reltol=1e-4
.tran 1p 31n
.save v(gn) v(gp) v(tn) v(tp) v(pd_a) v(pd_b) v(xtn.sense) v(xtn.bias) v(xtp.sense) v(xtp.bias)

.control
run
let thl = rail_mid/2
let thh = (rail_top+rail_mid)/2

* bias settling of the GN tap: mean of the input over one cycle against the replica
meas tran s1 avg v(xtn.sense) from=1n to=1.41667n
meas tran b1 avg v(xtn.bias) from=1n to=1.41667n
meas tran s2 avg v(xtn.sense) from=3n to=3.41667n
meas tran b2 avg v(xtn.bias) from=3n to=3.41667n
meas tran s3 avg v(xtn.sense) from=6n to=6.41667n
meas tran b3 avg v(xtn.bias) from=6n to=6.41667n
let tap_bias_tau_ns = 2/ln((s1-b1)/(s2-b2))
let tap_bias_error_6ns_mv = (s3-b3)/1m
print tap_bias_tau_ns tap_bias_error_6ns_mv

* tap delays at 6 ns, rising edges
meas tran t_gn when v(gn)=$&thl rise=1 from=6n
meas tran t_tn when v(tn)=$&thl rise=1 from=$&t_gn
meas tran t_gp when v(gp)=$&thh rise=1 from=6n
meas tran t_tp when v(tp)=$&thl rise=1 from=$&t_gp
let tap_n_delay_ps = (t_tn - t_gn)/1p
let tap_p_delay_ps = (t_tp - t_gp)/1p
let tap_delay_difference_ps = tap_n_delay_ps - tap_p_delay_ps
print tap_n_delay_ps tap_p_delay_ps tap_delay_difference_ps

* pd_a: D = tn, CLK = tp; offset is the GN edge minus the GP edge at the flip
meas tran flip_a when v(pd_a)=$&thl cross=1 from=6n
let from_a = flip_a - 450p
meas tran clk_a when v(gp)=$&thh rise=1 from=$&from_a
let from_an = clk_a - 208p
meas tran dat_a when v(gn)=$&thl rise=1 from=$&from_an
let pd_a_offset_ps = (dat_a - clk_a - step/2)/1p

* pd_b: D = tp, CLK = tn; offset is the GP edge minus the GN edge at the flip
meas tran flip_b when v(pd_b)=$&thl cross=1 from=6n
let from_b = flip_b - 450p
meas tran clk_b when v(gn)=$&thl rise=1 from=$&from_b
let from_bp = clk_b - 208p
meas tran dat_b when v(gp)=$&thh rise=1 from=$&from_bp
let pd_b_offset_ps = (dat_b - clk_b + step/2)/1p
print pd_a_offset_ps pd_b_offset_ps

* levels between edges
meas tran pd_a_min min v(pd_a) from=30n to=31n
meas tran pd_b_max max v(pd_b) from=30n to=31n
print pd_a_min pd_b_max
.endc
.end
