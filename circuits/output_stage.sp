* Output stage
.subckt output_stage gn gp out vddh vmid vss

* low side
* MN1, width for 3.3 ohm across MN1 and MN2 at tt, low side carries the width
xmn1 midn gn vss vss sg13_lv_nmos w=380u l=0.13u ng=76 as=73.7p ad=72.2p ps=419.5u pd=408.9u
* MN2 cascode, same width as MN1
xmn2 out vmid midn vss sg13_lv_nmos w=380u l=0.13u ng=76 as=73.7p ad=72.2p ps=419.5u pd=408.9u

* high side
* MP3 cascode, same width as MP4
xmp3 out vmid midp vddh sg13_lv_pmos w=600u l=0.13u ng=120 as=115.5p ad=114p ps=656.2u pd=645.6u
* MP4, smallest width that keeps MP3 and MP4 under 10 ohm at slow_hot (7 ohm at tt)
xmp4 midp gp vddh vddh sg13_lv_pmos w=600u l=0.13u ng=120 as=115.5p ad=114p ps=656.2u pd=645.6u

* wire loads, estimated for the wide straps to the pad and the drivers
xwout out vss cparasitic c=60f
xwgn gn vss cparasitic c=20f
xwgp gp vss cparasitic c=40f
.ends output_stage
