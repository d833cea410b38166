* Receiver stress when the carrier starts from rest
.option method=gear reltol=1e-4
.param per=416.67p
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

* every input node starts at its trip point, with RFIN low
.tran 2p 2.5n

* largest gate-source or gate-drain voltage of the receiver and replica devices
.meas tran l1 max par('max(abs(v(xrxl.x)),abs(v(xrxl.x)-v(rxl)))')
.meas tran l2 max par('max(abs(v(vmid)-v(xrxl.x)),abs(v(xrxl.rg)-v(xrxl.r)))')
.meas tran l3 max par('max(abs(v(xrxl.rg)),abs(v(vmid)-v(xrxl.rg)))')
.meas tran h1 max par('max(abs(v(xrxh.x)-v(vmid)),abs(v(xrxh.x)-v(rxh)))')
.meas tran h2 max par('max(abs(v(vddh)-v(xrxh.x)),abs(v(xrxh.rg)-v(xrxh.r)))')
.meas tran h3 max par('max(abs(v(xrxh.rg)-v(vmid)),abs(v(vddh)-v(xrxh.rg)))')
.meas tran rx_low_stress_v param='max(max(l1,l2),l3)'
.meas tran rx_high_stress_v param='max(max(h1,h2),h3)'
.meas tran rx_low_x_max_v max v(xrxl.x)
.meas tran rx_low_x_min_v min v(xrxl.x)
.meas tran rx_high_x_max_v max v(xrxh.x)
.meas tran rx_high_x_min_v min v(xrxh.x)
.end
