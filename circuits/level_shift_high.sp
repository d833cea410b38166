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

* rest the cascode gates at vbot
* Each gate rests at vbot through about 11 kohm. When its m node falls by VDDH, the cascode's own
* gate-drain capacitance takes the gate down for about 150 ps, so the cascode pulls its node close to
* vbot instead of stopping one PMOS threshold above it. The 5u diode floors the gate one PMOS threshold
* below vbot, so a pulled node stops near vbot.
xrga ga vbot vsub rppd w=0.5e-6 l=30e-6
xpda ga ga vbot vbot sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrgb gb vbot vsub rppd w=0.5e-6 l=30e-6
xpdb gb gb vbot vbot sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* cross-couple the pull-ups
* 1.2u lifts out as soon as pb is pulled, and 0.5u on pb lets the pull on pb win without delay.
xpla out pb vtop vtop sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xplb pb out vtop vtop sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* keep out low
* Holds out at vbot once pb is high, against the kicks of the next stage. There is none on pb, because
* one there would make the next pull on pb fight a fully driven pull-up.
xnla out pb vbot vsub sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends level_shift_high
