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

Slow system run
   The system testbench took 8.5 CPU-minutes at tt with a 1 ps print step (which ngspice also takes as the
   largest time step) and reltol of 1e-4. A 5 ps print step, the default reltol and the KLU solver bring it
   to 4.7 CPU-minutes with 27,900 time points.
