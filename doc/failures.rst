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

Enable logic, taps and detectors
--------------------------------

Release delay with one RC path
   One RC path gave a rise of 205 ps and a fall of 2.78 ns, because the capacitor had to be emptied before
   the output could rise. The output is now the OR of EN and an RC-held copy.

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

Drain-source stress of the cascodes
-----------------------------------

The drain-stress rows ask for at most 1.32 V drain-source on every device while it conducts over 1 mA.
With the gate edges aligned, as the skew row requires, MN2 starts to conduct while OUT still sits near
VDDH, and MP3 does the same on rising edges. Three attempts are planned before the rows are declared out of
reach. Only the first has been run.

Attempt 1, aligned hard switching
   The system testbench at tt (schematic, code set by the search, skew after trim 2.3 ps) gives 1.99 V on
   MP3 at 4.87 ns, in the first cycles after EN rises, and 1.90 V on MP3 at 27.8 ns in steady switching.
   The output block testbench gives 1.79 V on MN2 and 1.84 V on MP3 at tt and 1.98 V on both at fast_cold.
   The cause is as predicted: each cascode takes the whole step of its middle node while its channel
   already carries the load current. The row stays unmet.

Attempt 2, Cs detuned inductive
   Not run yet. The plan is to lower Cs until OUT moves on the load current before the opposite side turns
   on, with the fastest gate edges that the skew row allows.

Attempt 3, a designed dead time
   Not run yet. About 40 ps of dead time should remove the stress and break the 5 ps skew row, which the
   run must show.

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

Operating point failure with KLU
   With the KLU solver the system testbench's operating point failed at slow_cold (singular matrix, then
   'timestep too small' in the transient operating point). The sparse solver finds it, so the decks do not
   set KLU, at about 20% more CPU time.

Slow system run
   The system testbench took 8.5 CPU-minutes at tt with a 1 ps print step (which ngspice also takes as the
   largest time step) and reltol of 1e-4. A 5 ps print step and the default reltol bring it to about 4 to 5
   CPU-minutes.
