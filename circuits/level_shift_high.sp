* High-side level shifter
.subckt level_shift_high in out vtop vbot vsub

* invert the input, low domain
* 2u/3u, because it sinks the whole pull on out through the cascodes
xni inb in vsub vsub sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpi inb in vbot vbot sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* pull through cascodes driven at their sources
* in itself drives the pb side, so each side has one low-domain stage ahead of it. Each PMOS cascode
* sits in its own n-well at its source, so it has no body effect.
xnca ma vbot inb vsub sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpca out ga ma out sg13_lv_pmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u
xncb mb vbot in vsub sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpcb pb gb mb pb sg13_lv_pmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u

* hold the cascode gates below vbot while their stack pulls
* The gate-drain kick alone left a pulled node one PMOS threshold above vbot at slow_cold, so a narrow
* diode to the stack's driving input holds the gate down for the whole pull. The stack's other input
* resets the gate to vbot before the other side lifts the node, because a gate still held low would
* put VDDH minus one threshold across the cascode. The 2u reset on ga holds it when ma rises. The 1u
* reset on gb stays light, so it gives way to the kick during the inverter delay by which inb lags in.
* The 5u diodes floor each gate one PMOS threshold below vbot.
xpra ga in vbot vbot sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpha inb inb ga vbot sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpda ga ga vbot vbot sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xprb gb inb vbot vbot sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xphb in in gb vbot sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdb gb gb vbot vbot sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* cross-couple the pull-ups
* 1.2u lifts out as soon as pb is pulled, and 0.5u on pb lets the pull on pb win without delay.
xpla out pb vtop vtop sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xplb pb out vtop vtop sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* keep each pulled node at vbot
* A held gate leaves its cascode just at threshold, and without these the pulled node leaks down past
* vbot. The 0.5u on out also takes the kicks of the latch's input gates, and the 0.3u on pb lets pb
* rise early in the pull on out.
xnla out pb vbot vsub sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnlb pb out vbot vsub sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends level_shift_high
