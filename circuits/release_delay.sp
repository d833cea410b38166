* Release delay
.subckt release_delay in out in_f vdd vss

* input filter
* The pin's driver overshoots its rails by up to 80 mV for about 20 ps at each edge, which an input gate
* over a drain at the other rail would take as gate stress. rppd 0.5u x 5u (about 2.6k) with 5 fF and the
* gates behind it slows the edge enough to swallow most of the spike. in_f also releases the retiming
* flip-flop's clear, two gates ahead of out.
XR0 in in_f vss rppd w=0.5e-6 l=5e-6
XC0 in_f vss cap_cmim w=1.8e-6 l=1.8e-6

* RC timer: slow charge through the resistor, fast discharge
* 1u PMOS: small next to the resistor
XMP1 top in_f vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* rppd 0.5u x 40u, about 21k with the 100 fF below sets the 2 ns fall delay; rppd spreads less than rhigh
XR1 top slow vss rppd w=0.5e-6 l=40e-6
* 1u NMOS empties the timer well within one EN pulse
XMN1 slow in_f vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 100 fF timing capacitor
XC1 slow vss cap_cmim w=8.2e-6 l=8.2e-6

* square up the slow edge, three inverters
* minimum sizes, off the rise path
XMP2 sharp slow vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 sharp slow vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP3 sharp_n sharp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3 sharp_n sharp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP4 held sharp_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4 held sharp_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OR of in and its held copy, so the rise passes in two gates
* NOR pull-up stack twice the width
* Its edge is the fall of en_late, whose level shifters pull their cascodes from that edge, so it is kept
* steep (about 50 ps at slow_cold).
XMP5 nor_stack held vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP6 either_n in_f nor_stack vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN5 either_n in_f vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN6 either_n held vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 6 fF takes part of the kick of the pull-up's gate-drain capacitance
XC2 either_n vss cap_cmim w=2e-6 l=2e-6
* output drives three clears and the mode term through a level shifter
XMP7 out either_n vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN7 out either_n vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends release_delay
