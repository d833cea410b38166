Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each finding below was
worked as a concrete failing case. The first nine came from the first review of the plan, the next
three from a second one, and the rest from the reviews of later work. The last column names the testbench run or row of ``signoff/yerlin.toml`` that
covers the case. Where a case still fails, ``signoff/pending`` lists it with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 4 32 14 30 20

   * - No.
     - Failing case
     - Severity
     - Fix, or why there is none
     - Covered by
   * - 1
     - With aligned gate edges the cascodes conduct while their drain sits near the far rail. MN2 passes
       1 mA with Vds near 1.76 V at fast_cold, and MP3 does the same on rising edges.
     - Blocks the drain-stress rows
     - None keeps both rows, because removing it needs about 40 ps of dead time, which the skew row
       forbids. Three attempts are recorded in the failure log (aligned hard switching, Cs detuned
       inductive, a designed dead time).
     - drain_stress_system, drain_stress_mode, drain_stress_startup, which print the worst device and
       instant
   * - 2
     - EN falls in MODE 0 with the tank charged. OUT floats to about 2.9 V after a high half or rings to
       -0.5 V after a low half, so the cascodes see about 1.7 V gate-drain.
     - Blocks gate_stress_mode
     - release_delay holds MN1 on for about 2 ns after EN falls, so the tank is empty when OUT floats.
     - mode testbench, EN falling at the end of a high and of a low half cycle; gate_stress_mode
   * - 3
     - EN reaches the two domains up to 1 ns apart, so one side switches alone. OUT floats every other
       half cycle, or both stacks conduct for two half cycles.
     - Blocks gate_stress_mode
     - A matched level shifter feeds each domain, and each gate takes EN through a latch open while its
       own carrier is low.
     - mode testbench prints en_to_gn_ns and en_to_gp_ns; gate_stress_mode, enable_mode0,
       enable_mode1
   * - 4
     - A bang-bang flip-flop decides at its setup time (56 to 188 ps), not at zero skew, so the search
       ends at 00000 with 24 ps of skew left.
     - Blocks skew_after_trim
     - Two identical flip-flops are cross-connected, the search runs once on each with opposite signs
       and loads the rounded mean code.
     - skew_after_trim; the detector testbench prints each flip-flop's decision offset
   * - 5
     - The skew budget does not close. A bang-bang search ends up to one LSB away, the LSB grows at slow
       corners and the range shrinks to about +-14 ps at fast_cold.
     - Blocks skew_after_trim
     - The budget is one LSB, the duty difference 1 ps and the taps 0.5 ps. The paths match within 8 ps
       at code 10000, and TRIM_RANGE flags a search that ends at either end.
     - skew_after_trim, skew_before_trim, the project's row trim_in_range
   * - 6
     - An AC-coupled input that starts from rest takes nearly the whole swing of its first edge, so its
       devices see up to 2.1 V.
     - Blocks every gate-stress row
     - Every coupling is a divider of at most one half, taps settle in about 1 ns and the search starts
       after six of their time constants. The rails ramp together in 100 ns or more.
     - gate_stress_system, gate_stress_mode, gate_stress_startup, startup
   * - 7
     - An odd number of final stages leaves GN and GP both at VMID with EN low in MODE 0, so both
       stacks conduct 100 mA while no carrier reaches OUT and the off-state rows still pass.
     - Breaks MODE with no row failing
     - Even final stages, gate_nand as NAND(RFIN, EN), and a mode testbench that checks each static
       off state before it prints the off-state figure.
     - off_mode0, off_mode1, wrong_off_states; the planted fault of an odd final chain
   * - 8
     - The power budget left out the cascodes' channel charge and the high-domain drive, which is paid
       at VDDH. About 28 mW were missing.
     - Removes the efficiency margin
     - Both are counted, and width goes to the NMOS side, whose drive is cheaper.
     - efficiency, power, efficiency_stretch
   * - 9
     - Two passes of the search at a 400 MHz clock lengthen the system run by 40 ns, which breaks the
       CI time.
     - Degrades CI time
     - CLK is 600 MHz, and the start-up ramp runs without a carrier until the rails reach 90%.
     - CI wall time, recorded in the README
   * - 10
     - A detector offset of 20 ps exceeds the +-14 ps trim range at fast_cold. Both passes saturate,
       the mean lands mid-code and about 7 ps of skew remain, while TRIM_RANGE goes unchecked.
     - Blocks skew_after_trim
     - Each detector flip-flop delays its own clock by about its setup time, so its decision offset is
       a few ps. The system testbench prints trim_range and the project's row trim_in_range requires 0.
     - detector testbench (pd_a_offset_ps, pd_b_offset_ps); trim_in_range
   * - 11
     - EN is asynchronous to the carrier, so the two shifted copies can reach their latches on either
       side of a closing edge. One side turns on a cycle before the other, which shorts VDDH to VSS
       for a half cycle or floats OUT.
     - Blocks gate_stress_mode
     - EN is retimed once on the rising edge of car_low ahead of both level shifters, so both copies
       arrive at a known phase. The mode testbench sweeps the EN fall over six phases of a carrier
       cycle.
     - mode testbench; the project's row both_on_mode (longest time with MN1 and MP4 both over
       10 mA); gate_stress_mode
   * - 12
     - With the carrier stopped, the latches stay closed, so EN low can't turn the output off and a
       receiver resting high keeps MP4 on against MN1.
     - Breaks the off state
     - The release-delayed EN clears the retiming flip-flop and the low latch directly and the high
       latch through a third level shifter, so the output turns off about 2 ns after EN falls with or
       without a carrier.
     - mode testbench, EN falling with the carrier stopped in each MODE; wrong_off_states
   * - 13
     - A small replica biased each receiver, so its trip-point mismatch of 15 to 20 mV against an input
       slope near 7 mV/ps became up to 21.5 ps of duty difference between GN and GP (tt, mismatch
       sample 2), and 19.5 ps of falling skew after trim.
     - Blocks skew_after_trim
     - Each receiver is biased at its own trip point through its own feedback resistor, and its input
       slope is at least 10 mV/ps.
     - path testbench (duty difference at every corner, its spread over mismatch samples, input slope);
       skew_after_trim
   * - 14
     - The paths drifted while the search ran. At code 10000 the rising skew ended 3.5 to 5.3 ps later
       and the falling skew 2.2 to 4.5 ps earlier than just before the search.
     - Blocks skew_after_trim
     - The skew at a fixed code settles within 0.5 ps before the search starts.
     - path testbench (drift at a fixed code); the system testbench prints the skew at code 10000
       just before the search
   * - 15
     - The high level shifter coupled low-domain edges onto its latch nodes through MIM kick
       capacitors. A kick or the supply ramp stranded a latch node below VMID (2.0 V gate-source at
       power-up), and at slow_hot the high side enabled 6.5 ns after EN.
     - Blocks the gate-stress, enable and off-state rows at the slow corners
     - No capacitor joins the two domains. The regenerative PMOS take the restored outputs, and the
       pull-downs are about five times stronger.
     - shifter testbench (delay, DC state and power-up stress at every corner); the enable rows
   * - 16
     - A static shifter whose regenerative PMOS see only VMID plus one threshold cannot hold a timing
       window over corners, so one side enables cycles before the other.
     - Blocks the enable and off-state rows
     - Retime clock-to-Q plus shifter delay between 50 and 250 ps at every corner, the two copies
       within 50 ps.
     - shifter testbench; both_on_mode; enable_mode0, enable_mode1
   * - 17
     - With the carrier stopped high in MODE 1, the low latch was cleared before the high one, so MN1
       turned on while MP4 was still on, about 230 mA for the whole shifter delay.
     - Crowbar current at every corner
     - The low latch's clear follows the high latch's. The mode testbench stops the carrier high and
       low in both MODE values.
     - mode testbench; both_on_mode; off_states_right
   * - 18
     - rx_low drove the loaded first stage of the delay line from a 0.46 V swing at slow_cold, so the
       low carrier path stopped (-10.5 dBm). rx_high drove a quarter of that load.
     - Blocks pout, efficiency, startup and skew at slow_cold
     - Both paths run in the same order: RFIN, an input buffer, the delay line, the receiver, the
       chain. The delay lines drive the coupling capacitors with steep edges.
     - system testbench at slow_cold; path testbench
   * - 19
     - The delay line stepped rising and falling edges differently, 6.5 ps against 11.4 ps from code 16
       to 20, so the mean of the two passes landed off centre.
     - Blocks skew_after_trim
     - Each step delays both edges alike, within 10% of the step, into the real chain load.
     - path testbench (step asymmetry and monotonicity at every corner)
   * - 20
     - The skew budget summed to 7.7 ps even with each block within its own share.
     - Blocks skew_after_trim
     - Duty difference at most 1 ps nominal and 0.5 ps sigma, flip-flop offset mismatch at most 1 ps
       (3 sigma), quantisation at most 0.75 LSB, which sums to 3.4 ps at tt and 3.9 ps at slow corners.
     - detector testbench with mismatch samples; path testbench; skew_after_trim
   * - 21
     - Lightly loaded nodes next to fast edges were kicked past their rails: the retiming flip-flop's
       keeper saw 1.364 V at tt, and GN and GP overshot their rails by 50 to 100 mV.
     - Blocks gate_stress_system
     - Every node stays within about 30 mV of its own rails.
     - gate_stress_system, gate_stress_mode, gate_stress_startup; the core testbench prints each gate
       node's excursion
   * - 22
     - One system run took about 11 CPU-minutes under the load of a full run, and a 2-core machine could
       not finish CI in time.
     - CI cannot land on a small machine
     - Shorter runs (the search starts once the paths settle), fewer devices (each delay-line bit one
       instance, a fixed delay without code buffers, level shifters of 11 to 13 MOS), trap integration
       and ngspice's default truncation tolerance. CLK stays at the carrier divided by 4, because the
       stock flow misses the carrier divided by 3 by 0.25 ns (flow testbench script at 1.25 ns, 2026-12-20).
     - CPU-minutes of each testbench, recorded in the README
   * - 23
     - At the slow corners a new code settles at the detectors up to 2.2 ns after its CLK edge, past the
       one cycle before the first synchroniser sample, so the search loaded 14 for 12.
     - Blocks skew_after_trim
     - Each search step takes four CLK cycles, so the sample falls two cycles after the code change.
     - system testbench with a slow-library CODE delay; trim_late_decisions, trim_decision_margin
   * - 24
     - At the slow corners the retiming flip-flop stayed cleared until en_late rose, so EN needed 0.37 ns
       of setup, and an EN just too late for a retiming edge settled in the seventh carrier cycle.
     - Blocks enable_mode0 and enable_mode1
     - The flip-flop's clear is the NOR of en_late and the filtered EN, so a rising EN lifts it at once.
     - mode testbench, four EN phases from each MODE; enable_mode0, enable_mode1
   * - 25
     - EN from a kit sg13g2_buf_1 at slow_cold sags while the retiming master is open; the output
       settles well past six cycles.
     - Datasheet figure
     - The datasheet names the testbenches' EN driver for the six-cycle figure.
     - None; testbenches use that driver
