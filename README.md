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

Each rising clock edge starts a reset pulse of about 1.0 ns that clears both ramp capacitors, the comparators, the line and the trim plates. When it ends each ramp rises at I/Ctot, about 100 mV/ns, and the selected trim plates move to vref 0.1 to 0.3 ns later. Each comparator fires when its ramp crosses its input, so the firing times differ by G (vinp - vinn) with G about 10 ps/mV. Core N's edge starts the delay line and core P's edge, delayed by a replica of 24 stages, clocks the samplers, so the code sits near 24 at zero input and rises with the input. The replica is seven stages shorter than the middle of the line, and each comparator pulls its output low during reset, to keep the sampling deadline at the slow corners (doc/design_notes.rst). The arbiter records which core fired first, and a 64th sampler holds it as `first`.

## Results

Figures are from transistor-level schematics with estimated wire loads, simulated by `signoff run signoff/intvtc.toml` in the CI run of commit e92657e on 2026-12-21 (verdict SIGNOFF OPEN). These figures are from before the core was drawn; the figures of the extracted core follow the table.

| row | limit | tt_1p20V_27C | ss_1p08V_110C | ss_1p08V_m40C | ff_1p32V_m40C | status |
|---|---|---|---|---|---|---|
| converts_typical (chain.monotonic) | 1 | 1 | | | | met |
| staircase_increasing (chain.monotonic) | 1 | 1 | 1 | 1 | 1 | met |
| staircase_off_low_end (chain.code_low) | at least 1 | 14 | 18 | 17 | 11 | met |
| staircase_off_high_end (chain.code_high) | at most 62 | 49 | 46 | 44 | 52 | met |
| power (chain.power_mw) | at most 1.5 mW | 1.135 | | | | met |
| linearity (vtc.linearity_pct) | at most 3% | 0.153 | 0.125 | 0.253 | 0.203 | met |
| gain (vtc.gain_ps_per_mv) | 7 to 13 ps/mV | 10.21 | 11.09 | 12.09 | 9.43 | met |
| trim_reaches_low (trim.low_mv) | at most -40 mV | -42.45 | -42.69 | -42.30 | -41.92 | met |
| trim_reaches_high (trim.high_mv) | at least 40 mV | 41.59 | 41.65 | 41.51 | 41.15 | met |
| trim_step (trim.step_mv) | at most 3 mV | 2.81 | 2.87 | 2.89 | 2.75 | met |
| trim_monotonic (trim.monotonic) | 1 | 1 | 1 | 1 | 1 | met |
| offset_trimmed (offset.trimmed_mv) | ±3 mV | 1.39 | -1.32 | -1.29 | -1.31 | met |
| offset_trimmed_mismatch (offset.trimmed_mv) | ±3 mV, 10 samples | -1.82 to 12.54 | | | | pending (sample 3) |
| offset_trimmed_stretch (offset.trimmed_mv) | ±1.5 mV, stretch | 1.39 | -1.32 | -1.29 | -1.31 | met |
| bias_stability (bias.overshoot_pct) | at most 10% | 0.123 | 0.103 | 0.146 | 0.133 | met |
| enob_typical, enob_corners, enob_stretch (model.enob_bits) | 4.8, 3.8, 5.5 bits | | | | | pending (no model) |
| model_gain_agreement (model.gain_error_pct) | at most 5% | | | | | pending (no model) |
| fsm_bench, fsm_reset | 0 | | | | | pending (no logic) |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_routed | slack at least 0, no violation | | | | | pending (no logic) |

### Extracted core

vtc_core is drawn (`make layout`, `layout/`, doc/vtc_core.rst) and simulated from its extraction in every bench that uses it. `signoff sim signoff/intvtc.toml BENCH --samples 0` printed the figures below, the comparator, trim, vtc and offset benches on the circuits of commit 8fca043 and the chain bench on those of commit 60f6571, which differ only in the tdc.

| figure | tt_1p20V_27C | ss_1p08V_110C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|
| vtc.linearity_pct | 0.060 | 0.095 | 0.050 | 0.060 |
| vtc.gain_ps_per_mv | 10.26 | 10.77 | 11.78 | 9.65 |
| comparator.delay_ns | 0.983 | 1.113 | 1.141 | 0.845 |
| trim.low_mv / trim.high_mv | -43.21 / 42.87 | -43.47 / 42.80 | -44.31 / 44.33 | -42.17 / 41.63 |
| trim.step_mv | 2.873 | 2.920 | 2.968 | 2.820 |
| trim.step_spread_pct | 1.63 | 3.08 | 0.22 | 2.22 |
| trim.monotonic | 1 | 1 | 1 | 1 |
| offset.untrimmed_mv | 2.82 | 2.69 | 2.71 | 2.92 |
| offset.trim_code | 17 | 17 | 16 | 17 |
| offset.trimmed_mv | -1.34 | -1.48 | 1.28 | -1.12 |
| chain codes from -140 to +140 mV | 4 8 11 15 18 22 25 29 32 35 39 42 | 9 12 15 17 20 22 25 28 30 33 35 38 | 8 11 14 17 19 22 25 28 31 34 36 39 | 2 5 9 13 17 21 25 29 33 37 41 45 |
| chain.code_zero | 23 | 24 | 24 | 23 |
| chain.settle_margin_ns | 2.57 | 0.84 | 0.56 | 3.59 |
| chain.power_mw | 1.408 | | | |

The offset bench over the 10 fixed-seed mismatch samples at tt_1p20V_27C (`signoff sim signoff/intvtc.toml offset --corner tt_1p20V_27C --samples 10`, circuits of commit 60f6571) gave these offsets:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| offset.untrimmed_mv | 7.98 | 6.64 | 9.41 | 8.33 | 2.25 | 4.53 | -1.64 | -1.06 | 4.68 | -5.46 |
| offset.trim_code | 18 | 18 | 19 | 19 | 16 | 17 | 15 | 15 | 17 | 14 |
| offset.trimmed_mv | 0.99 | -0.27 | -0.32 | -1.34 | 0.87 | 0.35 | -0.28 | 0.30 | 0.47 | -1.34 |

The trim bench over the same samples gave largest steps of 2.863 to 2.919 mV and a monotonic trim in all 10.

The comparator's delay (0.5 ns at every corner, 0.35 ns at typical) and the trim's step spread at ss_1p08V_110C and ff_1p32V_m40C are missed and stand on `signoff/pending` with their figures, as do the cases of the crossings run (doc/crossings.rst). vtc_core's own configuration (`signoff/vtc_core.toml`) passes in the CI run of commit f7ae04b, with `vtc_core.area_um2` of 62592 um2 and `vtc_core.wiring_fF` of 2408 fF.

The run of the first table printed these figures for the design review's findings:

| figure | tt_1p20V_27C | ss_1p08V_110C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|
| chain codes from -140 to +140 mV | 14 17 20 24 27 30 33 37 40 43 46 49 | 18 21 23 26 28 31 33 36 38 41 43 46 | 17 20 22 25 28 31 33 36 38 39 41 44 | 11 15 18 22 26 30 33 37 41 44 48 52 |
| chain.code_zero | 32 | 32 | 32 | 32 |
| chain `first` of the 12 levels (1: core P first) | 111111000000 | 111111000000 | 111111000000 | 111111000000 |
| chain.first_errors | 0 | 0 | 0 | 0 |
| chain.power_mw | 1.135 | 0.882 | 0.835 | 1.400 |
| offset.untrimmed_mv | 0.053 | 0.060 | 0.073 | 0.048 |
| offset.drift_mv (code found at 27 C) | 1.39 | -1.31 | -1.28 | -1.31 |
| offset.trim_code | 15 | 16 | 16 | 16 |
| bias.iref_pin_v | 0.543 | 0.481 | 0.226 | 0.657 |
| bias.ramp_sag_pct | 0.142 | 0.146 | 0.302 | 0.168 |

Without mismatch the untrimmed offset is near zero and the search stops on a tie between codes 15 and 16, so the trimmed offset is half a step. The mismatch run is the open row: over the 10 fixed-seed samples the untrimmed offset ran from -11.8 to +53.8 mV, and sample 3 lies beyond the trim span, so its search ends at code 31 with 12.5 mV left. In that sample the two comparators' delays differ by 586 ps, while the ramp slopes agree within 1%.

The model, the trim-search logic and its flow are not built yet, so their rows stand on the pending list (`signoff/pending`) with their reasons.

### Block benches

Benches that carry no row of the specification are not run by `signoff run`. They are run with `make bench`, and their figures against the plan's budgets are below. The clock generator, arbiter and input mux figures are from `signoff sim signoff/intvtc.toml clock_gen arbiter input_mux` at all four corners on commit b6753eb (2026-12-21, 20:44 UTC), and the tdc figures from `signoff sim signoff/intvtc.toml tdc` at all four corners on the cells of commit 20a9084 (19:46 UTC).

| figure | budget | tt_1p20V_27C | ss_1p08V_110C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|---|---|
| clock_gen.reset_ns | 1.0 to 1.6 | 1.188 | 1.402 | 1.547 | 1.036 |
| clock_gen.gap_ns (reset fully low to plates moving) | 0.1 to 0.3 | 0.168 | 0.269 | 0.200 | 0.112 |
| clock_gen.plate_lead_ns (plates fall before reset rises) | below 0 | -0.042 | -0.063 | -0.062 | -0.028 |
| arbiter.offset_ps | within ±2 | 0.005 | 0.005 | -0.005 | 0.005 |
| arbiter.resolve_ps | | 283 | 501 | 658 | 172 |
| input_mux.ron_ohm | under 300 | 61.7 | 149 | 228 | 34.5 |
| tdc.tau_ps | 75 to 78 at typical | 80.5 | 113.8 | 113.8 | 63.9 |
| tdc.code_zero | 31 or 32 | 32 | 32 | 32 | 31 |
| tdc.tree_mismatch_ps | under 10 | 5.5 | 8.0 | 7.1 | 4.8 |
| tdc.sample_edge_ns (core P firing at 5.7 ns) | under 9.5 | 8.03 | 9.21 | 9.20 | 7.45 |
| tdc.power_uw | 650 | 599 | 439 | 430 | 768 |

The arbiter's offset on the schematic is zero by symmetry. A 20-sample mismatch run of its bench at typical, made while the block was designed (`signoff sim signoff/intvtc.toml arbiter --samples 20`), gave -2.2 to +3.5 ps. Most of that comes from the two input inverters that stand in for the comparators' outputs. A local run over 12 seeds with their mismatch removed gave the arbiter alone a sigma of 0.46 ps. The stage delay misses the plan's budget at typical and stands on the pending list.


## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Tcl 8.6 with tcltest, and GNU make. The last line of `signoff run` gives the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands on `signoff/pending` with its reason.

## Running

Each command does its own set-up on a fresh machine of this kind.

| command | what it does |
|---|---|
| `make chain` | the whole channel at tt_1p20V_27C: one warm-up conversion, the 12-level staircase from -140 to +140 mV and a zero-input conversion, printing each code (`code_1` to `code_12`, `code_13` at zero input), `first` and the supply power |
| `bash .ci/run` | installs what is missing, runs the measurement tests (`make test`), prints the pending list, then `signoff run signoff/intvtc.toml` |

`make bench BENCH=trim CORNER=ss_1p08V_m40C` runs one bench at one corner.

The chain bench is the long one. Its present deck took 0.44 of the previous deck's CPU time in one `signoff sim` run of both side by side at tt_1p20V_27C (598 against 1362 s of ngspice's analysis time, doc/design_notes.rst, chain bench CPU time). In the clean-clone CI run of commit f7ae04b it took 833, 776, 774 and 848 s at tt_1p20V_27C, ss_1p08V_110C, ss_1p08V_m40C and ff_1p32V_m40C on the extracted core, and its time-out is 30 minutes.

That CI run (`HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone, exit 0) took 65.5 minutes of wall time, with intvtc OPEN and vtc_core PASS. For its first 55 minutes the crossings run shared the eight cores with four simulations, so the figure is not one of CI alone. The aim of 45 minutes has not been shown yet.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V |
| iref | input | reference current, 10 uA drawn out of the pin |
| vinp, vinn | input | differential input, ±150 mV around vref |
| vref | input | 0.25 V reference and input common mode, decoupled on chip by 10 pF |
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
| benches | ngspice decks, the offset command bench and the Tcl scripts that reduce bench data to figures |
| lib | measurement procedures (least-squares linearity, trim shifts, staircase checks, offset null, trim search) |
| scripts | generators of the delay-line netlist and its bench |
| signoff | sign-off configuration, the locked limits and the pending list |
| tests | tests of the measurement procedures, and the planted faults |
| doc | design review and design notes |
