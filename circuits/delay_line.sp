* Trimmed delay line
.subckt delay_line in out c0 c1 c2 c3 c4 vdd vss

* code buffers, each bit's switch gates
* sized for about 50 ps into their switch gates, so a new code holds within a tenth of a cycle
xnb0a cb0 c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb0a cb0 c0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb0b s0 cb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb0b s0 cb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb1a cb1 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb1a cb1 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb1b s1 cb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb1b s1 cb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb2a cb2 c2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb2a cb2 c2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb2b s2 cb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb2b s2 cb2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb3a cb3 c3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb3a cb3 c3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnb3b s3 cb3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb3b s3 cb3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnb4a cb4 c4 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpb4a cb4 c4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnb4b s4 cb4 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpb4b s4 cb4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* switch gate decoupling
* The switched units kick the static gate nodes at every edge; each node gets a MIM about as large as
* the gates that it drives.
xdn0 cb0 vss cap_cmim w=1.14u l=1.14u
xdp0 s0 vss cap_cmim w=1.14u l=1.14u
xdn1 cb1 vss cap_cmim w=1.6u l=1.6u
xdp1 s1 vss cap_cmim w=1.6u l=1.6u
xdn2 cb2 vss cap_cmim w=2.3u l=2.3u
xdp2 s2 vss cap_cmim w=2.3u l=2.3u
xdn3 cb3 vss cap_cmim w=3.2u l=3.2u
xdp3 s3 vss cap_cmim w=3.2u l=3.2u
xdn4 cb4 vss cap_cmim w=4.5u l=4.5u
xdp4 s4 vss cap_cmim w=4.5u l=4.5u

* three equal stages
* Stages 1 and 2 carry the switched load. Every unit has one copy on a and one on b, so each edge meets
* one copy behind a pull-down and one behind a pull-up, and steps rising and falling edges alike.
xn1 a in vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xp1 a in vdd vdd sg13_lv_pmos w=17.3u l=0.13u ng=4 as=4.585p ad=3.287p ps=28.07u pd=18.82u
xn2 b a vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xp2 b a vdd vdd sg13_lv_pmos w=17.3u l=0.13u ng=4 as=4.585p ad=3.287p ps=28.07u pd=18.82u
* output stage, free of units, drives the receiver's coupling MIM with steep edges
xn3 out b vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xp3 out b vdd vdd sg13_lv_pmos w=17.3u l=0.13u ng=4 as=4.585p ad=3.287p ps=28.07u pd=18.82u

* switched units
* Each unit is a minimum MIM to vss behind a transmission gate, held at vss while off, because a floating
* unit node leaves the operating point without a solution. Bit k is one instance of m = 2^k on each node,
* which draws one mismatch sample for the whole bit.
xc0a u0a vss cap_cmim w=1.14u l=1.14u m=1
xsn0a u0a s0 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=1
xsp0a u0a cb0 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xsg0a u0a cb0 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=1
xc0b u0b vss cap_cmim w=1.14u l=1.14u m=1
xsn0b u0b s0 b vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=1
xsp0b u0b cb0 b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
xsg0b u0b cb0 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=1
xc1a u1a vss cap_cmim w=1.14u l=1.14u m=2
xsn1a u1a s1 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=2
xsp1a u1a cb1 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
xsg1a u1a cb1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=2
xc1b u1b vss cap_cmim w=1.14u l=1.14u m=2
xsn1b u1b s1 b vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=2
xsp1b u1b cb1 b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
xsg1b u1b cb1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=2
xc2a u2a vss cap_cmim w=1.14u l=1.14u m=4
xsn2a u2a s2 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=4
xsp2a u2a cb2 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=4
xsg2a u2a cb2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=4
xc2b u2b vss cap_cmim w=1.14u l=1.14u m=4
xsn2b u2b s2 b vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=4
xsp2b u2b cb2 b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=4
xsg2b u2b cb2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=4
xc3a u3a vss cap_cmim w=1.14u l=1.14u m=8
xsn3a u3a s3 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=8
xsp3a u3a cb3 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8
xsg3a u3a cb3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=8
xc3b u3b vss cap_cmim w=1.14u l=1.14u m=8
xsn3b u3b s3 b vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=8
xsp3b u3b cb3 b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8
xsg3b u3b cb3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=8
xc4a u4a vss cap_cmim w=1.14u l=1.14u m=16
xsn4a u4a s4 a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=16
xsp4a u4a cb4 a vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=16
xsg4a u4a cb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=16
xc4b u4b vss cap_cmim w=1.14u l=1.14u m=16
xsn4b u4b s4 b vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u m=16
xsp4b u4b cb4 b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=16
xsg4b u4b cb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=16
.ends delay_line
