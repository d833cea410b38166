* Output stage block bench
.option method=gear reltol=1e-4
.csparam vmid_v={vmid}
.csparam vtop_v={vdd}
* skew delays the low-side carrier so that GN and GP cross mid-swing together, as the delay line does on chip
.param period=416.667p edge=25p skew=23p

* Feed both rails through the package
vsrch srch 0 {vdd}
rpkh srch ph 0.1
lpkh ph vddh 0.2n
vsrcm srcm 0 {vmid}
rpkm srcm pm 0.1
lpkm pm vmid 0.2n

* Stand in for the decap block
chm vddh vmid 200p
cml vmid 0 200p

* Keep bench drivers and levels on ideal rails
vbh bh 0 {vdd}
vbm bm 0 {vmid}

* Drive car_low and car_high
vstim_a sa 0 pulse({vmid} 0 {skew} {edge} {edge} {period/2-edge} {period})
xdan a sa 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdap a sa bm bm sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwa a 0 cparasitic c=10f
* The high-side NMOS is narrower than 3 um to set 50 % duty despite its body effect.
vstim_b sb 0 pulse({vdd} {vmid} 0 {edge} {edge} {period/2-edge} {period})
xdbn b sb bm 0 sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xdbp b sb bh bh sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwb b 0 cparasitic c=10f

* Hold EN high
ve el 0 {vmid}
vl late 0 {vmid}
vmode mode 0 0
veh eh 0 {vdd}

* Place the gates, drivers and output stage
xnor a el late mode y vmid 0 gate_nor
xfl y gn vmid 0 final_low
xnand b eh z vddh vmid 0 gate_nand
xfh z gp vddh vmid 0 final_high
xout gn gp out vddh vmid 0 output_stage

* Load OUT with pad, bond wire and series tank
xpad out bondpad
xcpad out 0 cparasitic c=100f
rbond out wb 0.5
lbond wb ws 1n
rser ws s1 5.66
lser s1 s2 5.63n
cser s2 rl 0.663p
rload rl 0 50

* Mix the load voltage down for the fundamental
bcos vc 0 v=v(rl)*cos(2*3.14159265*time/{period})
bsin vs 0 v=v(rl)*sin(2*3.14159265*time/{period})

* Bias static copies for on-resistance and OUT capacitance
xrn bm bh outn bh bm 0 output_stage
iron outn 0 -10m
xrp 0 bm outp bh bm 0 output_stage
irp outp 0 10m
xcq 0 bh outc bh bm 0 output_stage
rcq outc bcq 1meg
vcq bcq 0 {vmid}
icq 0 outc dc 0 ac 1

.control
set noaskquit
let per = 416.667e-12
let t1 = 24*per
let t0 = t1 - 10*per

* Read on-resistance at 10 mA and OUT capacitance with both sides off
op
let ron_n_ohm = v(outn)/10e-3
let ron_p_ohm = (vtop_v - v(outp))/10e-3
print ron_n_ohm ron_p_ohm
ac lin 1 2.4e9 2.4e9
let cout_pf = 1e12*imag(1/v(outc))/(2*3.14159265*2.4e9)
print cout_pf

* Run the carrier for 24 cycles and judge the last 10
save gn gp out vc vs vddh vmid srch srcm vsrch#branch vsrcm#branch xout.midn xout.midp a b
save @n.xout.xmn1.nsg13_lv_nmos[ids] @n.xout.xmn2.nsg13_lv_nmos[ids]
save @n.xout.xmp3.nsg13_lv_pmos[ids] @n.xout.xmp4.nsg13_lv_pmos[ids]
tran 1p $&t1 0 2p

* Measure output power and rail power
meas tran mix_cos integ v(vc) from=$&t0 to=$&t1
meas tran mix_sin integ v(vs) from=$&t0 to=$&t1
let amp_cos = 2*mix_cos/(t1-t0)
let amp_sin = 2*mix_sin/(t1-t0)
let pout_mw = 1e3*(amp_cos^2+amp_sin^2)/2/50
let pout_dbm = 10*log10(pout_mw)
let p_high = -v(srch)*vsrch#branch
let p_mid = -v(srcm)*vsrcm#branch
meas tran mean_p_high avg p_high from=$&t0 to=$&t1
meas tran mean_p_mid avg p_mid from=$&t0 to=$&t1
* A rail that returns power counts as zero.
let p_vddh_mw = 1e3*mean_p_high*(mean_p_high gt 0)
let p_vmid_mw = 1e3*mean_p_mid*(mean_p_mid gt 0)
let power_mw = p_vddh_mw + p_vmid_mw
let efficiency_pct = 100*pout_mw/power_mw
print pout_dbm pout_mw p_vddh_mw p_vmid_mw power_mw efficiency_pct

* Measure gate edges, duty and path delays in cycle 20
let lo_n = 0.2*vmid_v
let hi_n = 0.8*vmid_v
let lo_p = vmid_v + 0.2*(vtop_v-vmid_v)
let hi_p = vmid_v + 0.8*(vtop_v-vmid_v)
let mid_n = 0.5*vmid_v
let mid_p = 0.5*(vtop_v+vmid_v)
meas tran t_gn_rise trig v(gn) val=$&lo_n rise=20 targ v(gn) val=$&hi_n rise=20
meas tran t_gn_fall trig v(gn) val=$&hi_n fall=20 targ v(gn) val=$&lo_n fall=20
meas tran t_gp_rise trig v(gp) val=$&lo_p rise=20 targ v(gp) val=$&hi_p rise=20
meas tran t_gp_fall trig v(gp) val=$&hi_p fall=20 targ v(gp) val=$&lo_p fall=20
meas tran t_gn_up when v(gn)=$&mid_n rise=20
meas tran t_gn_down when v(gn)=$&mid_n fall=20
meas tran t_gp_up when v(gp)=$&mid_p rise=20
meas tran t_gp_down when v(gp)=$&mid_p fall=20
meas tran t_a_down when v(a)=$&mid_n fall=20
meas tran t_b_down when v(b)=$&mid_p fall=20
let gn_rise_ps = 1e12*t_gn_rise
let gn_fall_ps = 1e12*t_gn_fall
let gp_rise_ps = 1e12*t_gp_rise
let gp_fall_ps = 1e12*t_gp_fall
let gn_high = t_gn_down - t_gn_up
let gn_high = gn_high + per*(gn_high lt 0)
let gp_high = t_gp_down - t_gp_up
let gp_high = gp_high + per*(gp_high lt 0)
let duty_gn_pct = 100*gn_high/per
let duty_gp_pct = 100*gp_high/per
let duty_diff_ps = 1e12*(gn_high - gp_high)
let delay_a_gn_ps = 1e12*(t_gn_up - t_a_down)
let delay_b_gp_ps = 1e12*(t_gp_up - t_b_down)
let skew_gn_gp_ps = 1e12*(t_gn_up - t_gp_up)
print gn_rise_ps gn_fall_ps gp_rise_ps gp_fall_ps duty_gn_pct duty_gp_pct duty_diff_ps
print delay_a_gn_ps delay_b_gp_ps skew_gn_gp_ps

* Measure OUT swing and gate stress over the whole run
meas tran out_min_v min v(out)
meas tran out_max_v max v(out)
let vgs_mn1 = abs(v(gn))
let vgd_mn1 = abs(v(gn) - v(xout.midn))
let vgs_mn2 = abs(v(vmid) - v(xout.midn))
let vgd_mn2 = abs(v(vmid) - v(out))
let vgs_mp3 = abs(v(vmid) - v(xout.midp))
let vgd_mp3 = abs(v(vmid) - v(out))
let vgs_mp4 = abs(v(gp) - v(vddh))
let vgd_mp4 = abs(v(gp) - v(xout.midp))
let vgs_max_v = 0
let vgd_max_v = 0
foreach device mn1 mn2 mp3 mp4
  meas tran vgs_{$device}_v max vgs_{$device}
  meas tran vgd_{$device}_v max vgd_{$device}
  let vgs_max_v = vgs_max_v*(vgs_max_v ge vgs_{$device}_v) + vgs_{$device}_v*(vgs_max_v lt vgs_{$device}_v)
  let vgd_max_v = vgd_max_v*(vgd_max_v ge vgd_{$device}_v) + vgd_{$device}_v*(vgd_max_v lt vgd_{$device}_v)
end
print out_min_v out_max_v vgs_max_v vgd_max_v

* Repeat over the settled cycles, which exclude the start from an empty tank
meas tran out_min_settled_v min v(out) from=$&t0 to=$&t1
meas tran out_max_settled_v max v(out) from=$&t0 to=$&t1
let vgs_settled_v = 0
let vgd_settled_v = 0
foreach device mn1 mn2 mp3 mp4
  meas tran vgs_late max vgs_{$device} from=$&t0 to=$&t1
  meas tran vgd_late max vgd_{$device} from=$&t0 to=$&t1
  let vgs_settled_v = vgs_settled_v*(vgs_settled_v ge vgs_late) + vgs_late*(vgs_settled_v lt vgs_late)
  let vgd_settled_v = vgd_settled_v*(vgd_settled_v ge vgd_late) + vgd_late*(vgd_settled_v lt vgd_late)
end
print vgs_settled_v vgd_settled_v

* Measure drain stress while conducting over 1 mA, settled cycles
let vds_mn1 = v(xout.midn)
let vds_mn2 = v(out) - v(xout.midn)
let vds_mp3 = v(xout.midp) - v(out)
let vds_mp4 = v(vddh) - v(xout.midp)
let on_mn1 = abs(@n.xout.xmn1.nsg13_lv_nmos[ids]) gt 1e-3
let on_mn2 = abs(@n.xout.xmn2.nsg13_lv_nmos[ids]) gt 1e-3
let on_mp3 = abs(@n.xout.xmp3.nsg13_lv_pmos[ids]) gt 1e-3
let on_mp4 = abs(@n.xout.xmp4.nsg13_lv_pmos[ids]) gt 1e-3
foreach device mn1 mn2 mp3 mp4
  let stress = vds_{$device}*on_{$device}
  meas tran vds_{$device}_v max stress from=$&t0 to=$&t1
end

* Check the logic table with EN low
* Each state runs five carrier cycles and reads both gates over the last two.
* A device reads 1 when held on, 0 when held off and 0.5 when it still switches.
* Plain variables carry the limits, because every tran opens a new plot.
let tl1 = 5*per
let tl0 = 3*per
let gn_on = 0.8*vmid_v
let gn_off = 0.2*vmid_v
let gp_on = vmid_v + 0.2*(vtop_v-vmid_v)
let gp_off = vmid_v + 0.8*(vtop_v-vmid_v)
set tl1 = $&tl1
set tl0 = $&tl0
set gn_on = $&gn_on
set gn_off = $&gn_off
set gp_on = $&gp_on
set gp_off = $&gp_off
set errors = 0
alter ve dc = 0
alter veh dc = $&vmid_v
* Step through release (late still high), MODE 0 and MODE 1.
foreach state 1 2 3
  set want = 1
  alter vl dc = 0
  alter vmode dc = 0
  if $state eq 1
    set label = release
    alter vl dc = $&vmid_v
  end
  if $state eq 2
    set label = mode0
    set want = 0
  end
  if $state eq 3
    set label = mode1
    alter vmode dc = $&vmid_v
  end
  save gn gp
  tran 2p $tl1
  meas tran gn_low min v(gn) from=$tl0 to=$tl1
  meas tran gn_peak max v(gn) from=$tl0 to=$tl1
  meas tran gp_low min v(gp) from=$tl0 to=$tl1
  meas tran gp_peak max v(gp) from=$tl0 to=$tl1
  let mn1 = 0.5 + 0.5*(gn_low gt $gn_on) - 0.5*(gn_peak lt $gn_off)
  let mp4 = 0.5 + 0.5*(gp_peak lt $gp_on) - 0.5*(gp_low gt $gp_off)
  let count = $errors + (mn1 ne $want) + (mp4 ne 0)
  set errors = "$&count"
  echo mn1_on_$label = "$&mn1"
  echo mp4_on_$label = "$&mp4"
end
echo logic_errors = $errors
.endc
.end
