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
RFIN -> rx_low -> delay_line[CODE] -> chain_low -> car_low -> gate_nor -> final_low -> GN -- MN1 (GN), MN2 (VMID)
   |                                                   ^                                          |  OUT
   +--> delay_fixed -> rx_high (AC coupled) -> chain_high -> car_high -> gate_nand -> final_high -> GP -- MP4 (GP), MP3 (VMID)
EN -> release_delay -> en_late (fall delayed 2 ns) -> mode term of gate_nor, clears
EN -> en_retime (clocked by car_low) -> level_shift_low / level_shift_high -> enable_latch (one per domain) -> gates
GN, GP -> tap (AC coupled, two identical) -> detector_ff pd_a (D = GN tap), pd_b (D = GP tap) -> trim_search -> CODE
```

Every block is a hand-written SPICE subcircuit in `circuits/`, one block a file, with the reason for
each size beside the device. `circuits/yerlin.sp` is the top level. The trim logic is
`rtl/trim_search.sv`, and in simulation it runs in Icarus Verilog inside ngspice through d_cosim.

## Results

All figures below come from schematic simulations (kit devices with junction areas and estimated wire
loads, no layout) of the whole circuit with the trim logic in the loop. None comes from an extracted
layout or from the model, neither of which exists yet. The corner is tt (2.40 V, 27 C) unless stated.

The figures come from the full `signoff run signoff/yerlin.toml` of 2026-12-19 (schematic, nominal
runs, worst of eight mismatch samples where the row has samples). "no value" means the testbench ran but
the figure could not be measured, which fails the row.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|
| function_typical, output power (dBm) | at least 10 | 11.66 | | | | met |
| pout, output power (dBm) | at least 10 | 11.66 | -10.49 | 10.47 | 12.40 | open: low path stops at slow_cold |
| efficiency (%) | at least 22 | 27.38 | 0.16 | 25.14 | 27.34 | open: low path stops at slow_cold |
| efficiency_stretch (%) | at least 30 | 27.38 | | | | stretch, missed |
| power (mW) | at most 90 | 53.5 | | | | met |
| skew_before_trim (ps), nominal | reported | 8.8 | no value | 26.0 | 8.5 | reported |
| skew_after_trim (ps), worst of 8 samples | at most 5 | 19.5 | 126 | 64.0 | 14.6 | open |
| trim_in_range, TRIM_RANGE | at most 0 | 0 | 1 | 1 | 0 | open |
| off_mode0 (dB) | at least 40 | 84.4 | -33.6 | -22.4 | 82.7 | open: late enable at slow corners |
| off_mode1 (dB) | at least 40 | 106.8 | -4.4 | 1.7 | 106.6 | open |
| enable_mode0 (cycles) | at most 6 | 6 | no value | no value | 5 | open |
| enable_mode1 (cycles) | at most 6 | 5 | 7 | 7 | 5 | open |
| off_states_right, wrong off states | at most 0 | 0 | 0 | 0 | 0 | met |
| both_on_mode (ps) | at most 100 | 5.3 | 174.6 | 227.1 | 8.2 | open |
| gate_stress_system (V) | at most 1.32 | 1.364 | 1.342 | 1.305 | 1.417 | open |
| gate_stress_mode (V) | at most 1.32 | 1.614 | 1.394 | 1.478 | 1.664 | open |
| gate_stress_startup (V) | at most 1.32 | 1.983 | 1.934 | 1.880 | 2.030 | open |
| drain_stress_system (V) | at most 1.32 | 1.984 | 1.959 | 1.906 | 2.066 | open, expected out of reach |
| drain_stress_mode (V) | at most 1.32 | 2.000 | 1.982 | 1.911 | 2.069 | open, expected out of reach |
| drain_stress_startup (V) | at most 1.32 | 1.973 | 1.971 | 1.851 | 2.061 | open, expected out of reach |
| startup (ns) | at most 50 | 15.0 | no value | 18.75 | 13.75 | open at slow_cold |
| detector offsets pd_a / pd_b (ps) | reported | 4.3 / 9.7 | | | | reported |
| model_agreement, logic, flow rows | | | | | | not built |

At tt the whole circuit works as intended: the search runs from reset and loads code 20 with TRIM_RANGE
clear, the output delivers 11.66 dBm at 27.4% efficiency, every off state matches the logic table, and
the output settles within 6 cycles of EN. The slow corners are not working yet. At slow_cold the low
carrier path stops toggling, and at both slow corners the enable reaches the high side several cycles
after the low side. Every gate-stress row is broken by edge overshoot and by the high level shifter's
latch node, which a kick or the supply ramp strands below VMID.

One system run takes about 4 to 5 CPU-minutes on one thread: 283 s were measured at tt and 220 s at
slow_hot with the KLU solver, and the sparse solver that the decks now use takes about 20% more. The full sign-off run took 31 minutes of wall time on 8 cores, and the whole CI run
took 46 minutes (2,740 s) on a clean clone. That is over the 30-minute aim, because the system
testbench runs 36 times (four corners and eight mismatch samples at each) at 4 to 8 CPU-minutes a run.

The two plots below come from `make plots`, a system testbench run at tt on the schematic, which
loaded code 20 as the full run did.

![Trim search at tt](doc/img/trim_tt.png)
![Gate drives and output at tt](doc/img/output_tt.png)

The drain-stress rows are known to be out of reach with aligned gate edges. See
[doc/design_review.rst](doc/design_review.rst) and [doc/failures.rst](doc/failures.rst).
Every row that is not met and every part that is not built yet is listed, with its reason, in
`signoff/pending`.

## Getting started

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its d_cosim and Icarus
co-simulation library (`ivlng`), Icarus Verilog, Python 3 and the `signoff` command. `signoff` is the
project's sign-off tool. It judges every figure against the locked limits in
`signoff/yerlin.limits.toml`, and only a run whose last line reads SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has failures that are all listed in `signoff/pending`.

```
pip install -r requirements.txt
make          # builds the logic and runs the system testbench at tt, printing its rows
make test     # what CI runs: build, measurement tests, signoff run on every configuration, open items
```

`make sim BENCH=mode CORNER=slow_cold` runs one testbench at one corner while you work. Add
`SAMPLES=8` to it for the mismatch samples.

## Testbenches

| Testbench | Deck | What it runs | Figures |
|---|---|---|---|
| system | `benches/system.sp` | EN at 0.5 ns, trim from reset at 12.5 ns, 12 settled cycles after TRIM_DONE | pout_dbm, efficiency_pct, power_mw, skew_before_ps, skew_after_ps, code, trim_range, stress figures |
| mode | `benches/mode.sp` | EN rises from each MODE, falls at the end of a high half, at the end of a low half, in MODE 1, at six phases of a carrier cycle, and twice with the carrier stopped | off_mode0_db, off_mode1_db, settle_mode0_cycles, settle_mode1_cycles, wrong_off_states, both_on_ps, en_to_gn_ns, en_to_gp_ns, stress figures |
| startup | `benches/startup.sp` | rails ramp together in 100 ns, carrier from 90%, EN 10 ns later | settle_ns, stress figures |
| detector | `benches/detector.sp` | two taps and both detector flip-flops with a swept edge offset | pd_a_offset_ps, pd_b_offset_ps, tap delays |
| core | `benches/core.sp` | drawn core alone, 5 ns, gate inputs from kit inverters | pout_dbm, power_mw, efficiency_pct, skew_rise_ps, skew_fall_ps |

Every testbench drives RFIN, EN, MODE and CLK through inverters of kit devices with 20 to 30 ps edges and
feeds VDDH and VMID through 0.2 nH and 0.1 ohm each. OUT drives the kit's bond pad model (an empty
placeholder in this kit release, so 100 fF stands in for the pad), a 1 nH bond wire (Q 30), a 5.63 nH
series inductor (Q 15), 0.663 pF and 50 ohm. The stress figures give the largest gate-source or
gate-drain voltage of any device, the largest drain-source voltage while it conducts over 1 mA, and the
largest drain-source voltage otherwise, each with the device and the instant in the testbench log.

The measurements (`measure/`) are Python: the fundamental power over whole carrier cycles on a uniform
grid, power from each rail, gate-edge skew, per-cycle settling and device stress. `tests/` holds their
tests. In the mode testbench each static off state is checked against the logic table before its
off-state figure is printed: in MODE 0 the output stack must carry under 100 uA with GN low and GP high,
and in MODE 1 OUT must stay within 50 mV of VSS with GN high and GP high.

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

## Deviations from the plan

- The system testbench raises EN at 0.5 ns instead of starting with EN high in the operating point,
  because the operating point leaves the enable latches and level shifters in an arbitrary state.
- MODE acts only in the low domain, because with EN low the high side is off for both values. Only EN
  and its release-delayed copy cross into the high domain.
- EN is retimed on the carrier before the level shifters, and the release-delayed EN clears the
  enable latches, as the second review of the plan asks.

## Repository

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, and the top level `yerlin.sp` |
| `rtl/` | the trim search and its d_cosim wrapper |
| `benches/` | system, mode, startup and detector decks, the testbench harness, block decks in `blocks/` |
| `measure/` | measurements that the decks' post scripts run |
| `layout/` | the core layout script, its extraction and its picture |
| `signoff/` | the locked limits, the sign-off configurations and the pending list |
| `tests/` | measurement tests, their cases, and the planted faults |
| `doc/` | the design review, the failure log and the datasheet |
