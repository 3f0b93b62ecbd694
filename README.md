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
 clk   --> clock_gen: rst, plate
```

Each rising clock edge starts a reset pulse of about 0.9 ns (0.74 to 1.15 ns over the corners) that clears both ramp capacitors, the comparators, the line and the trim plates. When it ends each ramp rises at I/Ctot, about 100 mV/ns, and the selected trim plates move to vref 0.1 to 0.3 ns later. Each comparator fires when its ramp crosses its input, so the firing times differ by G (vinp - vinn) with G about 10 ps/mV. Core N's edge starts the delay line and core P's edge, delayed by a replica of 24 stages, clocks the samplers, so the code sits near 24 at zero input and rises with the input. The replica is seven stages shorter than the middle of the line, and each comparator pulls its output low during reset, to keep the sampling deadline at the slow corners (doc/design_notes.rst). The arbiter records which core fired first, and a 64th sampler holds it as `first`.

Three further parts sit around the channel. A real-number SystemVerilog model (model/intvtc_model.sv) takes its parameters from block simulations of the channel at each corner and runs in Icarus. A trim-search state machine (rtl/trim_search.sv, doc/trim_search.rst) finds the trim code in short mode and shifts it out to the tester, and it goes through the stock OpenROAD flow. The datasheet (doc/datasheet.rst) gives the pins, the timing, the tester procedure and the electrical tables.

## Results

Each row of the specification and of the project's own configuration is given in two views, each from its own run of the same circuits:

- **extracted**: vtc_core drawn (`make layout`, `layout/`, doc/vtc_core.rst) and simulated from its C-only extraction in every bench that uses it (vtc, comparator, comparator_threshold, trim, offset, chain), with the other blocks from their schematics. From `signoff run signoff/intvtc.toml` in the clean-clone CI run of commit 77a65af on 2026-12-23 (`HOME=$(mktemp -d) CI=true bash .ci/run`); its spec check was OPEN, with every failed row on `signoff/pending`. That run failed only because the trim fault's patch no longer applied to the new ramp capacitor lines, which commit de5c441 mends without touching a circuit.
- **schematic**: every block from its schematic, with no wiring on the core's nets. From `signoff sim signoff/intvtc.toml bias vtc comparator comparator_threshold trim offset chain --schematic -j 8` on commit de5c441, the same circuits.

The table is printed by `tclsh scripts/results_table.tcl SCHEMATIC/values.csv EXTRACTED/values.csv` from the `spec/values.csv` that each run left. Its status is the extracted view's, which is the one the specification judges; where the schematic differs, the status says so. `signoff` prints each row as "on the schematic" since the benches also hold blocks that are not drawn (bias, input mux, clock generator, arbiter and the tdc's cells, which its notes name).

| row | limit | unit | where | schematic | extracted | status (extracted) |
|---|---|---|---|---|---|---|
| converts_typical | at least 1 |  | tt_1p20V_27C | 1 | 1 | met |
| staircase_increasing | at least 1 |  | tt_1p20V_27C | 1 | 1 | met |
| staircase_increasing | at least 1 |  | ss_1p08V_110C | 1 | 1 | met |
| staircase_increasing | at least 1 |  | ss_1p08V_m40C | 1 | 1 | met |
| staircase_increasing | at least 1 |  | ff_1p32V_m40C | 1 | 1 | met |
| staircase_off_low_end | at least 1 |  | tt_1p20V_27C | 7 | 5 | met |
| staircase_off_low_end | at least 1 |  | ss_1p08V_110C | 11 | 9 | met |
| staircase_off_low_end | at least 1 |  | ss_1p08V_m40C | 10 | 8 | met |
| staircase_off_low_end | at least 1 |  | ff_1p32V_m40C | 4 | 2 | met |
| staircase_off_high_end | at most 62 |  | tt_1p20V_27C | 41 | 42 | met |
| staircase_off_high_end | at most 62 |  | ss_1p08V_110C | 37 | 38 | met |
| staircase_off_high_end | at most 62 |  | ss_1p08V_m40C | 38 | 39 | met |
| staircase_off_high_end | at most 62 |  | ff_1p32V_m40C | 43 | 44 | met |
| power | at most 1.5 | mW | tt_1p20V_27C | 1.357 | 1.445 | met |
| linearity | at most 3 | % | tt_1p20V_27C | 0.0367 | 0.0597 | met |
| linearity | at most 3 | % | ss_1p08V_110C | 0.0916 | 0.0883 | met |
| linearity | at most 3 | % | ss_1p08V_m40C | 0.0393 | 0.0465 | met |
| linearity | at most 3 | % | ff_1p32V_m40C | 0.0477 | 0.0592 | met |
| gain | at least 7, at most 13 | ps/mV | tt_1p20V_27C | 9.109 | 10.16 | met |
| gain | at least 7, at most 13 | ps/mV | ss_1p08V_110C | 9.663 | 10.69 | met |
| gain | at least 7, at most 13 | ps/mV | ss_1p08V_m40C | 10.5 | 11.65 | met |
| gain | at least 7, at most 13 | ps/mV | ff_1p32V_m40C | 8.499 | 9.533 | met |
| trim_reaches_low | at most -40 | mV | tt_1p20V_27C | -46.87 | -43.44 | met |
| trim_reaches_low | at most -40 | mV | ss_1p08V_110C | -47.63 | -43.7 | met |
| trim_reaches_low | at most -40 | mV | ss_1p08V_m40C | -48.17 | -44.76 | met |
| trim_reaches_low | at most -40 | mV | ff_1p32V_m40C | -45.88 | -42.4 | met |
| trim_reaches_high | at least 40 | mV | tt_1p20V_27C | 46.71 | 43.06 | met |
| trim_reaches_high | at least 40 | mV | ss_1p08V_110C | 47.16 | 43.01 | met |
| trim_reaches_high | at least 40 | mV | ss_1p08V_m40C | 48.36 | 44.76 | met |
| trim_reaches_high | at least 40 | mV | ff_1p32V_m40C | 45.58 | 41.78 | met |
| trim_step | at most 3 | mV | tt_1p20V_27C | 3.099 | 2.884 | met; missed on the schematic |
| trim_step | at most 3 | mV | ss_1p08V_110C | 3.132 | 2.9 | met; missed on the schematic |
| trim_step | at most 3 | mV | ss_1p08V_m40C | 3.205 | 2.979 | met; missed on the schematic |
| trim_step | at most 3 | mV | ff_1p32V_m40C | 3.016 | 2.832 | met; missed on the schematic |
| trim_monotonic | at least 1 |  | tt_1p20V_27C | 1 | 1 | met |
| trim_monotonic | at least 1 |  | ss_1p08V_110C | 1 | 1 | met |
| trim_monotonic | at least 1 |  | ss_1p08V_m40C | 1 | 1 | met |
| trim_monotonic | at least 1 |  | ff_1p32V_m40C | 1 | 1 | met |
| offset_trimmed | at least -3, at most 3 | mV | tt_1p20V_27C | 1.534 | -1.389 | met |
| offset_trimmed | at least -3, at most 3 | mV | ss_1p08V_110C | -1.464 | 1.302 | met |
| offset_trimmed | at least -3, at most 3 | mV | ss_1p08V_m40C | -1.474 | 1.276 | met |
| offset_trimmed | at least -3, at most 3 | mV | ff_1p32V_m40C | 1.504 | -1.181 | met |
| offset_trimmed_mismatch | at least -3, at most 3 | mV | tt_1p20V_27C samples | -1.133 to 1.677 (10) | -1.216 to 1.349 (10) | met |
| offset_trimmed_stretch | at least -1.5, at most 1.5 (stretch) | mV | tt_1p20V_27C | 1.534 | -1.389 | met; missed on the schematic |
| offset_trimmed_stretch | at least -1.5, at most 1.5 (stretch) | mV | ss_1p08V_110C | -1.464 | 1.302 | met |
| offset_trimmed_stretch | at least -1.5, at most 1.5 (stretch) | mV | ss_1p08V_m40C | -1.474 | 1.276 | met |
| offset_trimmed_stretch | at least -1.5, at most 1.5 (stretch) | mV | ff_1p32V_m40C | 1.504 | -1.181 | met; missed on the schematic |
| bias_stability | at most 10 | % | tt_1p20V_27C | 0.1115 | 0.1115 | met |
| bias_stability | at most 10 | % | ss_1p08V_110C | 0.4966 | 0.4966 | met |
| bias_stability | at most 10 | % | ss_1p08V_m40C | 0.1547 | 0.1547 | met |
| bias_stability | at most 10 | % | ff_1p32V_m40C | 0.1494 | 0.1494 | met |
| trim_steps_even | at most 2 | % | tt_1p20V_27C | 0.6965 | 1.808 | met |
| trim_steps_even | at most 2 | % | ss_1p08V_110C | 1.562 | 2.952 | missed, on signoff/pending; met on the schematic |
| trim_steps_even | at most 2 | % | ss_1p08V_m40C | 0.5324 | 0.1259 | met |
| trim_steps_even | at most 2 | % | ff_1p32V_m40C | 1.034 | 2.522 | missed, on signoff/pending; met on the schematic |
| trim_low_margin | at most -41.5 | mV | tt_1p20V_27C | -46.87 | -43.44 | met |
| trim_low_margin | at most -41.5 | mV | ss_1p08V_110C | -47.63 | -43.7 | met |
| trim_low_margin | at most -41.5 | mV | ss_1p08V_m40C | -48.17 | -44.76 | met |
| trim_low_margin | at most -41.5 | mV | ff_1p32V_m40C | -45.88 | -42.4 | met |
| trim_high_margin | at least 41.5 | mV | tt_1p20V_27C | 46.71 | 43.06 | met |
| trim_high_margin | at least 41.5 | mV | ss_1p08V_110C | 47.16 | 43.01 | met |
| trim_high_margin | at least 41.5 | mV | ss_1p08V_m40C | 48.36 | 44.76 | met |
| trim_high_margin | at least 41.5 | mV | ff_1p32V_m40C | 45.58 | 41.78 | met |
| trim_step_mismatch | at most 3 | mV | tt_1p20V_27C samples | 3.083 to 3.141 (10) | 2.862 to 2.921 (10) | met; missed on the schematic |
| trim_monotonic_mismatch | at least 1 |  | tt_1p20V_27C samples | 1 to 1 (10) | 1 to 1 (10) | met |
| settle_margin | at least 0.5 | ns | tt_1p20V_27C | 3.152 | 2.691 | met |
| settle_margin | at least 0.5 | ns | ss_1p08V_110C | 1.865 | 1.088 | met |
| settle_margin | at least 0.5 | ns | ss_1p08V_m40C | 1.451 | 0.6128 | met |
| settle_margin | at least 0.5 | ns | ff_1p32V_m40C | 4.329 | 3.711 | met |
| comparator_delay | at most 0.5 | ns | tt_1p20V_27C | 0.6759 | 0.9346 | missed, on signoff/pending |
| comparator_delay | at most 0.5 | ns | ss_1p08V_110C | 0.7591 | 1.063 | missed, on signoff/pending |
| comparator_delay | at most 0.5 | ns | ss_1p08V_m40C | 0.7968 | 1.108 | missed, on signoff/pending |
| comparator_delay | at most 0.5 | ns | ff_1p32V_m40C | 0.586 | 0.7966 | missed, on signoff/pending |
| comparator_delay_typical | at most 0.35 | ns | tt_1p20V_27C | 0.6759 | 0.9346 | missed, on signoff/pending |
| comparator_threshold_sigma | sigma at most 4 | mV | tt_1p20V_27C sigma of 30 samples | 3.142 | 3.548 | met |

The schematic carries none of the core's wiring (vtc_core.wiring_fF is 2408 fF in the extraction), so its ramp node is smaller, its trim steps are 6.5 to 8% larger and trim_step misses there; the ramp capacitor was sized on the extraction (doc/design_notes.rst, Trim divider). The extraction adds 0.21 to 0.31 ns to the comparator's delay.

The same runs printed these figures, which carry no row of their own (extracted / schematic):

| figure | tt_1p20V_27C | ss_1p08V_110C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|
| chain codes from -140 to +140 mV, extracted | 5 8 11 15 18 22 25 28 32 35 39 42 | 9 12 15 17 20 22 25 28 30 33 35 38 | 8 11 14 17 19 22 25 28 31 33 36 39 | 2 6 9 13 17 21 25 29 33 37 41 44 |
| chain codes from -140 to +140 mV, schematic | 7 10 13 16 19 22 25 28 31 34 38 41 | 11 13 16 18 20 23 25 27 30 32 34 37 | 10 13 15 18 20 23 25 28 30 33 35 38 | 4 8 11 15 18 22 25 29 32 36 39 43 |
| chain `first` of the 12 levels (1: core P first), both views | 111111000000 | 111111000000 | 111111000000 | 111111000000 |
| chain.first_errors | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| chain.code_zero | 23 / 24 | 24 / 24 | 24 / 24 | 23 / 24 |
| chain.power_mw | 1.445 / 1.357 | 1.132 / 1.075 | 1.065 / 1.009 | 1.795 / 1.689 |
| offset.untrimmed_mv | 2.79 / 0.02 | 2.66 / 0.02 | 2.70 / 0.04 | 2.90 / 0.02 |
| offset.trim_code | 17 / 15 | 16 / 16 | 16 / 16 | 17 / 15 |
| offset.drift_mv (code found at 27 C) | -1.39 / 1.53 | 1.29 / -1.49 | 1.27 / -1.50 | -1.16 / -1.44 |
| comparator.threshold_mv (P) | 91.1 / 73.2 | 98.1 / 76.7 | 94.5 / 75.4 | 82.4 / 67.7 |
| bias.iref_pin_v | 0.543 | 0.481 | 0.227 | 0.657 |
| bias.ramp_sag_pct | 0.141 | 0.146 | 0.302 | 0.165 |

The power row is set at tt_1p20V_27C alone; the other corners are given for the datasheet. The extracted core's untrimmed offset of about 2.8 mV comes with the extraction's wiring, since the schematic gives 0.02 to 0.04 mV, and the trim takes it out like any other.

The offset bench over the 10 fixed-seed mismatch samples at tt_1p20V_27C (offset_trimmed_mismatch) gave, on the extracted core in the CI run of commit 77a65af:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| offset.untrimmed_mv | -0.30 | 1.05 | 4.21 | 7.15 | 0.22 | 7.99 | -2.06 | 2.71 | 6.94 | 7.18 |
| offset.trim_code | 15 | 16 | 17 | 18 | 16 | 18 | 15 | 16 | 18 | 18 |
| offset.trimmed_mv | 1.10 | -0.30 | 0.02 | 0.20 | -1.22 | 0.98 | -0.67 | 1.35 | 0.03 | 0.24 |

and on the schematic:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| offset.untrimmed_mv | 6.20 | 6.23 | -4.16 | 0.39 | 4.38 | -0.16 | -4.45 | -4.56 | 3.63 | 4.39 |
| offset.trim_code | 17 | 17 | 14 | 16 | 17 | 15 | 14 | 14 | 17 | 17 |
| offset.trimmed_mv | 1.68 | 1.66 | 0.39 | -1.13 | -0.13 | 1.31 | 0.05 | -0.07 | -0.85 | -0.23 |

The comparator's delay (0.5 ns at every corner, 0.35 ns at typical) and the trim's step spread at ss_1p08V_110C and ff_1p32V_m40C are missed after three recorded attempts each and stand on `signoff/pending` with their figures, as do the cases of the crossings run (doc/crossings.rst). vtc_core's own configuration (`signoff/vtc_core.toml`) passed (SIGNOFF PASS: drc, lvs, pex, its linearity row and the layout fault) in the same CI run, with `vtc_core.area_um2` of 62592 um2 and `vtc_core.wiring_fF` of 2408 fF.

### Model, trim search and flow

The rows added with the model, the trim search, its flow and the line's zero-input code are given below, from `signoff run signoff/intvtc.toml` in the clean-clone CI run of commit 55eb7aa on 2026-12-23 (`HOME=$(mktemp -d) CI=true bash .ci/run`, exit 0). Its figures for every row of the table above are the same, value for value, as those of the run of commit 77a65af (75 figures). The model's figures come from the model bench, whose block runs and whole-channel run use the extracted core. The fsm and flow rows run once, on no corner, and are listed at tt_1p20V_27C, where the locked rows put them.

| row | limit | unit | where | figure | view | status |
|---|---|---|---|---|---|---|
| enob_typical | at least 4.8 | bit | tt_1p20V_27C | 5.273 | model | met |
| enob_corners | at least 3.8 | bit | tt_1p20V_27C | 5.273 | model | met |
| enob_corners | at least 3.8 | bit | ss_1p08V_110C | 4.866 | model | met |
| enob_corners | at least 3.8 | bit | ss_1p08V_m40C | 5.056 | model | met |
| enob_corners | at least 3.8 | bit | ff_1p32V_m40C | 5.307 | model | met |
| enob_stretch | at least 5.5 (stretch) | bit | tt_1p20V_27C | 5.273 | model | missed (stretch, gates nothing) |
| model_gain_agreement | at most 5 | % | tt_1p20V_27C | 1.132 | model | met |
| model_gain_agreement | at most 5 | % | ss_1p08V_110C | 0 | model | met |
| model_gain_agreement | at most 5 | % | ss_1p08V_m40C | 0.876 | model | met |
| model_gain_agreement | at most 5 | % | ff_1p32V_m40C | 2.785 | model | met |
| fsm_bench | at most 0 |  | tt_1p20V_27C | 0 | logic | met |
| fsm_reset | at most 0 |  | tt_1p20V_27C | 0 | logic | met |
| flow_setup_slow | at least 0 | ns | tt_1p20V_27C | 0.3474 | logic | met |
| flow_hold_slow | at least 0 | ns | tt_1p20V_27C | 0.2334 | logic | met |
| flow_setup_fast | at least 0 | ns | tt_1p20V_27C | 0.3235 | logic | met |
| flow_hold_fast | at least 0 | ns | tt_1p20V_27C | 0.1369 | logic | met |
| flow_routed | at most 0 |  | tt_1p20V_27C | 0 | logic | met |
| tdc_zero_code | at least 22, at most 41 |  | tt_1p20V_27C | 24 | schematic (tdc bench) | met |
| tdc_zero_code | at least 22, at most 41 |  | ss_1p08V_110C | 24 | schematic (tdc bench) | met |
| tdc_zero_code | at least 22, at most 41 |  | ss_1p08V_m40C | 24 | schematic (tdc bench) | met |
| tdc_zero_code | at least 22, at most 41 |  | ff_1p32V_m40C | 23 | schematic (tdc bench) | met |

At ss_1p08V_110C the model's staircase reads 8 to 37, each code one below the chain run's 9 to 38 in the same bench, so the two fitted slopes are equal and the gain difference prints 0. The stretch ENOB of 5.5 bits is out of reach from quantization alone at about ±20 codes for the full-scale input (doc/design_review.rst, R14). The model's parameters, its noise estimate (a .noise estimate, 0.59 to 0.80 mV rms input-referred) and its spectrum are in doc/datasheet.rst. The trim search (doc/trim_search.rst) holds each trial code for five cycles, skips two conversions after each change and takes the majority of three, and a search takes 25 cycles. The synthesized search, run against the whole transistor channel at each corner by `make trim-loop` on commit 761ecca, found the offset bench's code at all four corners and left -1.40 to +1.25 mV (doc/trim_loop.rst).

Four planted faults are caught in the same run: core N's two top trim bits swapped (spec:trim_monotonic), the offset replica built ten stages short (spec:tdc_zero_code; it also moves the model's zero code from 23 to 13 and its ENOB at tt_1p20V_27C from 5.27 to 2.54 bits, in a model bench run at tt_1p20V_27C of a patched copy of commit d4fb806), the search keeping the highest code with first = 1 (spec:fsm_bench), and one trim unit on the wrong plate in the drawn core (lvs of signoff/vtc_core.toml).

### Block benches

Benches that carry no row are not run by `signoff run`; the tdc bench now carries the own row tdc_zero_code (above), so CI runs it at every corner. They are run with `make bench`, and their figures against the plan's budgets are below, from `signoff sim signoff/intvtc.toml clock_gen arbiter input_mux tdc --samples 0 -j 8` at all four corners on commit e447e7b (2026-12-23).

| figure | budget | tt_1p20V_27C | ss_1p08V_110C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|---|
| clock_gen.reset_ns | 1.0 to 1.6 in the plan | 0.869 | 1.054 | 1.155 | 0.742 |
| clock_gen.gap_ns (reset fully low to plates moving) | 0.1 to 0.3 | 0.167 | 0.268 | 0.198 | 0.111 |
| clock_gen.plate_lead_ns (plates fall before reset rises) | below 0 | -0.042 | -0.064 | -0.062 | -0.028 |
| arbiter.offset_ps | within ±2 | 0.005 | 0.005 | -0.005 | 0.005 |
| arbiter.resolve_ps | | 283 | 501 | 658 | 172 |
| input_mux.ron_ohm | under 300 | 61.7 | 149 | 228 | 34.5 |
| tdc.tau_ps | 75 to 78 at typical | 75.5 | 106.7 | 105.1 | 62.5 |
| tdc.code_zero | 24 with the 24-stage replica | 24 | 24 | 24 | 23 |
| tdc.code_at_m1500ps / tdc.code_at_1500ps | 0 to 62 | 4 / 44 | 10 / 38 | 9 / 38 | 0 / 48 |
| tdc.tree_mismatch_ps | under 10 | 5.97 | 8.45 | 7.93 | 4.82 |
| tdc.stop_path_ns (core P's fire to the samplers' clock) | | 2.06 | 2.88 | 2.87 | 1.65 |
| tdc.settle_path_ns (core P's fire to the code settled) | | 2.30 | 3.18 | 3.19 | 1.77 |
| tdc.power_uw | 650 | 590 | 433 | 423 | 762 |

The reset pulse was cut below the plan's 1.0 ns for the sampling deadline at ss_1p08V_m40C (doc/design_notes.rst, Reset pulse cut for the sampling deadline), and the replica was shortened to 24 stages for the same reason, which puts the zero-input code at 24 (Replica of 24 stages). At ff_1p32V_m40C an input of -1.5 ns reaches code 0; the chain's lowest level stays at code 2 there (results table), and at the crossing ff_1p32V_m40C_wcs it is on the pending list. The tdc's power exceeds the plan's 650 uW at ff_1p32V_m40C; the power row is set at typical alone.

The arbiter's offset on the schematic is zero by symmetry. A 20-sample mismatch run of its bench at typical, made while the block was designed (`signoff sim signoff/intvtc.toml arbiter --samples 20`), gave -2.2 to +3.5 ps. Most of that comes from the two input inverters that stand in for the comparators' outputs. A local run over 12 seeds with their mismatch removed gave the arbiter alone a sigma of 0.46 ps.


## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Magic, Tcl 8.6 with tcltest, GNU make, Icarus Verilog 13, Yosys with read_slang built in, and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`. `make plots` also needs gnuplot (Debian package gnuplot-nox) and `$PYTHON_EXE` with the klayout module. The last line of `signoff run` gives the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands on `signoff/pending` with its reason.

## Running

Each command does its own set-up on a fresh machine of this kind.

| command | what it does |
|---|---|
| `make chain` | the whole channel at tt_1p20V_27C: one warm-up conversion, the 12-level staircase from -140 to +140 mV and a zero-input conversion, printing each code (`code_1` to `code_12`, `code_13` at zero input), `first` and the supply power |
| `bash .ci/run` | installs what is missing, draws the core (`make layout`), runs the measurement tests (`make test`), prints the pending list, then `signoff run` on each configuration in `signoff/` |
| `make plots RUN=DIR` | draws doc/transfer.png, doc/transfer_residual.png, doc/trim_shifts.png and doc/model_spectrum.png from the data files of a spec run folder (default build/signoff/intvtc/spec), and doc/vtc_core.png from build/layout/vtc_core.gds; a missing file fails |
| `make trim-loop` | outside CI: the flow, the fsm bench on the flow's netlist, then the synthesized search against the whole transistor channel at the four corners, two at a time (about 47 minutes, doc/trim_loop.rst) |
| `make crossings` | outside CI: each block's shortest bench at the crossing corners (doc/crossings.rst) |

`make bench BENCH=trim CORNER=ss_1p08V_m40C` runs one bench at one corner.

The chain bench is the long one. Its present deck took 0.44 of the previous deck's CPU time in one `signoff sim` run of both side by side at tt_1p20V_27C (598 against 1362 s of ngspice's analysis time, doc/design_notes.rst, chain bench CPU time). In the clean-clone CI run of commit 77a65af it took 606, 572, 574 and 608 s at tt_1p20V_27C, ss_1p08V_110C, ss_1p08V_m40C and ff_1p32V_m40C on the extracted core (from the times of the files in each run folder), and its time-out is 30 minutes. The trim, vtc, offset and threshold decks now use the chain bench's integration, which took about half of the CPU time of their previous decks in a side-by-side run (doc/design_notes.rst, bench CPU time).

The clean-clone CI run of commit 55eb7aa (`HOME=$(mktemp -d) CI=true bash .ci/run` with shared/ beside it, exit 0, 2026-12-23) took 35.5 minutes of wall time on eight cores, with nothing else running: 75 tests passed, intvtc OPEN with every failed row on `signoff/pending` (spec stage 1644 s, faults 393 s), and vtc_core PASS. The model bench took 9.4 to 10.0 minutes a corner in a separate `signoff sim` run of commit d4fb806 at the four corners, with its whole-channel run beside its block runs, and its time-out is 40 minutes. The run before it, of commit d02b66f (38.9 minutes, spec stage 1804 s), read the same figures and failed only because the short-replica fault patch had lost its opening lines, which commit 55eb7aa restores. Earlier runs of the channel alone: commit 39e5714, 31.3 minutes; commit 79205eb, 25.7 minutes.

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
