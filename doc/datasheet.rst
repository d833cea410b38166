Yerlin datasheet
================

Yerlin is a class-D power amplifier unit for the 2.4 GHz radio of a wireless microcontroller on IHP
SG13G2. It switches a series-tuned load between VSS and VDDH (2.4 V) with two stacked sg13_lv
transistors on each side, whose cascode gates sit at VMID (VDDH/2), so no device carries more than half
the supply in steady state. The low-side gate GN is driven in the 0 to VMID domain and the high-side
gate GP in the VMID to VDDH domain, which takes the carrier through AC coupling. A 5-bit delay line in
the low-side path aligns the edges of GN and GP. You trim it once in production with the on-chip phase
detectors and search logic, store the code, and restore it at every power-up.

.. code-block:: text

                          low domain (0..VMID)                                       high domain (VMID..VDDH)
   RFIN -> input_buffer -> delay_line[CODE] -> rx_low -> chain_low -> gate_nor -> final_low -> GN -- MN1, MN2
                      |                                                                             |  OUT
                      +--> delay_fixed -----> rx_high (AC coupled) -> chain_high -> gate_nand -> final_high -> GP -- MP4, MP3
   EN -> release_delay -> en_late -> gate_nor mode term, clears of the enable path
   EN -> en_retime (on the low carrier) -> level shifters -> enable latch of each domain -> gates
   GN, GP -> taps -> pd_a (rising edges), pd_b (falling edges) -> trim_search -> CODE

Figures in this datasheet name their source. "System" figures come from the whole circuit in ngspice,
with every block simulated from its schematic and the drawn core (gates, final drivers and output
stage) from its extracted layout, with the trim logic running in the loop. "Core" figures come from the
extracted core alone, and "model" figures from the real-number model (section Model). Unless a line
says otherwise, the run is the clean-clone CI run of 2026-12-21 named in the README.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - VDDH
     - supply
     -
     - 2.28 to 2.52 V
   * - VMID
     - supply
     -
     - VDDH/2, ramped with VDDH. It sources the low domain and takes back the high domain's current, so
       its regulator must both source and sink current (about 0.5 mW is returned net at tt, system testbench).
   * - VSS
     - ground
     -
     - substrate and return
   * - RFIN
     - input
     - low
     - carrier, 2.4 GHz square wave, 50% duty cycle
   * - EN
     - input
     - low
     - 1 turns the output on at a carrier edge
   * - MODE
     - input
     - low
     - acts with EN low: 0 turns every output device off, 1 turns the low side on
   * - CLK
     - input
     - low
     - trim logic clock, 600 MHz (the carrier divided by 4), no phase relation to RFIN needed
   * - RST_N
     - input
     - low
     - asynchronous reset of the trim logic, sets CODE to 10000
   * - TRIM_START
     - input
     - low
     - a rising edge starts a trim
   * - CODE_LOAD, CODE_IN[4:0]
     - input
     - low
     - CODE_LOAD high at a CLK edge loads CODE_IN into CODE and stops a running search
   * - CODE[4:0]
     - output
     - low
     - delay code in use
   * - TRIM_DONE
     - output
     - low
     - high once a search has loaded its result, until the next reset or search
   * - TRIM_RANGE
     - output
     - low
     - high when a search pass ended at 00000 or 11111
   * - OUT
     - output
     - 0 to VDDH
     - drain node, to the bond pad

Logic inputs swing from VSS to VMID. Outputs are driven in the same domain. EN needs a strong driver
(section Enable and mode timing).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VDDH
     - 2.28 to 2.52 V
   * - VMID
     - VDDH/2
   * - Temperature
     - -40 to 105 C
   * - Supply ramp
     - VDDH and VMID together, in 100 ns or more
   * - Carrier
     - 2.4 GHz, 50% duty cycle, starting once the rails are at 90%
   * - Supply source impedance (as simulated)
     - 0.2 nH and 0.1 ohm on each of VDDH and VMID
   * - EN driver
     - two inverters of kit sg13_lv devices on VMID, 6 um NMOS and 12 um PMOS at the output, as in
       the testbenches (section Enable and mode timing)

Load network
------------

Yerlin was designed for the series network below, with the kit's bond pad at OUT. The loaded Q is 2.
With ideal switches the network takes 12.7 dBm at 2.4 V and 12.2 dBm at 2.28 V.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
   * - Pad capacitance at OUT
     - 100 fF (the kit's bond pad model is an empty placeholder in this release)
   * - Bond wire
     - 1 nH, 0.50 ohm (Q 30)
   * - Series inductor Ls
     - 5.63 nH, 5.66 ohm (Q 15)
   * - Series capacitor Cs
     - 0.663 pF, resonant with the two inductors at 2.4 GHz
   * - Load
     - 50 ohm

Electrical characteristics
--------------------------

The corners are tt (2.40 V, 27 C), slow_cold (ss, 2.28 V, -40 C), slow_hot (ss, 2.28 V, 105 C) and
fast_cold (ff, 2.52 V, -40 C), with resistors and capacitors at their worst case at the slow corners
and their best case at the fast one. Each figure is from one nominal run at the corner, except where
the line names mismatch samples (eight, fixed seeds).

.. list-table::
   :header-rows: 1

   * - Parameter (source)
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Limit
   * - Output power into 50 ohm, dBm (system)
     - 11.62
     - 10.70
     - 10.40
     - 12.38
     - at least 10
   * - Output power of the core alone, dBm (core)
     - 11.65
     - 10.96
     - 10.72
     - 12.35
     - at least 10
   * - Output power at code 10000, dBm (model)
     - 11.60
     - 10.86
     - 10.52
     - 12.36
     - within 1 dB of the core
   * - Efficiency, % (system)
     - 24.3
     - 24.4
     - 22.8
     - 24.4
     - at least 22
   * - Power from VDDH and VMID, mW (system)
     - 59.7
     - 48.3
     - 48.0
     - 70.9
     - at most 90 at tt
   * - Code loaded by the trim (system)
     - 16
     - 12
     - 12
     - 18
     -
   * - Gate-edge skew at code 10000, ps (system)
     - 2.5
     - 10.2
     - 9.8
     - 6.1
     - reported
   * - Gate-edge skew after trim, ps (system)
     - 1.86
     - 1.64
     - 1.45
     - 3.08
     - at most 5
   * - Gate-edge skew after trim, worst of 8 mismatch samples, ps (system)
     - 4.09
     - 9.22
     - 6.35
     - 5.54
     - at most 5, not met
   * - Off-state attenuation, MODE 0, dB (system)
     - 83.3
     - 71.5
     - 71.9
     - 82.4
     - at least 40
   * - Off-state attenuation, MODE 1, dB (system)
     - 104.2
     - 105.8
     - 101.0
     - 106.1
     - at least 40
   * - Carrier cycles from EN to within 0.5 dB of final, MODE 0 / MODE 1, worst of four EN phases, EN
       driver of section Operating conditions (mode)
     - 5 / 5
     - 6 / 6
     - 6 / 6
     - 5 / 5
     - at most 6
   * - Start-up, rails at 90% to settled bias, ns (system)
     - 15.0
     - 16.3
     - 16.7
     - 13.8
     - at most 50
   * - Largest gate-source or gate-drain voltage, V (system)
     - 1.396
     - 1.306
     - 1.311
     - 1.397
     - at most 1.32, not met at tt and fast_cold
   * - Largest drain-source voltage above 1 mA, V (system)
     - 2.08
     - 1.92
     - 1.89
     - 2.05
     - at most 1.32, out of reach

Efficiency is the fundamental power in the load over the power drawn from VDDH and VMID, averaged over
the same whole carrier cycles. A rail that returns power on average counts as zero.

.. image:: img/output_tt.png
   :alt: GN, GP, OUT and the load voltage over two nanoseconds after trim at tt

.. image:: img/spectrum_tt.png
   :alt: harmonics of the load power after trim at tt

The two plots are from a `signoff sim` run of the system testbench at tt on 2026-12-21 (`make plots`),
with the blocks from their schematics and the core extracted. At the load the second harmonic sits
26 dB and the third 24 dB below the carrier (-14.3 and -12.8 dBm against 11.6 dBm), so your radio needs a
harmonic filter ahead of the antenna to meet its spectral mask.

Enable and mode timing
----------------------

EN is asynchronous to the carrier. The enable path retimes it on the low-side carrier, passes it to a
latch in each gate domain and opens both gates in the same carrier cycle, so the output starts and
stops on whole carrier cycles. When EN falls, a release-delayed copy of it (en_late, 2.4 ns at tt in the model testbench's enable run) keeps
MN1 on in MODE 0 until the load tank is empty, then turns every output device off. In MODE 1 MN1 stays
on and holds OUT at VSS. With the carrier stopped, high or low, en_late clears the enable path, so the
output turns off about 2 ns after EN falls.

.. list-table::
   :header-rows: 1

   * - EN
     - MODE
     - MP4
     - MN1
   * - 1
     - x
     - on while RFIN is high
     - on while RFIN is low
   * - 0
     - 0
     - off
     - off, after the release delay
   * - 0
     - 1
     - off
     - on

The diagram shows the order of events in MODE 0, not to scale. GN and GP run in phase once both
latches have passed EN: MN1 conducts while GN is high and MP4 while GP is low.

.. code-block:: text

   RFIN  __‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾   ...   __‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__
   EN    ____‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   ...   ‾‾‾‾__________________________
   GP    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾__‾‾__‾‾__‾‾__‾‾   ...   __‾‾__‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   GN    ______‾‾‾‾‾‾‾‾‾‾__‾‾__‾‾__‾‾__‾‾   ...   __‾‾__‾‾‾‾‾‾‾‾‾‾‾‾‾‾__________
                ^ en_late  ^ latches pass EN               ^ latches clear  ^ en_late falls

The first GP edge follows EN by about 1.1 ns at tt (retiming, level shifters and latches, mode
testbench). With EN from the driver of section Operating conditions, the output is within 0.5 dB of its
final amplitude at most six carrier cycles after EN rises, at any phase of EN against the carrier. EN
drives the retiming flip-flop's master transmission gate directly and must pull the master node past its
keeper, so a weaker driver is slower: with EN from a kit sg13g2_buf_1 at slow_cold the output takes well
over six carrier cycles to reach 0.5 dB of final (Design review, row 25). The retiming flip-flop takes
EN from the low carrier's next rising edge that follows it by at least its setup time, which is about
0.2 ns at slow_cold, so at the slow corners the first GP edge comes 1.3 to 1.7 ns after EN (scratch
copies of the mode testbench with one EN rise at nine phases, 2026-12-21). In MODE 0 the rising EN turns
MN1 on at once, because the release-delayed EN lifts the mode term before the retimed EN reaches the
latches, so OUT is held at VSS for about two carrier cycles before the output starts. After EN falls,
MN1 stays on until en_late falls and the tank is empty. In MODE 1 GN stays high throughout EN's low
time. Note that at the slow corners both output devices can conduct together for up to 238 ps when EN
falls with the carrier running (section Open items).

Power-up sequence
-----------------

1. Ramp VDDH and VMID together, in 100 ns or more, with EN low and RST_N low.
2. Start the carrier once the rails are at 90%. The receivers, taps and level shifters reach their bias
   within 18 ns at every corner (startup testbench).
3. Start CLK and release RST_N. CODE is 10000.
4. Restore the stored code: drive CODE_IN and pulse CODE_LOAD for one CLK cycle.
5. Raise EN from the driver of section Operating conditions. The output starts within six carrier
   cycles.

Trim procedure
--------------

The trim aligns the edges of GN and GP. Pass A compares rising edges on pd_a and pass B compares falling
edges on pd_b with the opposite decision sign, and the logic loads the rounded mean of the two pass
codes. The mean cancels the detector offset and the taps' trip-point offsets to first order, and leaves
half the GN and GP duty difference as skew. Run the trim once for each part at its operating supply.

1. Power up as in section Power-up sequence, without restoring a code, and raise EN.
2. Hold RST_N low for at least one CLK cycle, then release it. CODE is 10000.
3. Wait at least 6 ns after EN rises, so the taps and receivers reach their bias.
4. Raise TRIM_START. Keep CODE_LOAD low for the next two CLK cycles, because a load inside the start's
   synchroniser is overridden by the search. The logic runs two passes of five steps, four CLK cycles a
   step, and sets TRIM_DONE about 71 ns after TRIM_START at 600 MHz (system testbench).
5. Wait for TRIM_DONE, then read CODE and TRIM_RANGE. If TRIM_RANGE is set, a pass ended at either end
   of the code range, so the part's skew lay outside the trim range and the part fails the trim.
6. Store CODE in the system's non-volatile memory. At every later power-up, restore it with CODE_IN and
   a CODE_LOAD pulse of one CLK cycle instead of running the search.

A CODE_LOAD during a search stops it. CODE then holds CODE_IN, TRIM_DONE stays low and TRIM_RANGE shows
only the passes that had ended. A new TRIM_START after TRIM_DONE runs a new search from code 10000.

.. image:: img/trim_tt.png
   :alt: CODE stepping through both passes of the search and TRIM_DONE rising at tt

The plot is from the system testbench run of `make plots` at tt. Pass A ends at 15 and pass B at 16,
and the logic loads 16.

The trim logic is synthesised on the kit's sg13g2 cells and routed with the stock OpenROAD flow (section
Trim logic implementation).

Trim logic implementation
-------------------------

The search is synthesised on the kit's sg13g2 standard cells and placed and routed by the stock
OpenROAD flow (``python3 -m measure.flow``, configuration in ``flow/``). The routed block is timed at the
slow and the fast corner, one at a time, with 5% derates early and late on cells and nets, propagated
clocks, the routed parasitics and a 50 ps clock uncertainty. Its ports are budgeted at a fifth of the
period on either side.

.. list-table::
   :header-rows: 1

   * - Figure (flow testbench of the CI run)
     - Value
     - Limit
   * - Violations after detailed routing, antennas included
     - 0
     - 0
   * - Setup slack at 600 MHz, slow / fast corner
     - 0.051 / 0.905 ns
     - at least 0
   * - Hold slack, slow / fast corner
     - 0.185 / 0.062 ns
     - at least 0

At 800 MHz the same flow misses the slow corner by 0.25 ns, so run CLK at 600 MHz (the carrier divided
by 4). Each step of the search takes four CLK cycles, and the first synchroniser stage samples the
detectors two CLK cycles after the edge that changed CODE. A new code takes up to 2.2 ns to settle at
the detectors at the slow corners: the flip-flop's clock-to-output, up to a carrier period of wait for
the next edge into the delay line, and the path through the line, the gates, the taps and the
detector. The system testbench gives CODE the clock-to-output of a slow-library flip-flop (0.39 ns) and
raises CLK 0.56 of a carrier period after RFIN. In its nominal runs every decision reads its settled
detector level, and the least margin between a detector's last edge and its sample is 0.72 ns at
slow_hot and 0.75 ns at slow_cold, more than a carrier period and a flip-flop's setup time, so the
nominal part holds at any phase of CLK. Where a trial code puts the skew on a detector's threshold, the
detector toggles from one carrier cycle to the next, and either decision leaves the search within one
code of the edge. Near such a threshold a detector can also keep changing for up to 2.8 ns after the
code changes while the paths settle: in the mismatch samples no decision is read before its detector
settles, but the least margin falls to 0.08 ns (slow_hot, sample 8).

The logic is checked in Icarus by a reset test, which drives unknown inputs before reset and unknown
detector samples between decisions and counts unknown outputs, and by a self-checking testbench around
the model (``benches/logic/``). That testbench runs searches from skews beyond both ends of the trim
range at 600 and 800 MHz, with duty differences and detector offsets of both signs, a code load at every
CLK edge of a search, a reset at every step and a held TRIM_START, and checks every trial code, both
pass codes, the final code, TRIM_DONE and TRIM_RANGE. In a run of the logic testbench on 2026-12-21 it
reports no failure among its 3,178 checks, and the reset test finds no unknown output.

Drawn core
----------

The core cell holds the output stage, its two enable gates and the final drivers. MN1 and MN2 share
their middle diffusion finger by finger, and so do MP3 and MP4. final_low sits beside the NMOS stack and
final_high beside the PMOS stack, and GN and GP reach their stacks through Metal2 stubs of equal length.
The high-domain PMOS share an n-well at VDDH, apart from the low-domain n-well at VMID. The core
measures 7,368 um2, and DRC and LVS are clean (`signoff run signoff/yerlin_core.toml`).

.. image:: img/core_layout.png
   :alt: layout of the drawn core

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Function
   * - car_low, en_low, en_late, mode
     - Metal1
     - low-domain carrier, enable, release-delayed enable and MODE into gate_nor
   * - car_high, en_high
     - Metal1
     - high-domain carrier and enable into gate_nand
   * - gn, gp
     - Metal2
     - gate drives, for the taps
   * - out
     - TopMetal2
     - drain node, to the bond pad
   * - vddh, vss
     - TopMetal1
     - supply and ground of the stacks and drivers
   * - vmid
     - Metal3
     - cascode gates and the boundary of the two driver domains

Model
-----

The real-number model (``model/yerlin_model.sv``) describes the unit by its equations and runs in Icarus
Verilog with the trim logic itself in the loop. Each RFIN edge reaches the gates after its path's
delay, and the delay line moves the GN edges by its code-to-delay table for both edges. The gates ramp
over their measured edge times, and each output stack then passes ``s * i_full * tanh(v / (ron * i_full))``,
where s is its gate's overdrive from 0 to 1, into OUT's capacitance and the series load, solved on a
0.5 ps step. The detectors decide on the gate edge times with their measured offsets. The enable path
retimes EN on the low carrier, delays it by the level shifters and passes it through a latch in each
domain, with each latch's own delays from its opening edge and from its input, its clear, and each
gate's turn-off through its enable input.

The model takes every figure from short block runs at the same corner, which its testbench makes
itself (``model/characterise.py``): the stacks' on-resistance and full-voltage current and OUT's
capacitance from the drawn core, the path delays and gate edges at code 10000, the delay line at all
32 codes, the detector offsets, the enable path's delays and the power of the paths and of the core.
It then runs the drawn core's testbench as its transistor reference. The table is from the CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - Stack on-resistance, NMOS / PMOS side, ohm
     - 3.39 / 6.93
     - 3.56 / 8.01
     - 4.49 / 9.30
     - 2.85 / 4.85
   * - Stack current with VDDH across it, NMOS / PMOS side, mA
     - 101 / 64
     - 74 / 46
     - 68 / 43
     - 140 / 99
   * - OUT capacitance, 0 to VDDH, pF
     - 1.36
     - 1.30
     - 1.34
     - 1.39
   * - Delay-line range, rising / falling edges, ps
     - 51.5 / 50.0
     - 65.4 / 49.7
     - 65.9 / 48.3
     - 36.1 / 36.3
   * - Output power at code 10000, model, dBm
     - 11.60
     - 10.86
     - 10.52
     - 12.36
   * - Output power, drawn core, extracted, dBm
     - 11.65
     - 10.96
     - 10.72
     - 12.35
   * - Difference, dB (at most 1)
     - 0.05
     - 0.09
     - 0.20
     - 0.01

To run the model yourself, compile it with the trim logic and its testbench, and give it a parameter
file from a model testbench run (``model.params`` in the run's folder)::

   iverilog -g2012 -o model.vvp rtl/trim_search.sv model/yerlin_model.sv model/measure.sv model/model_bench.sv
   vvp -N model.vvp +params=model.params +code=16      # fixed code
   vvp -N model.vvp +params=model.params +trim         # trim from reset, then measure

It prints the output power, efficiency, power, skew and code as the system testbench does. The model
leaves out supply ripple, device stress, mismatch and the junction leakage of the off state, so use
the transistor figures for those.

.. include:: model_records.rst

.. image:: img/model_supply.png
   :alt: output power and efficiency of the model over VDDH at tt

.. image:: img/model_skew_code.png
   :alt: skew between GN and GP over every code, model at tt

Open items
----------

The rows below are not met. Each stands in ``signoff/pending`` with its reason, and doc/failures.rst
records the attempts on each.

.. list-table::
   :header-rows: 1

   * - Item
     - Best figure
     - Limit
   * - Skew after trim with mismatch (system, 8 samples)
     - 4.1 to 9.2 ps worst sample, 3 of 32 samples over 5 ps
     - at most 5 ps
   * - Both output devices on when EN falls (mode testbench)
     - 238 ps at slow_cold, 228 ps at slow_hot (0 and 5 ps at tt and fast_cold)
     - at most 100 ps
   * - Gate-source or gate-drain voltage (system, mode, startup)
     - 1.28 to 1.43 V
     - at most 1.32 V
   * - Gate-source or gate-drain voltage in the enable path (shifter testbench)
     - 1.26 to 1.39 V
     - at most 1.32 V
   * - Drain-source voltage above 1 mA on MN2 and MP3 (system, mode, startup)
     - 1.86 to 2.08 V, out of reach with the skew row kept
     - at most 1.32 V
   * - GN and GP duty difference at code 10000 (path testbench)
     - 1.17 ps at tt, 1.36 ps at slow_hot
     - at most 1 ps
   * - Spread of the duty difference (path testbench, 8 samples at tt)
     - 3.2 ps sigma
     - at most 0.5 ps
   * - Spread of the detector offset difference (detector testbench, 8 samples at tt)
     - 12.6 ps at 3 sigma
     - at most 1 ps
   * - Delay-line step asymmetry with fast devices and slow passives (crossed corner, `make crossed`)
     - 14.3%
     - at most 10%
   * - Delay-line falling-edge steps above code 26 at the slow corners (model testbench block runs)
     - 0.2 ps and less, one of -0.06 ps
     - equal steps on both edges
   * - OUT capacitance (model testbench block runs)
     - 1.30 to 1.39 pF
     - 0.8 pF in the plan
   * - GN rise time at tt (path run)
     - 31.0 ps
     - 20 to 30 ps in the plan
   * - Enable latches passing EN at the end of their window at slow_cold (scratch mode testbench runs)
     - hold nodes near mid-rail for a carrier period
     - a firm pass within the window
   * - Time of the CI run on this project's 2.0 GHz host
     - 2,187 s on 8 cores, about 238 CPU-minutes
     - 30 minutes on 8 cores, 120 minutes on 2, 200 CPU-minutes

Two of these matter most to you as an integrator. With mismatch the trim leaves up to 9.2 ps of skew on
some parts, against 5 ps. The gate and drain stress rows are not met, so the lifetime of the devices
over the stated supply range has not been shown.
