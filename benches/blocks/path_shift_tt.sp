* Level shifters, both edges and idle current
.option method=gear reltol=1e-4
vhi vddh 0 {vdd}
vmd vmid 0 {vmid}
vth vth 0 {vdd}
vbh vbh 0 {vmid}
vtl vtl 0 {vmid}

* enable driver, 25 ps source edges
vsrc src 0 pulse({vmid} 0 1n 25p 25p 3n 6n)
xdn en src 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp en src vmid vmid sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* shifters on their own rails
xlsh en enh vth vbh 0 level_shift_high
xlsl en enl vtl 0 level_shift_low

* enable latch inputs
xlhn lh enh vmid 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlhp lh enh vddh vddh sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlln ll enl 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xllp ll enl vmid vmid sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

.tran 2p 7n

* delays, from EN at VMID/2 to each output at its own mid-rail
.meas tran hr trig v(en) val='vmid/2' rise=1 targ v(enh) val='(vdd+vmid)/2' rise=1
.meas tran hf trig v(en) val='vmid/2' fall=1 targ v(enh) val='(vdd+vmid)/2' fall=1
.meas tran lr trig v(en) val='vmid/2' rise=1 targ v(enl) val='vmid/2' rise=1
.meas tran lf trig v(en) val='vmid/2' fall=1 targ v(enl) val='vmid/2' fall=1
.meas tran ls_high_rise_ps param='hr*1e12'
.meas tran ls_high_fall_ps param='hf*1e12'
.meas tran ls_low_rise_ps param='lr*1e12'
.meas tran ls_low_fall_ps param='lf*1e12'
.meas tran ls_diff_rise_ps param='(hr-lr)*1e12'
.meas tran ls_diff_fall_ps param='(hf-lf)*1e12'

* idle current 2.5 ns after each edge
.meas tran ih_on avg i(vth) from=3.5n to=3.9n
.meas tran ih_off avg i(vth) from=6.5n to=6.9n
.meas tran il_on avg i(vtl) from=3.5n to=3.9n
.meas tran il_off avg i(vtl) from=6.5n to=6.9n
.meas tran ls_high_idle_on_ua param='-ih_on*1e6'
.meas tran ls_high_idle_off_ua param='-ih_off*1e6'
.meas tran ls_low_idle_on_ua param='-il_on*1e6'
.meas tran ls_low_idle_off_ua param='-il_off*1e6'

* high shifter: largest gate-source or gate-drain voltage on the cascodes, latch and output
.meas tran s1 max par('max(abs(v(xlsh.la)-v(vbh)),abs(v(xlsh.lb)-v(vbh)))')
.meas tran s2 max par('max(abs(v(xlsh.ca)-v(vbh)),abs(v(xlsh.cb)-v(vbh)))')
.meas tran s3 max par('max(abs(v(xlsh.da)-v(vbh)),abs(v(xlsh.db)-v(vbh)))')
.meas tran s4 max par('max(abs(v(vth)-v(xlsh.la)),abs(v(vth)-v(xlsh.lb)))')
.meas tran s5 max par('max(abs(v(xlsh.la)-v(xlsh.lb)),abs(v(xlsh.la)-v(enh)))')
.meas tran s6 max par('max(abs(v(xlsh.da)-v(en)),abs(v(xlsh.db)-v(xlsh.inb)))')
.meas tran ls_high_stress_v param='max(max(max(s1,s2),max(s3,s4)),max(s5,s6))'
.meas tran ls_high_latch_min_v min par('min(v(xlsh.la),v(xlsh.lb))')
.meas tran ls_high_latch_max_v max par('max(v(xlsh.la),v(xlsh.lb))')
.meas tran ls_high_cascode_min_v min par('min(v(xlsh.ca),v(xlsh.cb))')
.meas tran ls_high_cascode_max_v max par('max(v(xlsh.ca),v(xlsh.cb))')
.end
