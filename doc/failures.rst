Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from schematic simulations at the
corner named. Where an entry names no corner, it is tt.

Output stage and drivers
------------------------

GP duty cycle of 57 to 64%
   GN ran at 50% while GP ran at 57 to 64%, a 27 to 56 ps mismatch. The series NMOS pair of gate_nand,
   weakened by the body effect at a source of VMID, pulled z down slowly. The carrier NMOS was widened from
   2 to 3 um and the enable NMOS to 4 um.

GP edges of 35 to 40 ps
   The last stage of final_high was too small and its second stage undersized, which also distorted the duty
   cycle by 5%. The chain was re-tapered at about three per stage with a larger last stage, and the
   PMOS-to-NMOS ratio of stage 3 (1.4) sets the GN and GP duty cycles equal at tt.

High-side stack at 11.8 ohm at slow_hot
   MP3 and MP4 at 500 um gave 11.8 ohm against the 10 ohm budget. They were widened to 600 um, which costs
   about 1.8 points of efficiency at tt.

Gate nodes past their rails
   The core testbench raises EN 0.28 ns after the carriers start, as the enable latches do, and reports how
   far every node of the core goes past its own domain's rails (schematic, ``--at stress=1``). No corner
   keeps every node within 30 mV. The worst excursions in mV, over and under the rails, are:

   =====================  ===========  ===========  ===========  ===========
   Node                   tt           slow_cold    slow_hot     fast_cold
   =====================  ===========  ===========  ===========  ===========
   y (gate_nor output)    94 / 90      75 / 100     38 / 85      114 / 94
   z (gate_nand output)   97 / 83      109 / 89     90 / 71      101 / 103
   hold (was)             59 (105)     67 (109)     56 (101)     58 (123)
   m (was)                47 (53)      51 (69)      38 (57)      52 (69)
   final chains, n1-n3    48 / 40      57 / 51      42 / 40      56 / 39
   GN                     46 / 37      66 / 65      44 / 39      47 / 37
   GP                     60 / 39      101 / 65     59 / 42      57 / 38
   OUT, first cycles      70 / none    50 / none    89 / none    13 / none
   =====================  ===========  ===========  ===========  ===========

   OUT stays inside its rails once switching has settled. The worst gate stress is 1.31 V at tt and
   1.37 V at fast_cold.

Hold node of gate_nor kicked past VMID
   The rising en_late edge coupled through the gate-drain capacitance of xpl onto hold, the series node of
   the hold term, which has almost no capacitance of its own. hold rose 105 mV above VMID at tt and 123 mV
   at fast_cold, where xpm saw 1.38 V gate-source. en_late now reaches the hold term through a 5.4 kOhm
   rppd (0.5 by 10 um), which leaves hold 56 to 67 mV and m 38 to 52 mV past VMID at every corner. The hold
   term is static, so the 20 ps that the resistor adds does no harm. Swapping xpl and xpm was tried first,
   and moved the kick onto m (140 mV at fast_cold).

y and z kicked past their rails by the carrier edges
   A rising carrier couples through the gate-drain capacitance of the carrier devices onto y or z while the
   device that held the node high is turning off, and a falling carrier does the same downward. y and z go
   75 to 114 mV past their rails, which puts up to 1.37 V on the first stages of final_low and final_high
   and on xpe of gate_nand at fast_cold. At the tt corner y rises to within 10 mV of VMID before the next
   carrier edge, so the slow rise through the series PMOS is not the main cause here; the kick is about
   100 mV on its own. The kick grows with the carrier's edge rate over the gate's own speed, so resizing
   barely helps, as these runs at fast_cold showed:

   - an AOI pull-up 1.5 times wider: y 131 mV over, worse;
   - first driver stages twice as wide: y 84 mV, but y stays 103 mV short of VMID at slow_cold and the output
     loses 0.34 dB there;
   - 20 fF of load on y and z (tt): y 49 mV under and never up to VMID, and the low path 13 ps slower;
   - carrier PMOS moved to the rail side of the AOI: y 62 mV, but m is kicked 102 mV below VSS and the
     shared node 83 mV above VMID;
   - rppd of 2.7 and 1.9 kOhm in series with car_low and car_high: y and z 64 to 79 mV, but the extracted
     output power at slow_hot fell from 10.63 to 9.36 dBm, under the 10 dBm row;
   - 6.5 and 4.9 kOhm: y and z 30 to 48 mV, but the slow corners stopped switching.

   The resistors show that slower carrier edges at the core's inputs would solve it, about 40 ps at
   fast_cold instead of 20, and that the core cannot make them slower itself without losing the slow
   corners. The bench's own drivers add to it, because car_low and car_high overshoot their rails by
   up to 80 mV at fast_cold. This is still open.

GN, GP and the driver chains 40 to 100 mV past their rails
   Each inverter of final_low and final_high is kicked by its input edge in the same way, 40 to 57 mV on the
   inner nodes and up to 66 mV on GN and 101 mV on GP at slow_cold. A stage 3 18% smaller in both chains
   gained only 2 to 3 mV, so the taper was left as it is. This is still open.

OUT capacitance of 1.30 to 1.39 pF
   The model testbench charges OUT from 0 to VDDH with both stacks off and finds 1.36 pF at tt and 1.30 to
   1.39 pF at the other corners (`signoff sim signoff/yerlin.toml model`, 2026-12-20), against the
   plan's 0.8 pF. The charge includes the middle nodes and the cascode channels, which OUT charges
   through MN2 and MP3, and mid-swing OUT still shows about 1.1 pF. The stack widths are set by the
   on-resistance budget at slow_hot, where the pull-up stack reads 9.3 ohm against 10, so they were not
   reduced. The efficiency rows are met with it. This is still open.

GN rising edge of 31 ps
   The path testbench's run inside the model testbench finds GN rising in 31.0 ps (20 to 80%) at tt and
   the core testbench 31.4 ps, just past the plan's 20 to 30 ps. GN falls in 23 ps. The PMOS of
   final_low's last stage sets the rise, and a wider one shifts the duty difference that the NMOS of
   that stage trims (section Carrier path). This is still open.

Carrier path
------------

Switched MIM units clamped on falling edges
   A MIM switched by an NMOS from its bottom plate to VSS left the bottom node floating, so off units partly
   loaded the line and the code steps differed between edges (37 ps against 57 ps of range). Each unit is now
   a transmission gate to the top plate with the MIM to VSS.

Upper bits under-weighted
   Each bit was drawn as one scaled MIM with one multi-finger switch, and the step from code 15 to 16 was
   0.68 ps. Bit k is now 2^k identical units.

Floating off units
   Off units left floating made the operating point fail (NaN) at slow_cold. A small NMOS now holds each off
   unit at VSS.

Falling-edge steps vanish above code 24 at the slow corners
   The model testbench steps the delay line through all 32 codes. At slow_cold and slow_hot the rising
   edge moves by 65 ps and the falling edge by 48 to 50 ps, with steps of 0.2 ps and less above code
   26 and one of -0.06 ps at slow_hot. Each loaded node carries 31 units at code 31, and at slow_hot its
   edge then takes 174 to 224 ps to settle, against a half period of 208 ps. Node b stops 140 mV above
   VSS and node a 50 mV below VMID, and both give the next edge of delay_out, the falling one, a head
   start. With a 1.2 GHz carrier both edges step evenly to 197.5 ps. Ideal switches beside the
   transmission gates make it worse, so the gates are not the limit. Three attempts were made:

   - five stages with the units spread over four nodes step both edges alike within 9%, but add 42 MOS
     and about a third to the path testbench's CPU, and 50 ps of latency, so the model testbench's next
     code change meets the measured edge and the skew at code 10000 reaches 8.8 ps at a crossed corner;
   - stages 1.5 times wider cut the LSB to 0.93 ps at tt, miss the skew at code 10000 (10.3 ps at tt)
     and still leave 20% step differences at the slow corners;
   - stronger PMOS and weaker NMOS in both loaded stages move the leftover to the rising edge.

   The search ends at codes 10 to 18 at every corner, where the steps are even, so the trim is not
   affected. This is still open.

Delay line stopped toggling at slow_cold
   With all switched load on one node, the node could not finish switching within a half period at
   slow_cold. The units are split over two nodes and both stages were strengthened.

Receivers too weak at slow_cold
   Four-finger receivers could not drive their load from a +-0.25 V input at slow_cold. They now have eight
   fingers and larger MIMs.

High receiver skew
   With its NMOS at L = 0.13 um, rx_high was slow at slow_cold (up to +15 ps of path skew), and at 0.3 um it
   over-corrected (-21 ps). L = 0.2 um uses the kit's reverse short-channel effect to offset the body effect.

Level shifter deadlock
   NMOS keepers on the latch nodes held the rising side down. Without them, the rising side stalled for 1 to
   2 ns while charging its cascode node from 0 to VDDH. MIM edge kicks and a small DC pull-down were added.

Level shifter with two DC states
   The first level shifter held its state in a cross-coupled PMOS latch switched by MIM kicks, with
   pull-downs as weak as the latch PMOS. In the whole circuit the operating point left both latch nodes
   near 1.7 V, the outputs took about 2 ns to resolve, and the high domain enabled a cycle after the low
   one. The pull-down stack was made about five times stronger than the latch PMOS, so each input level
   has one DC solution. Cross-coupled NMOS clamps to VMID were tried and dropped, because they made a third
   DC state.

Level shifter latch node stranded below VMID
   The kick on a latch node pushes the pulled-down side below VMID plus one PMOS threshold, where its
   cascode is off, and a supply ramp strands it the same way. The latch PMOS then sees 1.61 V gate-source
   in the mode testbench and 1.98 V during start-up at tt. Three fixes were tried in the block testbench at
   tt, each building on the one before. Cross-coupled NMOS restore devices (0.3/0.3 um) from the latch
   nodes to VMID gave a wrong operating point with 30 to 39 uA idle, because the stack pulls a node only to
   VMID plus one threshold, the switching point of the restored inverter. At 0.15/1 um the high shifter's
   stress fell to 1.28 V at power-up, but its fall delay grew to 1267 ps, and the low copy, without body
   effect, lost its operating point. With the latch PMOS at 0.3 um and no restore in the low copy, every
   stress stayed at or below 1.284 V, but the high fall took 782 ps against the 250 ps budget. The first
   cut is kept, and the rows that this breaks stay open.

Delay line code nodes kicked below VSS
   The static gate nodes of the switched units were held by minimum code buffers, and the units' channel
   charge kicked them to -0.21 V at every carrier edge, which put 1.42 V across a buffer's gate. Each code
   node now has a MIM decoupling capacitor of about 5 fF per unit gate, and the buffers of bits 2 to 4 are
   wider.

Tap receiver output past its rail
   With a coupling divider of one half, the tap receiver's own gate-drain capacitance kicked its output
   250 mV past the rail on the fast GN and GP edges, so the next gate saw 1.45 V. The coupling capacitor
   was reduced from 11.5 um to 8 um square, which divides by about one third.

Low path dead at slow_cold
   In the system testbench at slow_cold the receiver rx_low swung only 0 to 1.0 V into the loaded first
   stage of the delay line, the line's output did not reach the rails within a half period, and chain_low
   stopped toggling, so GN stayed high and the output delivered -10.5 dBm. A two-stage buffer after each
   receiver (rx_low and rx_high alike) was tried. It moved the skew at code 10000 to 41 ps at tt, because the
   high-domain copy is slower with the body effect, so every search ended at 11111. The buffer was taken
   out again, and the low path at slow_cold is still open.

Duty difference of 28 ps at slow_hot
   At slow_hot car_low is high for 200.5 ps and car_high for 210.4 ps, and GN and GP differ by about 20 ps
   more through the gates and final drivers, so rising and falling edges can't both be aligned: after the
   search the skew is 12.8 ps on rising and -15.5 ps on falling edges, and one pass ends at a code limit.
   This is still open.

Enable too late at slow_hot
   In the mode testbench at slow_hot the high side enabled 6.5 ns after EN while the low side took
   0.6 ns, and MN1 and MP4 conducted together for 227 ps. The retiming flip-flop, the level shifter and the
   latch together need more than one carrier period there. This is still open.

Receiver bias from a replica
   A single replica biased each receiver, and its trip-point mismatch against the receiver became a duty
   difference of up to 21.5 ps (tt, sample 2). Each receiver now takes its bias from its own output through
   an rhigh resistor, so no second device sets its input level. The own-output loop kicks the input by a
   few tens of mV at each large code step and recovers with a time constant of about 0.5 ns, so the skew at
   a fixed code settles within 0.14 ps 1.5 ns after a step of 16 codes (tt, path testbench, schematic).

Low path order and load
   In the first cut rx_low drove the loaded first stage of the delay line and the low path stopped at
   slow_cold. Both paths now run buffer, delay line, receiver and chain, and the delay lines' unloaded
   third stage drives the coupling MIM. In the path testbench GN and GP switch rail to rail at all four
   corners, with 13.7 mV/ps at the receiver inputs at slow_cold (schematic).

Delay-line steps unequal between edges
   From code 16 to 20 the first cut moved the rising skew 6.5 ps and the falling skew 11.4 ps. Every unit
   now has one copy on each of the two loaded nodes, so each edge meets one copy behind a pull-down and one
   behind a pull-up. The worst step asymmetry is 3.3% at tt, 3.0% at slow_cold, 6.9% at fast_cold and
   10.5% at slow_hot (bit 0, schematic), where the row asks for 10%.

Code nodes settling over 0.3 ns
   With about 5 fF of decoupling MIM per switch gate behind minimum code buffers, a change to 11111 still
   moved the line's delay 0.15 ns later, and a step measured then was off by 12 ps. The buffers were
   widened and the MIMs halved, so the switch gates settle in about 0.1 ns.

High path slower than the low path
   With the high NMOS sized only for the trip point, car_high came 11 to 16 ps after car_low. rx_high and
   chain_high are now 1.45 times their low copies, and car_high comes 5.5 to 5.9 ps later at tt, 1.4 to
   1.6 ps earlier at slow_cold, 3.4 to 4.5 ps later at slow_hot and 4.3 to 4.9 ps later at fast_cold
   (schematic). 1.8 times made tt no better and slow_cold 8 ps early. This is still open.

Duty and skew added by the gates and final drivers
   In the path testbench car_low and car_high differ in duty by 0.4 ps at tt and at most 1.1 ps at any
   corner, but GN and GP differ by 7.4 ps at tt, 21.4 ps at slow_cold, 15.7 ps at slow_hot and 3.7 ps at
   fast_cold, and the gates and final drivers add 13 to 36 ps of skew at code 10000. Over eight mismatch
   samples at tt the duty difference has a sigma of 0.8 ps at car_low and car_high and 5.4 ps at GN and GP.
   In the system testbench at tt the skew at code 10000 is 26.0 ps rising and 23.0 ps falling, one search
   pass ends at a code limit (TRIM_RANGE set, loaded code 29, 0.75 ps after trim) and the output gives
   11.69 dBm at 26.9%. At slow_cold the low path now toggles: 10.88 dBm at 28.2%, skew 18.7 and 36.2 ps
   at code 10000, TRIM_RANGE set. This is still open.

Crowbar with the carrier stopped
   With the receivers biased through about 8 kohm, a stopped carrier drifted their inputs to the trip
   point within a nanosecond while EN was still high, so GN and GP sat mid-rail and MN1 and MP4 both
   conducted for 1.0 to 1.9 ns until the clear (mode testbench, every corner). About 50 kohm gives a bias
   time constant near 4 ns, and both_on fell to 107 ps at tt and 0 at fast_cold. The longer time constant
   costs settling: the path testbench's skew drift grew from 0.14 to 0.60 ps at tt and to 48 ps at
   slow_cold, and at slow_cold the search now ends at a code limit. This trade is still open.

High side 24 ps late at code 10000
   With both paths built alike, the carriers arrive within 6 ps, but gate_nand and final_high lag
   gate_nor and final_low by about 20 ps, so every search ended at a code limit at tt. The fixed delay is
   now the delay line held at code 00000, 16 steps shorter, which leaves 3.5 ps at tt and 3.0 ps at
   fast_cold but 15 to 35 ps the other way at the slow corners, where the steps are longer.

Duty cycles apart at the slow corners
   The high-domain NMOS sit at a source of VMID, and their body effect changes their strength against the
   low-domain NMOS with the corner: at equal lengths of 0.13 um the ratio of their saturation currents is
   0.705 at tt, 0.653 at slow_cold, 0.713 at slow_hot and 0.705 at fast_cold, so any ratio set at tt moves
   at slow_cold. gate_nand added more, because its carrier NMOS sits on the series node above VMID: with
   the enable NMOS one to two times the carrier NMOS, the GN and GP duty difference moved by up to 15 ps
   between corners. And the path had an odd number of stages from each receiver input to its gate, so one
   stage's imbalance was never cancelled. The high NMOS of rx_high, chain_high, gate_nand and the first two
   stages of final_high now use L = 0.18 um, whose ratio is 0.685, 0.683, 0.677 and 0.705. The series
   devices of both gates are two to three times the carrier devices. The input buffer and both chains
   have two stages each, so eight stages lie between each receiver input and its gate. The low side was
   sized to match the high side stage by stage at tt, with GN and GP edges aligned, because the output
   stage's coupling moves the last stages by a picosecond or two when the edges are 30 ps apart. The path
   testbench gives 1.80 ps at tt, 2.72 ps at slow_cold, 1.24 ps at slow_hot and 0.86 ps at fast_cold
   (schematic, 2026-12-20). The rest at the slow corners comes from rx_high and the first stage of
   chain_high, whose carrier duty difference is 3.1 ps at slow_cold. Over eight mismatch samples at tt the
   sigma is 2.2 ps, against 6.0 ps before, and car_low and car_high alone differ by up to 5.3 ps in one
   sample. This is still open.

High-domain drive power
   A first version with every high NMOS at L = 0.18 um and the high stages sized for equal rise and fall
   times drew 62.0 mW at tt against 54.3 mW, because the high domain's charge is paid at VDDH. Efficiency
   fell from 27.2% to 23.2% at tt and to 20.8% at slow_hot, under the 22% row (system testbench,
   schematic). The last two stages of final_high went back to 0.13 um, where they form a pair whose
   imbalances cancel, and the first stages, gate_nand and chain_high were made about 0.6 times as large.
   The system testbench now gives 56.8 mW and 25.4% at tt, 46.2 mW and 25.7% at slow_cold and 45.8 mW and
   24.1% at slow_hot.

Receivers still settling at the search
   The bench drivers amplify the carrier source's VMID/2 level, so RFIN sits at a rail in the operating
   point, and each coupling MIM starts half a swing away from its running charge. With the 4 ns bias, the
   skew at code 10000 still moved by 0.60 ps at tt and 48 ps at slow_cold late in the path testbench. The
   bias resistors are now about 10 kohm in rx_low and 16 kohm in rx_high, near 1 ns. The long time
   constant had kept a stopped carrier from reaching the trip point before the clear. Now the first stage of
   each chain trips about 40 mV below its receiver, so a receiver resting at its own trip point still
   gives a definite level, and both carriers end high, with MN1 off and MP4 on. With RFIN stopped low,
   car_low turns high 1.5 ns after the stop at tt and car_high 1 ns later (3.0 and 5 ns at slow_cold, 1.0
   and 2.0 ns at fast_cold), so both output devices are off in between. With RFIN stopped high, neither
   carrier changes. Neither case had MN1 and MP4 on together in the path testbench with the carrier
   stopped (schematic, every corner). rx_high's longer resistor keeps that order, because the low side
   must turn first. The drift is now 0.09 ps at tt, 0.19 ps at slow_cold, 0.30 ps at slow_hot and 0.09 ps
   at fast_cold.

Fixed delay overcorrecting at the slow corners
   With the gates and final drivers matched, the high path lags by about 25 ps, most of it in rx_high and
   the first stage of chain_high. The fixed delay now holds code 00011, 13 steps short of code 10000, and
   the skew at code 10000 is 6.4, 4.2, 2.0 and 6.4 ps at tt, slow_cold, slow_hot and fast_cold (path
   testbench, schematic). It is drawn as the line's three stages with each node's on and off units as one
   instance each. The code buffers and their MIMs are left out, which takes 40 MOS and 18 MIMs out of
   every whole-circuit run.

Step asymmetry from the receivers' start-up
   With the faster receivers the path testbench's first code window, 0.6 ns after the carrier starts,
   fell in the receivers' settling, which added about 0.16 ps to every bit's rising step. Bit 0 showed 11%
   at tt and 19.5% at slow_cold against 10%. The code schedule now starts 1 ns later, and the worst bit is
   1.4% at tt and 6.7% at slow_cold.

Path testbench edges of the wrong cycle
   The path testbench follows each RFIN edge node by node with the polarity of a one-stage buffer and
   chain. With two stages each, every measure waited for the next edge of the other polarity, half a
   period later, and at slow_cold the last window's GN edge fell past the end of the run. The measures
   now follow the new polarities.

Efficiency under 22% at slow_hot
   With the gates and final drivers resized for equal GN and GP duty cycles and the core simulated from
   its extraction, the full run of 2026-12-20 gave 21.81% at slow_hot (24.04% at tt). The extraction
   costs about 2 points against the schematic (wire capacitance on GN, GP and OUT), and the larger gates
   draw more drive power at VDDH. The high-side drivers were shrunk once, from 20.8% to 24.1% at slow_hot
   on the schematic core, and the gate_nand carrier NMOS and the last final_low stage were then resized
   on the extracted core (entry Duty difference of the extracted core), which gives 22.89% at slow_hot.

High side enabled 5.5 ns after EN at slow_cold
   In the mode testbench at slow_cold GP first changes 5.5 ns after the first EN rise, against 0.8 ns for
   GN, and in the system testbench GP does not switch in the six cycles before the search starts at
   6.5 ns, so no skew before trim is printed at slow_cold. The search itself decides its first bit at
   14 ns, when both gates switch. The high level shifter's pulled node stalled above VMID at slow_cold;
   the fix is in the entry High shifter stalled above VMID at slow_cold.

Enable logic, taps and detectors
--------------------------------

Release delay with one RC path
   One RC path gave a rise of 205 ps and a fall of 2.78 ns, because the capacitor had to be emptied before
   the output could rise. The output is now the OR of EN and an RC-held copy.

Release delay kicked past its rails
   In the system testbench at fast_cold (2026-12-20) the release delay's NOR output rose to 1.405 V as
   EN rose, 145 mV over VMID, through the gate-drain capacitance of its 4 um pull-up, and the EN pin
   itself swung 80 mV past either rail for about 20 ps at each edge of its driver, so the NOR's input
   NMOS saw 1.34 V from gate to drain. EN now reaches the gates through a 2.6 kohm and 5 fF filter and
   6 fF holds the NOR output. In the shifter testbench at fast_cold (signoff sim, 2026-12-20) the worst
   device is no longer in the release delay but in the retiming flip-flop (1.364 V).

High clear 5 ns late at slow_cold
   A first fix of the kick above also cut the NOR's pull-up to 1 um. That slowed the fall of en_late to
   121 ps (20 to 80%) at slow_cold, and the new level shifters, which pull their cascodes from their input
   edge, then took the high clear 5.3 ns late: the full run of 2026-12-20 gave a clear order of -5267 ps
   and an off_mode0 of 35.2 dB at slow_cold. The pull-up is back at 4 um, which keeps the fall at about
   50 ps, and the shifter testbench gives a clear order of 199 ps and the mode testbench 41.9 dB there.

Retiming flip-flop clock-to-q of 143 ps
   A pass-gate slave behind a NAND stack passed a high level poorly. The slave was replaced by a clocked
   output stage driven directly by the clock.

Enable latch missed its window
   A keeper fed from q made the setup time as long as the d-to-q delay, so the high latch missed its window
   and the two sides changed about 300 ps apart. The keeper now taps hold_n, and the clear also empties the
   hold node.

Detector offsets of -23 and -55 ps
   A clocked-inverter master moved the decision offsets to -23 ps and -55 ps. The pass-gate master was
   restored.

Detector inputs loaded unequally
   With pd_b's inputs through one inverter each and pd_a's straight from the taps, the offsets were 20.8
   and -3.9 ps (tt), because pd_a's clock came from a tap output loaded by two gates and was slower than
   pd_b's. A dummy clock-sized gate on each d input evened the loads but moved both offsets to -20 ps.
   Each flip-flop input now ends in a chain of edge_inverters, two for pd_a and three for pd_b, and every
   inverter that drives a flip-flop is itself driven by an inverter loaded by one gate, so both flip-flops
   see the same edges. Both offsets are -2.5 ps at tt (schematic).

Slow detector decisions
   A decision within a few ps of the offset takes over 300 ps to resolve, and at slow_cold a decision
   with d 70 ps late still sat at 0.9 V 450 ps after the clock. A flip-flop re-clocked every carrier cycle
   keeps leaning toward its previous output, so a bisection stalls near its early trial values, and the
   offset moved by up to 20 ps with the length of the clock-low phase before the decision. The slave is
   now fed from its own inverter, so it no longer loads the master latch, and the detector testbench holds
   each skew for three decisions. Over eight mismatch samples at tt the offset difference still has a
   sigma of 4.7 ps (3 sigma 16.7 ps against 1 ps), and at slow_cold the offsets are 20.0 and 0.0 ps, both
   on trial values of the search, so the figures show the flip-flop's history more than its mismatch.
   This is still open; a regenerative sense-amplifier flip-flop with a defined reset phase is the likely
   fix.

Detector flip-flop nodes kicked past the rails
   In the system testbench at tt the master input gate of pd_b (xmn3) sees 1.40 V gate-drain at 6.5 ns.
   Its clock node clk_n rises to 1.32 V and its d input falls to -0.07 V, because the edge inverters and
   the flip-flop's clock buffer drive nodes that carry only a pass gate or two small gates. Inverters of
   half the size still left 1.30 V and -0.06 V in the detector testbench, so they were kept at the tap's
   output size. This is still open.

Sense-stage flip-flop with a tail device
   The pass-gate flip-flop was replaced by a sense stage and an output latch. A StrongARM stage with a
   clocked tail, d against its inverted copy, kicked its inner nodes 0.37 V above VMID and its tail
   0.25 V below ground in the detector testbench at tt, because d and the clock switch together and the
   tail node floats until the tail device conducts. A static six-NAND edge-triggered flip-flop was tried
   next, and its stack nodes fell to -0.5 V while a 1 um stack took 100 ps per gate. The sense stage now
   has no tail: d and the clock each drive one input of a cross-coupled pair that is precharged while the
   clock is low, so the first input to rise wins.

Sense-stage decisions leaning toward the last one
   The first tail-less stage still moved its decision by 0.5 to 1 ps toward the previous one at tt. Its
   inner nodes x_s and x_r started each decision 30 mV apart, depending on the last one, and the NAND
   output latch loaded s_n and r_n differently in its two states. An equaliser between s_n and r_n and a
   pair of inverters ahead of the output latch bring the lean under 0.2 ps at tt and under 0.5 ps (the test
   step) at slow_hot and fast_cold, with x_s and x_r still 16 mV apart at tt. At slow_cold a lean of about
   1.5 ps is left. The sense stage regenerates a tie with a time constant of 100 ps there (41 ps at tt),
   and even an unloaded pair of 3 um inverters needs 60 ps at a VMID of 1.14 V. A lead under about 0.7 ps
   is therefore not resolved within the 208 ps clock-high phase, and the output latch keeps its state.

Detector offsets of 5 to 10 ps with the sense stage
   The clock drives the precharge devices as well as its input, so it loaded its edge inverter more than
   d did and arrived later, which set both offsets to 5 to 10 ps. A dummy gate on d of the precharge
   devices' size brought them to within 0.04 ps of zero at every corner.

Detector gate stress with the sense stage
   In the system testbench at fast_cold the worst detector device is now the reset inverter of pd_b
   (xmn10) at 1.382 V gate-source, against 1.432 V on the old input pass gate. Its gate r_n is kicked
   about 120 mV above VMID by the rising clock through the precharge devices, as far as the edge inverter
   outputs go past their own rails. The taps' output inverters reach 1.392 V and the edge inverters
   1.354 V, and the worst device of the whole circuit is in the retiming flip-flop (1.410 V), so the
   detectors no longer set gate_stress_system. This is still open.

Detector decision spread set by the edge inverters
   With the sense-stage flip-flop the offsets of pd_a and pd_b agree within 0.08 ps at every corner, but
   over eight mismatch samples at tt the difference still has a sigma of 3.8 ps. Runs with mismatch on
   part of the testbench (schematic, tt, eight samples) split it as follows: the flip-flops alone give
   0.7 ps, and the edge inverters with the two testbench drivers give 3.4 ps. Each 2/4 um inverter adds
   0.7 to 1 ps of delay sigma at its 20 to 30 ps stage delay, half from threshold and mobility and half
   from the channel length draw of the kit, which does not shrink with width. The drivers alone give about
   1 ps. With ten inverters between the taps and the flip-flops the 1 ps budget at three sigma is out of
   reach, so this is still open.

Level shifter read by PMOS at slow_cold
   Without kick capacitors, a pulled latch node stops one PMOS threshold above VMID, which leaves any
   PMOS that reads it about 0.54 V of gate drive at slow_cold. The first redesign, a full cross-coupled
   latch behind the cascodes, stayed at VMID + 0.66 V there and never flipped. Each pulled node is now
   read by an NMOS, whose body-effect threshold lies above that level, into a ratioed node with a
   standing current of about 40 uA at tt while the node is high.

Level shifter lift fought the new pull-down
   While both nodes read low during a change, lifting both of them fought the node being pulled, and at
   tt it stalled at 1.94 V. A C-element now holds the settled state, only the node pulled first is
   lifted, and the output is taken from the first node pulled, so it does not wait for the other node.

Level shifter node floating at the operating point
   A released node had no pull-up of its own, and the operating point left it at 1.10 V, below VMID, in
   a state that nothing resolved. Each node now has a weak pull-up (0.15/0.5 um).

Level shifter node kicked past the rail
   The state's edge reached a released node through the lift device next to it and lifted it 190 mV
   above the rail of the low copy. The lift stacks now put the state device at the rail and the node's
   own reader device next to the node.

Retiming master node kicked by the clear
   With the clear in the master NAND, the NAND's output edge lifted the master node to 1.61 V while only
   its keeper held it, and the NAND's 1 um series stack gave 137 ps of clock-to-q. The clear now pulls
   the master node directly and a 4/3 um inverter drives the slave.

Latch and flip-flop inner nodes past the rails
   Clocked inverters left their inner nodes floating between two off devices, and carrier edges kicked
   them to 2.65 V and 1.10 V in the high latch (gate-source 1.40 V). The latches and the flip-flop now
   take their input through transmission gates, keep state with weak static inverters, and the latch
   hold node carries a 6 fF MIM to vbot. The slave node still rose 110 mV as its gate closed, until the
   gate was made symmetric (4 um each) and its keeper 0.3 um.

Level shifter state stuck at slow_cold
   The C-element's 0.15 um keeper held its node at 0.47 V against 0.5 um stacks in the low copy at
   slow_cold. Its stacks are now 2 um and its keeper 0.3 um.

Level shifter too slow at slow_cold
   At slow_cold the retiming edge reaches the shifter outputs after 271 to 417 ps against 250 ps, and
   the copies differ by up to 105 ps (schematic, shifter testbench). Clearing the node pulled first
   takes about 0.7 ns there, so an input that changes back within that time finds a stale state. This
   is still open.

Both output devices on when EN falls
   In the mode testbench at tt, MN1 and MP4 both carried over 10 mA for 87 to 118 ps about 1 ns after
   each EN fall with the carrier running. The retimed fall reaches the shifter outputs 245 to 300 ps
   after the retiming edge, against the 250 ps budget, so one latch takes it a half cycle later than
   the other. This is still open.

First EN rise before the carrier paths start
   The low carrier path starts to toggle 2.8 ns after the start of the mode testbench at tt and 7.1 ns
   after it at slow_hot (not at all at slow_cold), so an EN rise at 1.65 ns was retimed only then and
   its settling was not measured. EN now first rises at 7.9 ns.

Seven carrier cycles after EN at the slow corners
   The mode testbench raised EN once from each MODE, both times at a phase that suited the retiming. With
   three more rises from each MODE at other phases, the output at slow_cold and slow_hot reached 0.5 dB
   of final only in the seventh carrier cycle after five of the six new rises (`signoff sim` of the mode
   testbench, 2026-12-21, extracted core). The retiming flip-flop was held in its clear until en_late
   rose, about 0.26 ns after EN at slow_cold, so EN needed about 0.37 ns of setup before a retiming edge,
   and an EN that missed an edge waited a carrier period more. The first GP edge came 1.73 to 1.89 ns
   after EN. Three changes were tried, each run at slow_cold over five EN phases in a scratch copy of the
   mode testbench with one EN rise (schematic blocks, extracted core, 2026-12-21):

   1. Retiming clock from the input buffer's first stage, which rises about 0.12 ns before car_low at
      slow_cold, so the retimed EN reaches both latches before their windows open. The high latch then
      takes 250 to 330 ps from its opening edge to its output, more than the 208 ps low half, so its
      first pulse was lost and the high side started a cycle after the low side (7 cycles). Moving the
      flip-flop's clock load off car_low also moved the duty difference at slow_cold from 0.56 to 1.09 ps,
      so car_low needed a replica load.
   2. The same clock with faster latches (input PMOS 4u, pass PMOS 6u, output stages 4u/4u and 16u/10u).
      This gave 5 to 6 cycles at slow_cold, but the wider input gates loaded the high shifter past its
      250 ps budget (251 to 268 ps), and the wider pass PMOS kicked the hold node so that the shifter
      testbench's gate stress rose from 1.387 to 1.433 V at fast_cold. With the pass PMOS back at 3u the
      high side again started a cycle late.
   3. The flip-flop's clear is now the NOR of en_late and the filtered EN from release_delay, so a rising
      EN lifts it at once and only a falling EN waits for en_late. EN needs between 0.18 and 0.20 ns of
      setup at slow_cold, the first GP edge comes at most 1.71 ns after EN there, and every EN rise of the mode
      testbench settles within six cycles at every corner (5 / 5 at tt and fast_cold, 6 / 6 at slow_cold
      and slow_hot). both_on_ps is unchanged (238 and 228 ps at the slow corners). The EN rise from MODE 1
      at 77 ns is now retimed a carrier cycle earlier, and the mode testbench's gate stress at slow_hot
      moved from 1.292 to 1.302 V, on gate_nor's hold NMOS in the first cycles after it. The first rise of
      the shifter testbench now reaches the shifters 25 ps earlier at tt, where the high latch's hold
      node, kicked 100 mV below VMID by its own inverted carrier, meets the bench driver's 80 mV
      overshoot on car_high, and that testbench's gate stress at tt rose from 1.349 to 1.368 V.

   The four devices that the clear gained shift the mismatch draws of every later device, so the
   samples of the CI run after it are new ones. Their worst skew after trim is 9.22 ps (slow_cold,
   sample 4, both passes at code 11 with 9.2 ps left on falling edges), against 6.97 ps in the samples
   before. With those earlier draws and the four-cycle search alone, the worst samples at slow_cold and
   slow_hot are 5.98 and 6.00 ps (`signoff sim` of the system testbench with 8 samples, 2026-12-21).

Latches passing EN at the end of their window at the slow corners
   At slow_cold the retimed EN reaches the latches 10 to 40 ps after their windows open, and the hold
   nodes then stop near mid-rail when the windows close and settle only in the next window (scratch
   copy of the mode testbench, 2026-12-21). The timing holds in simulation, but noise can resolve such a
   node either way. Changes 1 and 2 above, which remove it, are recorded there. This is still open.

Model
-----

Model sequence without an overlap
   The model's EN and MODE sequence testbench first found no time with both output sides on, where the
   mode testbench finds 110 to 239 ps. Its latches had no delay of their own, and its counter was
   cleared at each EN rise before it was read, so overlaps at EN's fall were never counted. The enable
   run of the model testbench now measures each latch's delay from its opening edge and from its input,
   its clear and each gate's turn-off through its enable input, and the sequence testbench takes the
   longest time with both stacks over 10 mA over the whole run. With 40 enables the model gives 161 ps
   at tt and 115 ps at fast_cold at the clear, as the transistors do (143 and 110 ps), and 174 to 185 ps
   at every EN fall at the slow corners, where the transistors give 214 to 239 ps.

Model output power 0.35 to 0.73 dB low
   The first stack law of the real-number model, ``s * v / (ron + abs(v) * r_sat / VDDH)``, fits ron at small
   voltages and the current with the whole VDDH across the stack, but reads 59 mA at 0.4 V where a DC
   sweep of the drawn NMOS stack at tt gives 77 mA. The model's output power was 0.35 dB under the
   transistors at tt and 0.73 dB under at slow_hot. The law is now ``s * i_full * tanh(v / (ron * i_full))``,
   and the model agrees within 0.05 dB at tt, 0.09 dB at slow_cold, 0.20 dB at slow_hot and 0.01 dB at
   fast_cold (`signoff sim signoff/yerlin.toml model` at each corner, 2026-12-20).

Trim logic
----------

Setup slack of -0.52 ns at 600 MHz
   Through the stock flow at the slow corner with the 5% derate, the search missed 600 MHz by 0.52 ns on
   the path from its binary state through the bit decision, a shifted mask and the rounded-mean adder into
   CODE. The state is now one-hot, the bit under test a one-hot mask, both candidate codes of a step wait
   in registers, and the mean is added in two halves over two cycles. The slow corner now closes with
   0.08 ns to spare after routing (`make flow`, 2026-12-20), and a trim takes one CLK cycle longer.

Old TRIM_DONE after a load on the start edge
   The logic testbench around the model loads a code at every CLK edge of a search. A CODE_LOAD on the
   edge where a search starts took precedence over the start, so TRIM_DONE and TRIM_RANGE kept the result
   of the previous search, while a load one cycle later left TRIM_DONE low. The testbench counted 2 failed
   checks of 2,883. The load branch now clears both flags when it meets a start, so a search stopped by a
   load never shows an earlier result, and the testbench reports no failure.

Setup slack of -0.065 ns after the load fix
   The flow testbench took the search with that fix through the stock flow and found -0.065 ns of setup
   slack at the slow corner, on the path from the bit mask through the step decode and its buffered
   fanout into the trial and code registers. The flow's own runs had shown that placement alone moves
   this slack by about 0.04 ns. Each decision cycle is now decoded a cycle ahead into two registers,
   and the second synchroniser stage takes the active pass's detector with its sign, so the decision
   leaves a register. The steps keep their timing and the logic testbench reports no failure. The slow
   corner now closes with 0.174 ns of setup slack (`signoff sim signoff/yerlin.toml flow`, 2026-12-20).

Stale detector decisions at the slow corners
   With three CLK cycles a step, the first synchroniser stage sampled the detectors one CLK cycle after
   the edge that changed CODE. At the slow corners that cycle does not hold the flip-flop's
   clock-to-output, the wait for the next carrier edge into the delay line and the path through the
   line, the gates, the taps and the detector, which together take up to 2.2 ns. The system testbench
   had hidden this by giving CODE 1 ps of delay and CLK a favourable phase. It now gives CODE a
   slow-library flip-flop's 0.39 ns and raises CLK 0.56 of a carrier period after RFIN, and prints the
   late decisions and the least margin between a detector's last edge and its sample. At slow_cold two
   decisions were late by up to 0.34 ns, pass A ended at 12 and pass B at 16, and the search loaded 14
   where its settled decisions give 12 (`signoff sim` of the system testbench, 2026-12-21, extracted
   core). Each step now takes four CLK cycles, so the sample falls two cycles after the code change.
   The same run loads 12 (passes 11 and 12) with no late decision and 0.75 ns of margin, and 0.72 ns at
   slow_hot. TRIM_DONE now comes about 71 ns after TRIM_START instead of 54 ns, and the flow testbench
   gives 0.051 ns of setup slack at the slow corner (`python3 -m measure.flow`, 2026-12-21), on the start
   path rather than the decision.

Detector glitch counted as a late decision
   A mismatch sample at slow_cold with the four-cycle search (system testbench, 8 samples, `signoff sim`
   of 2026-12-21) showed one late decision with -0.12 ns of margin. Its pd_a had settled 1.7 ns after
   the code changed, then left its level for 175 ps across the sample as its flip-flop resolved from
   metastability at a code on its threshold. Two detector edges closer than half a carrier period now
   count as a decision on the threshold, as toggling into the next code change already did, and that
   sample gives no late decision and 0.72 ns of margin.

Drain-source stress of the cascodes
-----------------------------------

The drain-stress rows ask for at most 1.32 V drain-source on every device while it conducts over 1 mA.
With the gate edges aligned, as the skew row requires, MN2 starts to conduct while OUT still sits near
VDDH, and MP3 does the same on rising edges. Three attempts were run before the rows were declared out
of reach.

Attempt 1, aligned hard switching
   The system testbench at tt (schematic, code set by the search, skew after trim 2.3 ps) gives 1.99 V on
   MP3 at 4.87 ns, in the first cycles after EN rises, and 1.90 V on MP3 at 27.8 ns in steady switching.
   The output block testbench gives 1.79 V on MN2 and 1.84 V on MP3 at tt and 1.98 V on both at fast_cold.
   The core testbench (schematic, nominal Cs) gives 1.82 V on MN2 in steady switching at tt and 1.98 V at
   fast_cold. The cause is as predicted: each cascode takes the whole step of its middle node while its
   channel already carries the load current. The row stays unmet.

Attempt 2, Cs detuned
   The core testbench was run on the schematic with Cs from 0.5 to 3 pF at tt and fast_cold, with the gate
   edges aligned (skew within 2.5 ps at both corners) and with 5 ps of dead time on both edges, which is as
   much as the skew row allows. The gate edges are the core's own, 22 to 29 ps at tt and 18 to 22 ps at
   fast_cold (20 to 80%). Below 0.663 pF the load turns capacitive, its current leads, and the stress grows
   (1.99 V at 0.5 pF at tt, 2.11 V at fast_cold). Above it the load turns inductive and the stress falls a
   little, while the output power falls fast. With 5 ps of dead time, in steady switching:

   =======  ==================  ==================  ==================
   Cs (pF)  MN2 Vds, tt (V)     MN2 Vds, fast_cold  Pout, fast_cold
   =======  ==================  ==================  ==================
   0.663    1.82 (aligned)      1.98 (aligned)      12.42 dBm, 28.1%
   0.8      1.70                1.90                12.11 dBm, 28.2%
   1.0      1.72                1.87                11.28 dBm, 25.3%
   1.5      1.73                1.87                9.78 dBm, 19.8%
   3.0      1.73                1.90                8.21 dBm, 14.7%
   =======  ==================  ==================  ==================

   Over the whole run, which includes the first cycles after EN, every setting stays at 1.85 V or more at
   tt and 1.95 V or more at fast_cold. The best setting, Cs of 1 pF with 5 ps of dead time, still gives
   1.87 V on MN2 at fast_cold, and costs 1.1 dB of output power and 3 points of efficiency. Detuning can't
   move OUT far before the other side turns on, because a load current of at most about 25 mA charges the
   0.9 pF on OUT by at most 0.14 V in the 5 ps that the skew row allows. The row stays unmet.

Attempt 3, a designed dead time
   The two bench carriers were set 40 ps apart on both edges (``--at dead=40p``), so each output device
   conducts 40 ps less per half cycle. The skew is then -48 ps on rising and +44 ps on falling edges at tt
   (-39 and +38 ps at fast_cold), so the 5 ps skew row fails by a factor of eight to ten. The stress falls,
   but not to the row: at nominal Cs MN2 sees 1.66 V at tt and 1.72 V at fast_cold in steady switching, and
   1.90 V and 2.04 V in the first cycles after EN. Detuning does not improve on this. Output power drops by
   0.36 dB at tt and 0.13 dB at fast_cold, and efficiency rises to 30.7% at both. Even 40 ps is too short,
   because the load current moves OUT by only about 1 V in that time, so about 100 ps of dead time would be
   needed.

Aligned gate edges keep the drain-stress rows out of reach. The best figure that keeps the skew row is
1.87 V on MN2 at fast_cold in steady switching (Cs 1 pF, 5 ps of dead time, schematic), against 1.98 V
with the nominal load. The best figure found at all is 1.72 V with 40 ps of dead time, which fails the skew
row. ``make drain-attempts`` reruns every case (about 5 CPU-minutes) and prints the whole table.

Rows still open after three attempts
------------------------------------

Each row below was attempted at least three times in turn, and each attempt is recorded above under its
own entry. The figures are nominal unless they name samples, and the last attempt's come from the full
runs of 2026-12-20 (blocks from their schematics, the core extracted). The rows stay in
``signoff/pending`` with their best figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Attempts and their figures
     - What keeps it open
   * - skew_after_trim, 8 samples
     - one pass on rising edges with replica-biased receivers, 19.5 ps in a sample at tt; two passes
       with feedback-biased receivers and pass-gate detectors, worst samples 6.6 to 28.8 ps; balanced
       paths and sense-stage detectors, worst samples 5.1 to 8.1 ps; drivers centred on the extracted
       core, worst samples 6.9 to 10.8 ps, and every corner met nominally (clean-clone CI run at
       257b600); the same circuit with four more MIMs in the clear delay draws other samples, worst
       5.1 to 7.0 ps (clean-clone CI run at 985f954)
     - the GN and GP duty spread over samples and the delay spread of the ten edge inverters in front of
       the detectors
   * - path_duty_difference
     - replica-biased receivers (entry Receiver bias from a replica), 21 ps in a sample; feedback-biased
       receivers and one path order, 36 ps at slow_cold; 0.18 um high-domain NMOS and rebalanced drivers
       (entry Duty cycles apart at the slow corners), 3.0 ps on the extracted core; drivers centred on
       the extracted core (entry Duty difference of the extracted core), 1.17 ps at tt and 1.36 ps at
       slow_hot
     - the carrier chains' own duty difference moves by 1.8 to 3 ps between tt and the slow corners,
       and every driver size moves all corners alike
   * - path_duty_spread, 8 samples at tt
     - 3.3 ps sigma with the first balanced paths, 2.2 ps with the 0.18 um high-domain NMOS on the
       schematic core, 5.1 ps on the extracted core, 3.2 ps with the drivers centred on it
     - the receivers, the first chain stages and the gates are small, and larger early stages in the high
       domain cost efficiency
   * - detector_mismatch_spread, 8 samples at tt
     - pass-gate flip-flops, 16.7 ps at three sigma (entry Slow detector decisions); a tail-less sense
       stage, 13.2 ps; the sense stage equalised with a dummy load on d, 12.6 ps (entry Detector decision
       spread set by the edge inverters)
     - ten edge inverters of about 0.7 to 1 ps delay sigma each between the taps and the flip-flops
   * - both_on_mode
     - kick-capacitor shifters, the high side 14 ns late at slow_cold; ratioed shifters, 107 to 187 ps;
       bootstrapped cascode shifters with faster latches, 133 to 243 ps; held cascode gates and stronger
       latch inputs (entry Enable latches a carrier cycle late at slow corners), 115 to 240 ps
     - at the slow corners the high latch misses its window at EN's fall while the low one turns MN1 on;
       at tt and fast_cold the overlap came from the clear and is gone (0 and 5 ps) since the low clear
       waits for gate_nand (entry Both output devices on at the clear)
   * - gate_stress_system, gate_stress_mode, gate_stress_startup
     - the first cut, 1.417 V at fast_cold; the pass-gate detectors, 1.39 to 1.45 V
       (entry Detector flip-flop nodes kicked past the rails); sense-stage detectors, an EN filter in the
       release delay and the new shifters, 1.29 to 1.43 V (1.427 V at tt on MN2 in the first cycles
       after EN, 1.432 V at fast_cold on pd_b)
     - nodes across the enable path, the taps, the detectors and the first driver stages are kicked 60 to
       140 mV past their rails by the edges that drive them, and the pins' drivers overshoot by 80 mV
   * - gate_stress_shifter
     - lift-stack shifters, 1.41 V at fast_cold; bootstrapped cascode shifters, 1.367 V; held cascode
       gates with stronger latch inputs, 1.387 V
     - the retiming flip-flop, the clear delay and the latches' hold nodes are kicked 60 to 110 mV past
       their rails at fast_cold, and slowing them costs the timing that the slow corners need

Testbench traps
---------------

ngspice control language
   ``>`` inside ``let`` is taken as an output redirection, so comparisons use ``gt`` and ``lt``. A control
   variable named like a saved node vector (vmid) hides the vector. Each ``tran`` opens a new plot and hides
   earlier vectors.

Operating point failure at slow_cold
   The mode testbench's operating point diverged to NaN at slow_cold, starting at the supply nodes, with and
   without KLU, and with gmin raised. A node set of the four supply nodes at their rails lets it converge,
   and the system and mode decks carry it. A gated NAND stage in the bench's carrier driver also stopped the
   operating point there, so the carrier is now gated ahead of a plain driver.

Operating point failure with the detector chains
   With two and three inverters behind each tap, the system testbench's operating point failed at
   slow_cold after three minutes of gmin and source stepping, because the taps rest near their trip point
   and every stage behind them has no clear level. A node set of each tap output at 0 V, placed in the tap
   subcircuit, lets it converge.

Operating point failure of a slow_cold mismatch sample
   In the full run of 2026-12-20 with the held cascode gates of the level shifters, sample 4 of the
   system testbench at slow_cold found no operating point (gmin and source stepping failed, then the
   transient start ended with "timestep too small"), and more .ic lines on the shifters did not help. The
   cascode gates are held only by diodes and a reset PMOS, which are all off in one state, so those nodes
   have no DC path there. The system and mode testbenches now give every node 1 Tohm to ground
   (``rshunt``), which found the operating point of that sample.

Operating point failure with KLU
   With the KLU solver the system testbench's operating point failed at slow_cold (singular matrix, then
   'timestep too small' in the transient operating point). The sparse solver finds it, so the decks do not
   set KLU, at about 20% more CPU time.

Slow system run
   The system testbench took 8.5 CPU-minutes at tt with a 1 ps print step (which ngspice also takes as the
   largest time step) and reltol of 1e-4. A 5 ps print step and the default reltol bring it to about 4 to 5
   CPU-minutes.

System run over its CPU budget
   The system testbench took 12.2 CPU-minutes at tt (``signoff sim`` of 2026-12-20, schematic of the
   first cut, 74 ns, gear integration, one run beside three others), against about 4 CPU-minutes under the
   load of a full run. Over the first 15 ns, trap integration took 120 CPU-seconds against 146 for gear
   (18% less) and moved the gate skew by under 0.1 ps, KLU saved another 3%, and a largest time step of
   25 ps instead of 5 ps cut the time points by 14% but not the CPU time. The search now starts 6 ns after
   EN instead of 12 ns and the run ends at 68 ns, which with trap integration gave 8.9 CPU-minutes and
   the same code, power and skew. The rest has to come from fewer devices (the delay lines' units as one
   instance a bit) and a shorter search.

Trim clock at 800 MHz
   A CLK of 800 MHz would shorten the search by a quarter. The stock flow (``make flow``, sg13g2 cells,
   slow and fast libraries, 5% derate) gave a worst setup slack of -0.88 ns at 1.25 ns on the first
   search logic, and -0.61 ns after it was restructured for timing (entry under Trim logic). A flip-flop
   of the slow library takes 0.35 ns from clock to output and 0.2 ns of setup, so with the clock
   uncertainty about 0.6 ns is left for logic, which is three cells. The decision path alone needs a
   synchroniser select, a candidate select and the CODE_LOAD select behind a buffer, so CLK stays at
   600 MHz (the carrier divided by 4).

Truncation tolerance lowered by the co-simulation
   ngspice lowers the truncation tolerance (trtol) from 7 to 1 for a whole circuit once it holds an
   XSPICE device, and the d_cosim instance of the trim logic is one. Over the first 12 ns of the system
   testbench at tt (schematic, ngspice run by hand on the deck that ``signoff sim`` wrote on 2026-12-20)
   that gave 3,567 accepted and 657 rejected time points against 2,877 and 52 with trtol at 7.
   The system, mode and start-up testbenches now set ``xtrtol`` to 7, as every block testbench without the
   logic runs, and the system run at tt (``signoff sim``, schematic) fell from 5.3 to 3.7 CPU-minutes.
   Code, power and skew stayed
   within 0.15 ps and 0.01 dB. The stress figures read up to 23 mV lower (startup at tt 1.376 V against
   1.399 V), because the coarser steps catch less of the sharpest overshoots.

Start-up run over its CPU budget
   The start-up testbench took 14.5 CPU-minutes at tt over 150 ns, most of it in the 100 ns supply ramp,
   where the 5 ps print step also capped the time step and the trim clock kept switching. With the clock
   held still (the logic is in reset), a largest step of 50 ps and trap integration it took 6.9
   CPU-minutes with the same figures. The run now ends 35 ns after the rails reach 90%.

CI over its time budget
   The clean-clone CI run of 2026-12-21 at d8ebac4 took 2,187 s on 8 cores of a 2.0 GHz host, with about
   238 CPU-minutes in all, 178 of them in the 36 system runs. The four-cycle search steps lengthened each
   system run from 68 to 85 ns, and the EN phases lengthened each mode run from 91 to 155 ns. That host
   also runs these testbenches about 2.5 times slower than the host of the run of 2026-12-20: a system
   run of the circuit as it was then took 4.7 to 5.6 minutes on it, against 1.7 to 2.2 in that run. On
   2 cores of it the simulations alone would take about 120 minutes, all that CI allows, with nothing
   left for the build and the tests. The
   search's length is set by ten steps of four CLK cycles at 600 MHz, and the mismatch samples by the
   specification. A largest time step of 20 ps in place of the 5 ps print step cut the first 14 ns of the
   system deck at tt from 56 to 46 CPU-seconds (the deck that CI wrote, rerun by hand, 2026-12-21), but
   over whole runs at tt and slow_cold a largest step of 10 or 20 ps moved the skew before and after trim
   by 0.3 to 0.9 ps, too much for a 5 ps row, so the decks keep the 5 ps step.
   This is still open.

Crossed corners
---------------

Each block's shortest testbench ran once at four crossed corners (``make crossed``, runs of 2026-12-20,
schematic except the core, which is extracted): slow devices at 2.52 V and -40 C with slow passives, fast
devices at 2.28 V and 105 C with fast passives, slow devices with fast passives (2.28 V, -40 C), and fast
devices with slow passives (2.52 V, -40 C).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 2.52 V
     - ff, 2.28 V, 105 C
     - ss, fast passives
     - ff, slow passives
   * - core output power (dBm, at least 10)
     - 12.10
     - 11.23
     - 10.96
     - 12.36
   * - GN and GP duty difference (ps, at most 1)
     - 0.74
     - 2.16
     - 0.93
     - 1.10
   * - skew at code 10000 (ps, at most 8)
     - 2.5
     - 5.1
     - 5.1
     - 2.0
   * - step asymmetry (%, at most 10)
     - 8.2
     - 2.5
     - 6.1
     - 14.3
   * - skew drift (ps, at most 0.5)
     - 0.08
     - 0.03
     - 0.00
     - 0.06
   * - receiver input slope (mV/ps, at least 10)
     - 18.3
     - 14.7
     - 14.1
     - 22.6
   * - detector offsets pd_a / pd_b (ps)
     - 0.04 / 0.04
     - -0.04 / 0.04
     - 0.04 / 0.04
     - -0.04 / -0.04
   * - level shifter delay (ps, 50 to 250)
     - 168 to 185
     - 144 to 166
     - 221 to 248
     - 117 to 129
   * - level shifter copies apart (ps, at most 50)
     - 16.7
     - 7.4
     - 26.8
     - 7.0
   * - low clear after high clear (ps, at least 0)
     - 153
     - 148
     - 189
     - 111
   * - enable path gate stress (V, at most 1.32)
     - 1.449
     - 1.267
     - 1.325
     - 1.384

No block stops working at a crossed corner. The core keeps its row, the delay line stays monotonic, the
skew at code 10000 and its drift stay inside their rows, the detectors agree within 0.08 ps, and the
level shifters keep their window, their matching and their clear order. What misses there misses at the
locked corners too (the duty difference and the enable path's gate stress), with one case new: the
delay-line steps differ by 14.3% between edges with fast devices and slow passives, against 10%. It is
listed in ``signoff/pending``.

Core layout
-----------

Stage 1 of final_low short to VMID
   The first LVS of the core found the first low-side driver stage merged with VMID. Its PMOS, 6 um in one
   finger, was taller than the 5 um rows, so it reached the VMID tap rail. It is now drawn as two 3 um
   fingers, in circuits/core.sp as well (ng=2 with its junction areas), at the same width.

pSD too close to the high-domain NMOS gates
   KLayout's pSD.j rule (0.30 um from pSD to an NMOS gate) failed 45 times along the substrate tap strip
   under row C, which sat 0.27 um from the gates. The row was moved up by 0.15 um.

Via1 overlap at the GN and GP straps
   The Via1 of the Metal2 stubs from the final stages overlapped the Via1 row of the GN and GP straps
   (V1.b, V1.c1). The stubs now land on the Metal2 straps without cuts of their own.

Resistor bodies left floating in the extraction
   Magic writes the body of an rppd as a net of its own, joined to the rest only by capacitors, and the
   extracted core testbench then failed its operating point ('timestep too small'). layout/extract.py now
   moves each body's capacitance half to each end of its resistor.

Extracted core testbench over its CPU budget
   Magic writes every finger as its own device, 647 in all, and the core testbench took 164 CPU-seconds
   for 10 ns at tt on that netlist against a budget of 18. The run was cut to 5 ns, because the output
   settles within 0.1 dB after four cycles (91 CPU-seconds), and layout/extract.py now extracts the core
   with Magic and merges parallel fingers into one device each, in the schematic's form (total width and
   ng, summed junction areas). That takes 15 CPU-seconds, and the output power stays within 0.1 dB of the
   unmerged netlist at every corner (supply power reads 2 to 5 mW higher). A first merge that wrote the
   fingers as m copies of one finger gave wrong figures (-7.4 dBm at slow_hot), so m is not used.

Level shifter redesign
----------------------

Figures in this section come from the level shifter testbench or a block testbench of the two copies
alone (schematic, 2026-12-20).

One weak PMOS stage at slow_cold
   A pulled node that stops one PMOS threshold above VMID leaves a PMOS reader about 0.6 V of gate drive
   at slow_cold. With an ideal input edge, a 3u reader took 184 ps at slow_cold to reach mid-rail (74 ps
   at tt), and completing the node with an NMOS from the reader's output made it slower. No design with
   such a stage on its path fits the 250 ps budget. Each cascode gate now rests at VMID through a
   resistor, so the fall of its middle node pulls the gate down through the cascode's own gate-drain
   capacitance, and the cascode takes its node close to VMID.

Cross-coupled latch that never flipped
   A full cross-coupled inverter pair behind cascodes with their gates held at VMID did not flip at tt,
   slow_cold or fast_cold, because a pull that ends one threshold above VMID is weaker than any pull-up
   that is still on. The bootstrapped cascode gates of the previous entry give the pull the strength it
   lacked.

Cascode gate dip past its floor
   In the block testbench the middle node's 2.4 V fall took the cascode gate down to 0.02 V at tt with a
   3.4 fF capacitor from the pulled node to the gate, and even without it the pulled node went 0.36 V
   below VMID at fast_cold (1.62 V gate-source on the other pull-up). A PMOS diode from each gate to
   VMID now floors the gate one PMOS threshold below VMID, which tracks the cascode's own threshold. In
   the level shifter testbench the low outputs stay within 50 mV of VMID, and the shifters' devices see
   at most 1.24 V at tt, 1.21 V at slow_cold and 1.33 V at fast_cold.

Restore time of the cascode gate
   A 58 kohm restore kept the gate away from VMID for about 600 ps. At the next edge the cascode of the
   lifted node still conducted into its middle node, and the slowest delay reached 455 ps at slow_cold.
   At 7 kohm and below the dip ended before the latch had settled, and the block testbench showed
   glitches at slow_cold. The gate rests through 11 kohm.

Pulled output held only by its cascode
   Once the gate dip ended, only a cascode with no gate drive held the low output. Kicks from the next
   stage raised it: the clear shifter's output crept to 0.38 V above VMID at slow_cold and opened the
   high latch's 3u clear device partly, so the latch never captured EN. A 0.3u NMOS from out to VMID,
   gated by pb, now holds the low output. A second one on pb made the next pull on pb fight a fully
   driven pull-up and slowed the falling input's edge from 108 to 195 ps at slow_cold, so pb has none.

Low copy a threshold above vss
   A low copy with a PMOS at vss in place of each cascode left its output 0.31 V above vss at
   slow_cold, the low latch did not capture EN and the copy failed its DC state. The low copy now pulls
   through an NMOS at vdd and reaches vss. The two copies stay within 11 ps of each other.

Held shifter stuck without the gate dip
   With its middle node already low, a stack cannot bootstrap its gate, and a cascode at VMID cannot
   overcome a pull-up that is fully on. A held high shifter started with out high, pb low and the
   middle nodes low stayed at 1.88 V for the whole 111 ns at slow_cold. That start is not a state of the
   circuit, because a middle node stays high while its node is high and its stack is off. The DC states
   of the testbench therefore start from the whole opposite state, middle nodes included.

Retiming flip-flop falling clock-to-q
   With the retimed EN falling, s rose through the slave's PMOS, which opened one loaded inverter after
   the clock, and clock-to-q was 121 ps at tt and 181 ps at slow_cold against 65 and 86 ps for the
   rising edge. The slave PMOS now takes its own clock inverter, the slave NMOS is 6u and the output
   inverter is 7u NMOS against 5u PMOS, so both edges take 81 ps at tt, and 106 to 112 ps rising and
   120 ps falling at slow_cold. A master inverter pull-up of 8u is too much, because it loaded the master
   node so that it did not settle within the low half of the carrier at slow_cold.

Enable latch nodes kicked past the rails
   The carrier's rising edge kicked car_n 0.2 V above VDDH at slow_cold, and the shifter's faster
   falling output kicked d 0.1 V below VMID, which put 1.33 to 1.36 V on the input gate. car_n and d
   now carry 3.6 fF each and hold_n 1.7 fF. At slow_cold the worst figure of the enable path fell to
   1.313 V. At tt and fast_cold the release delay's output stage (1.333 and 1.396 V) and the testbench's
   carrier and EN drivers, which overshoot their rails by 70 to 90 mV, keep gate_stress_shifter over
   1.32 V. This is still open.

Slow high enable latch
   With the faster shifters in place, the mode testbench at tt showed the high latch's output 150 to
   265 ps after the low latch's, and both_on rose from 107 to 144 ps. hold charged through a 1u input
   inverter into 6 fF and reached the keeper's threshold, raised by the body effect, late in the open
   half, and the 1.5u/1u first output stage drove 12u of gate. The input inverter is now 2u/2u, hold
   carries 3.6 fF, the keeper's inverter has a 1u NMOS and the first output stage is 3u/2u. In the level
   shifter testbench at tt the two latch outputs now change within 25 ps of each other. At slow_cold and
   slow_hot the high latch still takes a falling EN one carrier cycle after the low latch, because the
   falling shifter edge reaches it about 220 ps after the retiming edge and its output settles only
   after the gate closes. This is still open.

Duty difference of the extracted core
   The final drivers were balanced on the schematic core. Extracted, the core alone put the rising GN-to-GP skew
   3.1 ps below the falling one at tt and 1.2 to 2.2 ps below at the other corners, because GN rose through
   135.8u of PMOS into MN1 and its drawn wiring in 34 ps (20 to 80%) against a 21 ps fall. The carrier
   paths add their own difference of 0.1 ps at tt and 1.8 to 3 ps at the slow corners, so the path
   testbench showed 3.02 ps at tt and 0.74 ps at slow_cold. Every size of the final drivers moves the four
   corners in proportion to their delays and cannot close that spread. The carrier NMOS of gate_nand at
   L = 0.16 um (12.8u) shifts tt less than the slow corners, and the last stage of final_low at 75u and
   163u then centres the corners and brings the GN rise to 31 ps. The path testbench (extracted core)
   now gives -1.17 ps at tt, 0.56 ps at slow_cold, 1.36 ps at slow_hot and -0.42 ps at fast_cold, and the
   efficiency at slow_hot rose from 21.81 to 22.89%. The spread that is left between tt and slow_hot
   comes from the carrier paths, so path_duty_difference is still open at those two corners.

High shifter stalled above VMID at slow_cold
   Each cascode gate rested at VMID through 11 kohm and went below it only by the kick of its own
   stack's middle node. At slow_cold the PMOS threshold is about 0.52 V and a PMOS with 0.6 V of gate
   drive carries about 4 uA/um, so the kick ended while the pulled node still sat near 1.55 V. The
   regenerative PMOS on the other side then had about 0.6 V of drive, and the node crept back to 1.7 V.
   In the mode testbench GP first changed 5.5 ns after the first EN rise (GN 0.8 ns), and off_mode0 fell
   to 41.9 dB. Each cascode gate is now held below vbot for the whole pull by a narrow diode to its
   stack's driving input, and reset to vbot by a PMOS on the other input before the other side lifts the
   node. A held gate leaves its cascode at threshold, and at fast_cold the pulled node leaked 50 mV below
   vbot with a strong hold diode, so both nodes carry an NMOS keeper to vbot. The reset on gb must stay
   light, because inb lags in by one inverter and a 2u reset held gb at vbot through the kick (the
   falling EN took 313 ps at slow_cold). A 1u regenerative PMOS on pb or a 0.5u keeper on pb slowed the
   tail of the pull on out, and a 0.8u pull-up on out slowed the other edge. The shifter testbench now
   gives 222 to 249 ps at slow_cold and 117 to 128 ps at fast_cold with the copies within 27 ps, GP
   first changes 1.72 ns after EN at slow_cold and off_mode0 is 71.3 dB (mode testbench).

Enable latches a carrier cycle late at slow corners
   With full-swing shifter outputs the mode testbench still settled in 7 cycles at slow_cold and
   slow_hot, because neither latch captured EN in the first open half. d rose through a 2u PMOS into
   about 25 fF, in the high latch a falling d passed a 2u NMOS weakened by the body effect, and hold
   reached the threshold of its inverter only as the gate closed. The input inverter is now 3u/4u and the
   input gate 3u/2u, so both latches pass EN in the first open half and settle_mode0 and settle_mode1
   are 6 cycles at both slow corners. A 4u PMOS in the input inverter loaded the shifter to 255 ps at
   slow_cold. An RC filter of about 3 kohm on the latch's carrier input was tried against the driver
   overshoot, but at slow_cold its tail held the input gate half open, and it was removed.

Both output devices on as EN falls
   At slow_cold and slow_hot both latches now take a falling EN in the same open half, but their outputs
   change only after the carrier has risen again, and the low one changes first. GN is then forced high
   while GP still conducts, and both_on_mode stays at 238 to 240 ps (153 ps at tt and 115 ps at fast_cold,
   against 133 and 100 ps before). The shifter and latch delays together exceed the open half at the slow
   corners, so the fix needs a faster latch or an earlier retiming edge. This is still open.

Both output devices on at the clear, at tt and fast_cold
   The model testbench's enable run and the mode testbench's waveforms show that at tt and fast_cold the
   overlap of both_on_mode (143 and 110 ps) does not come from a running carrier. It comes after EN falls
   with the carrier stopped high in MODE 1, when en_late clears the latches. The high latch clears
   first (258 ps after en_late at tt), but gate_nand turns GP off only through its 2 um enable PMOS,
   519 ps later, while the low latch clears at 394 ps and GN rises 219 ps after that, so MN1 comes on
   while MP4 still conducts. At the slow corners the high latch's input stage takes 115 ps, so at every
   EN fall with the carrier running the high side stays on for one more cycle while the low side has
   already turned MN1 on. The two cases need opposite fixes: a later low clear for the first, and a low
   latch that releases MN1 only after the high side has stopped for the second.

   Each of the clear delay's four inverters now drives a 2 um MIM, so the low latch clears 410 ps after
   the high latch at tt instead of 150 ps (276 ps at fast_cold, 589 to 630 ps at the slow corners),
   after gate_nand has turned GP off. both_on_mode fell to 0 ps at tt and 5 ps at fast_cold (mode
   testbench, `signoff sim` of 2026-12-20), with every other row of the mode and shifter testbenches
   unchanged. Three other versions were tried. Inverters with 0.4 um channels gave a similar delay but
   kicked their nodes 140 mV past the rails, so gate_stress_shifter rose to 1.398 V at fast_cold. 3 um
   MIMs delayed the low clear by 1.1 ns at the slow corners, so in MODE 1 with the carrier stopped GN
   was not yet high 4.5 ns after EN fell, when the mode testbench checks the off state. The same delay
   in front of the low latch's data input made the low side stop a cycle or two after the high side and
   met the row at every corner (48, 0, 0 and 5 ps), but while MN1 went on switching with MP4 off, OUT
   floated in each of its off halves and rang below VSS, and MN2 saw 1.711 V gate-source at fast_cold
   and 1.521 V at tt. That delay was removed, and the slow corners still miss the row.

Enable path stress with the wider latch input
   The held cascode gates took the shifters off the list of worst devices, and gate_stress_shifter is
   met at slow_cold (1.310 V) and slow_hot (1.267 V). The wider input gate and inverter of the enable
   latches put larger kicks on hold, so the figure rose to 1.348 V at tt (xlatch_high.xmp2) and 1.387 V at
   fast_cold (xlatch_high.xmn3). A 2u PMOS in the input gate gave 1.353 V at tt, so the NMOS sizes carry
   the kick. Loading hold more would cost the open half that the slow corners need, so this is still open.
