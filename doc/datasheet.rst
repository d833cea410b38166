Yerlin datasheet
================

Yerlin is a class-D power amplifier unit for 2.4 GHz on IHP SG13G2. It switches a series-tuned load
between VSS and VDDH with two stacked sg13_lv transistors on each side, whose cascode gates sit at VMID,
and it aligns the edges of its two gate drives with a trimmed delay line.

Figures in this datasheet come from simulations of the whole circuit at the corner named, in the full
sign-off run of 2026-12-20 that the results table of the README names. Every block is simulated from its
schematic except the drawn core (gates, final drivers and output stage), which is simulated from its
extracted layout. No figure comes from a model yet.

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
     - VDDH/2, ramped with VDDH; it sources the low domain and takes back the high domain's current
       (about 0.4 mW net drawn at tt), so its regulator must both source and sink current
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
     - with EN low: 0 turns every output device off, 1 turns the low side on
   * - CLK
     - input
     - low
     - trim logic clock, 600 MHz, no phase relation to RFIN needed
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
     - CODE_LOAD high loads CODE_IN into CODE
   * - CODE[4:0]
     - output
     - low
     - delay code in use
   * - TRIM_DONE
     - output
     - low
     - set when a trim has finished
   * - TRIM_RANGE
     - output
     - low
     - set when a search pass ended at 00000 or 11111
   * - OUT
     - output
     - 0 to VDDH
     - drain node, to the bond pad

Logic inputs swing from VSS to VMID. OUT drives the bond pad, a 1 nH bond wire, a series inductor of
5.63 nH, 0.663 pF and the 50 ohm antenna port, which gives a loaded Q of 2 at 2.4 GHz.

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
     - 2.4 GHz, starts when the rails have reached 90%

Operation
---------

With EN high, MP4 conducts while RFIN is high and MN1 while RFIN is low. EN is retimed on the carrier and
reaches both gate domains in the same carrier cycle, so the output starts and stops on whole carrier
cycles. When EN falls in MODE 0, MN1 stays on for about 2 ns so the load tank empties before OUT is left
floating. In MODE 1 MN1 stays on. The output turns off about 2 ns after EN falls even when the carrier
has stopped.

.. list-table::
   :header-rows: 1

   * - EN
     - MODE
     - MP4
     - MN1
   * - 1
     - x
     - RFIN high
     - RFIN low
   * - 0
     - 0
     - off
     - off, after the release delay
   * - 0
     - 1
     - off
     - on

Trim procedure
--------------

The trim aligns the edges of the two gate drives, GN and GP, in production: pass A on rising edges and
pass B on falling edges. Run it once for each
part at its operating supply, and store the code.

1. Power up VDDH and VMID, start the carrier and CLK, and raise EN.
2. Hold RST_N low for at least one CLK cycle, then release it. CODE is 10000.
3. Wait at least 6 ns after EN rises, so the edge taps and the receivers reach their bias. The search
   decides its first bit about 8 ns after TRIM_START.
4. Raise TRIM_START. The logic runs two passes of five steps, three CLK cycles a step: the first pass
   on detector pd_a (rising edges), the second on pd_b (falling edges) with the opposite decision sign. It then loads the rounded mean of
   the two codes and sets TRIM_DONE, about 55 ns after TRIM_START at 600 MHz.
5. Read CODE. If TRIM_RANGE is set, a pass ended at either end of the code range, so the part's skew lay
   outside the trim range and the part fails the trim.
6. Store CODE in the system's non-volatile memory. At each later power-up, restore it with CODE_IN and a
   CODE_LOAD pulse of one CLK cycle instead of running the search.

Characteristics
---------------

The table gives the figures of the third full sign-off run of 2026-12-20 at tt (2.40 V, 27 C), nominal
devices, with the drawn core extracted (system, mode and startup testbenches). The README lists every
corner, the mismatch figures and the rows that are still open.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value at tt
     - Limit
   * - Output power at 2.4 GHz into 50 ohm
     - 11.62 dBm
     - at least 10 dBm
   * - Efficiency, fundamental output over power from VDDH and VMID
     - 24.3%
     - at least 22%
   * - Power from VDDH
     - 59.7 mW
     - at most 90 mW in total
   * - Power returned into VMID, net
     - 0.49 mW
     -
   * - Gate-edge skew at code 10000
     - 2.6 ps
     - reported
   * - Gate-edge skew after trim (code 16, passes 15 and 16)
     - 1.91 ps
     - at most 5 ps
   * - Off-state attenuation, MODE 0 / MODE 1
     - 83.4 / 104.2 dB
     - at least 40 dB
   * - Cycles from EN to within 0.5 dB of final, from MODE 0 / MODE 1
     - 5 / 5
     - at most 6
   * - Delay from EN to the first change of GN / GP, from MODE 0
     - 0.58 / 1.11 ns
     -
   * - Start-up, rails at 90% to settled bias and full gate swing
     - 15.0 ns
     - at most 50 ns
   * - Trim duration, TRIM_START to TRIM_DONE
     - 54.0 ns
     -
   * - Largest gate-source or gate-drain voltage, system testbench
     - 1.427 V
     - at most 1.32 V, not met
   * - Largest drain-source voltage above 1 mA (MP3 and MN2)
     - 2.12 V
     - at most 1.32 V, not met

Note that the rows the datasheet marks "not met", and the slow corners, are open items and are listed in ``signoff/pending``. The carrier at the first EN edge of MODE 0 turns MN1 on at
once, because the release-delayed EN lifts the mode term before the retimed EN arrives, so OUT is pulled
to VSS for about two carrier cycles before the output starts.
