# Yerlin

Yerlin is a 2.4 GHz class-D power amplifier unit for the radio of a wireless microcontroller on IHP
SG13G2. It delivers over 10 dBm into 50 ohm from a 2.4 V supply (VDDH) with 1.2 V devices only: two
sg13_lv transistors are stacked on each side of the output, and their cascode gates sit at a mid rail
VMID of VDDH/2. The low-side gate is driven in the 0 to VMID domain and the high-side gate in the VMID
to VDDH domain, which receives the carrier through AC coupling. A 5-bit delay line in the low-side path
aligns the two gate edges, and a bang-bang phase detector with a binary search in SystemVerilog sets its
code in production. EN and MODE switch the output on at a carrier edge, and off with either every output
device off (MODE 0) or the low side on (MODE 1).

## Block diagram

```
                          low domain (0..VMID)                                   high domain (VMID..VDDH)
RFIN -> input_buffer -> delay_line[CODE] -> rx_low -> chain_low -> car_low -> core: gate_nor -> final_low -> GN -- MN1, MN2
                   |                                                                                            |  OUT
                   +--> delay_fixed ------> rx_high (AC coupled) -> chain_high -> car_high -> core: gate_nand -> final_high -> GP -- MP4, MP3
EN -> release_delay -> en_late (fall delayed 2 ns) -> mode term of gate_nor, clears
EN -> en_retime (clocked by car_low) -> level_shift_low / level_shift_high -> enable_latch (one per domain) -> gates
en_late -> level_shift_high -> high latch clear;  en_late -> level_shift_low -> clear_delay -> low latch clear
GN, GP -> tap (AC coupled, two identical) -> edge_inverter chains -> detector_ff pd_a (rising), pd_b (falling) -> trim_search -> CODE
```

Every block is a hand-written SPICE subcircuit in `circuits/`, one block a file, with the reason for
each size beside the device. The drawn core (`circuits/core.sp`) holds the two enable gates, the final
drivers and the output stage. `circuits/yerlin.sp` is the top level. The trim logic is
`rtl/trim_search.sv`, and in simulation it runs in Icarus Verilog inside ngspice through d_cosim.

## Results

The figures below come from `signoff sim` runs of 2026-12-20 on the schematic of the whole circuit (kit
devices with junction areas, the core without wire loads, trim logic in the loop), one nominal run a
corner. The mismatch figures come from the first clean-clone CI run of the same day (eight samples a
corner, fixed seeds), in which TRIM_RANGE was set in 3 of the 8 slow_cold samples. The drawn core's own
row is judged on its extracted netlist (section Drawn core). No figure comes from the model, which is
not built yet.

| Row (limit) | tt | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|
| function_typical, pout (at least 10 dBm) | 11.69 | 10.76 | 10.72 | 12.40 | met |
| efficiency (at least 22%) | 27.16 | 27.98 | 27.24 | 26.65 | met |
| efficiency_stretch (at least 30% at tt) | 27.16 | | | | stretch, missed |
| power (at most 90 mW at tt) | 54.3 | | | | met |
| code loaded by the search | 16 | 8 | 9 | 20 | reported |
| skew_before_trim (ps), at code 10000 | 4.8 | no value | 13.5 | 8.0 | reported |
| skew_after_trim (at most 5 ps), nominal | 2.8 | 23.1 | 14.0 | 1.7 | open |
| skew_after_trim, worst of 8 mismatch samples | 6.6 | 28.8 | 21.9 | 7.8 | open |
| trim_in_range (TRIM_RANGE 0), nominal | 0 | 1 | 0 | 0 | open |
| off_mode0 (at least 40 dB) | 90.8 | 80.4 | 86.5 | 84.7 | met |
| off_mode1 (at least 40 dB) | 114.3 | 127.3 | 124.2 | 108.1 | met |
| enable_mode0 (at most 6 cycles) | 6 | no value | 7 | 5 | open |
| enable_mode1 (at most 6 cycles) | 6 | 8 | 7 | 5 | open |
| off_states_right (wrong off states) | 0 | 0 | 0 | 0 | met |
| both_on_mode (at most 100 ps) | 107 | 176 | 187 | 0 | open |
| gate_stress_system (at most 1.32 V) | 1.396 | 1.392 | 1.311 | 1.432 | open |
| gate_stress_mode (at most 1.32 V) | 1.398 | 1.397 | 1.319 | 1.449 | open |
| gate_stress_startup (at most 1.32 V) | 1.399 | 1.395 | 1.321 | 1.440 | open |
| drain_stress_system (at most 1.32 V) | 2.00 | 1.97 | 1.91 | 2.07 | out of reach, three attempts recorded |
| drain_stress_mode (at most 1.32 V) | 1.98 | 1.97 | 1.91 | 2.09 | out of reach, three attempts recorded |
| startup (at most 50 ns) | 15.4 | 17.1 | 17.1 | 13.8 | met |
| model_agreement, logic and flow rows | | | | | not built |

The search, the power and the off states now work at all four corners. At slow_cold the paths are still
settling when the search starts, and the search ends at a code limit. The worst gate stress in every
testbench is the detector flip-flop's input pass gate, whose inverted clock overshoots VMID. The skew
after trim is held back by the gates and final drivers, which turn under 1 ps of carrier duty difference
into up to 36 ps between GN and GP. Every row that is not met and every part not built yet is listed, with its
reason, in `signoff/pending`.

## Getting started

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its d_cosim and Icarus
co-simulation library (`ivlng`), Icarus Verilog, Magic, KLayout's Python module, Python 3 and the
`signoff` command. `signoff` is the project's sign-off tool, and the project needs it. It judges every
figure against the locked limits in `signoff/yerlin.limits.toml` and `signoff/yerlin_core.limits.toml`.
Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures
that are all listed in `signoff/pending`.

```
pip install -r requirements.txt
make                # builds the logic, the core layout and its extraction, runs the system testbench at tt
make test           # what CI runs: build, measurement tests, signoff run on every configuration, open items
make sim BENCH=mode CORNER=slow_cold    # one testbench at one corner; add SAMPLES=8 for mismatch
make crossed        # block testbenches at the crossed corners, outside CI
make drain-attempts # the three drain-stress attempts on the core, outside CI
make flow           # the trim search through the stock flow, outside CI
```

## Testbenches

Every testbench drives RFIN, EN, MODE and CLK through inverters of kit devices with 20 to 30 ps edges and
feeds VDDH and VMID through 0.2 nH and 0.1 ohm each. OUT drives the kit's bond pad model (an empty
placeholder in this kit release, so 100 fF stands in for the pad), a 1 nH bond wire (Q 30), a 5.63 nH
series inductor (Q 15), 0.663 pF and 50 ohm. The stress figures give the largest gate-source or
gate-drain voltage of any device, the largest drain-source voltage while it conducts over 1 mA, and the
largest drain-source voltage otherwise, each with the device and the instant in the testbench log.

| Testbench | Deck | What it runs | CPU-minutes a run |
|---|---|---|---|
| system | `benches/system.sp` | EN at 0.5 ns, trim from reset at 6.5 ns, 12 settled cycles after TRIM_DONE, 68 ns | 8.1 to 11.7 |
| mode | `benches/mode.sp` | EN rises from each MODE, falls at the end of a high and a low half, in MODE 1, at six phases of a carrier cycle, and with the carrier stopped low and high in both MODE values, 91 ns | 8.6 to 11.2 |
| startup | `benches/startup.sp` | rails ramp together in 100 ns, carrier from 90%, EN 10 ns later, run to 35 ns after the rails reach 90% | 4.8 to 6.3 |
| path | `benches/path.sp` | both carrier paths into the drawn core, a code sweep, then code 10000 | 0.35 |
| detector | `benches/detector.sp` | two taps and both detector flip-flops, bisection of each decision offset | 0.18 |
| shifter | `benches/shifter.sp` | retiming flip-flop, level shifters, latches and clears through a power-up ramp and five EN edges | 0.9 |
| core | `benches/core.sp` | drawn core alone (extracted), 5 ns, gate inputs from kit inverters | 0.25 |

The CPU-minutes are user time of one ngspice thread, measured with 8 to 12 runs sharing the 8 cores, as
in a full run (`signoff sim` runs of 2026-12-20, schematic). A full `signoff run` of `signoff/yerlin.toml`
runs the system testbench 36 times (four corners and eight mismatch samples at each), the path and
detector testbenches 36 times each, and the others four times. That adds up to about 430
CPU-minutes, over the 200 CPU-minutes that CI is allowed; see `signoff/pending`. The clean-clone CI run
of 2026-12-20 took 3,093 s (52 minutes) of wall time on 8 cores and exited 0: `signoff/yerlin.toml`
ended SIGNOFF OPEN with every failure in `signoff/pending`, and `signoff/yerlin_core.toml` ended SIGNOFF
PASS.

The measurements (`measure/`) are Python: the fundamental power over whole carrier cycles on a uniform
grid, power from each rail, gate-edge skew, per-cycle settling, level-shifter delays and device stress.
`tests/` holds their tests. In the mode testbench each static off state is checked against the logic
table before its off-state figure is printed: in MODE 0 the output stack must carry under 100 uA with GN
low and GP high, and in MODE 1 OUT must stay within 50 mV of VSS with GN high and GP high.

## Drawn core

The output stage, its enable gates and the final drivers are drawn as one cell, `core`
(`layout/core.py`, schematic `circuits/core.sp`), which places the kit's PCells one at a time and draws
every wire. MN1 and MN2 share their middle diffusion finger by finger, and so do MP3 and MP4.
final_low sits beside the NMOS stack and final_high beside the PMOS stack, and GN and GP reach their
stacks through Metal2 stubs of equal length. The high-domain PMOS share an n-well at VDDH, apart from
the low-domain n-well at VMID. VSS and VDDH leave the stacks on TopMetal1 and OUT on TopMetal2 straps.

![Core layout](doc/img/core_layout.png)

```
make layout         # build/layout/core.gds
make layout-image   # doc/img/core_layout.png
signoff run signoff/yerlin_core.toml --only drc,lvs
signoff sim signoff/yerlin_core.toml core --corner tt
```

The core testbench (`benches/core.sp`) drives the core's gate inputs from kit inverters at 2.4 GHz with
EN high, into the bench load, and prints the output power over the last four of twelve carrier cycles.
Magic writes each of the 647 fingers as a device, so `layout/extract.py` extracts the core again and
merges parallel fingers into one device each, which the testbench simulates in about 15 CPU-seconds
instead of 91. The configuration `signoff/yerlin_core.toml` names that netlist.

| Output power (dBm) | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| extracted, fingers merged (signed off) | 11.68 | 10.92 | 10.64 | 12.40 |
| extracted, Magic's netlist | 11.69 | 10.89 | 10.73 | 12.40 |
| schematic | 11.73 | | | |

The row (at least 10 dBm at every corner) is met. DRC and LVS are clean, and the planted fault
`tests/faults/missing_gp_via.patch` (a missing Via1 row on the GP strap) fails LVS.

The core testbench also takes a series capacitor `cs`, a dead time `dead` and, with `stress=1` on the
schematic, the inner nodes and device currents that the drain-stress attempts need. `make
drain-attempts` runs the three attempts at tt and fast_cold (about 5 CPU-minutes) and prints their table,
which doc/failures.rst keeps.

## Deviations from the plan

- The fixed delay of the high path is the delay line held at code 00000, not 10000. The high side's gate
  and final driver lag the low side's by about 24 ps at tt (16 steps), so code 10000 then meets aligned
  edges at tt and fast_cold. At the slow corners the steps are longer and the low path ends up 15 to 35
  ps late at code 10000, still inside the trim range.
- pd_a also takes its inputs through edge inverters (two a side, three for pd_b), so both flip-flops see
  alike edges and each tap carries the same load.
- The level shifters are not purely static. Each pulled-down node is read by an NMOS into a ratioed node,
  and a small C-element lifts only the node pulled first, because at slow_cold a node pulled through the
  PMOS cascode stops about 0.55 V above VMID, too little to drive a cross-coupled PMOS. The ratioed nodes
  draw about 0.2 mA a shifter with EN high at tt.
- The low latch clears through a second low level shifter and `clear_delay`, so it clears after the high
  latch.
- The system testbench raises EN at 0.5 ns instead of starting with EN high in the operating point, and
  the system and mode testbenches hold the level shifters in their EN-low state for the operating point,
  which failed at tt without it.
- MODE acts only in the low domain, because with EN low the high side is off for both values. Only EN
  and its release-delayed copy cross into the high domain.
- The system rows are judged on the schematic of the whole circuit, the core included. The drawn core is
  judged on its extracted netlist in its own configuration (`signoff/yerlin_core.toml`), because the
  stress measurement needs the schematic's device names.

## Repository

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, the drawn core `core.sp`, and the top level `yerlin.sp` |
| `rtl/` | the trim search and its d_cosim wrapper |
| `benches/` | the testbench decks, the harness, and the crossed-corner configurations in `crossed/` |
| `measure/` | measurements that the decks' post scripts run, and the drain-stress attempts |
| `layout/` | the core layout script, its extraction and its picture |
| `flow/` | the stock-flow configuration of the trim search |
| `signoff/` | the locked limits, the sign-off configurations and the pending list |
| `tests/` | measurement tests, their cases, and the planted faults |
| `doc/` | the design review, the failure log and the datasheet |
