# intvtc

intvtc is a 100 MS/s voltage-to-time converter channel for on-die supply-droop sensing, built on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 110 C). A ±150 mV differential input is turned into a firing-time difference by two matched ramp cores, and the time difference into a 63-level thermometer code by a differential delay line with sense-amplifier samplers. The midpoint is trimmed by a switched cap_cmim divider with a 5-bit code, which a production tester sets through a test mode. Every analog block is a hand-written SPICE subcircuit on the kit's devices.

```
            +------------+  inp   +-----------+ rampp +------------+ firep +---------+ replica 24 stages   +-----------+
 vinp ----->|            |------->| ramp core |------>| comparator |--+--->|         |-------------------->| stop tree |--+
 vinn ----->| input_mux  |  inn   +-----------+       +------------+  |    |         |                     +-----------+  | clocks
 frcp ----->|            |------->| ramp core |------>| comparator |--|-+->|   tdc   | start tree, 63 stages, taps       | 64 samplers
 frcn ----->|            |        +-----------+ rampn +------------+  | |  |         |----------------------------------+--> code[62:0]
 tmode[1:0]>|            |shrt    trim arrays (cap_cmim dividers)     | |  |         |                                      first
            +------------+------> P: 15.5 units, N: trim[4:0] + shrt   | |  +---------+
                                                                       +-+-> arbiter -> pfirst ----------------------------^
 iref  --> bias (Wilson mirror): vbp, vbc, vbt, vbl
 clk   --> clock_gen: rst, plate <-- done from the tdc
```

Each rising clock edge ends the reset and starts a conversion. The ramps are released 0.15 to 0.34 ns after the edge (`chain.reset_end_ns`), each rises at I/Ctot, about 100 mV/ns, and the selected trim plates move to vref 0.1 to 0.3 ns later. Each comparator fires when its ramp crosses its input, so the firing times differ by G (vinp - vinn) with G about 10 ps/mV. Core N's edge starts the delay line and core P's edge, delayed by a replica of 24 stages, clocks the samplers, so the code sits near 24 at zero input and rises with the input. The replica is seven stages shorter than the middle of the line, and each comparator pulls its output low during reset, to keep the sampling deadline at the slow corners (doc/design_notes.rst). The arbiter records which core fired first, and a 64th sampler holds it as `first`. Once the stop tree has clocked the samplers, the tdc raises `done`, and the clock generator starts the reset from it while clk is low. The reset clears both ramp capacitors, the comparators, the line and the trim plates until the next rising edge, and the samplers hold the code through it.

The line is not drawn yet, so the tdc's netlist carries estimated wiring on every net, sized from the line's planned floorplan (one row of 88 stage columns at a 5 um pitch, scripts/tdc_netlist.tcl), and every bench that holds the tdc simulates it.

Three further parts sit around the channel. A real-number SystemVerilog model (model/intvtc_model.sv) takes its parameters from block simulations of the channel at each corner and runs in Icarus. A trim-search state machine (rtl/trim_search.sv, doc/trim_search.rst) finds the trim code in short mode and shifts it out to the tester, and it goes through the stock OpenROAD flow. The datasheet (doc/datasheet.rst) gives the pins, the timing, the tester procedure and the electrical tables.

## Results

Each row of the specification and of the project's own configuration is given in two views, each from its own run of the same circuits:

- **extracted**: vtc_core drawn (`make layout`, `layout/`, doc/vtc_core.rst) and simulated from its C-only extraction in every bench that uses it (vtc, comparator, comparator_threshold, trim, offset, chain, model), with the other blocks from their schematics. From `make signoff` (`signoff run` on each configuration in `signoff/`) in a clean clone of commit 176072c with an empty HOME, on 2026-12-24 (run X below). Its spec check was OPEN, with every failed row on `signoff/pending`, and its faults check passed.
- **schematic**: every block from its schematic, with no wiring on the core's nets. From `signoff sim signoff/intvtc.toml bias vtc comparator comparator_threshold trim offset chain clock_gen --schematic -j 6` on commit d24f972, whose circuits are those of commit 176072c.

In both views the tdc carries the estimated wiring of its netlist. The table is printed by `tclsh scripts/results_table.tcl SCHEMATIC/values.csv EXTRACTED/values.csv` from the `spec/values.csv` that each run left. Its status is the extracted view's, which is the one the specification judges; where the schematic differs, the status says so, and a figure within 3% of its limit is marked. `signoff` prints each row as "on the schematic" since the benches also hold blocks that are not drawn (bias, input mux, clock generator, arbiter and the tdc's cells, which its notes name).

| row | limit | unit | where | schematic | extracted | status (extracted) |
|---|---|---|---|---|---|---|
| converts_typical | at least 1 |  | tt_1p20V_27C | 1 | 1 | met |
| staircase_increasing | at least 1 |  | tt_1p20V_27C | 1 | 1 | met |
| staircase_increasing | at least 1 |  | ss_1p08V_110C | 1 | 1 | met |
| staircase_increasing | at least 1 |  | ss_1p08V_m40C | 1 | 1 | met |
| staircase_increasing | at least 1 |  | ff_1p32V_m40C | 1 | 1 | met |
| staircase_off_low_end | at least 1 |  | tt_1p20V_27C | 9 | 7 | met |
| staircase_off_low_end | at least 1 |  | ss_1p08V_110C | 13 | 11 | met |
| staircase_off_low_end | at least 1 |  | ss_1p08V_m40C | 12 | 10 | met |
| staircase_off_low_end | at least 1 |  | ff_1p32V_m40C | 7 | 4 | met |
| staircase_off_high_end | at most 62 |  | tt_1p20V_27C | 38 | 40 | met |
| staircase_off_high_end | at most 62 |  | ss_1p08V_110C | 35 | 36 | met |
| staircase_off_high_end | at most 62 |  | ss_1p08V_m40C | 36 | 37 | met |
| staircase_off_high_end | at most 62 |  | ff_1p32V_m40C | 40 | 42 | met |
| power | at most 1.5 | mW | tt_1p20V_27C | 1.319 | 1.405 | met |
| linearity | at most 3 | % | tt_1p20V_27C | 0.0437 | 0.0572 | met |
| linearity | at most 3 | % | ss_1p08V_110C | 0.0866 | 0.0832 | met |
| linearity | at most 3 | % | ss_1p08V_m40C | 0.0394 | 0.0632 | met |
| linearity | at most 3 | % | ff_1p32V_m40C | 0.0704 | 0.0404 | met |
| gain | at least 7, at most 13 | ps/mV | tt_1p20V_27C | 9.086 | 10.11 | met |
| gain | at least 7, at most 13 | ps/mV | ss_1p08V_110C | 9.649 | 10.67 | met |
| gain | at least 7, at most 13 | ps/mV | ss_1p08V_m40C | 10.48 | 11.62 | met |
| gain | at least 7, at most 13 | ps/mV | ff_1p32V_m40C | 8.484 | 9.494 | met |
| trim_reaches_low | at most -40 | mV | tt_1p20V_27C | -46.92 | -43.72 | met |
| trim_reaches_low | at most -40 | mV | ss_1p08V_110C | -47.96 | -44.71 | met |
| trim_reaches_low | at most -40 | mV | ss_1p08V_m40C | -47.8 | -44.63 | met |
| trim_reaches_low | at most -40 | mV | ff_1p32V_m40C | -45.99 | -42.68 | met |
| trim_reaches_high | at least 40 | mV | tt_1p20V_27C | 46.92 | 43.47 | met |
| trim_reaches_high | at least 40 | mV | ss_1p08V_110C | 47.53 | 44.12 | met |
| trim_reaches_high | at least 40 | mV | ss_1p08V_m40C | 48 | 44.68 | met |
| trim_reaches_high | at least 40 | mV | ff_1p32V_m40C | 45.95 | 42.42 | met |
| trim_step | at most 3 | mV | tt_1p20V_27C | 3.119 | 2.895 | met; missed on the schematic |
| trim_step | at most 3 | mV | ss_1p08V_110C | 3.165 | 2.964 | met, within 3% of the limit; missed on the schematic |
| trim_step | at most 3 | mV | ss_1p08V_m40C | 3.192 | 2.956 | met, within 3% of the limit; missed on the schematic |
| trim_step | at most 3 | mV | ff_1p32V_m40C | 3.031 | 2.826 | met; missed on the schematic |
| trim_monotonic | at least 1 |  | tt_1p20V_27C | 1 | 1 | met |
| trim_monotonic | at least 1 |  | ss_1p08V_110C | 1 | 1 | met |
| trim_monotonic | at least 1 |  | ss_1p08V_m40C | 1 | 1 | met |
| trim_monotonic | at least 1 |  | ff_1p32V_m40C | 1 | 1 | met |
| offset_trimmed | at least -3, at most 3 | mV | tt_1p20V_27C | -1.487 | -1.395 | met |
| offset_trimmed | at least -3, at most 3 | mV | ss_1p08V_110C | -1.495 | -1.492 | met |
| offset_trimmed | at least -3, at most 3 | mV | ss_1p08V_m40C | -1.502 | 1.268 | met |
| offset_trimmed | at least -3, at most 3 | mV | ff_1p32V_m40C | -1.469 | -1.185 | met |
| offset_trimmed_mismatch | at least -3, at most 3 | mV | tt_1p20V_27C samples | -1.548 to 1.366 (10) | -1.333 to 0.7774 (10) | met |
| offset_trimmed_stretch | at least -1.5, at most 1.5 (stretch) | mV | tt_1p20V_27C | -1.487 | -1.395 | met |
| offset_trimmed_stretch | at least -1.5, at most 1.5 (stretch) | mV | ss_1p08V_110C | -1.495 | -1.492 | met, within 3% of the limit |
| offset_trimmed_stretch | at least -1.5, at most 1.5 (stretch) | mV | ss_1p08V_m40C | -1.502 | 1.268 | met; missed on the schematic |
| offset_trimmed_stretch | at least -1.5, at most 1.5 (stretch) | mV | ff_1p32V_m40C | -1.469 | -1.185 | met |
| bias_stability | at most 10 | % | tt_1p20V_27C | 7.652 | 7.652 | met |
| bias_stability | at most 10 | % | ss_1p08V_110C | 8.486 | 8.486 | met |
| bias_stability | at most 10 | % | ss_1p08V_m40C | 7.775 | 7.775 | met |
| bias_stability | at most 10 | % | ff_1p32V_m40C | 6.538 | 6.538 | met |
| trim_steps_even | at most 2 | % | tt_1p20V_27C | 0.0453 | 1.198 | met |
| trim_steps_even | at most 2 | % | ss_1p08V_110C | 1.38 | 2.553 | missed, on signoff/pending; met on the schematic |
| trim_steps_even | at most 2 | % | ss_1p08V_m40C | 0.7201 | 0.174 | met |
| trim_steps_even | at most 2 | % | ff_1p32V_m40C | 0.2482 | 1.198 | met |
| trim_low_margin | at most -41.5 | mV | tt_1p20V_27C | -46.92 | -43.72 | met |
| trim_low_margin | at most -41.5 | mV | ss_1p08V_110C | -47.96 | -44.71 | met |
| trim_low_margin | at most -41.5 | mV | ss_1p08V_m40C | -47.8 | -44.63 | met |
| trim_low_margin | at most -41.5 | mV | ff_1p32V_m40C | -45.99 | -42.68 | met, within 3% of the limit |
| trim_high_margin | at least 41.5 | mV | tt_1p20V_27C | 46.92 | 43.47 | met |
| trim_high_margin | at least 41.5 | mV | ss_1p08V_110C | 47.53 | 44.12 | met |
| trim_high_margin | at least 41.5 | mV | ss_1p08V_m40C | 48 | 44.68 | met |
| trim_high_margin | at least 41.5 | mV | ff_1p32V_m40C | 45.95 | 42.42 | met, within 3% of the limit |
| trim_step_mismatch | at most 3 | mV | tt_1p20V_27C samples | 3.101 to 3.194 (10) | 2.871 to 2.937 (10) | met, within 3% of the limit; missed on the schematic |
| trim_monotonic_mismatch | at least 1 |  | tt_1p20V_27C samples | 1 to 1 (10) | 1 to 1 (10) | met |
| settle_margin | at least 0.5 | ns | tt_1p20V_27C | 3.906 | 3.194 | met |
| settle_margin | at least 0.5 | ns | ss_1p08V_110C | 2.182 | 1.575 | met |
| settle_margin | at least 0.5 | ns | ss_1p08V_m40C | 1.87 | 1.215 | met |
| settle_margin | at least 0.5 | ns | ff_1p32V_m40C | 4.785 | 4.176 | met |
| comparator_delay | at most 0.5 | ns | tt_1p20V_27C | 0.6781 | 0.9373 | missed, on signoff/pending |
| comparator_delay | at most 0.5 | ns | ss_1p08V_110C | 0.7625 | 1.077 | missed, on signoff/pending |
| comparator_delay | at most 0.5 | ns | ss_1p08V_m40C | 0.7982 | 1.109 | missed, on signoff/pending |
| comparator_delay | at most 0.5 | ns | ff_1p32V_m40C | 0.5879 | 0.7994 | missed, on signoff/pending |
| comparator_delay_typical | at most 0.35 | ns | tt_1p20V_27C | 0.6781 | 0.9373 | missed, on signoff/pending |
| comparator_threshold_sigma | sigma at most 4 | mV | tt_1p20V_27C sigma of 30 samples | 3.646 | 3.282 | met |

The schematic carries none of the core's wiring (vtc_core.wiring_fF is 2408 fF in the extraction), so its ramp node is smaller, its trim steps are 7 to 8% larger and trim_step misses there; the ramp capacitor was sized on the extraction (doc/design_notes.rst, Trim divider). The extraction adds 0.21 to 0.31 ns to the comparator's delay.

The same runs printed these figures, which carry no row of their own (extracted / schematic):

| figure | tt_1p20V_27C | ss_1p08V_110C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|
| chain codes from -140 to +140 mV, extracted | 7 10 13 16 19 22 25 28 31 34 37 40 | 11 13 16 18 20 22 25 27 29 31 34 36 | 10 12 15 17 20 22 25 27 30 32 34 37 | 4 8 11 14 18 21 25 28 31 35 38 42 |
| chain codes from -140 to +140 mV, schematic | 9 11 14 17 20 22 25 28 30 33 36 38 | 13 15 17 19 21 23 25 27 29 31 33 35 | 12 14 16 18 20 23 25 27 29 31 34 36 | 7 10 13 16 19 22 25 28 31 34 37 40 |
| chain `first` of the 12 levels (1: core P first), both views | 111111000000 | 111111000000 | 111111000000 | 111111000000 |
| chain.first_errors | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| chain.code_zero | 23 / 24 | 24 / 24 | 24 / 24 | 23 / 23 |
| chain.power_mw | 1.405 / 1.319 | 1.149 / 1.076 | 1.092 / 1.019 | 1.731 / 1.647 |
| chain.reset_end_ns (edge to ramps released) | 0.223 / 0.208 | 0.340 / 0.315 | 0.333 / 0.310 | 0.154 / 0.144 |
| chain.fire_ns (core P, ramp conversion) | 4.19 / 3.53 | 4.70 / 3.96 | 5.02 / 4.24 | 3.74 / 3.15 |
| chain.sample_ns (samplers clocked) | 6.59 / 5.92 | 8.06 / 7.30 | 8.40 / 7.61 | 5.68 / 5.08 |
| offset.untrimmed_mv | 2.80 / 0.02 | 2.81 / 0.04 | 2.73 / 0.04 | 2.90 / 0.01 |
| offset.trim_code | 17 / 16 | 17 / 16 | 16 / 16 | 17 / 16 |
| offset.drift_mv (code found at 27 C) | -1.39 / -1.49 | 1.39 / -1.49 | 1.28 / -1.51 | -1.17 / -1.44 |
| comparator.threshold_mv (P) | 91.5 / 73.4 | 98.4 / 76.8 | 94.7 / 75.5 | 82.8 / 67.9 |
| bias.iref_pin_v | 0.543 | 0.481 | 0.227 | 0.657 |
| bias.ramp_sag_pct | 0.141 | 0.146 | 0.302 | 0.165 |

The power row is set at tt_1p20V_27C alone; the other corners are given for the datasheet. The extracted core's untrimmed offset of about 2.8 mV comes with the extraction's wiring, since the schematic gives 0.01 to 0.04 mV, and the trim takes it out like any other.

The offset bench over the 10 fixed-seed mismatch samples at tt_1p20V_27C (offset_trimmed_mismatch) gave, on the extracted core in run X:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| offset.untrimmed_mv | 7.60 | 4.12 | 2.87 | 3.76 | -1.57 | 4.50 | 1.79 | 7.83 | 4.94 | 9.20 |
| offset.trim_code | 18 | 17 | 17 | 17 | 15 | 17 | 16 | 18 | 17 | 19 |
| offset.trimmed_mv | 0.57 | -0.08 | -1.33 | -0.41 | -0.18 | 0.32 | 0.39 | 0.78 | 0.72 | -0.67 |

and on the schematic:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| offset.untrimmed_mv | 2.93 | -4.86 | 2.27 | -2.04 | -3.38 | -0.64 | -0.12 | 4.07 | 2.32 | -1.12 |
| offset.trim_code | 17 | 14 | 16 | 15 | 14 | 15 | 15 | 17 | 16 | 15 |
| offset.trimmed_mv | -1.55 | -0.37 | 0.82 | -0.55 | 1.10 | 0.93 | 1.37 | -0.49 | 0.80 | 0.41 |

The comparator's delay (0.5 ns at every corner, 0.35 ns at typical) and the trim's step spread at ss_1p08V_110C are missed after three recorded attempts each and stand on `signoff/pending` with their figures, as do the cases of the crossings run (doc/crossings.rst). The largest trim step at both slow corners and over the mismatch samples, and the project's own 1.5 mV margin on the trim span at ff_1p32V_m40C, are met within 3% of their limits. vtc_core's own configuration (`signoff/vtc_core.toml`) passed (SIGNOFF PASS: drc, lvs, pex, its linearity row and the layout fault) in run X, with `vtc_core.area_um2` of 62592 um2 and `vtc_core.wiring_fF` of 2408 fF.

### Model, trim search and flow

The rows of the model, the trim search, its flow and the line's zero-input code, from run X. The model's figures come from the model bench, whose block runs and whole-channel run use the extracted core. The fsm and flow rows run once, on no corner, and are listed at tt_1p20V_27C, where the locked rows put them.

| row | limit | unit | where | figure | view | status |
|---|---|---|---|---|---|---|
| enob_typical | at least 4.8 | bit | tt_1p20V_27C | 5.158 | model | met |
| enob_corners | at least 3.8 | bit | tt_1p20V_27C | 5.158 | model | met |
| enob_corners | at least 3.8 | bit | ss_1p08V_110C | 4.708 | model | met |
| enob_corners | at least 3.8 | bit | ss_1p08V_m40C | 4.795 | model | met |
| enob_corners | at least 3.8 | bit | ff_1p32V_m40C | 5.331 | model | met |
| enob_stretch | at least 5.5 (stretch) | bit | tt_1p20V_27C | 5.158 | model | missed (stretch, gates nothing) |
| model_gain_agreement | at most 5 | % | tt_1p20V_27C | 0 | model | met |
| model_gain_agreement | at most 5 | % | ss_1p08V_110C | 0.154 | model | met |
| model_gain_agreement | at most 5 | % | ss_1p08V_m40C | 2.134 | model | met |
| model_gain_agreement | at most 5 | % | ff_1p32V_m40C | 2.974 | model | met |
| fsm_bench | at most 0 |  | tt_1p20V_27C | 0 | logic | met |
| fsm_reset | at most 0 |  | tt_1p20V_27C | 0 | logic | met |
| flow_setup_slow | at least 0 | ns | tt_1p20V_27C | 0.3474 | logic | met |
| flow_hold_slow | at least 0 | ns | tt_1p20V_27C | 0.2334 | logic | met |
| flow_setup_fast | at least 0 | ns | tt_1p20V_27C | 0.3235 | logic | met |
| flow_hold_fast | at least 0 | ns | tt_1p20V_27C | 0.1369 | logic | met |
| flow_routed | at most 0 |  | tt_1p20V_27C | 0 | logic | met |
| tdc_zero_code | at least 22, at most 41 |  | tt_1p20V_27C | 23 | schematic (tdc bench) | met |
| tdc_zero_code | at least 22, at most 41 |  | ss_1p08V_110C | 24 | schematic (tdc bench) | met |
| tdc_zero_code | at least 22, at most 41 |  | ss_1p08V_m40C | 24 | schematic (tdc bench) | met |
| tdc_zero_code | at least 22, at most 41 |  | ff_1p32V_m40C | 23 | schematic (tdc bench) | met |

At tt_1p20V_27C the model's staircase and the chain run's have the same least-squares slope, and the gain difference prints 0. The stretch ENOB of 5.5 bits is out of reach from quantization alone at about ±18 codes for the full-scale input (doc/design_review.rst, R14). The model's parameters, its noise estimate (a .noise estimate, 0.59 to 0.80 mV rms input-referred) and its spectrum are in doc/datasheet.rst. The trim search (doc/trim_search.rst) holds each trial code for five cycles, skips two conversions after each change and takes the majority of three, and a search takes 25 cycles. The synthesized search, run against the whole transistor channel at each corner by `make trim-loop` on commit 761ecca, found the offset bench's code at all four corners and left -1.40 to +1.25 mV (doc/trim_loop.rst); that run predates the tdc's wiring and the reset at the end of the period, and was not repeated.

Four planted faults are caught in run X: core N's two top trim bits swapped (spec:trim_monotonic), the offset replica built ten stages short (spec:tdc_zero_code; it also moved the model's zero code from 23 to 13 and its ENOB at tt_1p20V_27C from 5.27 to 2.54 bits, in a model bench run at tt_1p20V_27C of a patched copy of commit d4fb806), the search keeping the highest code with first = 1 (spec:fsm_bench), and one trim unit on the wrong plate in the drawn core (lvs of signoff/vtc_core.toml).

### Block benches

Benches that carry no row are not run by `signoff run`; the tdc bench carries the own row tdc_zero_code (above), so it runs at every corner. They are run with `make bench`. Their figures against the plan's budgets are below: the clock generator's from the schematic run above, the tdc's from run X, and the arbiter's and input mux's from `signoff sim signoff/intvtc.toml clock_gen arbiter input_mux tdc --samples 0 -j 8` at all four corners on commit e447e7b, whose arbiter and input mux are unchanged.

| figure | budget | tt_1p20V_27C | ss_1p08V_110C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|---|
| clock_gen.reset_end_ns (rising edge to rst low) | | 0.203 | 0.308 | 0.304 | 0.141 |
| clock_gen.reset_start_ns (done to rst high) | | 0.295 | 0.460 | 0.459 | 0.197 |
| clock_gen.gap_ns (reset fully low to plates moving) | 0.1 to 0.3 | 0.170 | 0.272 | 0.281 | 0.111 |
| clock_gen.plate_lead_ns (plates fall before reset rises) | below 0 | -0.033 | -0.053 | -0.053 | -0.022 |
| arbiter.offset_ps | within ±2 | 0.005 | 0.005 | -0.005 | 0.005 |
| arbiter.resolve_ps | | 283 | 501 | 658 | 172 |
| input_mux.ron_ohm | under 300 | 61.7 | 149 | 228 | 34.5 |
| tdc.tau_ps | 75 to 78 at typical, planned without wiring | 87.2 | 119.4 | 120.3 | 70.3 |
| tdc.code_zero | 24 with the 24-stage replica | 23 | 24 | 24 | 23 |
| tdc.code_at_m1500ps / tdc.code_at_1500ps | 0 to 62 | 6 / 41 | 11 / 36 | 11 / 36 | 2 / 45 |
| tdc.tree_mismatch_ps | under 10 | 6.86 | 9.92 | 9.12 | 4.53 |
| tdc.stop_path_ns (core P's fire to the samplers' clock) | | 2.37 | 3.34 | 3.33 | 1.90 |
| tdc.settle_path_ns (core P's fire to the code settled) | | 2.57 | 3.65 | 3.65 | 2.04 |
| tdc.power_uw | 650 | 677 | 478 | 468 | 870 |

The tdc's estimated wiring raises tau by about 15% over the bare netlist (75.5 ps at typical and 105.1 ps at ss_1p08V_m40C before it, doc/design_notes.rst, Line wiring from the planned floorplan), which lowers the codes per mV by the same fraction, and the tree mismatch at ss_1p08V_110C is just under the plan's 10 ps. The tdc bench clears the line with its own reset pulse after each rising edge, so its line runs on after the samplers are clocked until that pulse, and `tdc.power_uw` exceeds the plan's 650 uW at typical. In the channel the reset clears the line once the code is held. The replica was shortened to 24 stages for the sampling deadline (doc/design_notes.rst, Replica of 24 stages), which puts the zero-input code at 23 or 24.

The arbiter's offset on the schematic is zero by symmetry. A 20-sample mismatch run of its bench at typical, made while the block was designed (`signoff sim signoff/intvtc.toml arbiter --samples 20`), gave -2.2 to +3.5 ps. Most of that comes from the two input inverters that stand in for the comparators' outputs. A local run over 12 seeds with their mismatch removed gave the arbiter alone a sigma of 0.46 ps.


## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Magic, Tcl 8.6 with tcltest, GNU make, Icarus Verilog 13, Yosys with read_slang built in, and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`. `make plots` also needs gnuplot (Debian package gnuplot-nox) and `$PYTHON_EXE` with the klayout module. The last line of `signoff run` gives the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands on `signoff/pending` with its reason.

## Running

Each command does its own set-up on a fresh machine of this kind. Every command that simulates the channel or reads the drawn core first draws the core into build/layout/vtc_core.gds when that file is missing or older than a script in layout/ or the kit's Magic files.

| command | what it does |
|---|---|
| `make chain` | the whole channel at tt_1p20V_27C: one warm-up conversion, the 12-level staircase from -140 to +140 mV and a zero-input conversion, printing each code (`code_1` to `code_12`, `code_13` at zero input), `first` and the supply power |
| `make layout` | draws the core again into build/layout/vtc_core.gds, whether or not it is up to date |
| `bash .ci/run` | installs what is missing, draws the core (`make layout`), runs the measurement tests (`make test`), prints the pending list, then `signoff run` on each configuration in `signoff/` (`make signoff`) |
| `make plots RUN=DIR` | draws doc/transfer.png, doc/transfer_residual.png, doc/trim_shifts.png and doc/model_spectrum.png from the data files of a spec run folder (default build/signoff/intvtc/spec), and doc/vtc_core.png from build/layout/vtc_core.gds; a missing data file fails |
| `make trim-loop` | outside CI: the flow, the fsm bench on the flow's netlist, then the synthesized search against the whole transistor channel at the four corners, two at a time (about 47 minutes, doc/trim_loop.rst) |
| `make crossings` | outside CI: each block's shortest bench at the crossing corners (doc/crossings.rst) |

`make bench BENCH=trim CORNER=ss_1p08V_m40C` runs one bench at one corner.

The chain bench and the model bench are the long ones. The chain deck took 0.44 of its previous deck's CPU time in one `signoff sim` run of both side by side at tt_1p20V_27C (598 against 1362 s of ngspice's analysis time, doc/design_notes.rst, chain bench CPU time). In run X it took 616, 622, 644 and 658 s at tt_1p20V_27C, ss_1p08V_110C, ss_1p08V_m40C and ff_1p32V_m40C on the extracted core (from the times of the files in each run folder), and its time-out is 30 minutes. The model bench, whose whole-channel run goes beside its block runs, took 765 to 785 s a corner in the same run, and its time-out is 40 minutes. The trim, vtc, offset and threshold decks use the chain bench's integration, which took about half of the CPU time of their previous decks in a side-by-side run (doc/design_notes.rst, bench CPU time).

Run X (`make signoff` in a clean clone of commit 176072c with an empty HOME) took 46.3 minutes of wall time on eight cores with nothing else running: intvtc OPEN with every failed row on `signoff/pending` (spec stage 2019 s, faults 634 s), then vtc_core PASS. The last clean-clone CI run before the tdc's wiring, of commit 55eb7aa, took 35.5 minutes (spec stage 1644 s, faults 393 s).

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V |
| iref | input | reference current, 10 uA drawn out of the pin |
| vinp, vinn | input | differential input, ±150 mV around vref |
| vref | input | 0.25 V reference and input common mode, decoupled on chip by 30 pF |
| frcp, frcn | input | tester force inputs |
| tmode[1:0] | input | 00 normal, 01 short (both sides to vref), 10 force, 11 normal |
| trim[4:0] | input | trim code, static while converting |
| clk | input | 100 MHz, 50% duty |
| code[62:0] | output | thermometer code, captured at the next rising clock edge |
| first | output | 1 when core P fired first, with the same timing as code |

## Layout of the repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit a block; `vtc_core`, `tdc` and `intvtc` are the levels above the leaf cells |
| benches | ngspice decks, the offset, model and fsm command benches and the Tcl scripts that reduce bench data to figures |
| layout | the Magic Tcl scripts that draw vtc_core |
| lib | measurement procedures (least-squares linearity, trim shifts, staircase checks, offset null, trim search, sine fit, spectrum, gain comparison) |
| scripts | generators of the delay-line netlist and its bench, the results table and the datasheet's plots |
| model | the real-number model of the channel and its Icarus testbench |
| rtl | the trim-search state machine |
| flow | the OpenROAD flow's settings, SDC and timing report for the trim search |
| trimloop | the trim loop's configuration, bench and cell-model script, outside CI |
| crossings | the configuration and script of the crossings run, outside CI |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | tests of the measurement procedures, and the planted faults |
| doc | datasheet, design review, design notes, the drawn core, the trim search, the trim loop and the crossings run, with the datasheet's plots |
