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
EN -> en_retime (clocked by car_low, cleared while en_late and the filtered EN are low) -> level_shift_low / level_shift_high -> enable_latch (one per domain) -> gates
en_late -> level_shift_high -> high latch clear;  en_late -> level_shift_low -> clear_delay -> low latch clear
GN, GP -> tap (AC coupled, two identical) -> edge_inverter chains -> detector_ff pd_a (rising), pd_b (falling) -> trim_search -> CODE
```

Every block is a hand-written SPICE subcircuit in `circuits/`, one block a file, with the reason for
each size beside the device. The drawn core (`circuits/core.sp`) holds the two enable gates, the final
drivers and the output stage. `circuits/yerlin.sp` is the top level. The trim logic is
`rtl/trim_search.sv`, and in simulation it runs in Icarus Verilog inside ngspice through d_cosim. A
real-number model of the whole unit (`model/yerlin_model.sv`) runs in Icarus with the same logic in the
loop. The datasheet for integrators is `doc/datasheet.rst`.

## Results

The figures below come from the clean-clone CI run of 2026-12-21 (`.ci/run` on a fresh clone of commit
d8ebac4, HOME empty), in which `signoff run signoff/yerlin.toml` ended SIGNOFF OPEN with every failure
in `signoff/pending`. Every block is simulated from its schematic (kit devices with junction areas)
except the drawn core, which is simulated from its extracted layout, and the trim logic runs in the
loop. Each corner has one nominal run, and the sampled rows add eight mismatch samples with fixed
seeds. The model rows compare the real-number model with the drawn core's testbench at each corner,
and the logic and flow rows run once.

| Row (limit) | tt | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|
| function_typical, pout (at least 10 dBm) | 11.62 | 10.70 | 10.40 | 12.38 | met |
| efficiency (at least 22%) | 24.32 | 24.35 | 22.81 | 24.36 | met |
| efficiency_stretch (at least 30% at tt) | 24.32 | | | | stretch, missed |
| power (at most 90 mW at tt) | 59.7 | | | | met |
| code loaded by the search (pass A, pass B) | 16 (15, 16) | 12 (11, 12) | 12 (11, 12) | 18 (18, 18) | reported |
| skew_before_trim (ps), at code 10000 | 2.5 | 10.2 | 9.8 | 6.1 | reported |
| skew_after_trim (at most 5 ps), nominal | 1.86 | 1.64 | 1.45 | 3.08 | met |
| skew_after_trim, worst of 8 mismatch samples | 4.09 | 9.22 | 6.35 | 5.54 | open (3 of 32 samples over 5 ps) |
| trim_in_range (TRIM_RANGE 0) | 0 | 0 | 0 | 0 | met |
| trim_late_decisions (none) | 0 | 0 | 0 | 0 | met |
| trim_decision_margin (at least 0.62 ns) | 1.91 | 0.75 | 0.72 | 2.06 | met |
| off_mode0 (at least 40 dB) | 83.3 | 71.5 | 71.9 | 82.4 | met |
| off_mode1 (at least 40 dB) | 104.2 | 105.8 | 101.0 | 106.1 | met |
| enable_mode0 (at most 6 cycles), worst of four EN phases | 5 | 6 | 6 | 5 | met |
| enable_mode1 (at most 6 cycles), worst of four EN phases | 5 | 6 | 6 | 5 | met |
| off_states_right (wrong off states) | 0 | 0 | 0 | 0 | met |
| both_on_mode (at most 100 ps) | 0 | 238 | 228 | 5 | open at the slow corners |
| gate_stress_system (at most 1.32 V) | 1.396 | 1.306 | 1.311 | 1.397 | open |
| gate_stress_mode (at most 1.32 V) | 1.367 | 1.331 | 1.302 | 1.431 | open |
| gate_stress_startup (at most 1.32 V) | 1.343 | 1.302 | 1.284 | 1.397 | open |
| drain_stress_system (at most 1.32 V) | 2.08 | 1.92 | 1.89 | 2.05 | out of reach, three attempts recorded |
| drain_stress_mode (at most 1.32 V) | 1.99 | 1.94 | 1.89 | 2.07 | out of reach, three attempts recorded |
| startup (at most 50 ns) | 15.0 | 16.3 | 16.7 | 13.8 | met |
| path_duty_difference (at most 1 ps) | 1.17 | 0.56 | 1.36 | 0.42 | open at tt and slow_hot |
| path_skew_code16 (at most 8 ps) | 2.78 | 6.56 | 6.80 | 3.72 | met |
| path_drift (at most 0.5 ps) | 0.09 | 0.22 | 0.39 | 0.05 | met |
| path_duty_spread (at most 0.5 ps sigma, tt) | 3.21 | | | | open |
| detector_mismatch (at most 1 ps) | 0.08 | 0 | 0.08 | 0 | met |
| detector_mismatch_spread (at most 1 ps at 3 sigma, tt) | 12.6 | | | | open |
| shift_delay_max (at most 250 ps) | 172 | 249 | 244 | 128 | met |
| shift_mismatch (at most 50 ps) | 13.2 | 26.6 | 21.9 | 6.7 | met |
| shift_clear_order (at least 0 ps) | 405 | 585 | 629 | 275 | met |
| gate_stress_shifter (at most 1.32 V) | 1.368 | 1.301 | 1.260 | 1.386 | open |
| model_agreement (at most 1 dB, model against the drawn core) | 0.05 | 0.09 | 0.20 | 0.01 | met |
| logic_bench (failed checks) | 0 | | | | met |
| logic_reset (unknown outputs) | 0 | | | | met |
| flow_routing (violations after routing) | 0 | | | | met |
| flow_setup_slow, flow_hold_slow (ns, at least 0) | 0.051 / 0.185 | | | | met |
| flow_setup_fast, flow_hold_fast (ns, at least 0) | 0.905 / 0.062 | | | | met |

The search lands within 3.1 ps of aligned edges at every corner, and both passes end inside the code
range. Each step of the search takes four CLK cycles, so every decision reads a detector that has
settled, with at least 0.72 ns to spare in the nominal runs. With mismatch the skew after trim reaches
9.2 ps in one sample at slow_cold, where the passes meet at code 11 with 9 ps left on falling edges,
because the GN and GP duty difference spreads by 3 ps sigma and the detectors and the ten edge inverters
in front of them add their own spread. The four devices that the retiming flip-flop's clear gained
shift the mismatch draws of every later device, so this run's samples are not those of the runs before
it, which reached 7.0 ps (and 6.0 ps at the slow corners with the four-cycle search alone). The output
reaches 0.5 dB of final within six carrier cycles at every corner and at each of four EN phases from
each MODE with the testbenches' EN driver (a weaker driver is slower, see the datasheet), but at the
slow corners both output devices still conduct together for up to 238 ps when EN falls with the carrier
running. The gate-stress rows are held back by nodes across the enable path, the
taps, the detectors and the first driver stages, which the edges driving them kick 60 to 140 mV past
their rails, and by the pins' drivers, which overshoot by up to 80 mV. The model agrees with the
transistors within 0.2 dB on output power at every corner. Every row that is not met is listed, with
its reason, in `signoff/pending`, and doc/failures.rst records the attempts on each.

## Getting started

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its d_cosim and Icarus
co-simulation library (`ivlng`), Icarus Verilog, Magic, KLayout and its Python module, OpenROAD, Yosys,
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 and the `signoff` command. `signoff` is the project's sign-off tool, and the project needs it. It judges every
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
make flow           # the trim search through the stock flow into build/flow, as the flow testbench does
make model-records  # the model over supply, temperature and every code, and a long EN and MODE sequence
make plots          # the datasheet's plots of the system testbench (needs matplotlib, installed into build/plotenv)
```

## Testbenches

Every testbench drives RFIN, EN, MODE and CLK through inverters of kit devices with 20 to 30 ps edges and
feeds VDDH and VMID through 0.2 nH and 0.1 ohm each. OUT drives the kit's bond pad model (an empty
placeholder in this kit release, so 100 fF stands in for the pad), a 1 nH bond wire (Q 30), a 5.63 nH
series inductor (Q 15), 0.663 pF and 50 ohm. The stress figures give the largest gate-source or
gate-drain voltage of any device, the largest drain-source voltage while it conducts over 1 mA, and the
largest drain-source voltage otherwise, each with the device and the instant in the testbench log.

| Testbench | Deck | What it runs | Runs in a full run | CPU-minutes a run |
|---|---|---|---|---|
| system | `benches/system.sp` | EN at 0.5 ns, trim from reset at 6.5 ns with CODE from a slow-library flip-flop's 0.39 ns clock-to-output and CLK 0.56 of a carrier period after RFIN, 12 settled cycles after TRIM_DONE, 85 ns | 36 | 4.0 to 6.2 |
| mode | `benches/mode.sp` | EN rises from each MODE at four phases of a carrier cycle, falls at the end of a high and a low half, in MODE 1, at six phases of a carrier cycle, and with the carrier stopped low and high in both MODE values, 155 ns | 4 | 7.9 to 9.2 |
| startup | `benches/startup.sp` | rails ramp together in 100 ns, carrier from 90%, EN 10 ns later, run to 35 ns after the rails reach 90% | 4 | 1.4 to 2.0 |
| path | `benches/path.sp` | both carrier paths into the drawn core, a code sweep, then code 10000 | 12 | 0.18 to 0.24 |
| detector | `benches/detector.sp` | two taps and both detector flip-flops, bisection of each decision offset | 12 | 0.07 to 0.10 |
| shifter | `benches/shifter.sp` | retiming flip-flop, level shifters, latches and clears through a power-up ramp and five EN edges | 4 | 0.34 to 0.46 |
| core | `benches/core.sp` | drawn core alone (extracted), 5 ns, gate inputs from kit inverters | 4 | 0.08 to 0.12 |
| model | `python3 -m model.characterise` | seven short block runs (stacks, OUT capacitance, pad, paths at code 10000, delay line at all codes, detectors, enable path), the core testbench as the transistor reference, then the model in Icarus | 4 | 1.1 to 1.3 |
| logic | `python3 -m measure.logic` | reset test of trim_search, and the self-checking testbench around the model (Icarus) | 1 | 0.05 |
| flow | `python3 -m measure.flow` | stock OpenROAD flow on trim_search with two cores, then timing at the slow and fast corners and the routing checks | 1 | 3.2 of wall time on two cores |

Each ngspice run is one thread, and its CPU-minutes are the wall time of its run folder in the
clean-clone CI run of 2026-12-21 (commit d8ebac4), with up to eight runs sharing the 8 cores of a 2.0 GHz
host and nothing else running. The path and detector testbenches run at the four corners and eight
mismatch samples at tt. The testbench runs add up to 232 CPU-minutes (the flow's two cores counted
once, the core testbench's four runs included) and the planted faults to 5, so the whole run took
about 238 CPU-minutes. That CI run (HOME empty, `CI=true .ci/run`) took 2,187 s of wall time on 8 cores
and exited 0: `signoff/yerlin.toml` ended SIGNOFF OPEN with every failure in `signoff/pending`, its
three planted faults were caught, and `signoff/yerlin_core.toml` ended SIGNOFF PASS with its own. Its
figures equal those of the clean-clone run at ada7c64 of the same day but for one reported off-state
voltage, 1 mV apart. This is over the 200 CPU-minutes and the 30 minutes on 8 cores that CI aims at,
and on a 2-core host of the same speed its simulations alone would take about 120 minutes, all that
CI allows, with nothing left for the build and the tests, as `signoff/pending` lists. The same host takes 4.7 to 5.6 minutes for a system run of
the circuit as it was on 2026-12-20 (68 ns, `signoff sim` at slow_cold on 2026-12-21), where the CI run
of that day counted 1.7 to 2.2, so it runs these testbenches about 2.5 times slower than that day's
host. The four-cycle search steps lengthened the system run from 68 to 85 ns, and the EN phases the
mode run from 91 to 155 ns.
The system, mode and startup
testbenches keep ngspice's default truncation tolerance (`set xtrtol=7`), which the d_cosim instance
would otherwise lower to 1; at tt that cut a system run from 5.3 to 3.7 CPU-minutes (`signoff sim` runs of
2026-12-20, schematic core) and moved its
stress figures down by up to 23 mV (doc/failures.rst, section Testbench traps).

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
Magic writes each of the 682 fingers as a device, so `layout/extract.py` extracts the core again, merges
parallel fingers into one device each and gives every device and inner net its schematic name (for
example `xoutput.xmn1` and `xoutput.midn`), so the stress measurement and the output-device currents
find them. `signoff/yerlin_core.toml` and `signoff/yerlin.toml` both name that netlist, so every
testbench of the whole circuit runs the drawn core from its extraction.

| Output power of the drawn core alone (dBm) | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| extracted, fingers merged (signed off, clean-clone CI run of 2026-12-21) | 11.65 | 10.96 | 10.72 | 12.35 |

The row (at least 10 dBm at every corner) is met. DRC and LVS are clean, the core measures 7,368 um2,
and the planted fault `tests/faults/missing_gp_via.patch` (a missing Via1 row on the GP strap) fails LVS.

The core testbench also takes a series capacitor `cs`, a dead time `dead` and, with `stress=1` on the
schematic, the inner nodes and device currents that the drain-stress attempts need. `make
drain-attempts` runs the three attempts at tt and fast_cold (about 5 CPU-minutes) and prints their table,
which doc/failures.rst keeps.

## Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project,
and each must make its row fail. All four were caught in the clean-clone CI run of 2026-12-21.

| Patch | Slip | Caught by |
|---|---|---|
| `odd_final_low.patch` | final_low loses a stage in the schematic and the layout, so GN is inverted | function_typical (system testbench) |
| `half_bit4.patch` | the MIM units of delay-line bit 4 copied from bit 3 | path_monotonic (path testbench); the model's skew at code 10000 moves from 2.6 to 8.5 ps at tt (model testbench on a patched copy, 2026-12-20) |
| `pass_b_sign.patch` | pass B of the search keeps pass A's decision sign | logic_bench (1,004 failed checks in a run of the logic testbench on a patched copy, 2026-12-21) |
| `missing_gp_via.patch` | a missing Via1 row on the drawn GP strap | LVS of the drawn core (`signoff/yerlin_core.toml`) |

## Model

`model/yerlin_model.sv` is a real-number model of the whole unit in SystemVerilog, with
`rtl/trim_search.sv` in the loop. The model testbench (`python3 -m model.characterise`) runs short
block simulations at each corner, writes the model's parameter file into its run folder, runs the
model in Icarus at code 10000 and compares its output power with the drawn core's testbench
(model_agreement). `model/model_bench.sv` drives the model as the system testbench drives the circuit,
`model/sequence_bench.sv` runs long EN and MODE sequences, and `make model-records` takes the model
over supply, temperature and every code and writes `doc/model_records.rst` and two plots. The
datasheet describes the model and its records.

## Deviations from the plan

- The fixed delay of the high path is the delay line's three stages with the load of its units at code
  00011 and no code buffers, not a copy at code 10000. The high side's gates and final drivers lag the low
  side's, so code 10000 then meets edges within 6.8 ps at every corner (path testbench, clean-clone CI run of
  2026-12-21, schematic blocks and extracted core).
- pd_a also takes its inputs through edge inverters (two a side, three for pd_b), so both flip-flops see
  alike edges and each tap carries the same load.
- The detector flip-flops are a sense stage without a tail device: d and the clock each drive one input
  of a cross-coupled pair that is precharged while the clock is low, and a NAND latch holds the result.
- The level shifters' regenerative PMOS are driven from the pulled nodes themselves, not from restored
  outputs. While its stack pulls, each PMOS cascode gate is held below VMID through a narrow diode to the
  stack's driving input, and the other input resets it to VMID before the other side lifts the node, so
  the pulled node reaches VMID. They draw no standing current.
- The retiming flip-flop is cleared while both en_late and the filtered EN from release_delay are low,
  not by en_late alone, so a rising EN lifts the clear at once and needs about 0.2 ns of setup at
  slow_cold instead of 0.37 ns.
- The low latch clears through a second low level shifter and `clear_delay`, whose inverters each
  drive a 2 um MIM, so it clears about 405 ps after the high latch at tt (shifter testbench, schematic,
  clean-clone CI run), once gate_nand has turned GP off through its enable input.
- The two detector synchronisers share their second stage, which takes the active pass's detector with
  its sign, so the decision leaves a register and the search closes 600 MHz with margin.
- The system testbench raises EN at 0.5 ns instead of starting with EN high in the operating point, and
  the system and mode testbenches hold the high level shifters in their EN-low state for the operating
  point.
- MODE acts only in the low domain, because with EN low the high side is off for both values. Only EN
  and its release-delayed copy cross into the high domain.
- CLK runs at 600 MHz (the carrier divided by 4). The stock flow closes the trim search there with
  0.051 ns of setup slack at the slow corner (flow testbench of the CI run). At 800 MHz the same flow
  misses the slow corner by 0.25 ns (a run of the flow testbench's script with a 1.25 ns period, 2026-12-20).

## Repository

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, the drawn core `core.sp`, and the top level `yerlin.sp` |
| `rtl/` | the trim search and its d_cosim wrapper |
| `model/` | the real-number model, its testbenches and meters, its block runs and its records |
| `benches/` | the testbench decks, the harness, the logic testbenches in `logic/`, and the crossed-corner and model-record configurations in `crossed/` and `records/` |
| `measure/` | measurements that the decks' post scripts run, the logic and flow testbench scripts, and the drain-stress attempts |
| `layout/` | the core layout script, its extraction and its picture |
| `flow/` | the stock-flow configuration of the trim search and its timing and check scripts |
| `signoff/` | the locked limits, the sign-off configurations and the pending list |
| `tests/` | measurement tests, their cases, and the planted faults |
| `doc/` | the datasheet, its plots and model records, the design review and the failure log |
