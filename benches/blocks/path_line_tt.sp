* Delay line over all 32 codes
.option method=gear reltol=1e-4
vmd vmid 0 {vmid}
vsrc src 0 pulse({vmid} 0 0.3n 25p 25p 0.4n 1n)

* one bench driver and one chain_low load for each code
xdn0 i0 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp0 i0 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl0 i0 o0 0 0 0 0 0 vmid 0 delay_line
xc0 o0 c0 vmid 0 chain_low
xdn1 i1 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp1 i1 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl1 i1 o1 vmid 0 0 0 0 vmid 0 delay_line
xc1 o1 c1 vmid 0 chain_low
xdn2 i2 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp2 i2 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 i2 o2 0 vmid 0 0 0 vmid 0 delay_line
xc2 o2 c2 vmid 0 chain_low
xdn3 i3 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp3 i3 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3 i3 o3 vmid vmid 0 0 0 vmid 0 delay_line
xc3 o3 c3 vmid 0 chain_low
xdn4 i4 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp4 i4 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl4 i4 o4 0 0 vmid 0 0 vmid 0 delay_line
xc4 o4 c4 vmid 0 chain_low
xdn5 i5 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp5 i5 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl5 i5 o5 vmid 0 vmid 0 0 vmid 0 delay_line
xc5 o5 c5 vmid 0 chain_low
xdn6 i6 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp6 i6 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl6 i6 o6 0 vmid vmid 0 0 vmid 0 delay_line
xc6 o6 c6 vmid 0 chain_low
xdn7 i7 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp7 i7 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl7 i7 o7 vmid vmid vmid 0 0 vmid 0 delay_line
xc7 o7 c7 vmid 0 chain_low
xdn8 i8 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp8 i8 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl8 i8 o8 0 0 0 vmid 0 vmid 0 delay_line
xc8 o8 c8 vmid 0 chain_low
xdn9 i9 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp9 i9 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl9 i9 o9 vmid 0 0 vmid 0 vmid 0 delay_line
xc9 o9 c9 vmid 0 chain_low
xdn10 i10 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp10 i10 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl10 i10 o10 0 vmid 0 vmid 0 vmid 0 delay_line
xc10 o10 c10 vmid 0 chain_low
xdn11 i11 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp11 i11 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl11 i11 o11 vmid vmid 0 vmid 0 vmid 0 delay_line
xc11 o11 c11 vmid 0 chain_low
xdn12 i12 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp12 i12 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl12 i12 o12 0 0 vmid vmid 0 vmid 0 delay_line
xc12 o12 c12 vmid 0 chain_low
xdn13 i13 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp13 i13 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl13 i13 o13 vmid 0 vmid vmid 0 vmid 0 delay_line
xc13 o13 c13 vmid 0 chain_low
xdn14 i14 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp14 i14 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl14 i14 o14 0 vmid vmid vmid 0 vmid 0 delay_line
xc14 o14 c14 vmid 0 chain_low
xdn15 i15 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp15 i15 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl15 i15 o15 vmid vmid vmid vmid 0 vmid 0 delay_line
xc15 o15 c15 vmid 0 chain_low
xdn16 i16 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp16 i16 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl16 i16 o16 0 0 0 0 vmid vmid 0 delay_line
xc16 o16 c16 vmid 0 chain_low
xdn17 i17 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp17 i17 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl17 i17 o17 vmid 0 0 0 vmid vmid 0 delay_line
xc17 o17 c17 vmid 0 chain_low
xdn18 i18 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp18 i18 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl18 i18 o18 0 vmid 0 0 vmid vmid 0 delay_line
xc18 o18 c18 vmid 0 chain_low
xdn19 i19 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp19 i19 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl19 i19 o19 vmid vmid 0 0 vmid vmid 0 delay_line
xc19 o19 c19 vmid 0 chain_low
xdn20 i20 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp20 i20 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl20 i20 o20 0 0 vmid 0 vmid vmid 0 delay_line
xc20 o20 c20 vmid 0 chain_low
xdn21 i21 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp21 i21 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl21 i21 o21 vmid 0 vmid 0 vmid vmid 0 delay_line
xc21 o21 c21 vmid 0 chain_low
xdn22 i22 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp22 i22 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl22 i22 o22 0 vmid vmid 0 vmid vmid 0 delay_line
xc22 o22 c22 vmid 0 chain_low
xdn23 i23 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp23 i23 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl23 i23 o23 vmid vmid vmid 0 vmid vmid 0 delay_line
xc23 o23 c23 vmid 0 chain_low
xdn24 i24 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp24 i24 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl24 i24 o24 0 0 0 vmid vmid vmid 0 delay_line
xc24 o24 c24 vmid 0 chain_low
xdn25 i25 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp25 i25 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl25 i25 o25 vmid 0 0 vmid vmid vmid 0 delay_line
xc25 o25 c25 vmid 0 chain_low
xdn26 i26 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp26 i26 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl26 i26 o26 0 vmid 0 vmid vmid vmid 0 delay_line
xc26 o26 c26 vmid 0 chain_low
xdn27 i27 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp27 i27 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl27 i27 o27 vmid vmid 0 vmid vmid vmid 0 delay_line
xc27 o27 c27 vmid 0 chain_low
xdn28 i28 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp28 i28 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl28 i28 o28 0 0 vmid vmid vmid vmid 0 delay_line
xc28 o28 c28 vmid 0 chain_low
xdn29 i29 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp29 i29 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl29 i29 o29 vmid 0 vmid vmid vmid vmid 0 delay_line
xc29 o29 c29 vmid 0 chain_low
xdn30 i30 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp30 i30 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl30 i30 o30 0 vmid vmid vmid vmid vmid 0 delay_line
xc30 o30 c30 vmid 0 chain_low
xdn31 i31 src 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp31 i31 src vmid vmid sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl31 i31 o31 vmid vmid vmid vmid vmid vmid 0 delay_line
xc31 o31 c31 vmid 0 chain_low
.tran 2p 1.3n
.save v(vmid) v(i0) v(o0) v(i1) v(o1) v(i2) v(o2) v(i3) v(o3) v(i4) v(o4) v(i5) v(o5) v(i6) v(o6) v(i7) v(o7) v(i8) v(o8) v(i9) v(o9) v(i10) v(o10) v(i11) v(o11) v(i12) v(o12) v(i13) v(o13) v(i14) v(o14) v(i15) v(o15) v(i16) v(o16) v(i17) v(o17) v(i18) v(o18) v(i19) v(o19) v(i20) v(o20) v(i21) v(o21) v(i22) v(o22) v(i23) v(o23) v(i24) v(o24) v(i25) v(o25) v(i26) v(o26) v(i27) v(o27) v(i28) v(o28) v(i29) v(o29) v(i30) v(o30) v(i31) v(o31)

.control
run
let half = v(vmid)[0] / 2
let r = vector(32)
let f = vector(32)
meas tran dr0 trig v(i0) val=$&half rise=1 targ v(o0) val=$&half rise=1
meas tran df0 trig v(i0) val=$&half fall=1 targ v(o0) val=$&half fall=1
let r[0] = dr0
let f[0] = df0
meas tran dr1 trig v(i1) val=$&half rise=1 targ v(o1) val=$&half rise=1
meas tran df1 trig v(i1) val=$&half fall=1 targ v(o1) val=$&half fall=1
let r[1] = dr1
let f[1] = df1
meas tran dr2 trig v(i2) val=$&half rise=1 targ v(o2) val=$&half rise=1
meas tran df2 trig v(i2) val=$&half fall=1 targ v(o2) val=$&half fall=1
let r[2] = dr2
let f[2] = df2
meas tran dr3 trig v(i3) val=$&half rise=1 targ v(o3) val=$&half rise=1
meas tran df3 trig v(i3) val=$&half fall=1 targ v(o3) val=$&half fall=1
let r[3] = dr3
let f[3] = df3
meas tran dr4 trig v(i4) val=$&half rise=1 targ v(o4) val=$&half rise=1
meas tran df4 trig v(i4) val=$&half fall=1 targ v(o4) val=$&half fall=1
let r[4] = dr4
let f[4] = df4
meas tran dr5 trig v(i5) val=$&half rise=1 targ v(o5) val=$&half rise=1
meas tran df5 trig v(i5) val=$&half fall=1 targ v(o5) val=$&half fall=1
let r[5] = dr5
let f[5] = df5
meas tran dr6 trig v(i6) val=$&half rise=1 targ v(o6) val=$&half rise=1
meas tran df6 trig v(i6) val=$&half fall=1 targ v(o6) val=$&half fall=1
let r[6] = dr6
let f[6] = df6
meas tran dr7 trig v(i7) val=$&half rise=1 targ v(o7) val=$&half rise=1
meas tran df7 trig v(i7) val=$&half fall=1 targ v(o7) val=$&half fall=1
let r[7] = dr7
let f[7] = df7
meas tran dr8 trig v(i8) val=$&half rise=1 targ v(o8) val=$&half rise=1
meas tran df8 trig v(i8) val=$&half fall=1 targ v(o8) val=$&half fall=1
let r[8] = dr8
let f[8] = df8
meas tran dr9 trig v(i9) val=$&half rise=1 targ v(o9) val=$&half rise=1
meas tran df9 trig v(i9) val=$&half fall=1 targ v(o9) val=$&half fall=1
let r[9] = dr9
let f[9] = df9
meas tran dr10 trig v(i10) val=$&half rise=1 targ v(o10) val=$&half rise=1
meas tran df10 trig v(i10) val=$&half fall=1 targ v(o10) val=$&half fall=1
let r[10] = dr10
let f[10] = df10
meas tran dr11 trig v(i11) val=$&half rise=1 targ v(o11) val=$&half rise=1
meas tran df11 trig v(i11) val=$&half fall=1 targ v(o11) val=$&half fall=1
let r[11] = dr11
let f[11] = df11
meas tran dr12 trig v(i12) val=$&half rise=1 targ v(o12) val=$&half rise=1
meas tran df12 trig v(i12) val=$&half fall=1 targ v(o12) val=$&half fall=1
let r[12] = dr12
let f[12] = df12
meas tran dr13 trig v(i13) val=$&half rise=1 targ v(o13) val=$&half rise=1
meas tran df13 trig v(i13) val=$&half fall=1 targ v(o13) val=$&half fall=1
let r[13] = dr13
let f[13] = df13
meas tran dr14 trig v(i14) val=$&half rise=1 targ v(o14) val=$&half rise=1
meas tran df14 trig v(i14) val=$&half fall=1 targ v(o14) val=$&half fall=1
let r[14] = dr14
let f[14] = df14
meas tran dr15 trig v(i15) val=$&half rise=1 targ v(o15) val=$&half rise=1
meas tran df15 trig v(i15) val=$&half fall=1 targ v(o15) val=$&half fall=1
let r[15] = dr15
let f[15] = df15
meas tran dr16 trig v(i16) val=$&half rise=1 targ v(o16) val=$&half rise=1
meas tran df16 trig v(i16) val=$&half fall=1 targ v(o16) val=$&half fall=1
let r[16] = dr16
let f[16] = df16
meas tran dr17 trig v(i17) val=$&half rise=1 targ v(o17) val=$&half rise=1
meas tran df17 trig v(i17) val=$&half fall=1 targ v(o17) val=$&half fall=1
let r[17] = dr17
let f[17] = df17
meas tran dr18 trig v(i18) val=$&half rise=1 targ v(o18) val=$&half rise=1
meas tran df18 trig v(i18) val=$&half fall=1 targ v(o18) val=$&half fall=1
let r[18] = dr18
let f[18] = df18
meas tran dr19 trig v(i19) val=$&half rise=1 targ v(o19) val=$&half rise=1
meas tran df19 trig v(i19) val=$&half fall=1 targ v(o19) val=$&half fall=1
let r[19] = dr19
let f[19] = df19
meas tran dr20 trig v(i20) val=$&half rise=1 targ v(o20) val=$&half rise=1
meas tran df20 trig v(i20) val=$&half fall=1 targ v(o20) val=$&half fall=1
let r[20] = dr20
let f[20] = df20
meas tran dr21 trig v(i21) val=$&half rise=1 targ v(o21) val=$&half rise=1
meas tran df21 trig v(i21) val=$&half fall=1 targ v(o21) val=$&half fall=1
let r[21] = dr21
let f[21] = df21
meas tran dr22 trig v(i22) val=$&half rise=1 targ v(o22) val=$&half rise=1
meas tran df22 trig v(i22) val=$&half fall=1 targ v(o22) val=$&half fall=1
let r[22] = dr22
let f[22] = df22
meas tran dr23 trig v(i23) val=$&half rise=1 targ v(o23) val=$&half rise=1
meas tran df23 trig v(i23) val=$&half fall=1 targ v(o23) val=$&half fall=1
let r[23] = dr23
let f[23] = df23
meas tran dr24 trig v(i24) val=$&half rise=1 targ v(o24) val=$&half rise=1
meas tran df24 trig v(i24) val=$&half fall=1 targ v(o24) val=$&half fall=1
let r[24] = dr24
let f[24] = df24
meas tran dr25 trig v(i25) val=$&half rise=1 targ v(o25) val=$&half rise=1
meas tran df25 trig v(i25) val=$&half fall=1 targ v(o25) val=$&half fall=1
let r[25] = dr25
let f[25] = df25
meas tran dr26 trig v(i26) val=$&half rise=1 targ v(o26) val=$&half rise=1
meas tran df26 trig v(i26) val=$&half fall=1 targ v(o26) val=$&half fall=1
let r[26] = dr26
let f[26] = df26
meas tran dr27 trig v(i27) val=$&half rise=1 targ v(o27) val=$&half rise=1
meas tran df27 trig v(i27) val=$&half fall=1 targ v(o27) val=$&half fall=1
let r[27] = dr27
let f[27] = df27
meas tran dr28 trig v(i28) val=$&half rise=1 targ v(o28) val=$&half rise=1
meas tran df28 trig v(i28) val=$&half fall=1 targ v(o28) val=$&half fall=1
let r[28] = dr28
let f[28] = df28
meas tran dr29 trig v(i29) val=$&half rise=1 targ v(o29) val=$&half rise=1
meas tran df29 trig v(i29) val=$&half fall=1 targ v(o29) val=$&half fall=1
let r[29] = dr29
let f[29] = df29
meas tran dr30 trig v(i30) val=$&half rise=1 targ v(o30) val=$&half rise=1
meas tran df30 trig v(i30) val=$&half fall=1 targ v(o30) val=$&half fall=1
let r[30] = dr30
let f[30] = df30
meas tran dr31 trig v(i31) val=$&half rise=1 targ v(o31) val=$&half rise=1
meas tran df31 trig v(i31) val=$&half fall=1 targ v(o31) val=$&half fall=1
let r[31] = dr31
let f[31] = df31

* summarise: mean of both edges, steps between neighbouring codes
let d = (r + f) / 2 * 1e12
let steps = d[1,31] - d[0,30]
let stepr = (r[1,31] - r[0,30]) * 1e12
let stepf = (f[1,31] - f[0,30]) * 1e12
let line_00000_ps = d[0]
let line_10000_ps = d[16]
let line_11111_ps = d[31]
let lsb_ps = (d[31] - d[0]) / 31
let range_ps = d[31] - d[0]
let step_min_ps = vecmin(steps)
let step_max_ps = vecmax(steps)
let step_rise_min_ps = vecmin(stepr)
let step_fall_min_ps = vecmin(stepf)
let rise_range_ps = (r[31] - r[0]) * 1e12
let fall_range_ps = (f[31] - f[0]) * 1e12
let monotonic = (step_rise_min_ps gt 0) and (step_fall_min_ps gt 0)
echo "line_00000_ps = $&line_00000_ps"
echo "line_10000_ps = $&line_10000_ps"
echo "line_11111_ps = $&line_11111_ps"
echo "lsb_ps = $&lsb_ps"
echo "range_ps = $&range_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "rise_range_ps = $&rise_range_ps"
echo "fall_range_ps = $&fall_range_ps"
echo "monotonic = $&monotonic"
quit
.endc
.end
