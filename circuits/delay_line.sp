* Trimmed delay line
.subckt delay_line in out c0 c1 c2 c3 c4 vdd vss
* code buffers, two per bit, minimum size since the code is static; bits 2 to 4 drive
* four to sixteen switch pairs and are wider to hold them
xnb0a cb0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb0a cb0 c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb0b s0 cb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb0b s0 cb0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb1a cb1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb1a cb1 c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb1b s1 cb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb1b s1 cb1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb2a cb2 c2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb2a cb2 c2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb2b s2 cb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb2b s2 cb2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb3a cb3 c3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb3a cb3 c3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb3b s3 cb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb3b s3 cb3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb4a cb4 c4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb4a cb4 c4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb4b s4 cb4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb4b s4 cb4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* static switch gates, decoupled so the switched units cannot kick them past a rail
* about 5 fF per unit gate they drive
xdn0 cb0 vss cap_cmim w=1.83u l=1.83u
xdp0 s0 vss cap_cmim w=1.83u l=1.83u
xdn1 cb1 vss cap_cmim w=2.58u l=2.58u
xdp1 s1 vss cap_cmim w=2.58u l=2.58u
xdn2 cb2 vss cap_cmim w=3.65u l=3.65u
xdp2 s2 vss cap_cmim w=3.65u l=3.65u
xdn3 cb3 vss cap_cmim w=5.16u l=5.16u
xdp3 s3 vss cap_cmim w=5.16u l=5.16u
xdn4 cb4 vss cap_cmim w=7.30u l=7.30u
xdp4 s4 vss cap_cmim w=7.30u l=7.30u

* first stage, its strength sets the LSB (about 1.5 ps per unit at tt)
xn1 a in vss vss sg13_lv_nmos w=4.4u l=0.13u ng=2 as=1.496p ad=0.836p ps=10.16u pd=5.16u
xp1 a in vdd vdd sg13_lv_pmos w=9.2u l=0.13u ng=2 as=3.128p ad=1.748p ps=19.76u pd=9.96u

* switched load: bit k has 2^k identical units, each a minimum MIM to vss behind its own
* transmission gate; bit 0 sits on node a and every other bit is split evenly between a and
* out, so each node slows by at most half the range; an off unit is held at vss, because a
* floating unit node leaves the operating point without a solution
xc0u0 m0u0 vss cap_cmim w=1.14u l=1.14u
xsn0u0 m0u0 s0 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp0u0 m0u0 cb0 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg0u0 m0u0 cb0 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc1u0 m1u0 vss cap_cmim w=1.14u l=1.14u
xsn1u0 m1u0 s1 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp1u0 m1u0 cb1 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg1u0 m1u0 cb1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc1u1 m1u1 vss cap_cmim w=1.14u l=1.14u
xsn1u1 m1u1 s1 out vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp1u1 m1u1 cb1 out vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg1u1 m1u1 cb1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc2u0 m2u0 vss cap_cmim w=1.14u l=1.14u
xsn2u0 m2u0 s2 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp2u0 m2u0 cb2 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg2u0 m2u0 cb2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc2u1 m2u1 vss cap_cmim w=1.14u l=1.14u
xsn2u1 m2u1 s2 out vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp2u1 m2u1 cb2 out vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg2u1 m2u1 cb2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc2u2 m2u2 vss cap_cmim w=1.14u l=1.14u
xsn2u2 m2u2 s2 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp2u2 m2u2 cb2 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg2u2 m2u2 cb2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc2u3 m2u3 vss cap_cmim w=1.14u l=1.14u
xsn2u3 m2u3 s2 out vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp2u3 m2u3 cb2 out vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg2u3 m2u3 cb2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc3u0 m3u0 vss cap_cmim w=1.14u l=1.14u
xsn3u0 m3u0 s3 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp3u0 m3u0 cb3 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg3u0 m3u0 cb3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc3u1 m3u1 vss cap_cmim w=1.14u l=1.14u
xsn3u1 m3u1 s3 out vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp3u1 m3u1 cb3 out vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg3u1 m3u1 cb3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc3u2 m3u2 vss cap_cmim w=1.14u l=1.14u
xsn3u2 m3u2 s3 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp3u2 m3u2 cb3 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg3u2 m3u2 cb3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc3u3 m3u3 vss cap_cmim w=1.14u l=1.14u
xsn3u3 m3u3 s3 out vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp3u3 m3u3 cb3 out vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg3u3 m3u3 cb3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc3u4 m3u4 vss cap_cmim w=1.14u l=1.14u
xsn3u4 m3u4 s3 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp3u4 m3u4 cb3 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg3u4 m3u4 cb3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc3u5 m3u5 vss cap_cmim w=1.14u l=1.14u
xsn3u5 m3u5 s3 out vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp3u5 m3u5 cb3 out vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg3u5 m3u5 cb3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc3u6 m3u6 vss cap_cmim w=1.14u l=1.14u
xsn3u6 m3u6 s3 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp3u6 m3u6 cb3 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg3u6 m3u6 cb3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc3u7 m3u7 vss cap_cmim w=1.14u l=1.14u
xsn3u7 m3u7 s3 out vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp3u7 m3u7 cb3 out vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg3u7 m3u7 cb3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc4u0 m4u0 vss cap_cmim w=1.14u l=1.14u
xsn4u0 m4u0 s4 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp4u0 m4u0 cb4 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg4u0 m4u0 cb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc4u1 m4u1 vss cap_cmim w=1.14u l=1.14u
xsn4u1 m4u1 s4 out vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp4u1 m4u1 cb4 out vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg4u1 m4u1 cb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc4u2 m4u2 vss cap_cmim w=1.14u l=1.14u
xsn4u2 m4u2 s4 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp4u2 m4u2 cb4 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg4u2 m4u2 cb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc4u3 m4u3 vss cap_cmim w=1.14u l=1.14u
xsn4u3 m4u3 s4 out vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp4u3 m4u3 cb4 out vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg4u3 m4u3 cb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc4u4 m4u4 vss cap_cmim w=1.14u l=1.14u
xsn4u4 m4u4 s4 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp4u4 m4u4 cb4 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg4u4 m4u4 cb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc4u5 m4u5 vss cap_cmim w=1.14u l=1.14u
xsn4u5 m4u5 s4 out vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp4u5 m4u5 cb4 out vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg4u5 m4u5 cb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc4u6 m4u6 vss cap_cmim w=1.14u l=1.14u
xsn4u6 m4u6 s4 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp4u6 m4u6 cb4 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg4u6 m4u6 cb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc4u7 m4u7 vss cap_cmim w=1.14u l=1.14u
xsn4u7 m4u7 s4 out vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp4u7 m4u7 cb4 out vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg4u7 m4u7 cb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc4u8 m4u8 vss cap_cmim w=1.14u l=1.14u
xsn4u8 m4u8 s4 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp4u8 m4u8 cb4 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg4u8 m4u8 cb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc4u9 m4u9 vss cap_cmim w=1.14u l=1.14u
xsn4u9 m4u9 s4 out vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp4u9 m4u9 cb4 out vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg4u9 m4u9 cb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc4u10 m4u10 vss cap_cmim w=1.14u l=1.14u
xsn4u10 m4u10 s4 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp4u10 m4u10 cb4 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg4u10 m4u10 cb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc4u11 m4u11 vss cap_cmim w=1.14u l=1.14u
xsn4u11 m4u11 s4 out vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp4u11 m4u11 cb4 out vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg4u11 m4u11 cb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc4u12 m4u12 vss cap_cmim w=1.14u l=1.14u
xsn4u12 m4u12 s4 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp4u12 m4u12 cb4 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg4u12 m4u12 cb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc4u13 m4u13 vss cap_cmim w=1.14u l=1.14u
xsn4u13 m4u13 s4 out vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp4u13 m4u13 cb4 out vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg4u13 m4u13 cb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc4u14 m4u14 vss cap_cmim w=1.14u l=1.14u
xsn4u14 m4u14 s4 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp4u14 m4u14 cb4 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg4u14 m4u14 cb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xc4u15 m4u15 vss cap_cmim w=1.14u l=1.14u
xsn4u15 m4u15 s4 out vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xsp4u15 m4u15 cb4 out vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsg4u15 m4u15 cb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* second stage, a little weaker than the first so a unit on out weighs about as much as
* one on node a; it also drives the high receiver's coupling MIM in delay_fixed
xn2 out a vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xp2 out a vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u
.ends delay_line
